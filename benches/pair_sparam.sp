motlane pair: search of both channels as operating points, then s-parameters at 5.0 GHz

.include ../spice/pair_core.spice

.param codea=16 codeb=16 sidea=0 sideb=0 test=1 ena=1 enb=1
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

xdut rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b iref test_in
+ ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 en_a_in en_b_in side_a_in side_b_in sel_in cmp 0 0 0 pair_core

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

* tester reference and mode, comparator on channel a
iiref 0 iref 50u
riref iref 0 1e9
vtest test_in 0 {vdd*test}
vena en_a_in 0 {vdd*ena}
venb en_b_in 0 {vdd*enb}
vsidea side_a_in 0 {vdd*sidea}
vsideb side_b_in 0 {vdd*sideb}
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

* 50 ohm ports: 1 and 2 channel a, 3 and 4 channel b
vport1 rf_in_a 0 dc 0 ac 1 portnum 1 z0=50
vport2 rf_out_a 0 dc 0 ac 1 portnum 2 z0=50
vport3 rf_in_b 0 dc 0 ac 1 portnum 3 z0=50
vport4 rf_out_b 0 dc 0 ac 1 portnum 4 z0=50

.control
set num_threads=1

* A cold operating point of the pair is hard: direct Newton, and gmin stepping
* with the default 50 iterations a step, each lost points in mismatch samples,
* and ngspice's last resort, a transient of 100 ns steps over 10 us, then failed
* too. So every operating point starts in gmin stepping, with 200 iterations and
* a factor of 3 a step, and the last resort is a transient of 10 ns steps over
* 20 us, which settles the bias network. Every point runs on KLU, which took a
* third of Sparse's time at slow_hot. reset drops these settings, so they follow
* every reset. motlane.pair_search runs the deck again with other settings when a
* point still fails. Every point, the ac points' too, is taken in test mode:
* with the comparator off its inner nodes are held by nothing, and the operating
* point of the mission mode failed at tt and fast_hot. The comparator and the
* half-LSB cells load only the sense copies.

* Each channel's search as trim_pair makes it, one operating point for both
* channels per trial. The current through each channel's steering switch is its
* sense copy less the half LSB, and the bit is cleared when it exceeds iref.
* The parked copy sits on a diode drawn as the comparator's, so both channels
* are read at once.
let codea = 0
let codeb = 0
let weight = 16
let trya = 0
let tryb = 0
let sensea = 0
let senseb = 0
let scalea = 0
let scaleb = 0
let limit = 50u
let corea = 0
let coreb = 0
let power = 0
let solved = 0
let lost = 0
let gaina = 0
let gainb = 0
let phasea = 0
let phaseb = 0
let s41 = 0
let s23 = 0
let s42 = 0
let s24 = 0
let gaindiff = 0
let phasediff = 0
let inab = 0
let inba = 0
let outab = 0
let outba = 0
while weight ge 1
  let trya = codea + weight
  let tryb = codeb + weight
  alterparam codea = $&trya
  alterparam codeb = $&tryb
  reset
  option klu
  optran 0 1 1 10n 20u 0
  option itl2=200
  option gminfactor=3
  op
  let sensea = @n.xdut.xsel.xmsa.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpa.nsg13_hv_nmos[ids]
  let senseb = @n.xdut.xsel.xmsb.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpb.nsg13_hv_nmos[ids]
  let solved = (sensea gt 0) and (senseb gt 0)
  if solved = 0
    let lost = lost + 1
  end
  echo "trial $&trya $&tryb sense_ua $&sensea $&senseb"
  if weight = 16
    let scalea = i(v.xdut.xa.vsupply) / (20m * (0.80 + 0.0145 * 16))
    let scaleb = i(v.xdut.xb.vsupply) / (20m * (0.80 + 0.0145 * 16))
  end
  if sensea le limit
    let codea = trya
  end
  if senseb le limit
    let codeb = tryb
  end
  destroy
  let weight = weight / 2
end

* the extra comparison of a search that went one way every time: at code 0
* with the half LSB on the sense copy, at code 31 with it taken from iref
let oora = 0
let oorb = 0
let edgea = (codea = 0) or (codea = 31)
let edgeb = (codeb = 0) or (codeb = 31)
if edgea or edgeb
  alterparam codea = $&codea
  alterparam codeb = $&codeb
  if codea = 31
    alterparam sidea = 1
  end
  if codeb = 31
    alterparam sideb = 1
  end
  reset
  option klu
  optran 0 1 1 10n 20u 0
  option itl2=200
  option gminfactor=3
  op
  let sensea = @n.xdut.xsel.xmsa.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpa.nsg13_hv_nmos[ids]
  let senseb = @n.xdut.xsel.xmsb.nsg13_hv_nmos[ids] + @n.xdut.xsel.xmpb.nsg13_hv_nmos[ids]
  let solved = (sensea gt 0) and (senseb gt 0)
  if solved = 0
    let lost = lost + 1
  end
  let limit = @n.xdut.xcmp.xmdr.nsg13_hv_nmos[ids] + @n.xdut.xcmp.xmpr.nsg13_hv_nmos[ids]
  if codea = 0
    let oora = sensea gt limit
  end
  if codea = 31
    let oora = sensea le limit
  end
  if codeb = 0
    let oorb = senseb gt limit
  end
  if codeb = 31
    let oorb = senseb le limit
  end
  destroy
  alterparam sidea = 0
  alterparam sideb = 0
end

* both channels at the searched codes
alterparam codea = $&codea
alterparam codeb = $&codeb
reset
option klu
optran 0 1 1 10n 20u 0
option itl2=200
option gminfactor=3
op
let corea = i(v.xdut.xa.vsupply)
let coreb = i(v.xdut.xb.vsupply)
let solved = (corea gt 0) and (coreb gt 0)
if solved = 0
  let lost = lost + 1
end
let power = -(i(vvcc) * v(vcc_pin) + i(vvbias) * v(vbias_pin))
destroy

* s-parameters at 5.0 GHz from four ac points, each port driven in turn by 1 V
* behind its 50 ohm, so that S_jk = 2 v_j. The sp analysis gives nothing on KLU.
alter @vport2[acmag] = 0
alter @vport3[acmag] = 0
alter @vport4[acmag] = 0
ac lin 1 5e9 5e9
let gaina = db(2 * v(rf_out_a))
let phasea = 180 / pi * ph(2 * v(rf_out_a))
let s41 = db(2 * v(rf_out_b))
destroy
alter @vport1[acmag] = 0
alter @vport3[acmag] = 1
ac lin 1 5e9 5e9
let gainb = db(2 * v(rf_out_b))
let phaseb = 180 / pi * ph(2 * v(rf_out_b))
let s23 = db(2 * v(rf_out_a))
destroy
alter @vport3[acmag] = 0
alter @vport2[acmag] = 1
ac lin 1 5e9 5e9
let s42 = db(2 * v(rf_out_b))
destroy
alter @vport2[acmag] = 0
alter @vport4[acmag] = 1
ac lin 1 5e9 5e9
let s24 = db(2 * v(rf_out_a))
destroy
let gaindiff = abs(gaina - gainb)
let phasediff = abs(phasea - phaseb)
if phasediff gt 180
  let phasediff = 360 - phasediff
end
let inab = gaina - s41
let inba = gainb - s23
let outab = -s42
let outba = -s24
let isoin = min(inab, inba)
let isoout = min(outab, outba)
let errora = 100 * (corea / 20m - 1)
let errorb = 100 * (coreb / 20m - 1)
let spread = 100 * abs(scalea / scaleb - 1)
let powermw = power * 1e3
* an operating point that failed without an error reads NaN, which would decide
* a bit silently
if lost gt 0
  echo "$&lost operating points failed, so no figure is printed"
else
  echo "code_a = $&codea"
  echo "code_b = $&codeb"
  echo "out_of_range_a = $&oora"
  echo "out_of_range_b = $&oorb"
  echo "scale_a = $&scalea"
  echo "scale_b = $&scaleb"
  echo "untrimmed_diff_pct = $&spread"
  echo "core_error_a_pct = $&errora"
  echo "core_error_b_pct = $&errorb"
  echo "test_mode_power_mw = $&powermw"
  echo "gain_a_db = $&gaina"
  echo "gain_b_db = $&gainb"
  echo "phase_a_deg = $&phasea"
  echo "phase_b_deg = $&phaseb"
  echo "gain_diff_db = $&gaindiff"
  echo "phase_diff_deg = $&phasediff"
  echo "input_isolation_ab_db = $&inab"
  echo "input_isolation_ba_db = $&inba"
  echo "output_isolation_ab_db = $&outab"
  echo "output_isolation_ba_db = $&outba"
  echo "input_isolation_db = $&isoin"
  echo "output_isolation_db = $&isoout"
end
.endc
.end
