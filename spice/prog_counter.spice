.subckt prog_counter cnt_clk ratio0 ratio1 ratio2 ratio3 load fb_clk vdd vss

* clock tree, eight flops
* light load on div2
xck1 cnt_clk vss vss vdd vdd ckn sky130_fd_sc_hd__clkinv_2
* drives eight clock pins
xck2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_4

* count state, down from ratio to 0
* both outputs save inverters in the next-state logic
xq0 ck n0 vss vss vdd vdd q0 qn0 sky130_fd_sc_hd__dfxbp_1
* both outputs save inverters in the next-state logic
xq1 ck n1 vss vss vdd vdd q1 qn1 sky130_fd_sc_hd__dfxbp_1
* both outputs save inverters in the next-state logic
xq2 ck n2 vss vss vdd vdd q2 qn2 sky130_fd_sc_hd__dfxbp_1
* both outputs save inverters in the next-state logic
xq3 ck n3 vss vss vdd vdd q3 qn3 sky130_fd_sc_hd__dfxbp_1

* decrement
* minimum size, off the clock path
xd1 q1 q0 vss vss vdd vdd d1 sky130_fd_sc_hd__xnor2_1
* minimum size, off the clock path
xb2 q1 q0 vss vss vdd vdd b2 sky130_fd_sc_hd__nor2_1
* minimum size, off the clock path
xd2 q2 b2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1
* minimum size, off the clock path
xb3 q2 q1 q0 vss vss vdd vdd b3 sky130_fd_sc_hd__nor3_1
* minimum size, off the clock path
xd3 q3 b3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1

* reload at zero or while loading
* minimum size, off the clock path
xm0 qn0 ratio0 reload vss vss vdd vdd n0 sky130_fd_sc_hd__mux2_1
* minimum size, off the clock path
xm1 d1 ratio1 reload vss vss vdd vdd n1 sky130_fd_sc_hd__mux2_1
* minimum size, off the clock path
xm2 d2 ratio2 reload vss vss vdd vdd n2 sky130_fd_sc_hd__mux2_1
* minimum size, off the clock path
xm3 d3 ratio3 reload vss vss vdd vdd n3 sky130_fd_sc_hd__mux2_1

* load holds the count at ratio; two flops put the first feedback edge after release
* exactly M cycles behind the first counter clock edge that sees load low
* minimum size, static while counting
xl1 ck load vss vss vdd vdd load1 sky130_fd_sc_hd__dfxtp_1
* minimum size, static while counting
xl2 ck load1 vss vss vdd vdd load2 sky130_fd_sc_hd__dfxtp_1
* drives four select pins
xrl zero load2 vss vss vdd vdd reload sky130_fd_sc_hd__or2_2

* terminal count, registered one cycle early
* count is 1 next to zero
xz1 qn0 q1 q2 q3 vss vss vdd vdd one sky130_fd_sc_hd__nor4_1
* drives the reload gate
xz2 ck one vss vss vdd vdd zero sky130_fd_sc_hd__dfxtp_2

* feedback clock, high for counts 0 and ratio
* count is 1 or 0
xf1 q3 q2 q1 vss vss vdd vdd low sky130_fd_sc_hd__nor3_1
* drives the detector and the logic
xf2 ck low vss vss vdd vdd fb_clk sky130_fd_sc_hd__dfxtp_4

* wire loads
cw1 ckn vss 1f
cw2 ck vss 6f
cw3 q0 vss 3f
cw4 qn0 vss 2f
cw5 q1 vss 3f
cw6 q2 vss 3f
cw7 q3 vss 2f
cw8 zero vss 4f
cw9 one vss 1f
cw10 low vss 1f
cw11 load1 vss 1f
cw12 load2 vss 1f
cw13 reload vss 4f
.ends
