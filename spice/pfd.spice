* tri-state pfd with a delayed reset, a short-pulse (near) flag and an on-time limit in lock
.subckt pfd clk_ref fb_clk pump_en limit up dn near vdd vss

* phase flops, d tied high
xfu clk_ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xfd fb_clk vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset path
* one a21boi gate, rstb = !(qup & qdn) & pump_run
* the flops' own reset-to-q delay sets most of the pulse
xrst qup qdn pump_run vss vss vdd vdd rstb sky130_fd_sc_hd__a21boi_2
* on-time limit in lock, pump_run = pump_en & !(busy_d & limit): a pulse still on after the near
* delay resets both flops, which stay reset until the delayed copy clears, so a lost or extra
* reference edge gives one pulse of about the near delay instead of a whole reference period
xlim busy_d limit pump_en vss vss vdd vdd pump_run sky130_fd_sc_hd__a21boi_2
* gate capacitance that centres the pulse in 300 to 600 ps, since ss runs 1.95 times ff
xmtrim vss rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
xbu qup vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xbd qdn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* pulse length test: a delayed copy of (up or dn) samples whether the pulse is still on
xany qup qdn vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
* inverters between the delay cells alternate the edges, so a short pulse survives the chain
xd1 idle vss vss vdd vdd d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xi1 d1 vss vss vdd vdd d1n sky130_fd_sc_hd__inv_1
xd2 d1n vss vss vdd vdd d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xi2 d2 vss vss vdd vdd d2n sky130_fd_sc_hd__inv_1
* gate capacitance that centres the near delay in 1.5 to 3 ns (1.60 ns at ff, 2.86 at ss)
xmnear vss d2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 d2n vss vss vdd vdd d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xi3 d3 vss vss vdd vdd d3n sky130_fd_sc_hd__inv_1
xd4 d3n vss vss vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s25_1
xi4 d4 vss vss vdd vdd d4n sky130_fd_sc_hd__inv_1
xd5 d4n vss vss vdd vdd d5 sky130_fd_sc_hd__clkdlybuf4s25_1
xi5 d5 vss vss vdd vdd busy_d sky130_fd_sc_hd__inv_1
xfs busy_d idle pump_en vss vss vdd vdd short sky130_fd_sc_hd__dfrtp_1

* retimed on the falling clk_ref edge, so near is steady at the rising edge
xfn clk_ref short pump_en vss vss vdd vdd near sky130_fd_sc_hd__dfrtn_1

* wire loads
cw1 qup vss 2f
cw2 qdn vss 2f
cw3 rstb vss 3f
cw7 pump_run vss 1f
cw4 idle vss 2f
cw5 busy_d vss 2f
cw6 short vss 1f
.ends pfd
