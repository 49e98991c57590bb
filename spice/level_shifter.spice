.subckt level_shifter tap_a tap_b clk_vco vdd vss
* bias
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt keeps the current steady from 1.71 to 1.89 v
xrb pb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10.5 $ about 60 kohm, 20 ua, for 1.8 ghz at ff

* the taps are compared with each other, not with a threshold, so each edge falls where a
* rising tap crosses a falling one and the ring's own rise and fall times drop out.
* comparator a is high when tap_a is above tap_b, comparator b is its mirror image
xmta sa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x bias, fast oa edges keep mismatch from moving them
xm1a da tap_a sa sa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt for a 0.37 v tap common mode, small tap load
xm2a oa tap_b sa sa sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt for a 0.37 v tap common mode, small tap load
xm3a da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, twice minimum length for matching
xm4a oa da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, twice minimum length for matching
xmtb sb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as comparator a
xm1b db tap_b sb sb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as comparator a
xm2b ob tap_a sb sb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as comparator a
xm3b db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as comparator a
xm4b ob db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as comparator a

* inverters
xmpxa xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a matched trip point
xmnxa xa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched trip point
xmpxb xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a matched trip point
xmnxb xb ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a matched trip point

* cross-coupled pair
* both comparators lag the same way on the same edge, so tying xa and xb together puts
* each edge midway between a rising edge of one path and a falling edge of the other
xmkpa xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ near the inverters, averages without holding
xmkna xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ near the inverters, averages without holding
xmkpb xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ near the inverters, averages without holding
xmknb xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ near the inverters, averages without holding

* second stage
xmp2a ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 2
xmn2a ya xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 2
xmp2b yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 2
xmn2b yb xb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2.6x xmn2a, centres the duty cycle at the stronger tails

* output driver
* the pull-up is wider than the usual ratio, with xmn2b, to cancel the later rising edge that
* the long devices above leave on clk_vco
xmpo clk_vco yb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives div2, the multiplexer and 250 um of wire
xmno clk_vco yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives div2, the multiplexer and 250 um of wire

* gate load on ya to match yb
* the drains sit on the rails, so the dummy draws no current
xmpd vdd ya vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the driver
xmnd vss ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the driver

* wire loads
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_da da vss 1f
cw_db db vss 1f
cw_oa oa vss 1f
cw_ob ob vss 1f
cw_xa xa vss 1f
cw_xb xb vss 1f
cw_ya ya vss 1f
cw_yb yb vss 1f
.ends level_shifter
