* tri-state pfd with a delayed reset and a short-pulse (near) flag
.subckt pfd clk_ref fb_clk pump_en up dn near vdd vss

* phase flops, d tied high
xfu clk_ref vdd rstb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xfd fb_clk vdd rstb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset path; one buffer beyond the gates closes the dead zone and keeps the pulse under 600 ps at ss
xand qup qdn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
xrdly both_n vss vss vdd vdd both_nd sky130_fd_sc_hd__buf_1
xren both_nd pump_en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1

* output drivers
xbu qup vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xbd qdn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2

* pulse length test: a delayed copy of (up or dn) samples whether the pulse is still on
xany qup qdn vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xai idle vss vss vdd vdd busy sky130_fd_sc_hd__inv_1
* inverters between the delay cells alternate the edges, so a short pulse survives the chain
xd1 busy vss vss vdd vdd d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xi1 d1 vss vss vdd vdd d1n sky130_fd_sc_hd__inv_1
xd2 d1n vss vss vdd vdd d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xi2 d2 vss vss vdd vdd d2n sky130_fd_sc_hd__inv_1
xd3 d2n vss vss vdd vdd d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xi3 d3 vss vss vdd vdd d3n sky130_fd_sc_hd__inv_1
xd4 d3n vss vss vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xi4 d4 vss vss vdd vdd d4n sky130_fd_sc_hd__inv_1
xd5 d4n vss vss vdd vdd d5 sky130_fd_sc_hd__clkdlybuf4s50_1
xi5 d5 vss vss vdd vdd d5n sky130_fd_sc_hd__inv_1
xd6 d5n vss vss vdd vdd d6 sky130_fd_sc_hd__clkdlybuf4s25_1
xi6 d6 vss vss vdd vdd busy_d sky130_fd_sc_hd__inv_1
xfs busy_d idle pump_en vss vss vdd vdd short sky130_fd_sc_hd__dfrtp_1

* retimed on the falling clk_ref edge, so near is steady at the rising edge
xfn clk_ref short pump_en vss vss vdd vdd near sky130_fd_sc_hd__dfrtn_1

* wire loads
cw1 qup vss 2f
cw2 qdn vss 2f
cw3 rstb vss 3f
cw4 both_n vss 1f
cw5 both_nd vss 1f
cw6 busy vss 1f
cw7 busy_d vss 2f
cw8 idle vss 2f
cw9 short vss 1f
.ends pfd
