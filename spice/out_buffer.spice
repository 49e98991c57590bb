.subckt out_buffer clk_mux clk_fabric vdd vss

* first pair
* small, to load the multiplexer lightly
mp1 n1 clk_mux vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the p width for equal edges
mn1 n1 clk_mux vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper of 3
mp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* taper of 3
mn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second pair
* taper of 3
mp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* taper of 3
mn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
* 0.5 pF root, rising edge under 150 ps at ss
mp4 clk_fabric n3 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=12 ad=7.83 as=9.135 pd=57.48 ps=67.06
* 0.5 pF root, falling edge under 150 ps at ss
mn4 clk_fabric n3 vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32

* wire loads
cw1 n1 vss 1f
cw2 n2 vss 2f
cw3 n3 vss 3f
.ends
