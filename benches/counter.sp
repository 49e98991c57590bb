* div2 and prog_counter at 1.2 times the corner's top ring frequency, M = 4, 12, 14, 16

.include spice/prog_counter.spice

.param ftest = 1e9
.param testing = 0
.option method=trap klu

vdd vdd 0 {vdd}

* top of the range: fastest band at the window top, as in pll_top
xbias ixo iota vdd 0 bias
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vctrl vsrc 0 {9 * vdd / 12}
xrctrl vsrc vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10
ven en_src 0 {vdd}
xren en_src reg_en 0 sky130_fd_pr__res_high_po_0p35 l=1
vband band_src 0 {vdd}
xrb band_src band 0 sky130_fd_pr__res_high_po_0p35 l=1
xregulator vctrl vreg reg_en iota vdd 0 regulator
xring vreg band band band tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2_ring clk_vco cnt_ring vdd 0 div2
cw_vctrl vctrl 0 20f
cw_vreg vreg 0 15f
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 25f
cw_cnt_ring cnt_ring 0 10f
.ic v(xring.n3)=0

* test clock, off until the second run; a sine through two kit inverters gives real edges
* without the breakpoints of a pulse source, which stalled the time step
vsrc src 0 sin({vdd * testing / 2} {vdd * testing / 2} {ftest})
xdrv1 src 0 0 vdd vdd src_n sky130_fd_sc_hd__inv_1
xdrv2 src_n 0 0 vdd vdd clk_test sky130_fd_sc_hd__inv_4
cw_clk_test clk_test 0 25f

* one div2 and counter, its ratio pins driven by sources that each run sets
xdiv2 clk_test cnt vdd 0 div2
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
xcounter cnt r0 r1 r2 r3 0 fb vdd 0 prog_counter
cw_cnt cnt 0 10f
cl_fb fb 0 25f

.control
set num_threads=1

* ring frequency, 10 cycles after 25 ns
* the regulator and ring settle within 0.02 % by 25 ns at every corner; the trapezoidal
* rule reads the ring 0.1 to 0.3 % slow at 14 ps, a step that divides no corner's period
save v(clk_vco) v(vdd)
tran 14p 45n
let half = v(vdd)[0] / 2
let ta = -1
let tb = -1
meas tran ta when v(clk_vco)=$&half rise=1 td=25n > /dev/null
meas tran tb when v(clk_vco)=$&half rise=11 td=25n > /dev/null
if ta < 0 or tb < 0
  echo "ring did not run, no test frequency"
  let ta = 1
  let tb = 0
end
let ftop = 10 / (tb - ta)
let fdiv = 1.2 * ftop
let ftop_mhz = ftop * 1e-6
let fdiv_mhz = fdiv * 1e-6
echo "top_ring_mhz = $&ftop_mhz"
echo "div2_test_mhz = $&fdiv_mhz"

* divider and counter at 1.2 times that, with the ring stopped, once for each ratio
* (M - 1 on the pins); a run covers the counter's start from any state (up to 16 counts
* before its first feedback edge) and the two periods of M after that edge
set ftest = $&fdiv
alterparam ftest = $&fdiv
alterparam testing = 1
reset
alter ven dc = 0
save v(fb) v(vdd)
* each run makes a new plot, so what crosses runs is kept in variables
* 16 steps a test clock period; 100 moved the counter's timing by less than 20 ps
let tstep = 0.0625 / $ftest
set tstep = "$&tstep"
let fcnt = $ftest / 2
set fcnt = "$&fcnt"
set errors = 0
foreach m 4 12 14 16
  let ratio = $m - 1
  let bit0 = ratio - 2 * floor(ratio / 2)
  let bit1 = floor(ratio / 2) - 2 * floor(ratio / 4)
  let bit2 = floor(ratio / 4) - 2 * floor(ratio / 8)
  let bit3 = floor(ratio / 8)
  let r0v = bit0 * v(vdd)[0]
  let r1v = bit1 * v(vdd)[0]
  let r2v = bit2 * v(vdd)[0]
  let r3v = bit3 * v(vdd)[0]
  alter vr0 dc = $&r0v
  alter vr1 dc = $&r1v
  alter vr2 dc = $&r2v
  alter vr3 dc = $&r3v
  let tstop = 2 * (16 + 2 * $m + 2) / $ftest
  tran $tstep $&tstop
  let half = v(vdd)[0] / 2
  let k = 1
  while k < 3
    let ta = -1
    let tb = -1
    let kb = k + 1
    meas tran ta when v(fb)=$&half rise=$&k > /dev/null
    meas tran tb when v(fb)=$&half rise=$&kb > /dev/null
    let cycles = (tb - ta) * $fcnt
    echo "M $m, fb_clk period $&k: $&cycles counter clock periods"
    if (ta lt 0) or (tb lt 0) or (abs(cycles - $m) gt 0.25)
      let errors = $errors + 1
      set errors = "$&errors"
    end
    let k = k + 1
  end
end
let fmax_ok = $errors lt 0.5
echo "counter_errors = $errors"
echo "counter_fmax_ok = $&fmax_ok"
.endc
.end
