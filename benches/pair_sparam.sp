motlane pair: search of both channels from one code sweep, then s-parameters at 5.0 GHz

.include ../spice/pair_core.spice

xdut rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b iref test_in
+ ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 en_a_in en_b_in side_a_in side_b_in sel_in cmp pair_core

* rails through bond wires
vvcc vcc_pin 0 {vdd}
lvcc vcc_pin vcc_wire 1n
rvcc vcc_wire vcc 0.2
vvbias vbias_pin 0 {vbias}
lvbias vbias_pin vbias_wire 1n
rvbias vbias_wire vbias 0.2

* channel grounds on their own downbonds, joined on chip by the grid between the channels
lgnda gnd_a gnd_a_wire 20p
rgnda gnd_a_wire 0 10m
lgndb gnd_b gnd_b_wire 20p
rgndb gnd_b_wire 0 10m
rgrid gnd_a grid 0.1
lgrid grid gnd_b 0.3n

* tester reference, comparator on channel a
iiref 0 iref 50u
riref iref 0 1e9
vsel sel_in 0 0
* The comparator stays off: it plays no part in the sensed currents, and its
* trip point inside the sweep left Newton without convergence at every corner.
vtest test_in 0 0

* Code and mode pins. With hold at 0 they follow the swept source: step n holds
* code n on both channels with both half-LSB cells on, for n = 0 to 31,
* and step 32 holds code 31 with both sinks steered onto iref, as in the check at
* code 31. Between two steps each pin ramps over the middle 80% of the interval,
* so that every point starts Newton from a solution near its own, as in the dac
* bench. With hold at 1 the pins take the final codes from their own sources and
* the pair is in mission mode.
vsweep sweep 0 0
vhold hold 0 {hold}
.param hold=0 fa0=0 fa1=0 fa2=0 fa3=0 fa4=0 fb0=0 fb1=0 fb2=0 fb3=0 fb4=0
.func pair_code(n) {min(n, 31)}
.func pair_bit(n, w) {floor(pair_code(n)/w) - 2*floor(pair_code(n)/(2*w))}
.func pair_ramp(x) {min(max((x-floor(x)-0.1)/0.8, 0), 1)}
.func pair_pin(low, high, x) {low + (high-low)*pair_ramp(x)}
bca0 ca0 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 1), pair_bit(floor(v(sweep))+1, 1), v(sweep)) + v(hold)*v(final_a0))
bca1 ca1 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 2), pair_bit(floor(v(sweep))+1, 2), v(sweep)) + v(hold)*v(final_a1))
bca2 ca2 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 4), pair_bit(floor(v(sweep))+1, 4), v(sweep)) + v(hold)*v(final_a2))
bca3 ca3 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 8), pair_bit(floor(v(sweep))+1, 8), v(sweep)) + v(hold)*v(final_a3))
bca4 ca4 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 16), pair_bit(floor(v(sweep))+1, 16), v(sweep)) + v(hold)*v(final_a4))
bcb0 cb0 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 1), pair_bit(floor(v(sweep))+1, 1), v(sweep)) + v(hold)*v(final_b0))
bcb1 cb1 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 2), pair_bit(floor(v(sweep))+1, 2), v(sweep)) + v(hold)*v(final_b1))
bcb2 cb2 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 4), pair_bit(floor(v(sweep))+1, 4), v(sweep)) + v(hold)*v(final_b2))
bcb3 cb3 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 8), pair_bit(floor(v(sweep))+1, 8), v(sweep)) + v(hold)*v(final_b3))
bcb4 cb4 0 v = {vdd}*((1-v(hold))*pair_pin(pair_bit(floor(v(sweep)), 16), pair_bit(floor(v(sweep))+1, 16), v(sweep)) + v(hold)*v(final_b4))
vfinal_a0 final_a0 0 {fa0}
vfinal_a1 final_a1 0 {fa1}
vfinal_a2 final_a2 0 {fa2}
vfinal_a3 final_a3 0 {fa3}
vfinal_a4 final_a4 0 {fa4}
vfinal_b0 final_b0 0 {fb0}
vfinal_b1 final_b1 0 {fb1}
vfinal_b2 final_b2 0 {fb2}
vfinal_b3 final_b3 0 {fb3}
vfinal_b4 final_b4 0 {fb4}
bena en_a_in 0 v = {vdd}*(1-v(hold))
benb en_b_in 0 v = {vdd}*(1-v(hold))
bsidea side_a_in 0 v = {vdd}*(1-v(hold))*pair_pin(u(floor(v(sweep))-31.5), u(floor(v(sweep))-30.5), v(sweep))
bsideb side_b_in 0 v = {vdd}*(1-v(hold))*pair_pin(u(floor(v(sweep))-31.5), u(floor(v(sweep))-30.5), v(sweep))

* 50 ohm ports: 1 and 2 channel a, 3 and 4 channel b
vport1 rf_in_a 0 dc 0 ac 1 portnum 1 z0=50
vport2 rf_out_a 0 dc 0 ac 1 portnum 2 z0=50
vport3 rf_in_b 0 dc 0 ac 1 portnum 3 z0=50
vport4 rf_out_b 0 dc 0 ac 1 portnum 4 z0=50

* starting guesses for the reference and both bias loops, as in the dac bench
.nodeset v(xdut.pg_ref)=2.1 v(xdut.xa.pg)=2.1 v(xdut.xb.pg)=2.1
.nodeset v(xdut.xa.feed)=0.9 v(xdut.xa.rep)=2.0 v(xdut.xa.rep_c)=1.1 v(xdut.xa.rep_b)=0.9 v(xdut.xa.base)=0.9
.nodeset v(xdut.xb.feed)=0.9 v(xdut.xb.rep)=2.0 v(xdut.xb.rep_c)=1.1 v(xdut.xb.rep_b)=0.9 v(xdut.xb.base)=0.9

.control
set num_threads=1
* The sweep skips the direct iterations, which fail at its first point, and
* runs on KLU, with which it lost no point at any corner while Sparse fell back
* to a transient operating point at some. reset drops both options.
option noopiter
option klu
let limit = 50u
* results live in the constant plot, which outlives the sweep's and the s-parameters' plots
let code_a = 0
let code_b = 0
let oor_a = 0
let oor_b = 0
let scale_a = 0
let scale_b = 0
let error_a = 0
let error_b = 0
let spread = 0
let wrong = 0
let high = 0
let gain_a = 0
let gain_b = 0
let solved = 0
let phase_a = 0
let phase_b = 0
let gain_diff = 0
let phase_diff = 0
let in_ab = 0
let in_ba = 0
let out_ab = 0
let out_ba = 0
let in_worst = 0
let out_worst = 0
save v(sweep) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(en_a_in) v(side_a_in) v(side_b_in) v(vcc_pin)
save @n.xdut.xsel.xmsa.nsg13_hv_nmos[ids] @n.xdut.xsel.xmpa.nsg13_hv_nmos[ids]
save @n.xdut.xsel.xmsb.nsg13_hv_nmos[ids] @n.xdut.xsel.xmpb.nsg13_hv_nmos[ids]
save @n.xdut.xa.xdac.xmhi.nsg13_hv_nmos[ids] @n.xdut.xb.xdac.xmhi.nsg13_hv_nmos[ids]
save v.xdut.xa.vsupply#branch v.xdut.xb.vsupply#branch
dc vsweep 0 32 0.25

* the sensed currents at whole steps, each channel's sense copy less its half LSB
let all_sense_a = @n.xdut.xsel.xmsa.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpa.nsg13_hv_nmos[ids]
let all_sense_b = @n.xdut.xsel.xmsb.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpb.nsg13_hv_nmos[ids]
let all_core_a = v.xdut.xa.vsupply#branch
let all_core_b = v.xdut.xb.vsupply#branch
let all_steered_a = @n.xdut.xa.xdac.xmhi.nsg13_hv_nmos[ids]
let all_steered_b = @n.xdut.xb.xdac.xmhi.nsg13_hv_nmos[ids]
let sense_a = vector(33)
let sense_b = vector(33)
let core_a = vector(33)
let core_b = vector(33)
let k = 0
while k lt 33
  let sense_a[k] = all_sense_a[4*k]
  let sense_b[k] = all_sense_b[4*k]
  let core_a[k] = all_core_a[4*k]
  let core_b[k] = all_core_b[4*k]
  let finite = (sense_a[k] gt 0) and (sense_b[k] gt 0) and (core_a[k] gt 0) and (core_b[k] gt 0)
  if finite eq 0
    let wrong = wrong + 1
  end
  let k = k + 1
end

* the pins at every whole step against the levels they must hold
let high = v(vcc_pin)[0]
let wrong = 0
let k = 0
while k lt 33
  let code = k
  if k gt 31
    let code = 31
  end
  let bit = 0
  while bit lt 5
    let level = high*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    if abs(v(ca$&bit)[4*k] - level) gt 1e-6
      let wrong = wrong + 1
    end
    if abs(v(cb$&bit)[4*k] - level) gt 1e-6
      let wrong = wrong + 1
    end
    let bit = bit + 1
  end
  if abs(v(side_a_in)[4*k] - high*(k gt 31)) gt 1e-6
    let wrong = wrong + 1
  end
  if abs(v(en_a_in)[4*k] - high) gt 1e-6
    let wrong = wrong + 1
  end
  let k = k + 1
end

* each channel's search as trim_pair makes it, MSB first: the bit is cleared
* when the sensed current exceeds iref
let code_a = 0
let code_b = 0
let kept_a = 0
let kept_b = 0
let weight = 16
while weight ge 1
  let trial = code_a + weight
  if sense_a[trial] le limit
    let code_a = trial
    let kept_a = 1
  end
  let trial = code_b + weight
  if sense_b[trial] le limit
    let code_b = trial
    let kept_b = 1
  end
  let weight = weight/2
end

* the extra comparison of a search that went one way every time: at code 0 with
* the half LSB on the sense copy, at code 31 with it taken from iref (step 32)
let oor_a = 0
let oor_b = 0
if code_a eq 0
  let oor_a = sense_a[0] gt limit
end
if code_a eq 31
  let oor_a = sense_a[32] le limit - all_steered_a[128]
end
if code_b eq 0
  let oor_b = sense_b[0] gt limit
end
if code_b eq 31
  let oor_b = sense_b[32] le limit - all_steered_b[128]
end

* untrimmed scale from the first trial code, and the core currents at the codes found
let scale_a = core_a[16]/(20m*(0.80 + 0.0145*16))
let scale_b = core_b[16]/(20m*(0.80 + 0.0145*16))
let error_a = 100*(core_a[code_a]/20m - 1)
let error_b = 100*(core_b[code_b]/20m - 1)
let spread = 100*abs(scale_a/scale_b - 1)
echo "search: codes $&code_a $&code_b"

* mission mode at the codes found, on Sparse, since KLU gives no s-parameters.
* A cold operating point of the pair fails now and then under one method and
* not under another, so a failed one is tried twice more.
let bit = 0
while bit lt 5
  let level_a = floor(code_a/2^bit) - 2*floor(code_a/2^(bit+1))
  let level_b = floor(code_b/2^bit) - 2*floor(code_b/2^(bit+1))
  alterparam fa$&bit = $&level_a
  alterparam fb$&bit = $&level_b
  let bit = bit + 1
end
alterparam hold = 1
reset
option noopiter
sp lin 1 5e9 5e9
let gain_a = db(s_2_1)
let gain_b = db(s_4_3)
let solved = (gain_a gt -100) and (gain_b gt -100)
if solved eq 0
  reset
  sp lin 1 5e9 5e9
  let gain_a = db(s_2_1)
  let gain_b = db(s_4_3)
  let solved = (gain_a gt -100) and (gain_b gt -100)
end
if solved eq 0
  reset
  option noopiter
  option gminfactor=3
  sp lin 1 5e9 5e9
  let gain_a = db(s_2_1)
  let gain_b = db(s_4_3)
end
let solved = (gain_a gt -100) and (gain_b gt -100)
let phase_a = 180/pi*ph(s_2_1)
let phase_b = 180/pi*ph(s_4_3)
let gain_diff = abs(gain_a - gain_b)
let phase_diff = abs(180/pi*ph(s_2_1/s_4_3))
let in_ab = db(s_2_1) - db(s_4_1)
let in_ba = db(s_4_3) - db(s_2_3)
let out_ab = -db(s_4_2)
let out_ba = -db(s_2_4)
let in_worst = min(in_ab, in_ba)
let out_worst = min(out_ab, out_ba)
if wrong gt 0
  echo "$&wrong pin levels of the code sweep are wrong, so no figure is printed"
else
  if solved eq 0
    echo "the s-parameter operating point failed twice, so no figure is printed"
  else
    echo "code_a = $&code_a"
    echo "code_b = $&code_b"
    echo "out_of_range_a = $&oor_a"
    echo "out_of_range_b = $&oor_b"
    echo "scale_a = $&scale_a"
    echo "scale_b = $&scale_b"
    echo "untrimmed_diff_pct = $&spread"
    echo "core_error_a_pct = $&error_a"
    echo "core_error_b_pct = $&error_b"
    echo "gain_a_db = $&gain_a"
    echo "gain_b_db = $&gain_b"
    echo "phase_a_deg = $&phase_a"
    echo "phase_b_deg = $&phase_b"
    echo "gain_diff_db = $&gain_diff"
    echo "phase_diff_deg = $&phase_diff"
    echo "input_isolation_ab_db = $&in_ab"
    echo "input_isolation_ba_db = $&in_ba"
    echo "output_isolation_ab_db = $&out_ab"
    echo "output_isolation_ba_db = $&out_ba"
    echo "input_isolation_db = $&in_worst"
    echo "output_isolation_db = $&out_worst"
  end
end
.endc
.end
