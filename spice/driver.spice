* motlane driver, above the leaf cells
.include rf_path.spice
.include bias_network.spice

.subckt motlane_core rf_in rf_out vcc vbias gnd iref en_in c0 c1 c2 c3 c4 cmp side_in sleep_in
xcore core_col base rep_c rep_b vee hbt_core
* the array's own collector current, for the benches that read it
varray col core_col 0
xrf rf_in rf_out vcc feed col base vee gnd rf_path
xbias vbias vcc gnd b0 b1 b2 b3 b4 en rep_c rep_b feed sense cmp_bias iref iref_side sleep wake bias_network
xcmp vbias vcc gnd en cmp_bias sense iref cmp_raw comparator

* logic to analog, kit cells only
xbuf0 b0 c0 vcc gnd sg13g2_buf_1
xbuf1 b1 c1 vcc gnd sg13g2_buf_1
xbuf2 b2 c2 vcc gnd sg13g2_buf_1
xbuf3 b3 c3 vcc gnd sg13g2_buf_1
xbuf4 b4 c4 vcc gnd sg13g2_buf_1
xbufen en en_in vcc gnd sg13g2_buf_1
xbufside iref_side side_in vcc gnd sg13g2_buf_1
xbufcmp cmp cmp_raw vcc gnd sg13g2_buf_1
xbufsleep sleep sleep_in vcc gnd sg13g2_buf_1
xinvwake wake sleep_in vcc gnd sg13g2_inv_1
.ends motlane_core
