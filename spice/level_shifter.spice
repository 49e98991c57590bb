.subckt level_shifter tap_a tap_b clk_vco vdd vss
* each tap is coupled into an inverter held at its own trip point, so the vreg-level
* swing switches a vdd-level stage at the tap's mean
xca tap_a ga sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, far above the gate load
xcb tap_b gb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, far above the gate load
xra ga xa vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 230 kohm, 23 ns with the coupling cap, well below the slowest band
xrb gb xb vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 230 kohm, 23 ns with the coupling cap, well below the slowest band

* input inverters
xmpa xa ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip near vdd/2
xmna xa ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near vdd/2
xmpb xb gb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip near vdd/2
xmnb xb gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip near vdd/2

* cross-coupled pair
* the two paths are forced to switch together, so each clock edge sits midway between a
* rising edge of one tap and a falling edge of the other and the duty cycle is 50 % whatever
* the ring's own rise and fall times
xmkpa xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weaker than the input inverters
xmkna xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than the input inverters
xmkpb xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weaker than the input inverters
xmknb xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than the input inverters

* second stage, cross-coupled again
xmp2a ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout about 3
xmn2a ya xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout about 3
xmp2b yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balances xa and xb
xmn2b yb xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances xa and xb
xmk2pa yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weaker than the stage
xmk2na yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than the stage
xmk2pb ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weaker than the stage
xmk2nb ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than the stage

* output driver
xmpo clk_vco yb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives div2, the multiplexer and 250 um of wire
xmno clk_vco yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives div2, the multiplexer and 250 um of wire
* dummy load on ya to match yb
xmpd vss ya vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the driver's gate load
xmnd vdd ya vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the driver's gate load

* wire loads
cw_xa xa vss 1f
cw_xb xb vss 1f
cw_ya ya vss 1f
cw_yb yb vss 1f
.ends level_shifter
