* clk_ref's fan-out in the ip: the pfd's two flops, the multiplexer's two
* synchroniser flops and its inverter, and the logic's clock root, with the
* 400 um wire of pll_top
.subckt clk_ref_load clk_ref vdd vss
xpfd_up clk_ref vdd vdd vss vss vdd vdd pfd_up sky130_fd_sc_hd__dfrtp_1
xpfd_near clk_ref vss vdd vss vss vdd vdd pfd_near sky130_fd_sc_hd__dfrtn_1
xmux_r1 clk_ref vss vdd vss vss vdd vdd mux_q1 sky130_fd_sc_hd__dfrtn_1
xmux_r2 clk_ref mux_q1 vdd vss vss vdd vdd mux_q2 sky130_fd_sc_hd__dfrtn_1
xmux_inv clk_ref vss vss vdd vdd mux_cr sky130_fd_sc_hd__inv_1
cw clk_ref vss 40f

* logic clock root; about forty flop clock pins and their wire behind it
xlogic clk_ref vss vss vdd vdd logic_clk sky130_fd_sc_hd__clkbuf_4
cw_logic logic_clk vss 100f
.ends clk_ref_load
