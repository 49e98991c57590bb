.subckt ring vreg band0 band1 band2 tap_a tap_b vdd vss
xstage1 n5 tap_a vreg sw0 sw1 sw2 vss ring_stage
xstage2 tap_a tap_b vreg sw0 sw1 sw2 vss ring_stage
xstage3 tap_b n3 vreg sw0 sw1 sw2 vss ring_stage
xstage4 n3 n4 vreg sw0 sw1 sw2 vss ring_stage
xstage5 n4 n5 vreg sw0 sw1 sw2 vss ring_stage

* band switch drivers, a low bit switches its capacitors in
xmd0p sw0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, min size
xmd0n sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, min size
xmd1p sw1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, min size
xmd1n sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, min size
xmd2p sw2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, min size
xmd2n sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, min size

* wire loads
cw_tap_a tap_a vss 2f
cw_tap_b tap_b vss 2f
cw_n3 n3 vss 2f
cw_n4 n4 vss 2f
cw_n5 n5 vss 3f
cw_sw0 sw0 vss 5f
cw_sw1 sw1 vss 5f
cw_sw2 sw2 vss 5f
.ends ring

.subckt ring_stage in out vreg sw0 sw1 sw2 vss
* inverter
xmp dp in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ min length for speed, 2x nmos width
xmn dn in vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ min length for speed
* the poly resistors set most of the stage current, so the frequency follows vreg nearly linearly
xrp out dp vss sky130_fd_pr__res_high_po_1p41 l=3 $ about 0.7 kohm, light starving
xrn out dn vss sky130_fd_pr__res_high_po_1p41 l=3 $ about 0.7 kohm, light starving

* band capacitors, binary
xc0 out b0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ unit, about 27 ff
xc1 out b1 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=7.4 $ 2 units
xc2 out b2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ 4 units
* the switches are kept resistive on purpose: a capacitor then weighs less in the fast
* bands, whose edges are short against its switch time constant, which evens the band steps
xs0 b0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, long for band steps
xs1 b1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x bit 0
xs2 b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x bit 0

* wire loads
cw_dp dp vss 1f
cw_dn dn vss 1f
cw_b0 b0 vss 0.5f
cw_b1 b1 vss 0.5f
cw_b2 b2 vss 0.5f
.ends ring_stage
