# napix fsm power-down power

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(NAPIX_RESULTS)

read_db $results/6_final.odb
define_corners typ slow fast
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(NAPIX_ROOT)/flow/napix_fsm.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# annotate the switching of the routed netlist in power-down
read_vcd -scope powerdown/dut $::env(NAPIX_VCD)
report_activity_annotation

foreach corner {typ slow fast} {
    report_power -corner $corner -digits 4
    puts "result pd_power_w $corner [lindex [sta::design_power [sta::find_scene $corner]] 3]"
}
