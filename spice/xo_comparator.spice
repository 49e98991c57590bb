* reference comparator: ac-coupled inverter biased by a replica, a weak keeper
* on its output for hysteresis, and buffers to clk_ref
.subckt xo_comparator xo clk_ref vdd vss

* coupling, bottom plate on xo
xcc xo x sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replica holds x at the input stage's own trip point, so the hysteresis stays
* centred and the duty near 50 %; 1 um length on both keeps their trip points
* within a few millivolts
xmpr vm vm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr vm vm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb x vm vss sky130_fd_pr__res_xhigh_po_0p35 l=34

* input stage; low vt pmos keeps gain at the trip point at 1.71 V
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch; keeper length sets the hysteresis
xmp2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 z y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpk y z vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=6 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmnk y z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffers
xmp3 w z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 w z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 clk_ref w vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn4 clk_ref w vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wiring
cw1 x vss 2f
cw2 vm vss 2f
cw3 y vss 2f
cw4 z vss 2f
cw5 w vss 1f
.ends xo_comparator
