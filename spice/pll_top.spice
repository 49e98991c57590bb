* pll_top: crystal reference, ring pll and fabric clock path, leaf blocks wired together

* blocks built on kit cells, which are leaves of their own
.include pfd.spice
.include charge_pump.spice
.include loop_filter.spice
.include prog_counter.spice
.include bypass_mux.spice

.subckt pll_top xi xo boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3
+ sel_pll gate locked clk_ref cnt_clk fb_clk near clk_fabric vdd vss

* reference
xxo_core xi xo boost ixo vdd vss xo_core
xcomparator xo clk_ref vdd vss xo_comparator
xbias ixo iota vdd vss bias

* phase detector, pump, filter
xpump_ref iref vdd vss pump_ref
xpfd clk_ref fb_clk pump_en locked up dn near vdd vss pfd
xcharge_pump up dn iref vctrl vdd vss charge_pump
xloop_filter vctrl preset vdd vss loop_filter

* oscillator
xregulator vctrl vreg reg_en iota vdd vss regulator
xring vreg band0 band1 band2 tap_a tap_b vdd vss ring
xlevel_shifter tap_a tap_b clk_vco vdd vss level_shifter

* feedback divider
xdiv2 clk_vco cnt_clk vdd vss div2
xcounter cnt_clk ratio0 ratio1 ratio2 ratio3 preset fb_clk vdd vss prog_counter

* fabric clock
xbypass_mux clk_ref clk_vco sel_pll gate clk_mux vdd vss bypass_mux
xout_buffer clk_mux clk_fabric vdd vss out_buffer

* wire loads between blocks
cw_ixo ixo vss 30f $ 300 um, bias to the crystal amplifier
cw_iota iota vss 25f $ 250 um, bias to the regulator
cw_iref iref vss 10f $ 100 um
cw_clk_ref clk_ref vss 40f $ 400 um, comparator to pfd, multiplexer and logic
cw_up up vss 5f $ 50 um
cw_dn dn vss 5f $ 50 um
cw_near near vss 10f $ 100 um, to the logic
cw_vctrl vctrl vss 20f $ 200 um, pump, filter and regulator input
cw_vreg vreg vss 15f $ 150 um, wide strap over the ring
cw_tap_a tap_a vss 5f $ 50 um
cw_tap_b tap_b vss 5f $ 50 um
cw_clk_vco clk_vco vss 25f $ 250 um, to div2 and the multiplexer
cw_cnt_clk cnt_clk vss 10f $ 100 um
cw_fb_clk fb_clk vss 25f $ 250 um, counter to pfd and logic
cw_clk_mux clk_mux vss 5f $ 50 um
.ends pll_top
