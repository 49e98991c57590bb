* div2 and prog_counter at 1.2 times the corner's top ring frequency, M = 4, 12, 14, 16

.include spice/prog_counter.spice

.param ftest = 1e9
.param testing = 0
.option method=trap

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

* one div2 and counter per ratio, ratio = M - 1
xd4 clk_test cnt4 vdd 0 div2
xd12 clk_test cnt12 vdd 0 div2
xd14 clk_test cnt14 vdd 0 div2
xd16 clk_test cnt16 vdd 0 div2
xm4 cnt4 vdd vdd 0 0 0 fb4 vdd 0 prog_counter
xm12 cnt12 vdd vdd 0 vdd 0 fb12 vdd 0 prog_counter
xm14 cnt14 vdd 0 vdd vdd 0 fb14 vdd 0 prog_counter
xm16 cnt16 vdd vdd vdd vdd 0 fb16 vdd 0 prog_counter
cw4 cnt4 0 10f
cw12 cnt12 0 10f
cw14 cnt14 0 10f
cw16 cnt16 0 10f
cl4 fb4 0 25f
cl12 fb12 0 25f
cl14 fb14 0 25f
cl16 fb16 0 25f

.control
set num_threads=1

* ring frequency, 40 cycles after 100 ns
tran 20p 160n
let half = v(vdd)[0] / 2
let ta = -1
let tb = -1
meas tran ta when v(clk_vco)=$&half rise=1 td=100n > /dev/null
meas tran tb when v(clk_vco)=$&half rise=41 td=100n > /dev/null
if ta < 0 or tb < 0
  echo "ring did not run, no test frequency"
  let ta = 1
  let tb = 0
end
let ftop = 40 / (tb - ta)
let fdiv = 1.2 * ftop
let ftop_mhz = ftop * 1e-6
let fdiv_mhz = fdiv * 1e-6
echo "top_ring_mhz = $&ftop_mhz"
echo "div2_test_mhz = $&fdiv_mhz"

* dividers at 1.2 times that, with the ring stopped
set ftest = $&fdiv
alterparam ftest = $&fdiv
alterparam testing = 1
reset
alter ven dc = 0
let tstep = 0.02 / $ftest
let tstop = 260 / $ftest
tran $&tstep $&tstop
let half = v(vdd)[0] / 2
let fcnt = $ftest / 2
let errors = 0
foreach m 4 12 14 16
  let k = 2
  while k < 6
    let ta = -1
    let tb = -1
    let kb = k + 1
    meas tran ta when v(fb$m)=$&half rise=$&k > /dev/null
    meas tran tb when v(fb$m)=$&half rise=$&kb > /dev/null
    let cycles = (tb - ta) * fcnt
    if (ta lt 0) or (tb lt 0) or (abs(cycles - $m) gt 0.25)
      let errors = errors + 1
    end
    let k = k + 1
  end
end
let fmax_ok = errors lt 0.5
echo "counter_errors = $&errors"
echo "counter_fmax_ok = $&fmax_ok"
.endc
.end
