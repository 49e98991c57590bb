* behavioural stand-ins for the leaf blocks, same names and ports, for benches/dev/loop_behavioural.sp only
* they are not product blocks and never enter a sign-off deck

.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)

* reference
.subckt xo_core xi xo boost ixo vdd vss
rxi xi vss 1meg
rboost boost vss 1meg
rixo ixo vss 50k
bxo xo vss v = 0.9 + 0.4*sin(2*pi*16e6*time)
.ends xo_core

.subckt xo_comparator xo clk_ref vdd vss
bcomp clk_ref vss v = v(vdd)*(0.5 + 0.5*tanh(1000*(v(xo) - 0.9)))
.ends xo_comparator

.subckt bias ixo iota vdd vss
ixo vdd ixo 10u
iota vdd iota 10u
.ends bias

* detector, pump, filter
.subckt pump_ref iref vdd vss
iref vdd iref 40u
.ends pump_ref

.subckt pfd clk_ref fb_clk pump_en up dn near vdd vss
aref [clk_ref fb_clk pump_en] [dref dfb den] bridge_in
ahigh high pullup
alow low pulldown
aup high dref low clear qup nqup flop
adn high dfb low clear qdn nqdn flop
aboth [qup qdn] both and_reset
aoff den off inverter
aclear [both off] clear or_fast
aout [qup qdn] [up dn] bridge_out
rnear near vss 100k
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
.model and_reset d_and(rise_delay=400e-12 fall_delay=10e-12)
.model or_fast d_or(rise_delay=10e-12 fall_delay=10e-12)
.model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.ends pfd

.subckt charge_pump up dn iref vctrl vdd vss
riref iref vss 10k
bpump vss vctrl i = 40u*(v(up) - v(dn))/1.8
.ends charge_pump

* series r and c1, parallel c2; preset holds both capacitors at the window's middle
.subckt loop_filter vctrl preset vdd vss
r1 vctrl n1 7k
c1 n1 vss 250p
c2 vctrl vss 3p
vmid mid vss 1.05
spreset vctrl mid preset vss switch_on
spreset1 n1 mid preset vss switch_on
.model switch_on sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends loop_filter

* oscillator
.subckt regulator vctrl vreg reg_en iota vdd vss
riota iota vss 50k
btrack target vss v = v(vctrl)*u(v(reg_en) - 0.9)
rpole target vreg 1k
cpole vreg vss 8p
.ends regulator

* ring_mid_ghz at mid-window in band 4 (a deck parameter), 17 % a band, gain 1.1 per volt of log frequency
.subckt ring vreg band0 band1 band2 tap_a tap_b vdd vss
rband0 band0 vss 1meg
rband1 band1 vss 1meg
rband2 band2 vss 1meg
bfreq ghz vss v = {ring_mid_ghz}*pow(1.17, u(v(band0) - 0.9) + 2*u(v(band1) - 0.9) + 4*u(v(band2) - 0.9) - 4)*exp(1.1*(v(vreg) - 1.05))
aosc ghz phase oscillator
ainv phase nphase inverter
aout [phase nphase] [tap_a tap_b] bridge_out
.model oscillator d_osc(cntl_array=[0 2] freq_array=[0 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ring

.subckt level_shifter tap_a tap_b clk_vco vdd vss
bshift clk_vco vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(tap_a) - v(tap_b))))
.ends level_shifter

* feedback divider, fixed at m = 16
.subckt div2 clk_vco cnt_clk vdd vss
ain [clk_vco] [dclk] bridge_in
adiv dclk dout half
aout [dout] [cnt_clk] bridge_out
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
.ends div2

.subckt prog_counter cnt_clk ratio0 ratio1 ratio2 ratio3 fb_clk vdd vss
rratio0 ratio0 vss 1meg
rratio1 ratio1 vss 1meg
rratio2 ratio2 vss 1meg
rratio3 ratio3 vss 1meg
ain [cnt_clk] [dclk] bridge_in
adiv dclk dout sixteen
aout [dout] [fb_clk] bridge_out
.model sixteen d_fdiv(div_factor=16 high_cycles=8 i_count=5 rise_delay=10e-12 fall_delay=10e-12)
.ends prog_counter

* fabric clock
.subckt bypass_mux clk_ref clk_vco sel_pll gate clk_mux vdd vss
bmux clk_mux vss v = u(v(gate) - 0.9)*(v(sel_pll) > 0.9 ? v(clk_vco) : v(clk_ref))
.ends bypass_mux

* the resistor draws a nominal 9 mW so that the power measurement has a known answer
.subckt out_buffer clk_mux clk_fabric vdd vss
bbuf clk_fabric vss v = v(clk_mux)
rload vdd vss 360
.ends out_buffer
