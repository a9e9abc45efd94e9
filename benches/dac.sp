motlane trim dac, core current at every code
.include ../spice/driver.spice

vvcc vcc 0 {vdd}
vvbias vbias 0 {vbias}

* tester reference, 50 uA with 1 Mohm source impedance
iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* code and mode pins, all set by one swept source. At step n the pins hold
* code n with en and side low for n = 0 to 31, the reset code 14 with en high
* for n = 32 (the half-LSB sink in test mode), and side high as well for
* n = 33 (the sink steered onto iref, as in the check at code 31). Between two
* steps each pin ramps from its level at one to its level at the next over
* the middle 80% of the interval, so that every point of the sweep starts
* Newton from a solution near its own: a whole code step at once leaves
* Newton from the previous code without convergence, and every code would
* then end in gmin stepping as a separate operating point does.
vsweep sweep 0 0
.func dac_code(n) {n - u(n-31.5)*(n-14)}
.func dac_bit(n, w) {floor(dac_code(n)/w) - 2*floor(dac_code(n)/(2*w))}
.func dac_ramp(x) {min(max((x-floor(x)-0.1)/0.8, 0), 1)}
.func dac_pin(low, high, x) {low + (high-low)*dac_ramp(x)}
bc0 c0s 0 v = {vdd}*dac_pin(dac_bit(floor(v(sweep)), 1), dac_bit(floor(v(sweep))+1, 1), v(sweep))
bc1 c1s 0 v = {vdd}*dac_pin(dac_bit(floor(v(sweep)), 2), dac_bit(floor(v(sweep))+1, 2), v(sweep))
bc2 c2s 0 v = {vdd}*dac_pin(dac_bit(floor(v(sweep)), 4), dac_bit(floor(v(sweep))+1, 4), v(sweep))
bc3 c3s 0 v = {vdd}*dac_pin(dac_bit(floor(v(sweep)), 8), dac_bit(floor(v(sweep))+1, 8), v(sweep))
bc4 c4s 0 v = {vdd}*dac_pin(dac_bit(floor(v(sweep)), 16), dac_bit(floor(v(sweep))+1, 16), v(sweep))
ben ens 0 v = {vdd}*dac_pin(u(floor(v(sweep))-31.5), u(floor(v(sweep))-30.5), v(sweep))
bside sides 0 v = {vdd}*dac_pin(u(floor(v(sweep))-32.5), u(floor(v(sweep))-31.5), v(sweep))
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
ren ens en_in 1k
rside sides side_in 1k

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp side_in 0 motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

* starting guesses for the bias loop, without which an operating point
* can fail to converge at slow_hot with some mismatch samples
.nodeset v(xdut.feed)=0.9 v(xdut.xbias.rep)=2.0 v(xdut.xbias.pg)=2.1 v(xdut.xbias.pg_ch)=2.1 v(xdut.rep_c)=1.1 v(xdut.rep_b)=0.9 v(xdut.base)=0.9

.control
set num_threads=1
* every operating point of the core ends in gmin stepping, so skip the
* direct iterations that fail first
option noopiter
let target = 20m
* four points a code step; the readings are those at whole steps, where every
* pin stands at its level. A point whose Newton iterations fail from the point
* before starts again as an operating point, with gmin stepping.
save vvcc#branch v(vcc) v(c0s) v(c1s) v(c2s) v(c3s) v(c4s) v(ens) v(sides)
save @n.xdut.xbias.xbias.xmc.nsg13_hv_nmos[ids]
save @n.xdut.xbias.xdac.xmhw.nsg13_hv_nmos[ids] @n.xdut.xbias.xdac.xmhi.nsg13_hv_nmos[ids]
dc vsweep 0 33 0.25
let all_core = -vvcc#branch
let all_replica = @n.xdut.xbias.xbias.xmc.nsg13_hv_nmos[ids]
let all_half = @n.xdut.xbias.xdac.xmhw.nsg13_hv_nmos[ids]
let all_steered = @n.xdut.xbias.xdac.xmhi.nsg13_hv_nmos[ids]
let all_vcc = v(vcc)
let all_c0 = v(c0s)
let all_c1 = v(c1s)
let all_c2 = v(c2s)
let all_c3 = v(c3s)
let all_c4 = v(c4s)
let all_en = v(ens)
let all_side = v(sides)
let core = vector(32)
let replica = vector(32)
let k = 0
while k lt 32
  let core[k] = all_core[4*k]
  let replica[k] = all_replica[4*k]
  let k = k + 1
end
let half = all_half[128]
let steered = all_steered[132]
let left = all_half[132]

* the pins at every whole step, against the levels that they must hold
let high = all_vcc[0]
let wrong = 0
let k = 0
while k lt 34
  let code = k
  if k gt 31
    let code = 14
  end
  let pins = vector(7)
  let pins[0] = all_c0[4*k]
  let pins[1] = all_c1[4*k]
  let pins[2] = all_c2[4*k]
  let pins[3] = all_c3[4*k]
  let pins[4] = all_c4[4*k]
  let pins[5] = all_en[4*k]
  let pins[6] = all_side[4*k]
  let levels = vector(7)
  let bit = 0
  while bit lt 5
    let levels[bit] = high*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    let bit = bit + 1
  end
  let levels[5] = high*(k gt 31)
  let levels[6] = high*(k gt 32)
  if vecmax(abs(pins - levels)) gt 1e-6
    let wrong = wrong + 1
  end
  let k = k + 1
end

let step = core[1] - core[0]
let k = 1
while k lt 32
  let change = core[k] - core[k-1]
  if change gt step
    let step = change
  end
  let k = k + 1
end
let top = core[31]/target - 1
let bottom = 1 - core[0]/target
let margin = bottom
if top lt bottom
  let margin = top
end
let lsb_pct = 100*step/target
let range_margin_pct = 100*margin
let pretrim_error_pct = 100*(core[14]/target - 1)
let threshold_offset_pct = 100*half/(target/16/25)
let steered_offset_pct = 100*steered/(target/16/25)
let steered_leak_pct = 100*left/(target/16/25)
print core replica
if wrong gt 0
  echo "$&wrong pin levels of the code sweep are wrong, so no figure is printed"
else
  echo lsb_pct = $&lsb_pct
  echo range_margin_pct = $&range_margin_pct
  echo pretrim_error_pct = $&pretrim_error_pct
  echo threshold_offset_pct = $&threshold_offset_pct
  echo steered_offset_pct = $&steered_offset_pct
  echo steered_leak_pct = $&steered_leak_pct
end
.endc
.end
