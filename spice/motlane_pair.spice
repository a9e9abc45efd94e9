* motlane pair with its trim logic
.include pair_core.spice
.include trim_pair_logic.spice

.subckt motlane_pair rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b gnd iref test_en clk rst_n load
+ cia0 cia1 cia2 cia3 cia4 cib0 cib1 cib2 cib3 cib4 coa0 coa1 coa2 coa3 coa4 cob0 cob1 cob2 cob3 cob4 done oor_a oor_b pd_a pd_b
xanalog rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b iref test_en
+ coa0 coa1 coa2 coa3 coa4 cob0 cob1 cob2 cob3 cob4 en_a en_b side_a side_b sel_b cmp sleep_a sleep_b sleep_ref pair_core
xlogic vcc gnd clk rst_n test_en cmp load cia0 cia1 cia2 cia3 cia4 cib0 cib1 cib2 cib3 cib4
+ coa0 coa1 coa2 coa3 coa4 cob0 cob1 cob2 cob3 cob4 done oor_a oor_b side_a side_b sel_b en_a en_b pd_a pd_b sleep_a sleep_b sleep_ref trim_pair_logic
.ends motlane_pair
