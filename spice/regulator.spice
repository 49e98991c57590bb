.subckt regulator vctrl vreg reg_en iota vdd vss
xcore vctrl vreg vreg reg_en iota vdd vss regulator_core
.ends regulator

* the feedback input is a port of its own so that a testbench can open the loop there
.subckt regulator_core vctrl vfb vreg reg_en iota vdd vss
* tail mirror, 10 ua in, 100 ua tail
xmbias iota iota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xmtail tail iota ten vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10x the diode, for noise
xmten ten reg_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, little drop in series with the tail

* input pair, low vt for the window bottom
xmin1 mir vfb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large for gm and flicker
xmin2 gate vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large for gm and flicker

* mirror load, low vt for headroom at the window top
xmld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for flicker; wide so mir sits near the pass gate and above the tail at 1.6 v
xmld2 gate mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for flicker; matches xmld1

* pass device
xmpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ ring current at 0.3 v headroom, ss

* miller compensation
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf
xrz cz vreg vss sky130_fd_pr__res_high_po_0p35 l=2 $ moves the right half-plane zero out

* off state, pass gate high and vreg pulled low
xmoff gate reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xmenp enb reg_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, min size
xmenn enb reg_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, min size
xmdis vreg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges vreg within about 100 ns

* wire loads
cw_tail tail vss 3f
cw_mir mir vss 3f
cw_gate gate vss 5f
cw_enb enb vss 2f
.ends regulator_core
