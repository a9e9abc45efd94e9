* one channel of motlane pair: core, rf path, bias and dac on its own gate lines
.include rf_path.spice
.include gate_feed.spice

.subckt pair_channel rf_in rf_out vcc vbias rtn ng_ref iref en_in c0 c1 c2 c3 c4 side_in sense sleep_in
* the channel's own vcc current, for the benches that read it
vsupply vcc vcc_ch 0
xfeed vbias gnd ng_ref pg ng sleep wake gate_feed
xcore core_col base rep_c rep_b vee hbt_core
* the array's own collector current
varray col core_col 0
xrf rf_in rf_out vcc_ch feed col base vee rtn rf_path
xdac vbias gnd ng b0 b1 b2 b3 b4 en rep copy iref iref_side dac
xbias vbias vcc_ch gnd pg ng rep_c rep_b feed rep sense copy sleep wake bias

* logic to analog, kit cells only
xbuf0 b0 c0 vcc gnd sg13g2_buf_1
xbuf1 b1 c1 vcc gnd sg13g2_buf_1
xbuf2 b2 c2 vcc gnd sg13g2_buf_1
xbuf3 b3 c3 vcc gnd sg13g2_buf_1
xbuf4 b4 c4 vcc gnd sg13g2_buf_1
xbufen en en_in vcc gnd sg13g2_buf_1
xbufside iref_side side_in vcc gnd sg13g2_buf_1
xbufsleep sleep sleep_in vcc gnd sg13g2_buf_1
xinvwake wake sleep_in vcc gnd sg13g2_inv_1
.ends pair_channel
