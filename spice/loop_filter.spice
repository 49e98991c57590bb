* second-order loop filter with a preset to the middle of the control window
.subckt loop_filter vctrl preset vdd vss

* filter
* one unit of the pump reference resistor, so icp*r is a resistor ratio
xr vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=29
* 60 x 1.82 pF, zero near 210 khz with the 6.95 kohm resistor; at ff it rises to 310 khz
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60 mult=60
* 1.46 pF, pole near 16 mhz, worth 2 deg of margin at the lowest crossover
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* preset divider to 7/12 of vdd, 0.6 kohm so that c1 settles within 1 us
* top units are shorter to make up for the head switch
xinv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
* head switch, the divider draws nothing with preset low
xmph dtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
xrt1 dtop t1 vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrt2 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrt3 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrt4 t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrt5 t4 mid vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrb1 mid b1 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb2 b1 b2 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb3 b2 b3 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb4 b3 b4 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb5 b4 b5 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb6 b5 b6 vss sky130_fd_pr__res_high_po_5p73 l=2.4
xrb7 b6 vss vss sky130_fd_pr__res_high_po_5p73 l=2.4

* transmission gates to vctrl and to the r-c1 node, so c1 does not charge through r
xmnv vctrl preset mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpv vctrl presetb mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnz zero preset mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmpz zero presetb mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2

* wire loads; c1 spans about 250 um
cw1 zero vss 25f
cw2 mid vss 10f
cw3 vctrl vss 10f
cw4 dtop vss 3f
cw5 presetb vss 5f
.ends loop_filter
