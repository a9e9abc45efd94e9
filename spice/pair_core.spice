* motlane pair, analog: two channels on one reference and one comparator
.include pair_channel.spice
.include sense_select.spice
.include rail_decap.spice

.subckt pair_core rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b iref test_in
+ ca0 ca1 ca2 ca3 ca4 cb0 cb1 cb2 cb3 cb4 en_a_in en_b_in side_a_in side_b_in sel_in cmp sleep_a_in sleep_b_in sleep_ref_in
xref vbias gnd pg_ref pg_ref ng_ref cmp_bias sleep_ref wake_ref reference
xa rf_in_a rf_out_a vcc vbias gnd_a ng_ref iref en_a_in ca0 ca1 ca2 ca3 ca4 side_a_in sense_a sleep_a_in pair_channel
xb rf_in_b rf_out_b vcc vbias gnd_b ng_ref iref en_b_in cb0 cb1 cb2 cb3 cb4 side_b_in sense_b sleep_b_in pair_channel
xsel vbias vcc gnd sel_b sense_a sense_b cmp_sense sense_select
xcmp vbias vcc gnd en cmp_bias cmp_sense iref cmp_raw comparator
xdecap vcc vbias gnd rail_decap

* logic to analog, kit cells only
xbufen en test_in vcc gnd sg13g2_buf_1
xbufsel sel_b sel_in vcc gnd sg13g2_buf_1
xbufcmp cmp cmp_raw vcc gnd sg13g2_buf_1
xbufsleep sleep_ref sleep_ref_in vcc gnd sg13g2_buf_1
xinvwake wake_ref sleep_ref_in vcc gnd sg13g2_inv_1
.ends pair_core
