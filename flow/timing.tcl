# napix fsm sign-off timing

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(NAPIX_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(NAPIX_ROOT)/flow/napix_fsm.sdc
set_propagated_clock [all_clocks]

# Extract once and scale by 11% for each corner, because the platform gives one rule set.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $results/napix_rc_max.spef
set down [expr {0.89 / 1.11}]
adjust_rc -res_factor $down -cc_factor $down -gndc_factor $down
write_spef $results/napix_rc_min.spef
read_spef -corner slow $results/napix_rc_max.spef
read_spef -corner fast $results/napix_rc_min.spef

# report the worst paths and slacks of each corner
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    puts "result setup_slack_ns $corner [format %.4f [worst_slack -max -corner $corner]]"
    puts "result hold_slack_ns $corner [format %.4f [worst_slack -min -corner $corner]]"
}

# count electrical and antenna violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "result slew_violations all [sta::max_slew_violation_count]"
puts "result capacitance_violations all [sta::max_capacitance_violation_count]"
puts "result fanout_violations all [sta::max_fanout_violation_count]"
puts "result antenna_violations all [check_antennas]"
check_setup -verbose
