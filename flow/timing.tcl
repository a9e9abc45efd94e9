set corner $::env(TIMING_CORNER)
set scale $::env(TIMING_CAP_SCALE)
set out $::env(TIMING_OUT)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# routed wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -cc_factor $scale -gndc_factor $scale
write_spef $out/$corner.spef
read_spef $out/$corner.spef
report_parasitic_annotation -report_unannotated

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -from [get_ports pd*] -to [get_ports sleep*] -path_delay min_max -group_path_count 3 \
    -endpoint_path_count 1 -format full -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "timing $corner setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "timing $corner hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
