# one liberty corner at a time, as the routed controller runs at that corner's ring frequency
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
set ::timing_corner $::env(FLOW_CORNER)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

# power in lock at 512 MHz, where cnt_clk runs at 256 MHz
if {$::env(FLOW_CORNER) eq "typical"} {
    create_clock -name cnt_clk -period 3.90625 [get_ports cnt_clk]
    set_propagated_clock [all_clocks]
    report_power
}
