current_design trim_sar

# The test clock runs at 1 MHz. It is constrained at 10 ns so that the reports
# keep a useful scale and the logic shows its margin a hundred times over.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# tester and comparator drive through standard cells, code feeds the dac switch buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# pd has no clock in mission mode, but its combinational path to sleep is
# timed through these port delays all the same, as load to code is, so that
# it keeps a bound without an exception.
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
