* pair trim logic: trim_pair in Icarus through d_cosim, kit cells at every pin
.subckt trim_pair_logic vcc gnd clk rst_n test_en cmp load cia0 cia1 cia2 cia3 cia4 cib0 cib1 cib2 cib3 cib4
+ coa0 coa1 coa2 coa3 coa4 cob0 cob1 cob2 cob3 cob4 done oor_a oor_b side_a side_b sel_b en_a en_b
+ pd_a pd_b sleep_a sleep_b sleep_ref

* input receivers
xin_clk clk_a clk vcc gnd sg13g2_buf_1
xin_rst rst_a rst_n vcc gnd sg13g2_buf_1
xin_test test_a test_en vcc gnd sg13g2_buf_1
xin_cmp cmp_a cmp vcc gnd sg13g2_buf_1
xin_load load_a load vcc gnd sg13g2_buf_1
xin_cia4 cia4_a cia4 vcc gnd sg13g2_buf_1
xin_cia3 cia3_a cia3 vcc gnd sg13g2_buf_1
xin_cia2 cia2_a cia2 vcc gnd sg13g2_buf_1
xin_cia1 cia1_a cia1 vcc gnd sg13g2_buf_1
xin_cia0 cia0_a cia0 vcc gnd sg13g2_buf_1
xin_cib4 cib4_a cib4 vcc gnd sg13g2_buf_1
xin_cib3 cib3_a cib3 vcc gnd sg13g2_buf_1
xin_cib2 cib2_a cib2 vcc gnd sg13g2_buf_1
xin_cib1 cib1_a cib1 vcc gnd sg13g2_buf_1
xin_cib0 cib0_a cib0 vcc gnd sg13g2_buf_1
xin_pd_a pd_a_a pd_a vcc gnd sg13g2_buf_1
xin_pd_b pd_b_a pd_b vcc gnd sg13g2_buf_1

* one threshold, as in trim_logic, so Icarus sees one edge per clk edge
aadc [clk_a rst_a test_a cmp_a load_a cia4_a cia3_a cia2_a cia1_a cia0_a cib4_a cib3_a cib2_a cib1_a cib0_a pd_a_a pd_b_a]
+ [clk_d rst_d test_d cmp_d load_d cia4_d cia3_d cia2_d cia1_d cia0_d cib4_d cib3_d cib2_d cib1_d cib0_d pd_a_d pd_b_d] logic_adc
.model logic_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p)

* trim_pair, ports in declaration order, buses msb first. The clock must run
* while rst_n is low, as for trim_sar.
apair [clk_d rst_d test_d cmp_d load_d cia4_d cia3_d cia2_d cia1_d cia0_d cib4_d cib3_d cib2_d cib1_d cib0_d pd_a_d pd_b_d]
+ [coa4_d coa3_d coa2_d coa1_d coa0_d cob4_d cob3_d cob2_d cob1_d cob0_d done_d oor_a_d oor_b_d side_a_d side_b_d sel_b_d en_a_d en_b_d
+ sleep_a_d sleep_b_d sleep_ref_d] logic_pair
* relative to the simulation folder, which must hold a copy of the vvp
.model logic_pair d_cosim simulation="ivlng" sim_args=["trim_pair.vvp"] delay=100p

adac [coa4_d coa3_d coa2_d coa1_d coa0_d cob4_d cob3_d cob2_d cob1_d cob0_d done_d oor_a_d oor_b_d side_a_d side_b_d sel_b_d en_a_d en_b_d
+ sleep_a_d sleep_b_d sleep_ref_d]
+ [coa4_a coa3_a coa2_a coa1_a coa0_a cob4_a cob3_a cob2_a cob1_a cob0_a done_a oor_a_a oor_b_a side_a_a side_b_a sel_b_a en_a_a en_b_a
+ sleep_a_a sleep_b_a sleep_ref_a] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)

* output drivers
xout_coa4 coa4 coa4_a vcc gnd sg13g2_buf_1
xout_coa3 coa3 coa3_a vcc gnd sg13g2_buf_1
xout_coa2 coa2 coa2_a vcc gnd sg13g2_buf_1
xout_coa1 coa1 coa1_a vcc gnd sg13g2_buf_1
xout_coa0 coa0 coa0_a vcc gnd sg13g2_buf_1
xout_cob4 cob4 cob4_a vcc gnd sg13g2_buf_1
xout_cob3 cob3 cob3_a vcc gnd sg13g2_buf_1
xout_cob2 cob2 cob2_a vcc gnd sg13g2_buf_1
xout_cob1 cob1 cob1_a vcc gnd sg13g2_buf_1
xout_cob0 cob0 cob0_a vcc gnd sg13g2_buf_1
xout_done done done_a vcc gnd sg13g2_buf_1
xout_oor_a oor_a oor_a_a vcc gnd sg13g2_buf_1
xout_oor_b oor_b oor_b_a vcc gnd sg13g2_buf_1
xout_side_a side_a side_a_a vcc gnd sg13g2_buf_1
xout_side_b side_b side_b_a vcc gnd sg13g2_buf_1
xout_sel_b sel_b sel_b_a vcc gnd sg13g2_buf_1
xout_en_a en_a en_a_a vcc gnd sg13g2_buf_1
xout_en_b en_b en_b_a vcc gnd sg13g2_buf_1
xout_sleep_a sleep_a sleep_a_a vcc gnd sg13g2_buf_1
xout_sleep_b sleep_b sleep_b_a vcc gnd sg13g2_buf_1
xout_sleep_ref sleep_ref sleep_ref_a vcc gnd sg13g2_buf_1

.ends trim_pair_logic
