* comparator: threshold and duty of the reference comparator from 20 to 200 mV
.include benches/clk_ref_load.spice
* supply ramp, so the latch starts in one of its states
vdd vdd 0 pwl(0 0 50n {vdd})

* amplitude at xo in volts, peak to peak: a staircase from 20 to 200 mV in
* 10 mV steps, one step every 8 cycles after 1 us for the coupling and the
* replica to settle; each step falls on a zero of the sine, so the drive
* stays continuous and the amplitude grows as a crystal's does at start-up
.param settle = 1u
.param cycles = 8
.param fxo = 16meg
.param tamp = {cycles / fxo}
.param tedge = 1p
.csparam settle_time = {settle}
.csparam step_cycles = {cycles}
* 1 in a mismatch sample, whose only row is the threshold
.csparam mismatch_run = {MC_MM_SWITCH}
vamp amp 0 pwl(
+ 0 0.02
+ {settle + 1 * tamp} 0.02 {settle + 1 * tamp + tedge} 0.03
+ {settle + 2 * tamp} 0.03 {settle + 2 * tamp + tedge} 0.04
+ {settle + 3 * tamp} 0.04 {settle + 3 * tamp + tedge} 0.05
+ {settle + 4 * tamp} 0.05 {settle + 4 * tamp + tedge} 0.06
+ {settle + 5 * tamp} 0.06 {settle + 5 * tamp + tedge} 0.07
+ {settle + 6 * tamp} 0.07 {settle + 6 * tamp + tedge} 0.08
+ {settle + 7 * tamp} 0.08 {settle + 7 * tamp + tedge} 0.09
+ {settle + 8 * tamp} 0.09 {settle + 8 * tamp + tedge} 0.10
+ {settle + 9 * tamp} 0.10 {settle + 9 * tamp + tedge} 0.11
+ {settle + 10 * tamp} 0.11 {settle + 10 * tamp + tedge} 0.12
+ {settle + 11 * tamp} 0.12 {settle + 11 * tamp + tedge} 0.13
+ {settle + 12 * tamp} 0.13 {settle + 12 * tamp + tedge} 0.14
+ {settle + 13 * tamp} 0.14 {settle + 13 * tamp + tedge} 0.15
+ {settle + 14 * tamp} 0.15 {settle + 14 * tamp + tedge} 0.16
+ {settle + 15 * tamp} 0.16 {settle + 15 * tamp + tedge} 0.17
+ {settle + 16 * tamp} 0.17 {settle + 16 * tamp + tedge} 0.18
+ {settle + 17 * tamp} 0.18 {settle + 17 * tamp + tedge} 0.19
+ {settle + 18 * tamp} 0.19 {settle + 18 * tamp + tedge} 0.20)

* amplifier output: 1 kohm into the 5 pF load capacitor of xo; the source
* is raised by |1 + j w r c| at 5 pF, and the swing is read at xo itself
bsig sig 0 v = 0.7 + v(amp) * 1.119 / 2 * sin(2 * pi * {fxo} * time)
rsig sig xo 1k
xcxo xo 0 sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xdut xo clk_ref vdd 0 xo_comparator
xload clk_ref vdd 0 clk_ref_load

.option method=trap
.control
set num_threads=1
* the first step's settle, then 19 steps
let settle = settle_time
let tamp = step_cycles / 16e6
let judged = step_cycles - 2
let tstop = settle + 19 * tamp
save v(clk_ref) v(vdd) v(xo)
* the duty needs steps of 0.25 ns, and a mismatch sample counts edges only,
* which steps of 1 ns resolve (doc/notes/xo.md)
let tmax = 0.25n
if mismatch_run > 0.5
  let tmax = 1n
end
tran 0.1n $&tstop 0 $&tmax
let points = length(time)
echo "transient: $&points time points, largest step $&tmax"
linearize v(clk_ref) v(vdd) v(xo)
let dt = 0.1n
let threshold = 0
let duty_min = 100
let duty_max = 0
let step = 0
while step lt 19
  * every cycle of the step but its first two, on the uniform grid
  let mv = 20 + 10 * step
  let t0 = settle + step * tamp + 2 / 16e6
  let t1 = settle + (step + 1) * tamp
  let i0 = floor(t0 / dt + 0.5)
  let i1 = floor(t1 / dt + 0.5)
  let ib = i0 - 1
  let xo_win = v(xo)[$&i0,$&i1]
  let swing = (vecmax(xo_win) - vecmin(xo_win)) * 1000
  set swing = "$&swing"
  let supply = v(vdd)[$&i1]
  let high = v(clk_ref)[$&i0,$&i1] gt supply / 2
  let before = v(clk_ref)[$&ib,$&i1] gt supply / 2
  let n = length(high)
  let last = n - 1
  let rises = floor(n * mean(high * (1 - before[0,$&last])) + 0.5)
  let duty = 100 * mean(high)
  echo "step $&mv mV: amplitude $swing mV at xo, $&rises rises, high $&duty % of the time"
  * a step counts only with a rise in every judged cycle
  if rises ge judged
    if threshold eq 0
      let threshold = $swing
    end
  else
    let threshold = 0
  end
  if $swing ge 100
    if rises lt judged
      let duty_min = 0
    end
    if duty lt duty_min
      let duty_min = duty
    end
    if duty gt duty_max
      let duty_max = duty
    end
  end
  let step = step + 1
end
if threshold gt 0
  echo "comp_threshold_mv = $&threshold"
end
if mismatch_run < 0.5
  echo "comp_duty_min_pct = $&duty_min"
  echo "comp_duty_max_pct = $&duty_max"
end
.endc
.end
