* pierce amplifier with momentary detuning: boost raises the bias seventeenfold and
* adds 3.5 pF on each side
.subckt xo_core xi xo boost ixo vdd vss

* nmos mirror from ixo
* 1.25 uA units; three steady, forty-eight more in boost
xmn0 ixo ixo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 pd ixo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 nb ixo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=48 m=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 pd boost nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror, 1:8 into the amplifier, 30 uA steady and 510 uA in boost; low vt
* keeps the load in saturation at 1.71 V. The diode sits near 0.6 V and the load
* near 1.3 V, so both are 2 um long to hold the ratio against drain-induced
* barrier lowering; at 0.5 um the steady ratio was 13 rather than 8
xmp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 xo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the load current follows boost with a time constant of about 10 us, slow
* against the self-bias loop, so xi tracks the falling current at release
xrg1 pd pr vss sky130_fd_pr__res_xhigh_po_0p35 l=170
xrg2 pr pg vss sky130_fd_pr__res_xhigh_po_0p35 l=170
xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* amplifier, 0.5 um length for output resistance
xmna xo xi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 mult=8 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* self-bias, about 1 Mohm
xrb xi xo vss sky130_fd_pr__res_xhigh_po_0p35 l=135

* load capacitors, 5 pF each
xc1 xi vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xc2 xo vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* boost capacitors, 3.5 pF each; switches of about 15 ohm keep their q above 50
xc3 xi si sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xc4 xo so sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xms1 si boost vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2 so boost vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wiring
cw1 pd vss 4f
cw2 pg vss 6f
cw3 nb vss 2f
cw4 pr vss 2f
cw5 si vss 3f
cw6 so vss 3f
.ends xo_core
