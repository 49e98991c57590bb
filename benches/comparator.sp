* comparator: threshold and duty of the reference comparator from 20 to 200 mV
.include benches/clk_ref_load.spice
.param amp=0.02
* supply ramp, so the latch starts in one of its states
vdd vdd 0 pwl(0 0 50n {vdd})

* amplifier output: 1 kohm into the 5 pF load capacitor of xo; the source
* is raised by |1 + j w r c| at 5 pF, and the swing is read at xo itself
vsig sig 0 dc 0.7 sin(0.7 {amp * 1.119 / 2} 16meg)
rsig sig xo 1k
xcxo xo 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xdut xo clk_ref vdd 0 xo_comparator
xload clk_ref vdd 0 clk_ref_load

.option method=trap
.control
set num_threads=1
let threshold = 0
let duty_min = 100
let duty_max = 0
let mv = 20
while mv le 200
  let amp_v = mv * 1e-3
  alterparam amp = $&amp_v
  reset
  * 1 us to settle, then 20 cycles counted on a uniform grid
  tran 0.1n 2.25u 1u 0.1n
  meas tran xo_high max v(xo) from=1u to=2.25u > /dev/null
  meas tran xo_low min v(xo) from=1u to=2.25u > /dev/null
  let swing = (xo_high - xo_low) * 1000
  set swing = "$&swing"
  linearize v(clk_ref) v(vdd)
  let n = length(v(clk_ref))
  let last = n - 1
  let before = n - 2
  let supply = v(vdd)[$&last]
  let high = v(clk_ref) gt supply / 2
  let rises = last * mean(high[1,$&last] * (1 - high[0,$&before]))
  let duty = 100 * mean(high)
  echo "amplitude $swing mV at xo: $&rises rises, high $&duty % of the time"
  if rises ge 19
    if threshold eq 0
      let threshold = $swing
    end
  else
    let threshold = 0
  end
  if $swing ge 100
    if rises lt 19
      let duty_min = 0
    end
    if duty lt duty_min
      let duty_min = duty
    end
    if duty gt duty_max
      let duty_max = duty
    end
  end
  let mv = mv + 10
end
if threshold gt 0
  echo "comp_threshold_mv = $&threshold"
end
echo "comp_duty_min_pct = $&duty_min"
echo "comp_duty_max_pct = $&duty_max"
.endc
.end
