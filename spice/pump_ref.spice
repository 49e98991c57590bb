* pump reference: iref = (vdd/2) / (14 filter resistor units), so icp*r tracks vdd only
.subckt pump_ref iref vdd vss

* half-vdd tap, about 10 ua
* high_po, because the voltage terms of the xhigh_po model overflow in the whole loop's operating point at ss
xdiv1 vdd half vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv2 half vss vss sky130_fd_pr__res_high_po_0p35 l=100
* tap filter, keeps divider noise out of the pump current
xchalf half vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* ota tail bias, about 4 uA from a poly resistor
xrbias vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=40
* long for a low-current diode
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier, low-vt pair for the half-vdd input
* non-inverting input on the mirror diode side
xmnp dpos sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn gate half tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd dpos dpos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpo gate dpos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole at the gate; the sense node pole sits near 15 mhz
xcc vdd gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6

* current source and output copy, long for matching at unequal drains
xmps sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
xmpout iref gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4

* 14 units of the loop filter resistor
xr1 sense s1 vss sky130_fd_pr__res_high_po_1p41 l=29
xr2 s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=29
xr3 s2 s3 vss sky130_fd_pr__res_high_po_1p41 l=29
xr4 s3 s4 vss sky130_fd_pr__res_high_po_1p41 l=29
xr5 s4 s5 vss sky130_fd_pr__res_high_po_1p41 l=29
xr6 s5 s6 vss sky130_fd_pr__res_high_po_1p41 l=29
xr7 s6 s7 vss sky130_fd_pr__res_high_po_1p41 l=29
xr8 s7 s8 vss sky130_fd_pr__res_high_po_1p41 l=29
xr9 s8 s9 vss sky130_fd_pr__res_high_po_1p41 l=29
xr10 s9 s10 vss sky130_fd_pr__res_high_po_1p41 l=29
xr11 s10 s11 vss sky130_fd_pr__res_high_po_1p41 l=29
xr12 s11 s12 vss sky130_fd_pr__res_high_po_1p41 l=29
xr13 s12 s13 vss sky130_fd_pr__res_high_po_1p41 l=29
xr14 s13 vss vss sky130_fd_pr__res_high_po_1p41 l=29

* wire loads
cw1 half vss 5f
cw2 sense vss 10f
cw3 gate vss 5f
cw4 tail vss 2f
cw5 dpos vss 2f
cw6 iref vss 20f
.ends pump_ref
