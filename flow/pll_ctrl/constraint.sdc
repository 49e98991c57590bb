current_design pll_ctrl

# cnt_clk is half the ring with band 7 at mid-window, 275 MHz at ss and 497 MHz at ff in the plan, and each
# Liberty corner is timed at its own ring's frequency plus 14 %; the flow itself, which loads both
# corners into one session, repairs against the slow corner's period
set ref_period 62.5
set reg_period 250.0
if {[info exists ::timing_corner] && $::timing_corner eq "fast"} {
    set cnt_period 1.75
} else {
    set cnt_period 3.2
}

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb_clk  -period $ref_period [get_ports fb_clk]
create_clock -name reg_clk -period $reg_period [get_ports reg_clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus of the soc
set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay [expr {0.3 * $reg_period}] -clock reg_clk $bus_inputs
set_output_delay [expr {0.3 * $reg_period}] -clock reg_clk [get_ports {reg_rdata[*]}]

# analog controls and status leave on clk_ref, near arrives with it
set_input_delay [expr {0.2 * $ref_period}] -clock clk_ref [get_ports near]
set_output_delay [expr {0.2 * $ref_period}] -clock clk_ref \
    [get_ports {boost reg_en preset pump_en band[*] ratio[*] sel_pll gate locked ref_lost cal_fail xo_fail state[*]}]
set_input_delay 0 -clock clk_ref [get_ports por_n]
set_false_path -from [get_ports por_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# every crossing ends in a two-flop synchroniser or a quasi-static count, except the gray count of
# reference edges into cnt_clk, whose bits must arrive within one cnt_clk period of each other
set_false_path -from [get_clocks reg_clk] -to [get_clocks {clk_ref cnt_clk}]
set_false_path -from [get_clocks clk_ref] -to [get_clocks reg_clk]
set_false_path -from [get_clocks cnt_clk] -to [get_clocks {clk_ref reg_clk}]
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks cnt_clk]
