motlane pair: gain and phase of channel a at 5.0 GHz against core current, codes 12 to 16 on both channels

.include ../spice/pair_core.spice

.param codea=14 codeb=14 sidea=0 sideb=0 test=0 ena=0 enb=0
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
option noopiter

* Control vectors are made before the first analysis, so they sit in the constant
* plot and survive the destroy after each one.
let corea = 0
let coreb = 0
let gain = 0
let phase = 0

* both channels at each code in mission mode
foreach code 12 13 14 15 16
  alterparam codea = $code
  alterparam codeb = $code
  reset
  * reset reloads the deck's options, so the gmin-stepping iteration limit is raised
  * after it. With the default of 50, gmin stepping fails at code 15 at slow_hot.
  option itl2=100
  op
  let corea = 1e3 * i(v.xdut.xa.vsupply)
  let coreb = 1e3 * i(v.xdut.xb.vsupply)
  destroy
  sp lin 1 5e9 5e9
  let gain = db(s_2_1)
  let phase = 180 / pi * ph(s_2_1)
  destroy
  echo "code{$code}_core_a_ma = $&corea"
  echo "code{$code}_core_b_ma = $&coreb"
  echo "code{$code}_gain_db = $&gain"
  echo "code{$code}_phase_deg = $&phase"
end
.endc
.end
