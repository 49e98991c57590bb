* pll_ctrl for the transistor loop run, co-simulated in Icarus through d_cosim
* vhigh is the logic high level (pass the corner's supply)
* the caller must start por_n low so that the logic's asynchronous reset sees an edge
* clk_ref, fb_clk and cnt_clk must come from circuits (or a sine through a kit buffer), never from
* a pulse source, because ngspice 45 then stops with "timestep too small" at a later breakpoint
* the build is build/loop/ctrl_pll.vvp, with the shortened start-up of the loop run

.subckt ctrl_pll por_n clk_ref near fb_clk cnt_clk band_p0 band_p1 band_p2
+ boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 sel_pll gate locked ref_lost vdd vss
+ vhigh=1.8

* inputs, threshold at mid-supply
ain [por_n clk_ref near fb_clk cnt_clk band_p2 band_p1 band_p0]
+ [d_por_n d_clk_ref d_near d_fb_clk d_cnt_clk d_band_p2 d_band_p1 d_band_p0]
+ ctrl_adc
.model ctrl_adc adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=2p fall_delay=2p

* logic; one input and one output vector, msb first
adut [d_por_n d_clk_ref d_near d_fb_clk d_cnt_clk d_band_p2 d_band_p1 d_band_p0]
+ [d_boost d_reg_en d_preset d_pump_en d_band2 d_band1 d_band0 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_sel_pll d_gate d_locked d_ref_lost]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/loop/ctrl_pll.vvp"] delay=5p

* outputs
aout [d_boost d_reg_en d_preset d_pump_en d_band2 d_band1 d_band0 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_sel_pll d_gate d_locked d_ref_lost]
+ [boost_u reg_en_u preset_u pump_en_u band2_u band1_u band0_u ratio3_u ratio2_u ratio1_u ratio0_u
+ sel_pll_u gate_u locked ref_lost]
+ ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=50p t_fall=50p

* kit buffers, so the blocks see real edges and a real source; locked and ref_lost are status only
xbuf_boost   boost_u   vss vss vdd vdd boost   sky130_fd_sc_hd__buf_2
xbuf_reg_en  reg_en_u  vss vss vdd vdd reg_en  sky130_fd_sc_hd__buf_2
xbuf_preset  preset_u  vss vss vdd vdd preset  sky130_fd_sc_hd__buf_2
xbuf_pump_en pump_en_u vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2
xbuf_band0   band0_u   vss vss vdd vdd band0   sky130_fd_sc_hd__buf_2
xbuf_band1   band1_u   vss vss vdd vdd band1   sky130_fd_sc_hd__buf_2
xbuf_band2   band2_u   vss vss vdd vdd band2   sky130_fd_sc_hd__buf_2
xbuf_ratio0  ratio0_u  vss vss vdd vdd ratio0  sky130_fd_sc_hd__buf_2
xbuf_ratio1  ratio1_u  vss vss vdd vdd ratio1  sky130_fd_sc_hd__buf_2
xbuf_ratio2  ratio2_u  vss vss vdd vdd ratio2  sky130_fd_sc_hd__buf_2
xbuf_ratio3  ratio3_u  vss vss vdd vdd ratio3  sky130_fd_sc_hd__buf_2
xbuf_sel_pll sel_pll_u vss vss vdd vdd sel_pll sky130_fd_sc_hd__buf_2
xbuf_gate    gate_u    vss vss vdd vdd gate    sky130_fd_sc_hd__buf_2

.ends ctrl_pll
