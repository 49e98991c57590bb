bands: ring frequency of every band across the control window, temperature drift and level shifter duty

* supply and bias
vvdd vdd 0 {vdd}
xbias ixo iota vdd 0 bias
* stands in for the crystal amplifier's diode
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run temperature, read back by the control block
btemp temp_now 0 v=temper
* run time, read back to halt each transient at its window
btime time_now 0 v=time

* control voltage through about 10 kohm of poly
vctrl vsrc 0 {7 * vdd / 12}
xrctrl vsrc vctrl 0 sky130_fd_pr__res_high_po_0p35 l=10
cw_vctrl vctrl 0 20f

* digital inputs through 1 kohm
ven en_src 0 {vdd}
xren en_src reg_en 0 sky130_fd_pr__res_high_po_0p35 l=1
vband0 b0_src 0 0
vband1 b1_src 0 0
vband2 b2_src 0 0
xrb0 b0_src band0 0 sky130_fd_pr__res_high_po_0p35 l=1
xrb1 b1_src band1 0 sky130_fd_pr__res_high_po_0p35 l=1
xrb2 b2_src band2 0 sky130_fd_pr__res_high_po_0p35 l=1

* oscillator path
xregulator vctrl vreg reg_en iota vdd 0 regulator
xring vreg band0 band1 band2 ring_a ring_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2 clk_vco cnt_clk vdd 0 div2

* level shifter inputs: the ring's taps for every band point, and for the last run of the
* deck two trapezoids through 1 kohm of poly, about a ring stage's output resistance.
* the side not in use is opened with 1 tohm, so no idle second level shifter and divider
* are simulated with every band point
rring_a ring_a tap_a 1m
rring_b ring_b tap_b 1m
rfast_a fast_tap_a tap_a 1e12
rfast_b fast_tap_b tap_b 1e12
vfast_a fast_a_src 0 0
vfast_b fast_b_src 0 0
xrfast_a fast_a_src fast_tap_a 0 sky130_fd_pr__res_high_po_0p35 l=1
xrfast_b fast_b_src fast_tap_b 0 sky130_fd_pr__res_high_po_0p35 l=1

* wire loads as in pll_top, plus the multiplexer and counter inputs
cw_vreg vreg 0 15f
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 30f
cw_cnt_clk cnt_clk 0 15f

* kick the ring off its balance point
.ic v(xring.n3)=0

* nodes that the operating point leaves floating are held at their level in the running circuit
* through 1 megohm and let go within the first picosecond. left to the solver, they made jobs at
* ff and -40 c reach their operating point only by the transient fallback. 1 megohm is weak
* against a conducting device and strong against an off one's leakage.
* the bottom plate of an open band switch follows its stage output. left at the 0 v its junction
* gives, a plate on a high stage would start a whole swing low and take microseconds to recover
* (band 7 reads 0.17 % slow at 30 ns). the plates are named as in the extracted ring
bhold1_0 xring.xstage1_b0 ring_a i = 1u * (v(xring.xstage1_b0) - v(ring_a)) * max(0, 1 - time / 1p)
bhold1_1 xring.xstage1_b1 ring_a i = 1u * (v(xring.xstage1_b1) - v(ring_a)) * max(0, 1 - time / 1p)
bhold1_2 xring.xstage1_b2 ring_a i = 1u * (v(xring.xstage1_b2) - v(ring_a)) * max(0, 1 - time / 1p)
bhold2_0 xring.xstage2_b0 ring_b i = 1u * (v(xring.xstage2_b0) - v(ring_b)) * max(0, 1 - time / 1p)
bhold2_1 xring.xstage2_b1 ring_b i = 1u * (v(xring.xstage2_b1) - v(ring_b)) * max(0, 1 - time / 1p)
bhold2_2 xring.xstage2_b2 ring_b i = 1u * (v(xring.xstage2_b2) - v(ring_b)) * max(0, 1 - time / 1p)
bhold3_0 xring.xstage3_b0 xring.n3 i = 1u * (v(xring.xstage3_b0) - v(xring.n3)) * max(0, 1 - time / 1p)
bhold3_1 xring.xstage3_b1 xring.n3 i = 1u * (v(xring.xstage3_b1) - v(xring.n3)) * max(0, 1 - time / 1p)
bhold3_2 xring.xstage3_b2 xring.n3 i = 1u * (v(xring.xstage3_b2) - v(xring.n3)) * max(0, 1 - time / 1p)
bhold4_0 xring.xstage4_b0 xring.n4 i = 1u * (v(xring.xstage4_b0) - v(xring.n4)) * max(0, 1 - time / 1p)
bhold4_1 xring.xstage4_b1 xring.n4 i = 1u * (v(xring.xstage4_b1) - v(xring.n4)) * max(0, 1 - time / 1p)
bhold4_2 xring.xstage4_b2 xring.n4 i = 1u * (v(xring.xstage4_b2) - v(xring.n4)) * max(0, 1 - time / 1p)
bhold5_0 xring.xstage5_b0 xring.n5 i = 1u * (v(xring.xstage5_b0) - v(xring.n5)) * max(0, 1 - time / 1p)
bhold5_1 xring.xstage5_b1 xring.n5 i = 1u * (v(xring.xstage5_b1) - v(xring.n5)) * max(0, 1 - time / 1p)
bhold5_2 xring.xstage5_b2 xring.n5 i = 1u * (v(xring.xstage5_b2) - v(xring.n5)) * max(0, 1 - time / 1p)
* one node of the divider is dynamic at either level of clk_vco. y low and qb high is its state
* after a rising clock edge and after the falling edge that follows
bhold_y xdiv2.y 0 i = 1u * v(xdiv2.y) * max(0, 1 - time / 1p)
bhold_qb xdiv2.qb vdd i = 1u * (v(xdiv2.qb) - v(vdd)) * max(0, 1 - time / 1p)

* 1 in a mismatch sample, whose only row is the band overlap
.csparam mismatch_run = {MC_MM_SWITCH}
* --at every_job=1 runs every job at a temperature point or in a sample, for a full look there
.param every_job = 0
.csparam every_job_run = {every_job}
* --at step_scale=0.5 halves every largest step, for a second look at the time grid
.param step_scale = 1
.csparam step_scale_run = {step_scale}

.option method=trap
.control
set num_threads=1
op
let vsup = v(vdd)
let tnow = v(temp_now)
set supply = "$&vsup"
set run_temp = "$&tnow"
set title = "$curplottitle"
destroy all
let vsup = $supply
let run_temp = $run_temp
let vh = 0.5 * vsup
let nfail = 0
echo "band,vctrl_v,freq_mhz" > bands.csv

* run kinds: 0 every job, 1 a mismatch sample, 2 a temperature point.
* signoff writes the corner and temperature into the title line and nothing else tells a
* temperature point from the corner's own run, so a point at the corner's own temperature
* (125 c at ss, -40 c at ff) and any unknown title run every job
let run_kind = 0
let own_temp = run_temp
strstr at_tt "$title" "* run at tt,"
strstr at_ss "$title" "* run at ss,"
strstr at_ff "$title" "* run at ff,"
if $at_tt = 0
  let own_temp = 27
end
if $at_ss = 0
  let own_temp = 125
end
if $at_ff = 0
  let own_temp = -40
end
if abs(run_temp - own_temp) > 0.5
  let run_kind = 2
end
if mismatch_run > 0.5
  let run_kind = 1
end
if every_job_run > 0.5
  let run_kind = 0
end
if run_kind = 1
  echo "mismatch sample: every band at the window's ends, band_overlap_pct only"
end
if run_kind = 2
  echo "temperature point $&run_temp c away from the corner's own $&own_temp c: band middles and drift, drift_room_pct only"
end

* control window as fractions of vdd, the preset level in the middle
* the two points 50 mv either side of the middle give the gain only
let volts = vector(5)
let volts[0] = 5 * vsup / 12
let volts[1] = 7 * vsup / 12 - 0.05
let volts[2] = 7 * vsup / 12
let volts[3] = 7 * vsup / 12 + 0.05
let volts[4] = 9 * vsup / 12

* the search runs at the run's temperature, the chosen band must still cover
* its target at the opposite end of the range
let other_temp = 125
if run_temp > 42.5
  let other_temp = -40
end
let targets = vector(3)
let targets[0] = 384
let targets[1] = 448
let targets[2] = 512
let chosen = vector(3)

* jobs: 8 bands by 5 control voltages at the run's temperature, then the chosen
* band of each target at the window's ends at the other temperature
let njobs = 46
let freq = vector(40)
let drift = vector(6)
let duty_lo = 100
let duty_hi = 0
let div_ok = 1

* frequency window: it opens once the regulator has settled from the stalled ring of the
* operating point, 35 ns into each job at ss (to 0.024 % at 125 c) and at any corner this deck
* does not know, 25 ns at tt and 20 ns at ff, 5 ns later for a job above 42.5 c, where the
* regulator settles more slowly. it holds whole periods over at least 4 ns, an even number of
* them when more than one because the divider's load makes alternate periods differ. a nominal
* band point holds at least four, so that the divider check sees a whole cnt_clk period. no job
* runs past 200 ns
let open_cool = 35e-9
let open_hot = 35e-9
if $at_tt = 0
  let open_cool = 25e-9
  let open_hot = 30e-9
end
if $at_ff = 0
  let open_cool = 20e-9
  let open_hot = 25e-9
end
let window_least = 4e-9
let run_cap = 200e-9

* largest step: 15 ps, or a 180th of the period of the next faster band at the same control
* voltage where that is longer (a 120th in a sample or a temperature point), up to 60 ps. the
* bands run from 7 down, so that period is known
let steps_per_period = 180
let step_least = 15e-12 * step_scale_run
let step_most = 60e-12 * step_scale_run

let job = 0
while job < njobs
  * a mismatch sample runs the window's ends, a temperature point the middles and the drift jobs
  if job >= 40 and run_kind = 1
    break
  end
  if job < 40 and run_kind = 1 and job % 5 > 0 and job % 5 < 4
    let job = job + 1
    continue
  end
  if job < 40 and run_kind = 2 and job % 5 <> 2
    let job = job + 1
    continue
  end

  let job_temp = run_temp
  if job < 40
    let code = 7 - floor(job / 5)
    let iv = job % 5
    let point = code * 5 + iv
  else
    if job = 40
      * nearest mid-window frequency, as the search's last step picks
      let kt = 0
      while kt < 3
        let best = 0
        let k = 0
        while k < 8
          if abs(freq[k * 5 + 2] - targets[kt]) < abs(freq[best * 5 + 2] - targets[kt])
            let best = k
          end
          let k = k + 1
        end
        let chosen[kt] = best
        let kt = kt + 1
      end
      option temp = $&other_temp
    end
    let job_temp = other_temp
    let target_index = floor((job - 40) / 2)
    let code = chosen[target_index]
    let iv = 4 * ((job - 40) % 2)

    * a band chosen for an earlier target has run already
    let same = -1
    let kp = 0
    while kp < target_index
      if chosen[kp] = code
        let same = kp
      end
      let kp = kp + 1
    end
    if same >= 0
      let drift[job - 40] = drift[2 * same + (job - 40) % 2]
      let job = job + 1
      continue
    end
  end
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alter vband0 dc = bit0 * vsup
  alter vband1 dc = bit1 * vsup
  alter vband2 dc = bit2 * vsup
  let vc = volts[iv]
  alter vctrl dc = vc

  let nmin = 1
  if job < 40 and run_kind = 0
    let nmin = 4
  end

  let window_start = open_cool
  if job_temp > 42.5
    let window_start = open_hot
  end
  * a sample's window ends and a temperature point's band middles feed only the overlap and the
  * band choice, which 0.05 % on a frequency moves by under 0.05 points, so they open 5 ns sooner
  if job < 40 and run_kind > 0
    let window_start = window_start - 5e-9
  end

  * a drift job takes its bound from the same point at the run's temperature, where the corner's
  * run has it, and from the band's middle otherwise. the other temperature moves a window end by
  * under 1.8 times, and a window top is at most 2.5 times its middle
  let fast_bound = 0
  if job < 40 and code < 7
    let fast_bound = freq[point + 5]
  end
  if job >= 40
    let fast_bound = freq[code * 5 + 2] * (1 + 1.5 * iv / 4)
    if run_kind = 0
      let fast_bound = 2 * freq[code * 5 + iv]
    end
  end
  * a sample and a temperature point judge no duty, and their band points hold four periods
  * on a coarser step, so 120 steps a period are enough there
  let job_steps = steps_per_period
  if run_kind > 0
    let job_steps = 120
  end
  let step = step_least
  if fast_bound > 0
    let step = 1e-6 / (fast_bound * job_steps) * step_scale_run
    if step < step_least
      let step = step_least
    end
    if step > step_most
      let step = step_most
    end
  end
  let step_ps = 1e12 * step
  echo "band $&code at $&vc v: largest step $&step_ps ps"

  * the level shifter's edges stay as short in every band, so a coarser step misplaces each
  * crossing of clk_vco by up to about 10 ps (0.12 % of a single 7.7 ns period at ss and -40 c,
  * 38 ps). a job on a step over 1.5 times the least holds at least four periods
  if step > 1.5 * step_least and nmin < 4
    let nmin = 4
  end

  * the run halts at the window start, then where the edges still wanted should have passed,
  * counted on from the last rising edge with the last period, until they are there or the
  * cap is reached
  let nwant = 0
  let nseen = 0
  let period_est = 0
  let going = 1
  let tgo = window_start
  delete all
  stop when v(time_now) > $&tgo
  tran $&step $&run_cap
  while going > 0
    * rising edges of clk_vco, counted where both samples lie inside the window
    let npt = length(time)
    let tnow = time[npt - 1]
    let ilast = npt - 1
    let iprior = npt - 2
    let high = v(clk_vco) gt vh
    let later = high[1,$&ilast]
    let earlier = high[0,$&iprior]
    let tprior = time[0,$&iprior]
    let edge = later * (1 - earlier)
    let counted = edge * (tprior gt window_start)
    let nseen = floor(mean(counted) * (npt - 1) + 0.5)
    let tedge = edge * tprior
    let tlast = vecmax(tedge)
    let tback = vecmax(tedge * (tprior lt tlast))

    if tback > 0
      let period_est = tlast - tback
      if nwant = 0
        let nwant = nmin
        if nwant * period_est < window_least
          let nwant = ceil(window_least / period_est)
        end
        if nwant > 1
          let nwant = 2 * ceil(nwant / 2)
        end
      end
    end
    let going = 0
    if tnow < run_cap - 1e-12
      if tback > 0
        if nseen < nwant + 1
          let ahead = nwant + 1 - nseen
          if nseen = 0
            let ahead = nwant + ceil((window_start - tlast) / period_est)
          end
          let tgo = tlast + 1.01 * ahead * period_est + 20e-12
          if tgo < tnow + 0.1 * period_est
            let tgo = tnow + 0.1 * period_est
          end
          let going = 1
        end
      else
        let tgo = tnow + 20e-9
        let going = 1
      end
    end
    if going > 0
      if tgo > run_cap
        let tgo = run_cap
      end
      delete all
      stop when v(time_now) > $&tgo
      resume
    end
  end

  * whole periods in the window: as many as wanted, or as the cap left
  let nper = nwant
  if nseen - 1 < nper
    let nper = nseen - 1
    if nper > 1
      let nper = 2 * floor(nper / 2)
    end
  end
  let f = 0
  if nper > 0
    * measures start a quarter period before the first edge counted, where clk_vco is steady,
    * because a crossing that straddles td is misplaced by up to a time step
    let tquiet = vecmin(counted * tprior + (1 - counted) * run_cap) - 0.25 * period_est
    let nrise = nper + 1
    let t1 = -1
    let tn = -1
    let tfa = -1
    let tf = -1
    meas tran t1 when v(clk_vco)=$&vh rise=1 td=$&tquiet > /dev/null
    meas tran tn when v(clk_vco)=$&vh rise=$&nrise td=$&tquiet > /dev/null
    meas tran tfa when v(clk_vco)=$&vh fall=1 td=$&tquiet > /dev/null
    let nfall = nper
    if tfa < t1
      let nfall = nper + 1
    end
    meas tran tf when v(clk_vco)=$&vh fall=$&nfall td=$&tquiet > /dev/null

    if tn > t1 and tf > t1
      let period = (tn - t1) / nper
      let f = 1e-6 / period
      let duty = 100 * (tf - t1 - (nper - 1) * period) / period
    end
    * duty and divider are judged at the corner's own temperature only, without mismatch
    if f > 0 and job < 40 and run_kind = 0
      echo "band $&code at $&vc v: duty $&duty percent"
      if duty < duty_lo
        let duty_lo = duty
      end
      if duty > duty_hi
        let duty_hi = duty
      end

      * divider: whole cnt_clk periods between its first rising edge in the window and tn,
      * counted with the window's mean clk_vco period
      let cnt_high = v(cnt_clk) gt vh
      let cnt_later = cnt_high[1,$&ilast]
      let cnt_earlier = cnt_high[0,$&iprior]
      let cnt_edge = cnt_later * (1 - cnt_earlier) * (tprior gt t1)
      let ncnt_seen = floor(mean(cnt_edge) * (npt - 1) + 0.5)
      let tc1 = -1
      let tc2 = -1
      let ncnt = 0
      if ncnt_seen > 0
        meas tran tc1 when v(cnt_clk)=$&vh rise=1 td=$&t1 > /dev/null
        let ncnt = floor((tn - tc1) / (2 * period))
      end
      let ncrise = ncnt + 1
      if ncnt > 0 and ncnt_seen >= ncrise
        meas tran tc2 when v(cnt_clk)=$&vh rise=$&ncrise td=$&t1 > /dev/null
      end

      * a wrong ratio is off by a third or more
      if ncnt > 0 and tc1 > 0 and tc2 > tc1
        let fcnt = 1e-6 * ncnt / (tc2 - tc1)
        if abs(fcnt / f - 0.5) > 0.025
          let div_ok = 0
          echo "divider off its ratio: band $&code at $&vc v, $&fcnt mhz against $&f mhz"
        end
      else
        let div_ok = 0
        echo "divider gave under one period: band $&code at $&vc v"
      end
    end
  end

  * a ring too slow for two rising edges in its window by the cap is taken as two periods
  * there, more than it has, which can only raise band_low and lower the overlap, tuning and
  * drift room
  if f = 0 and iv = 0
    let f = 1e-6 * 2 / (run_cap - window_start)
    echo "band $&code at $&vc v gave under two edges in its window, taken as $&f mhz"
  end
  if f > 0
    if job < 40
      let freq[point] = f
      echo "band $&code at $&vc v: $&f mhz"
      if iv = 0 or iv = 2 or iv = 4
        echo "$&code,$&vc,$&f" >> bands.csv
      end
    else
      let drift[job - 40] = f
    end
  else
    let nfail = nfail + 1
    echo "band $&code at $&vc v gave no clock"
  end
  destroy all
  let job = job + 1
end
option temp = $&run_temp

if nfail > 0
  echo "bands: $&nfail points gave no clock, no figures"
  quit 1
end

if run_kind = 0
  * level shifter and divider at 1.2 times the fastest point, from taps as wide as the window top
  * tap_b is tap_a inverted and one stage later, 216 degrees behind
  let fast_period = 1e-6 / (1.2 * freq[39])
  let fast_edge = 0.3 * fast_period
  let fast_width = 0.5 * fast_period - fast_edge
  let fast_delay = 0.6 * fast_period
  let fast_top = volts[4]
  alter @vfast_a[pulse] = [ 0 $&fast_top 0 $&fast_edge $&fast_edge $&fast_width $&fast_period ]
  alter @vfast_b[pulse] = [ 0 $&fast_top $&fast_delay $&fast_edge $&fast_edge $&fast_width $&fast_period ]
  alter rring_a = 1e12
  alter rring_b = 1e12
  alter rfast_a = 1m
  alter rfast_b = 1m
  alter vctrl dc = 0
  delete all
  let fast_stop = 6e-9 + 24 * fast_period
  let fast_step = 10e-12 * step_scale_run
  tran $&fast_step $&fast_stop
  let ta = -1
  let tb = -1
  let tfall = -1
  let tc1 = -1
  let tc2 = -1
  meas tran ta when v(clk_vco)=$&vh rise=1 td=6n > /dev/null
  meas tran tb when v(clk_vco)=$&vh rise=21 td=6n > /dev/null
  meas tran tfall when v(clk_vco)=$&vh fall=1 td=$&ta > /dev/null
  meas tran tc1 when v(cnt_clk)=$&vh rise=1 td=$&ta > /dev/null
  meas tran tc2 when v(cnt_clk)=$&vh rise=9 td=$&ta > /dev/null
  if ta > 0 and tb > ta and tfall > ta
    let period = (tb - ta) / 20
    let fast_freq = 1e-6 / period
    let fast_duty = 100 * (tfall - ta) / period
    echo "level shifter at $&fast_freq mhz from trapezoid taps: duty $&fast_duty percent"
    if fast_duty < duty_lo
      let duty_lo = fast_duty
    end
    if fast_duty > duty_hi
      let duty_hi = fast_duty
    end
    if tc1 > 0 and tc2 > tc1
      let fcnt = 1e-6 * 8 / (tc2 - tc1)
      if abs(fcnt / fast_freq - 0.5) > 0.025
        let div_ok = 0
        echo "divider off its ratio at $&fast_freq mhz: $&fcnt mhz"
      end
    else
      let div_ok = 0
      echo "divider gave no edges at $&fast_freq mhz"
    end
  else
    echo "bands: the level shifter gave no clock at 1.2 times the fastest point"
    quit 1
  end
  destroy all
end

* figures
let overlap_min = 1e9
if run_kind < 2
  let k = 0
  while k < 7
    let lo = freq[k * 5]
    let hi = freq[k * 5 + 4]
    let lo_next = freq[k * 5 + 5]
    let hi_next = freq[k * 5 + 9]
    let wide = hi - lo
    if hi_next - lo_next > wide
      let wide = hi_next - lo_next
    end
    let overlap = 100 * (hi - lo_next) / wide
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let k = k + 1
  end
end

if run_kind = 0
  let band_low = freq[0]
  let band_high = freq[7 * 5 + 4]
  let step_max = 0
  let tune_min = 1e9
  let gain_min = 1e9
  let gain_max = -1e9
  let mid_fast = 0
  let mid_slow = 1e9
  let k = 0
  while k < 8
    let lo = freq[k * 5]
    let hi = freq[k * 5 + 4]
    let mid = freq[k * 5 + 2]
    let gain = ln(freq[k * 5 + 3] / freq[k * 5 + 1]) / 0.1
    echo "band $&k: $&lo, $&mid, $&hi mhz at the window's bottom, middle and top, gain $&gain per volt"
    if hi / lo < tune_min
      let tune_min = hi / lo
    end
    if gain < gain_min
      let gain_min = gain
    end
    if gain > gain_max
      let gain_max = gain
    end
    if mid > mid_fast
      let mid_fast = mid
    end
    if mid < mid_slow
      let mid_slow = mid
    end
    if k < 7
      let mid_next = freq[k * 5 + 7]
      let step = 100 * abs(ln(mid_next / mid))
      let step = 100 * (exp(step / 100) - 1)
      if step > step_max
        let step_max = step
      end
    end
    let k = k + 1
  end
  let mid_span = mid_fast / mid_slow
end

* drift: the least room, in percent of the target, between the target and the nearer
* window end of its band at the other temperature
let drift_min = 1e9
if run_kind <> 1
  let kt = 0
  while kt < 3
    let target = targets[kt]
    let band = chosen[kt]
    let lo = drift[2 * kt]
    let hi = drift[2 * kt + 1]
    let room = 100 * (hi / target - 1)
    if 100 * (1 - lo / target) < room
      let room = 100 * (1 - lo / target)
    end
    echo "$&target mhz: band $&band chosen at $&run_temp c spans $&lo to $&hi mhz at $&other_temp c, room $&room percent"
    if room < drift_min
      let drift_min = room
    end
    let kt = kt + 1
  end
end

if run_kind = 0
  echo "band_low_mhz = $&band_low"
  echo "band_high_mhz = $&band_high"
end
if run_kind < 2
  echo "band_overlap_pct = $&overlap_min"
end
if run_kind = 0
  echo "mid_fast_mhz = $&mid_fast"
  echo "mid_slow_mhz = $&mid_slow"
  echo "mid_span = $&mid_span"
  echo "mid_step_pct = $&step_max"
  echo "tune_min = $&tune_min"
  echo "gain_mid_min_per_v = $&gain_min"
  echo "gain_mid_max_per_v = $&gain_max"
  echo "duty_min_pct = $&duty_lo"
  echo "duty_max_pct = $&duty_hi"
  echo "div2_ok = $&div_ok"
end
if run_kind <> 1
  echo "drift_room_pct = $&drift_min"
end
.endc
.end
