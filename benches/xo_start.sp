* xo_start: crystal start-up from a supply ramp with the release counter in the loop
.include benches/crystal.spice
.include benches/clk_ref_load.spice

* supply, 1 us ramp through 0.5 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.5

* blocks
xbias ixo iota vdd 0 bias
xiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore xi xo boost ixo vdd 0 xo_core
* the arm starts from its thermal energy, lm current sqrt(kT/Lm) = 0.65 nA
xcr xi xo crystal ikick=0.65n
xcomp xo clk_ref vdd 0 xo_comparator
xload clk_ref vdd 0 clk_ref_load

* release counter: por_n high 4 us after the ramp, count 1024; the short pulse
* at 0.1 us gives the asynchronous reset the falling edge that Icarus needs
* to leave its unknown start
vpor por_n 0 pwl(0 0 0.1u 0 0.11u {vdd} 0.2u {vdd} 0.21u 0 5u 0 5.05u {vdd})
vsel sel 0 {vdd}
aadc [clk_ref por_n sel sel] [d_clk d_por d_sel1 d_sel0] release_adc
.model release_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
arelease [d_clk d_por d_sel1 d_sel0] [d_boost] release_logic
.model release_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/xo_release.vvp"] delay=5p
adac [d_boost] [boost_u] release_dac
.model release_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
xbuf boost_u 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
cboost boost 0 10f

* step governor, loads nothing: ngspice keeps a transient's largest step over
* a resume, so after the release four sines 45 degrees apart hold the step
* near 0.8 ns by their truncation error at trtol 1; at trtol 7 they allow
* about 2.1 ns, above the largest step of the growth
vpace_a pace_a 0 sin(0 1 60meg 0 0 0)
vpace_b pace_b 0 sin(0 1 60meg 0 0 45)
vpace_c pace_c 0 sin(0 1 60meg 0 0 90)
vpace_d pace_d 0 sin(0 1 60meg 0 0 135)
cpace_a pace_a 0 1p
cpace_b pace_b 0 1p
cpace_c pace_c 0 1p
cpace_d pace_d 0 1p

* keep only the vectors written out
.save v(xo) v(clk_ref) v(boost) v(vdd)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* growth and count at steps of 1.8 ns and trtol 7, on to 50 us after the
* release at trtol 1; without a release the run ends at 1 ms. The release
* moves as the square of the step, and at trtol 7 a step can jump a whole
* clk_ref edge (doc/notes/xo.md)
set xtrtol=7
stop when time > 20u
let tmax = 1.8n
tran 1n 1m 0 $&tmax
delete all
stop when v(boost) < 0.4
resume
let grown = length(time)
let now = time[length(time) - 1]
if now lt 1m
  let until = now + 50u
  delete all
  stop when time > $&until
  set xtrtol=1
  resume
end
let points = length(time)
echo "transient: $&points time points, $&grown to the release, largest step $&tmax"
rusage time traniter tranpoints
wrdata xo_start.txt v(xo) v(clk_ref) v(boost) v(vdd)
.endc
.end
