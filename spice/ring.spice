.subckt ring vreg band0 band1 band2 tap_a tap_b vdd vss
* stages in a row, stage 5 feeds back to stage 1 over the whole row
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
.ends ring

.subckt ring_stage in out vreg sw0 sw1 sw2 vss
* inverter, four fingers each: two shared drain strips, three wide source strips
xmp dp in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=3.48 as=14.22 pd=25.16 ps=40.74 $ shortest low-vt pmos, 2x nmos width
xmn dn in vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=1.74 as=7.11 pd=13.16 ps=22.74 $ min length for speed
* the resistors flatten the frequency's rise with vreg; the pull-up one is shorter
* because the long pmos already limits the rising edge
xrp out dp vss sky130_fd_pr__res_high_po_1p41 l=0.6 $ about 0.15 kohm
xrn out dn vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ about 0.3 kohm

* band capacitors, binary; the met3 bottom plates face the switches, so their
* substrate capacitance loads the stage only through the capacitor
xc0 out b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ unit, about 32 ff
xc1 out b1 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ 2 units
xc2 out b2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 4 units
* the switches are resistive on purpose: a capacitor then weighs less in the fast bands,
* whose edges are short against its switch time constant, which evens the band steps.
* bits 1 and 2 are narrower than binary because a narrow switch conducts less per width
xs0 b0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min width, long for band steps
xs1 b1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.3 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ 1.8x bit 0
xs2 b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.3 ad=0.22 as=0.441 pd=2.1 ps=4.2 $ two fingers of bit 1 on one shared drain, less junction on b2
.ends ring_stage
