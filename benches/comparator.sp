* comparator: threshold and duty of the reference comparator from 20 to 200 mV
.param amp=0.02
* supply ramp, so the latch starts in one of its states
vdd vdd 0 pwl(0 0 50n {vdd})

* source impedance of the amplifier output: 1 kohm and the 5 pF load
vsig sig 0 dc 0.7 sin(0.7 {amp/2} 16meg)
rsig sig xo 1k
xdut xo clk_ref vdd 0 xo_comparator
cload clk_ref 0 20f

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
  linearize v(clk_ref) v(vdd)
  let n = length(v(clk_ref))
  let last = n - 1
  let before = n - 2
  let supply = v(vdd)[$&last]
  let high = v(clk_ref) gt supply / 2
  let rises = last * mean(high[1,$&last] * (1 - high[0,$&before]))
  let duty = 100 * mean(high)
  echo "amplitude $&mv mV: $&rises rises, high $&duty % of the time"
  if rises ge 19
    if threshold eq 0
      let threshold = mv
    end
  else
    let threshold = 0
  end
  if mv ge 100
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
