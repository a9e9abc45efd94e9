* trim logic: trim_sar in Icarus through d_cosim, kit cells at every pin
.subckt trim_logic vcc gnd clk rst_n test_en cmp load ci0 ci1 ci2 ci3 ci4 co0 co1 co2 co3 co4 done oor side pd sleep

* input receivers
xin_clk clk_a clk vcc gnd sg13g2_buf_1
xin_rst rst_a rst_n vcc gnd sg13g2_buf_1
xin_test test_a test_en vcc gnd sg13g2_buf_1
xin_cmp cmp_a cmp vcc gnd sg13g2_buf_1
xin_load load_a load vcc gnd sg13g2_buf_1
xin_ci4 ci4_a ci4 vcc gnd sg13g2_buf_1
xin_ci3 ci3_a ci3 vcc gnd sg13g2_buf_1
xin_ci2 ci2_a ci2 vcc gnd sg13g2_buf_1
xin_ci1 ci1_a ci1 vcc gnd sg13g2_buf_1
xin_ci0 ci0_a ci0 vcc gnd sg13g2_buf_1
xin_pd pd_a pd vcc gnd sg13g2_buf_1

* one threshold, no band, because Icarus takes 0 to x and x to 1 as two
* rising edges and would clock the search twice per clk edge
aadc [clk_a rst_a test_a cmp_a load_a ci4_a ci3_a ci2_a ci1_a ci0_a pd_a]
+ [clk_d rst_d test_d cmp_d load_d ci4_d ci3_d ci2_d ci1_d ci0_d pd_d] logic_adc
.model logic_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p)

* trim_sar, ports in declaration order, buses msb first. A rst_n that is low
* from time zero gives Icarus no falling edge, so the reset only takes effect
* at the first clk edge: clock the logic while rst_n is low.
asar [clk_d rst_d test_d cmp_d load_d ci4_d ci3_d ci2_d ci1_d ci0_d pd_d]
+ [co4_d co3_d co2_d co1_d co0_d done_d oor_d side_d sleep_d] logic_sar
* the vvp is named relative to the simulation folder, which must hold a copy,
* because ngspice folds the case of model parameters and so breaks absolute paths
.model logic_sar d_cosim simulation="ivlng" sim_args=["trim_sar.vvp"] delay=100p

adac [co4_d co3_d co2_d co1_d co0_d done_d oor_d side_d sleep_d]
+ [co4_a co3_a co2_a co1_a co0_a done_a oor_a side_a sleep_a] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)

* output drivers
xout_co4 co4 co4_a vcc gnd sg13g2_buf_1
xout_co3 co3 co3_a vcc gnd sg13g2_buf_1
xout_co2 co2 co2_a vcc gnd sg13g2_buf_1
xout_co1 co1 co1_a vcc gnd sg13g2_buf_1
xout_co0 co0 co0_a vcc gnd sg13g2_buf_1
xout_done done done_a vcc gnd sg13g2_buf_1
xout_oor oor oor_a vcc gnd sg13g2_buf_1
xout_side side side_a vcc gnd sg13g2_buf_1
xout_sleep sleep sleep_a vcc gnd sg13g2_buf_1

.ends trim_logic
