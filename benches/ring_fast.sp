ring alone: fastest band at the window top, loaded by the level shifter

vvdd vdd 0 {vdd}

* the regulator follows vctrl, so vreg sits at the window top
vvreg vreg 0 {9 * vdd / 12}

* band 7, every capacitor switched out
vband band 0 {vdd}

xring vreg band band band tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter

* wires to the level shifter and its load, as in pll_top
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 30f

.include spice/level_shifter.spice

.ic v(xring.n3)=0
.option method=trap
.control
set num_threads=1
tran 10p 50n
let half = v(vdd)[0] / 2
let ta = -1
let tb = -1
meas tran ta when v(tap_a)=$&half rise=1 td=20n > /dev/null
meas tran tb when v(tap_a)=$&half rise=21 td=20n > /dev/null
if ta > 0 and tb > ta
  let fast = 20 / (tb - ta) * 1e-6
  echo "ring_fast_mhz = $&fast"
else
  echo "ring did not run"
end
.endc
.end
