.subckt out_buffer clk_mux clk_fabric vdd vss

* first pair
* small, to load the multiplexer lightly
xmp1 n1 clk_mux vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* half the p width, equal edges
xmn1 n1 clk_mux vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* taper of about 3.3
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* taper of about 3.3
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second pair
* taper of about 3.3
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
* taper of about 3.3
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 0.5 pF root, rising edge near 120 ps at ss
xmp4 clk_fabric n3 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=20 ad=13.05 as=14.35 pd=95.8 ps=105.4
* 0.5 pF root, falling edge near 120 ps at ss
xmn4 clk_fabric n3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* wire loads
cw1 n1 vss 1f
cw2 n2 vss 2f
cw3 n3 vss 3f
.ends
