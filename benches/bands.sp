bands: ring frequency of every band at the control window's ends and middle

* supply and bias
vvdd vdd 0 {vdd}
xbias ixo iota vdd 0 bias
* stands in for the crystal amplifier's diode
xmixo ixo ixo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through about 10 kohm of poly
vctrl vsrc 0 1.05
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
xring vreg band0 band1 band2 tap_a tap_b vdd 0 ring
xlevel_shifter tap_a tap_b clk_vco vdd 0 level_shifter
xdiv2 clk_vco cnt_clk vdd 0 div2

* wire loads as in pll_top, plus the multiplexer and counter inputs
cw_vreg vreg 0 15f
cw_tap_a tap_a 0 5f
cw_tap_b tap_b 0 5f
cw_clk_vco clk_vco 0 30f
cw_cnt_clk cnt_clk 0 15f

* kick the ring off its balance point
.ic v(xring.n3)=0

.option method=trap
.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"
destroy all
let vsup = $supply
let vh = 0.5 * vsup
let nfail = 0
echo "band,vctrl_v,freq_mhz" > bands.csv

* 8 bands by 5 control voltages; 1.0 and 1.1 v give the gain only
let freq = vector(40)
let duty_lo = 100
let duty_hi = 0
let div_ok = 1
let volts = vector(5)
let volts[0] = 0.75
let volts[1] = 1.0
let volts[2] = 1.05
let volts[3] = 1.1
let volts[4] = 1.35
let tsettle = 6e-9

let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alter vband0 dc = bit0 * vsup
  alter vband1 dc = bit1 * vsup
  alter vband2 dc = bit2 * vsup
  let iv = 0
  while iv < 5
    let vc = volts[iv]
    alter vctrl dc = vc
    * the slow bands and the window bottom get longer runs
    let tstop = 26e-9
    if code < 4
      let tstop = 36e-9
    end
    if iv = 0
      let tstop = 1.6 * tstop
    end
    tran 15p $&tstop
    * a first period sets how many whole periods fit in the window
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(clk_vco)=$&vh rise=1 td=$&tsettle > /dev/null
    meas tran t2 when v(clk_vco)=$&vh rise=2 td=$&tsettle > /dev/null
    if t1 > 0 and t2 > t1
      let nper = floor((tstop - 0.5e-9 - t1) / (t2 - t1)) - 1
      let nrise = nper + 1
      let tn = -1
      let tfa = -1
      let tf = -1
      meas tran tn when v(clk_vco)=$&vh rise=$&nrise td=$&tsettle > /dev/null
      meas tran tfa when v(clk_vco)=$&vh fall=1 td=$&tsettle > /dev/null
      let nfall = nper
      if tfa < t1
        let nfall = nper + 1
      end
      meas tran tf when v(clk_vco)=$&vh fall=$&nfall td=$&tsettle > /dev/null
      * divider: its rising edges over the same window
      let ncnt = floor((nper - 1) / 2)
      let ncrise = ncnt + 1
      let tc1 = -1
      let tc2 = -1
      meas tran tc1 when v(cnt_clk)=$&vh rise=1 td=$&t1 > /dev/null
      meas tran tc2 when v(cnt_clk)=$&vh rise=$&ncrise td=$&t1 > /dev/null
      if tn > t1 and tf > t1
        let period = (tn - t1) / nper
        let f = 1e-6 / period
        let duty = 100 * (tf - t1 - (nper - 1) * period) / period
        let freq[code * 5 + iv] = f
        if duty < duty_lo
          let duty_lo = duty
        end
        if duty > duty_hi
          let duty_hi = duty
        end
        * a wrong ratio is off by a third or more; the margin covers settling over short windows
        if ncnt > 0 and tc1 > 0 and tc2 > tc1
          let fcnt = 1e-6 * ncnt / (tc2 - tc1)
          if abs(fcnt / f - 0.5) > 0.025
            let div_ok = 0
          end
        else
          let div_ok = 0
        end
        if iv = 0 or iv = 2 or iv = 4
          echo "$&code,$&vc,$&f" >> bands.csv
        end
      else
        let nfail = nfail + 1
      end
    else
      let nfail = nfail + 1
    end
    destroy all
    let iv = iv + 1
  end
  let code = code + 1
end

if nfail > 0
  echo "bands: $&nfail points gave no clock, no figures"
  quit 1
end

* figures
let band_low = freq[0]
let band_high = freq[7 * 5 + 4]
let overlap_min = 1e9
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
  echo "band $&k at mid-window: $&mid mhz, gain $&gain per volt"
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
    let lo_next = freq[k * 5 + 5]
    let hi_next = freq[k * 5 + 9]
    let mid_next = freq[k * 5 + 7]
    let wide = hi - lo
    if hi_next - lo_next > wide
      let wide = hi_next - lo_next
    end
    let overlap = 100 * (hi - lo_next) / wide
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let step = 100 * abs(ln(mid_next / mid))
    let step = 100 * (exp(step / 100) - 1)
    if step > step_max
      let step_max = step
    end
  end
  let k = k + 1
end
let mid_span = mid_fast / mid_slow

echo "band_low_mhz = $&band_low"
echo "band_high_mhz = $&band_high"
echo "band_overlap_pct = $&overlap_min"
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
.endc
.end
