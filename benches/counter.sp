* prog_counter at 1.2 times half the ring's top frequency, M = 4, 12, 14, 16

.param fclk = {vdd > 1.85 ? 660e6 : 420e6}
.option method=trap

vdd vdd 0 {vdd}
vfclk fclk_ghz 0 {fclk*1e-9}

* clock source with real edges, one kit inverter
vsrc src 0 pulse(0 {vdd} 0 30p 30p {0.5/fclk-30p} {1/fclk})
xdrv src 0 0 vdd vdd cnt_clk sky130_fd_sc_hd__inv_4
cw cnt_clk 0 5f

* ratio = M - 1
xm4 cnt_clk vdd vdd 0 0 0 fb4 vdd 0 prog_counter
xm12 cnt_clk vdd vdd 0 vdd 0 fb12 vdd 0 prog_counter
xm14 cnt_clk vdd 0 vdd vdd 0 fb14 vdd 0 prog_counter
xm16 cnt_clk vdd vdd vdd vdd 0 fb16 vdd 0 prog_counter
cl4 fb4 0 10f
cl12 fb12 0 10f
cl14 fb14 0 10f
cl16 fb16 0 10f

.tran {0.05/fclk} {120/fclk}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let fclk = v(fclk_ghz)[0] * 1e9
let errors = 0
foreach m 4 12 14 16
  let k = 2
  while k < 6
    let ta = -1
    let tb = -1
    let kb = k + 1
    meas tran ta when v(fb$m)=$&half rise=$&k > /dev/null
    meas tran tb when v(fb$m)=$&half rise=$&kb > /dev/null
    let cycles = (tb - ta) * fclk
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
