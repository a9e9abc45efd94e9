motlane power-down: sleep current and wake from a sleep reached by a transient
.include ../spice/driver.spice

.param edge=10n
.param tsleep=1u
.param twake=7u
.param tstop=17u

vvcc vcc 0 {vdd}
vvbias vbias 0 {vbias}

iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* reset code 14, mission mode
vhigh high 0 {vdd}
vlow low 0 0
rc0 low c0 1k
rc1 high c1 1k
rc2 high c2 1k
rc3 high c3 1k
rc4 low c4 1k
ren low en_in 1k

* sleep from the logic, 6 us asleep
vsleep sleep_in 0 pwl(0 0 {tsleep} 0 {tsleep+edge} {vdd} {twake} {vdd} {twake+edge} 0)

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 sleep_in motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam tstop={tstop}

.control
set num_threads=1
let normal = 0
let wake_us = 0
let overshoot_pct = 0
save i(vvcc) i(vvbias) i(v.xdut.varray) v(sleep_in)

* normal current of the same circuit and code, awake
op
let normal = i(v.xdut.varray)
echo normal core current $&normal A

tran 10n $&tstop
let core = i(v.xdut.varray)
let icc = -i(vvcc)
let ibias = -i(vvbias)
wrdata powerdown.txt core icc ibias

* both rails in the last microsecond of sleep
let from = twake - 1u
meas tran icc_pd avg icc from=$&from to=$&twake
meas tran ibias_pd avg ibias from=$&from to=$&twake
let icc_pd_ua = icc_pd*1e6
let ibias_pd_ua = ibias_pd*1e6
let pd_current_ua = (abs(icc_pd) + abs(ibias_pd))*1e6
meas tran core_pd avg core from=$&from to=$&twake
let core_pd_ua = core_pd*1e6

* peak as the channel goes to sleep
let entry = (time gt tsleep) and (time lt twake)
let sleep_peak_pct = 100*(vecmax(entry*core)/normal - 1)

* wake against the normal current
let after = time gt twake
let error = abs(core/normal - 1)
let final = error[length(error) - 1]
let tlast = vecmax(after*(error gt 0.01)*time)
let wake_us = (tlast - twake)*1e6
if final gt 0.01
  let wake_us = (tstop - twake)*1e6
end
let overshoot_pct = 100*(vecmax(after*core)/normal - 1)
if overshoot_pct lt 0
  let overshoot_pct = 0
end
let final_error_pct = 100*final

* NaN fails every comparison, so each check asks for a value inside a range
let ended = time[length(time) - 1]
let good = (normal gt 1m) and (normal lt 0.1) and (abs(mean(core)) lt 0.1)
let good = good and (abs(icc_pd) lt 0.1) and (abs(ibias_pd) lt 0.1) and (ended gt 0.999*tstop)
if good
  echo icc_pd_ua = $&icc_pd_ua
  echo ibias_pd_ua = $&ibias_pd_ua
  echo pd_current_ua = $&pd_current_ua
  echo core_pd_ua = $&core_pd_ua
  echo wake_us = $&wake_us
  echo overshoot_pct = $&overshoot_pct
  echo sleep_peak_pct = $&sleep_peak_pct
  echo final_error_pct = $&final_error_pct
else
  echo the run ended early or read a current that is not finite, so no figure is printed
end
.endc
.end
