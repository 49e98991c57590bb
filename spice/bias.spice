* constant-gm bias, 10 uA out of ixo and iota
.subckt bias ixo iota vdd vss

* pmos mirror, 1 um length for output resistance and matching; low vt, because
* the standard pmos diode and the nmos diode needed more than 1.71 V at ss and -40 C
xmp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 ixo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4 iota pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos pair, k = 4
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pg n1 rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs rs vss vss sky130_fd_pr__res_high_po_0p35 l=8.8

* start-up
* st sits high while n1 is low and drives pg into n1; once n1 rises mn3 pulls
* st down and mn4 is cut off, drawing well under 1 uA
xmp5 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3 st n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 pg st n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw1 n1 vss 3f
cw2 pg vss 4f
cw3 rs vss 1f
cw4 st vss 1f
.ends bias
