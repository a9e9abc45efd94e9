motlane bias network loop gains
.include ../spice/driver.spice

* motlane_core and bias_network with the replica loop opened at rep_b and
* the reference loop opened between pd and pg
.include ../spice/loops_open.spice

vvcc vcc 0 {vdd}
vvbias vbias 0 {vbias}

iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* reset code 14, test mode
vc0 c0s 0 0
vc1 c1s 0 {vdd}
vc2 c2s 0 {vdd}
vc3 c3s 0 {vdd}
vc4 c4s 0 0
ven ens 0 {vdd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
ren ens en_in 1k

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 0 rep_by rep_bx pd pg motlane_core_open
rsrc rf_in 0 50
rload rf_out 0 50

* starting guesses for the bias loop, without which an operating point
* can fail to converge at slow_hot with some mismatch samples
.nodeset v(xdut.feed)=0.9 v(xdut.xbias.rep)=2.0 v(pg)=2.1 v(pd)=2.1 v(xdut.rep_c)=1.1 v(rep_by)=0.9 v(rep_bx)=0.9 v(xdut.base)=0.9

* probes: series voltage and shunt current injection at each break
vrep rep_by rep_bx dc 0 ac 1
irep 0 rep_bx dc 0 ac 0
vref pd pg dc 0 ac 0
iref_probe 0 pg dc 0 ac 0

.control
set num_threads=1
let rep_dc = 0
let rep_f = 0
let rep_pm = 0
let ref_dc = 0
let ref_peak = 0
let ref_pm = 0
let phase_margin_deg = 0

* replica loop, voltage then current injection
* the two return ratios combine as T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 10 1k 10g
let tv = -v(rep_by)/v(rep_bx)
alter @vrep[acmag] = 0
alter @irep[acmag] = 1
ac dec 10 1k 10g
let ti = -i(vrep)/(i(vrep) + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tdeg = cph(t)*180/pi
meas ac rep_fc when tmag=1 fall=1
meas ac rep_phase find tdeg at=rep_fc
let rep_pm = 180 + rep_phase
let rep_f = rep_fc
let rep_dc = tmag[0]

* reference loop, which also opens the diode connection of its pmos
alter @irep[acmag] = 0
alter @vref[acmag] = 1
ac dec 10 1k 10g
let tv = -v(pd)/v(pg)
alter @vref[acmag] = 0
alter @iref_probe[acmag] = 1
ac dec 10 1k 10g
let ti = -i(vref)/(i(vref) + 1)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let ref_peak = vecmax(tmag)
let ref_dc = real(t[0])

echo replica loop: dc gain $&rep_dc, crossover $&rep_f Hz, margin $&rep_pm deg
echo reference loop: dc return ratio $&ref_dc, largest magnitude $&ref_peak
let phase_margin_deg = rep_pm
* a reference loop whose magnitude stays below unity has no crossover
if ref_peak ge 1
  setplot ac4
  meas ac ref_fc when tmag=1 fall=1
  let tdeg = cph(t)*180/pi
  meas ac ref_phase find tdeg at=ref_fc
  let ref_pm = 180 + ref_phase
  echo reference loop margin $&ref_pm deg
  if ref_pm lt phase_margin_deg
    let phase_margin_deg = ref_pm
  end
end
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
