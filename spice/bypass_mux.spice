.subckt bypass_mux clk_ref clk_vco sel_pll gate clk_mux vdd vss

* pll side synchroniser, falling edges of clk_vco
* sets only once the reference side is seen cleared
xdv sel_n en_ref vss vss vdd vdd dv sky130_fd_sc_hd__nor2_1
* negative edge with clear, the only such cell in the kit
xv1 clk_vco dv gate vss vss vdd vdd qv1 sky130_fd_sc_hd__dfrtn_1
* negative edge with clear, the only such cell in the kit
xv2 clk_vco qv1 gate vss vss vdd vdd en_vco sky130_fd_sc_hd__dfrtn_1

* reference side synchroniser, falling edges of clk_ref
* sets only once the pll side is seen cleared
xdr sel_pll en_vco vss vss vdd vdd dr sky130_fd_sc_hd__nor2_1
* negative edge with clear, the only such cell in the kit
xr1 clk_ref dr gate vss vss vdd vdd qr1 sky130_fd_sc_hd__dfrtn_1
* negative edge with clear, the only such cell in the kit
xr2 clk_ref qr1 gate vss vss vdd vdd en_ref sky130_fd_sc_hd__dfrtn_1
* minimum size, static select
xsel sel_pll vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1

* clock delay pairs
* The gating nand sees each clock one inverter pair after the flops do, so an
* enable that settles late in the low phase still arrives before the next rise.
* light load on the level shifter
xcv1 clk_vco vss vss vdd vdd cv_n sky130_fd_sc_hd__inv_1
* drives one nand input
xcv2 cv_n vss vss vdd vdd cv sky130_fd_sc_hd__inv_2
* light load on the comparator
xcr1 clk_ref vss vss vdd vdd cr_n sky130_fd_sc_hd__inv_1
* drives one nand input
xcr2 cr_n vss vss vdd vdd cr sky130_fd_sc_hd__inv_2

* gating and merge, nand pairs
* n stack on the rise, one p on the fall
xgv cv en_vco vss vss vdd vdd gv_n sky130_fd_sc_hd__nand2_2
* n stack on the rise, one p on the fall
xgr cr en_ref vss vss vdd vdd gr_n sky130_fd_sc_hd__nand2_2
* drives the output buffer
xmrg gv_n gr_n vss vss vdd vdd clk_mux sky130_fd_sc_hd__nand2_2

* wire loads
cw1 en_vco vss 3f
cw2 en_ref vss 3f
cw3 qv1 vss 1f
cw4 qr1 vss 1f
cw5 dv vss 1f
cw6 dr vss 1f
cw7 cv_n vss 1f
cw8 cv vss 2f
cw9 cr_n vss 1f
cw10 cr vss 2f
cw11 gv_n vss 2f
cw12 gr_n vss 2f
cw13 sel_n vss 1f
.ends
