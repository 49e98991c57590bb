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

* nmos mirror, 10 uA a unit; long for output resistance and match
* three units steered, so icp*r is 3/13 of vdd/2 (0.21 V at tt)
xmnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndn nsink iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xmnpb pdiode iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
* buffer tail twice icp, so the dummy node holds through long pulses
xmntail tail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6

* pmos mirror, 30 uA; wide for 0.3 V headroom at the top of the window
* the diode is 2.5 % narrower to offset its higher drain voltage, which leaves up and dn within 2 % at every corner
xmpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=2 ad=2.26 as=2.26 pd=16.18 ps=16.18 m=8 mult=8
xmpup psrc pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8

* steering switches, minimum length for low charge
xmpsw vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsd dummy upd psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnsw vctrl dnd nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsd dummy dnb nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy buffer, low-vt pair reaches the 0.75 V window bottom
xmbp bdiode vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn dummy dummy tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-vt load keeps the pair saturated at the 1.35 V window top
xmbd bdiode bdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbo dummy bdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the dummy node through long pulses
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* wire loads
cw1 psrc vss 3f
cw2 nsink vss 3f
cw3 dummy vss 5f
cw4 pdiode vss 5f
cw5 tail vss 2f
cw6 bdiode vss 2f
cw7 iref vss 5f
cw8 upb vss 1f
cw9 upd vss 1f
cw10 dnb vss 1f
cw11 dnd vss 1f
cw12 dni vss 1f
.ends charge_pump
