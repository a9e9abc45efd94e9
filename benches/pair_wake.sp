motlane pair: one channel sleeps and wakes beside the running one, then both sleep and wake with the reference

.include ../spice/pair_core.spice

.param codea=14 codeb=14 both=0
.param ba0={floor(codea/1)-2*floor(codea/2)}
.param ba1={floor(codea/2)-2*floor(codea/4)}
.param ba2={floor(codea/4)-2*floor(codea/8)}
.param ba3={floor(codea/8)-2*floor(codea/16)}
.param ba4={floor(codea/16)-2*floor(codea/32)}
.param bb0={floor(codeb/1)-2*floor(codeb/2)}
.param bb1={floor(codeb/2)-2*floor(codeb/4)}
.param bb2={floor(codeb/4)-2*floor(codeb/8)}
.param bb3={floor(codeb/8)-2*floor(codeb/16)}
.param bb4={floor(codeb/16)-2*floor(codeb/32)}

.param edge=10n
.param tsleep=1u
.param twake=7u
.param tagain=10u
.param tstop=12u

xdut rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b iref test_in
+ ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 en_a_in en_b_in side_a_in side_b_in sel_in cmp
+ sleep_a_in sleep_b_in sleep_ref_in pair_core

* rails through bond wires
vvcc vcc_pin 0 {vdd}
lvcc vcc_pin vcc_wire 1n
rvcc vcc_wire vcc 0.2
vvbias vbias_pin 0 {vbias}
lvbias vbias_pin vbias_wire 1n
rvbias vbias_wire vbias 0.2

* channel grounds
lgnda gnd_a gnd_a_wire 20p
rgnda gnd_a_wire 0 10m
lgndb gnd_b gnd_b_wire 20p
rgndb gnd_b_wire 0 10m
rgrid gnd_a grid 0.1
lgrid grid gnd_b 0.3n

* tester reference, mission mode
iiref 0 iref 50u
riref iref 0 1e9
ciref iref 0 10p
vtest test_in 0 0
vena en_a_in 0 0
venb en_b_in 0 0
vsidea side_a_in 0 0
vsideb side_b_in 0 0
vsel sel_in 0 0

* code pins
vca0 ca0 0 {vdd*ba0}
vca1 ca1 0 {vdd*ba1}
vca2 ca2 0 {vdd*ba2}
vca3 ca3 0 {vdd*ba3}
vca4 ca4 0 {vdd*ba4}
vcb0 cb0 0 {vdd*bb0}
vcb1 cb1 0 {vdd*bb1}
vcb2 cb2 0 {vdd*bb2}
vcb3 cb3 0 {vdd*bb3}
vcb4 cb4 0 {vdd*bb4}

* sleep: b alone, or both with the reference
vsleepa sleep_a_in 0 pwl(0 0 {tsleep} 0 {tsleep+edge} {vdd*both} {twake} {vdd*both} {twake+edge} 0)
vsleepb sleep_b_in 0 pwl(0 0 {tsleep} 0 {tsleep+edge} {vdd} {twake} {vdd} {twake+edge} 0
+ {tagain} 0 {tagain+edge} {vdd*(1-both)})
vsleepref sleep_ref_in 0 pwl(0 0 {tsleep} 0 {tsleep+edge} {vdd*both} {twake} {vdd*both} {twake+edge} 0)

* 50 ohm ports
rsrca rf_in_a 0 50
rloada rf_out_a 0 50
rsrcb rf_in_b 0 50
rloadb rf_out_b 0 50

.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam tagain={tagain}
.csparam tstop={tstop}

.control
set num_threads=1
let lost = 0
let normal_a = 0
let normal_b = 0
let running_pct = 0
let wake_alone_us = 0
let overshoot_alone_pct = 0
let settled_alone = 0
let icc_sleep_ua = 0
let ibias_sleep_ua = 0
let sleep_ua = 0
let wake_a_us = 0
let wake_b_us = 0
let overshoot_a_pct = 0
let overshoot_b_pct = 0
let settled_both = 0

* With the first wake timer, direct Newton, gmin stepping and source stepping
* each lost the mission-mode operating point at one corner or another, whatever
* the solver and the iteration limits, so it is found by a transient op alone of
* 10 ns steps over 10 us (100 ns steps failed). reset drops these settings, so
* they follow it.
option klu
optran 0 0 0 10n 10u 0

* run 1: b sleeps, wakes and sleeps again while a runs
save i(vvcc) i(vvbias) i(v.xdut.xa.varray) i(v.xdut.xb.varray)
tran 10n $&tstop
rusage all
let ended = time[length(time) - 1]
let core_a = i(v.xdut.xa.varray)
let core_b = i(v.xdut.xb.varray)
let normal_a = core_a[0]
let normal_b = core_b[0]
* NaN fails every comparison, so each check asks for a value inside a range
let finite = (normal_a gt 0) and (normal_a lt 1) and (normal_b gt 0) and (normal_b lt 1)
let finite = finite and (abs(mean(core_a)) lt 1) and (abs(mean(core_b)) lt 1)
if (ended lt 0.999*tstop) or (finite = 0)
  let lost = lost + 1
  echo run 1 ended early or read a current that is not finite
end
echo normal core currents $&normal_a $&normal_b A

* running channel over the whole run
let running_pct = 100*vecmax(abs(core_a/normal_a - 1))

* wake of b until it sleeps again
let awake = (time gt twake) and (time lt tagain)
let error_b = abs(core_b/normal_b - 1)
let last_b = vecmax(awake*(error_b gt 0.01)*time)
let wake_alone_us = 1e6*(last_b - twake)
let settled_alone = last_b lt (tagain - 0.1u)
let overshoot_alone_pct = 100*(vecmax(awake*core_b)/normal_b - 1)
if overshoot_alone_pct lt 0
  let overshoot_alone_pct = 0
end
destroy

* run 2: both channels and the reference sleep
alterparam both = 1
reset
option klu
optran 0 0 0 10n 10u 0
save i(vvcc) i(vvbias) i(v.xdut.xa.varray) i(v.xdut.xb.varray)
tran 10n $&tstop
rusage all
let ended = time[length(time) - 1]
let core_a = i(v.xdut.xa.varray)
let core_b = i(v.xdut.xb.varray)
let icc = i(vvcc)
let ibias = i(vvbias)
let same = (abs(core_a[0]/normal_a - 1) lt 1e-3) and (abs(core_b[0]/normal_b - 1) lt 1e-3)
let finite = (abs(mean(core_a)) lt 1) and (abs(mean(core_b)) lt 1)
let finite = finite and (abs(mean(icc)) lt 1) and (abs(mean(ibias)) lt 1)
if (ended lt 0.999*tstop) or (finite = 0) or (same = 0)
  let lost = lost + 1
  echo run 2 ended early, read a current that is not finite or left another operating point
end

* both rails over the last microsecond of sleep
let asleep = (time ge twake - 1u) and (time le twake)
let last = length(time) - 1
let span = integ(asleep)
let charge_cc = integ(asleep*icc)
let charge_bias = integ(asleep*ibias)
let icc_sleep_ua = 1e6*charge_cc[last]/span[last]
let ibias_sleep_ua = 1e6*charge_bias[last]/span[last]
let sleep_ua = abs(icc_sleep_ua) + abs(ibias_sleep_ua)
if ((sleep_ua gt 0) and (sleep_ua lt 1e6)) = 0
  let lost = lost + 1
  echo the sleep current is not finite
end

* both wakes until the run ends
let awake = time gt twake
let error_a = abs(core_a/normal_a - 1)
let error_b = abs(core_b/normal_b - 1)
let last_a = vecmax(awake*(error_a gt 0.01)*time)
let last_b = vecmax(awake*(error_b gt 0.01)*time)
let wake_a_us = 1e6*(last_a - twake)
let wake_b_us = 1e6*(last_b - twake)
let settled_both = (last_a lt (tstop - 0.1u)) and (last_b lt (tstop - 0.1u))
let overshoot_a_pct = 100*(vecmax(awake*core_a)/normal_a - 1)
let overshoot_b_pct = 100*(vecmax(awake*core_b)/normal_b - 1)
if overshoot_a_pct lt 0
  let overshoot_a_pct = 0
end
if overshoot_b_pct lt 0
  let overshoot_b_pct = 0
end
destroy

* A wake that has not held within 1% over the last 100 ns of its window has no
* wake time, and the window's length in its place could pass the row.
let wake_both_us = max(wake_a_us, wake_b_us)
let wake_us = max(wake_alone_us, wake_both_us)
let overshoot_both_pct = max(overshoot_a_pct, overshoot_b_pct)
let overshoot_pct = max(overshoot_alone_pct, overshoot_both_pct)
if lost gt 0
  echo "$&lost runs or readings failed, so no figure is printed"
else
  echo "running_deviation_pct = $&running_pct"
  echo "icc_sleep_ua = $&icc_sleep_ua"
  echo "ibias_sleep_ua = $&ibias_sleep_ua"
  echo "sleep_current_ua = $&sleep_ua"
  echo "overshoot_alone_pct = $&overshoot_alone_pct"
  echo "overshoot_a_pct = $&overshoot_a_pct"
  echo "overshoot_b_pct = $&overshoot_b_pct"
  echo "overshoot_both_pct = $&overshoot_both_pct"
  echo "overshoot_pct = $&overshoot_pct"
  if settled_alone
    echo "wake_alone_us = $&wake_alone_us"
  else
    echo "channel b had not settled within 1% when it slept again"
  end
  if settled_both
    echo "wake_a_us = $&wake_a_us"
    echo "wake_b_us = $&wake_b_us"
    echo "wake_both_us = $&wake_both_us"
  else
    echo "a channel had not settled within 1% when run 2 ended"
  end
  if settled_alone and settled_both
    echo "wake_us = $&wake_us"
  end
end
.endc
.end
