pll_top with behavioural blocks, development bench
* Development bench only: every leaf block is a behavioural stand-in (B sources,
* switches, XSPICE digital) from benches/dev/blocks_behavioural.spice, and the
* logic is replaced by fixed control ramps. It checks the loop's dynamics, the
* wiring of spice/pll_top.spice and pllmeas.loop. It is never a sign-off bench.
* Run from the project root: ngspice -b benches/dev/loop_behavioural.sp

.param vdd=1.8 ring_mid_ghz=0.512
.include spice/pll_top.spice
.include benches/dev/blocks_behavioural.spice

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2

* controls: band 4, m = 16, gate and regulator on, preset, pump, then lock and switch
vhigh high 0 {vdd}
vlow low 0 0
vreg_en reg_en 0 pwl(0 0 100n 0 100.1n {vdd})
vgate gate 0 pwl(0 0 100n 0 100.1n {vdd})
vpreset preset 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
vpump_en pump_en 0 pwl(0 0 300n 0 300.1n {vdd})
vlocked locked 0 pwl(0 0 7u 0 7.0001u {vdd})
vsel_pll sel_pll 0 pwl(0 0 7.1u 0 7.1001u {vdd})

xpll xi xo low reg_en preset pump_en low low high high high high high
+ sel_pll gate clk_ref cnt_clk fb_clk near clk_fabric vdd 0 pll_top
cfabric clk_fabric 0 0.5p

.option method=trap
.control
set num_threads=1
tran 10p 8.5u 0 45p
set wr_singlescale
set wr_vecnames
wrdata /tmp/loop_behavioural.txt v(clk_ref) v(fb_clk) v(pump_en) v(locked) v(sel_pll) v(gate) v(clk_fabric) v(xpll.clk_vco) v(xpll.vctrl) v(vdd) i(vsupply)
.endc
.end
