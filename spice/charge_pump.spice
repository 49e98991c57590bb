* current-steering charge pump, dummy node held at vctrl by a unity-gain buffer
.subckt charge_pump up dn iref vctrl vdd vss

* switch drive
* the dummy switch moves one gate after the vctrl switch, so the vctrl side makes before it breaks
* at turn-on and a source that floats at turn-off spills into the dummy node, not into vctrl
xiu1 up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xiu2 upb vss vss vdd vdd upd sky130_fd_sc_hd__inv_1
xid1 dn vss vss vdd vdd dni sky130_fd_sc_hd__inv_1
xid2 dni vss vss vdd vdd dnd sky130_fd_sc_hd__inv_1
xid3 dnd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1

* nmos mirror of 9.2 uA units, 8 x 4 um for output resistance and match
* two units steered, so icp*r is 2/14 of vdd/2 (0.129 V at tt), which the ring's gain of 2 to 3 per volt needs
xmnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndn nsink iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmnpb pdiode iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* buffer tail three times icp
xmntail tail iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6

* pmos mirror, 18.5 uA; wide for 0.3 V headroom at the top of the window
* the diode is 2.5 % narrower to offset its higher drain voltage, which leaves up and dn within 2 % at every corner
xmpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=2 ad=2.26 as=2.26 pd=16.18 ps=16.18 m=8 mult=8
xmpup psrc pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8

* steering switches, minimum length for low charge
xmpsw vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsd dummy upd psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsw vctrl dnd nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsd dummy dnb nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy buffer, two stages so that a held up or dn leaves the dummy node within 4 mV of vctrl
* low-vt pair reaches the 0.75 V window bottom, dummy on the diode side because the output stage inverts
xmbp bdiode dummy tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn bout vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-vt load keeps the pair saturated at the 1.35 V window top
xmbd bdiode bdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbo bout bdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output stage at the diode's current density, so bout rests at bdiode
* the sink carries three times icp
xmbq dummy bout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmnout dummy iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6
* miller capacitor with a nulling resistor near 1/gm of the output stage
xcc bout cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xrz cz dummy vss sky130_fd_pr__res_high_po_0p35 l=1
* kept small, since a larger load on dummy pulls the output pole under the crossover
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* wire loads
cw1 psrc vss 3f
cw2 nsink vss 3f
cw3 dummy vss 5f
cw4 pdiode vss 5f
cw5 tail vss 2f
cw6 bdiode vss 2f
cw13 bout vss 2f
cw14 cz vss 1f
cw7 iref vss 5f
cw8 upb vss 1f
cw9 upd vss 1f
cw10 dnb vss 1f
cw11 dnd vss 1f
cw12 dni vss 1f
.ends charge_pump
