regulator: bandwidth, loop margin, dropout, tracking and noise with the ring as load

vvdd vdd 0 {vdd}

* bias, four blocks for seven regulators
xbias1 iota_a1 iota_a2 vdd 0 bias
xbias2 iota_a3 iota_b1 vdd 0 bias
xbias3 iota_b2 iota_b3 vdd 0 bias
xbias4 iota_c spare vdd 0 bias
xmspare spare spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

ven en_src 0 {vdd}
xren en_src reg_en 0 sky130_fd_pr__res_high_po_0p35 l=1

* window bottom, middle and top as fractions of the supply
.param vlow={vdd*5/12} vmid={vdd*7/12} vtop={vdd*9/12}

* ac load: a running ring has no bias point for .ac, so each regulator sees a kit
* resistor drawing the fastest band's average current at its control voltage and a
* mim capacitor holding the charge the ring moves each cycle (i / (v f)); the
* sizes below are replaced by the ones the running ring gives at the corner
.subckt ring_load vreg vss rlen=10 cside=17
xrload vreg vss vss sky130_fd_pr__res_high_po_5p73 l={rlen}
xcload vreg vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
.ends ring_load
.param rlen1=110 cside1=16 rlen2=51 cside2=17 rlen3=37 cside3=17.5

* load devices measured at the corner, two sizes of each
vrt1 rt1 0 1
vrt2 rt2 0 1
xrt1 rt1 0 0 sky130_fd_pr__res_high_po_5p73 l=20
xrt2 rt2 0 0 sky130_fd_pr__res_high_po_5p73 l=120
vct1 ct1 0 dc 0 ac 1
vct2 ct2 0 dc 0 ac 1
xct1 ct1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xct2 ct2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* closed loop, window bottom, middle and top
* about 0.5 kohm of source resistance, which adds 3 nv/rthz to the noise figure
vsrc_a1 vc_a1 0 dc {vlow} ac 1
vsrc_a2 vc_a2 0 dc {vmid} ac 1
vsrc_a3 vc_a3 0 dc {vtop} ac 1
xrc_a1 vc_a1 vctrl_a1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xrc_a2 vc_a2 vctrl_a2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xrc_a3 vc_a3 vctrl_a3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xreg_a1 vctrl_a1 vreg_a1 reg_en iota_a1 vdd 0 regulator
xreg_a2 vctrl_a2 vreg_a2 reg_en iota_a2 vdd 0 regulator
xreg_a3 vctrl_a3 vreg_a3 reg_en iota_a3 vdd 0 regulator
xload_a1 vreg_a1 0 ring_load rlen={rlen1} cside={cside1}
xload_a2 vreg_a2 0 ring_load rlen={rlen2} cside={cside2}
xload_a3 vreg_a3 0 ring_load rlen={rlen3} cside={cside3}

* open loop: dc closed through the inductor, ac driven into the feedback input
vctrl_b1 vctrl_b1 0 {vlow}
vctrl_b2 vctrl_b2 0 {vmid}
vctrl_b3 vctrl_b3 0 {vtop}
vinj inj 0 dc 0 ac 1
xreg_b1 vctrl_b1 fb_b1 vreg_b1 reg_en iota_b1 vdd 0 regulator_core
xreg_b2 vctrl_b2 fb_b2 vreg_b2 reg_en iota_b2 vdd 0 regulator_core
xreg_b3 vctrl_b3 fb_b3 vreg_b3 reg_en iota_b3 vdd 0 regulator_core
lbreak_b1 vreg_b1 fb_b1 1e6
lbreak_b2 vreg_b2 fb_b2 1e6
lbreak_b3 vreg_b3 fb_b3 1e6
cinj_b1 inj fb_b1 1
cinj_b2 inj fb_b2 1
cinj_b3 inj fb_b3 1
xload_b1 vreg_b1 0 ring_load rlen={rlen1} cside={cside1}
xload_b2 vreg_b2 0 ring_load rlen={rlen2} cside={cside2}
xload_b3 vreg_b3 0 ring_load rlen={rlen3} cside={cside3}

* running ring, fastest band; the regulator has a supply of its own for the dropout run
vsrc_c vc_c 0 {vmid}
xrc_c vc_c vctrl_c 0 sky130_fd_pr__res_high_po_0p35 l=10
vsup_c vdd_c 0 {vdd}
xreg_c vctrl_c vreg_c reg_en iota_c vdd_c 0 regulator
vring vreg_c vreg_ring 0
xring_c vreg_ring reg_en reg_en reg_en tap_a tap_b vdd 0 ring
xls_c tap_a tap_b clk_vco vdd 0 level_shifter
cw_vreg_c vreg_c 0 15f
cw_clk_vco clk_vco 0 30f
.ic v(xring_c.n3)=0

.option method=trap
* .noise reads wrong under klu
.option sparse
.control
set num_threads=1

* load devices at the corner: resistance per length, mim area and edge terms
op
let vsup = v(vdd)
set supply = "$&vsup"
let r1 = 1 / abs(i(vrt1))
let r2 = 1 / abs(i(vrt2))
let r_slope = (r2 - r1) / 100
let r_zero = r1 - 20 * r_slope
set r_slope = "$&r_slope"
set r_zero = "$&r_zero"
ac lin 1 1e6 1e6
let c1 = abs(i(vct1)) / (2 * pi * 1e6)
let c2 = abs(i(vct2)) / (2 * pi * 1e6)
let c_area = (c2 - 2.5 * c1) / 375
let c_edge = (c1 - 100 * c_area) / 40
set c_area = "$&c_area"
set c_edge = "$&c_edge"
destroy all

* the loop breaks are shorted for every transient: their huge l and c stall it
foreach k b1 b2 b3
  alter lbreak_$k = 1e-12
  alter cinj_$k = 1e-18
end

* running ring at each window point: its current and frequency size the ac
* loads, and the two ends give the tracking error
let vsup = $supply
let track_max = 0
let bad = 0
* 20 ps at the window bottom, where the ring runs at a third of its top speed, gives the
* same figures as 10 ps within 1 uv
foreach share 5 7 9
  let vc = vsup * $share / 12
  alter vsrc_c dc = vc
  if $share = 5
    tran 20p 40n
  else
    tran 10p 40n
  end
  let ta = -1
  let tb = -1
  meas tran vr avg v(vreg_c) from=10n to=40n > /dev/null
  meas tran vcin avg v(vctrl_c) from=10n to=40n > /dev/null
  meas tran iring avg i(vring) from=10n to=40n > /dev/null
  let tap_half = vc / 2
  meas tran ta when v(tap_a)=$&tap_half rise=2 td=10n > /dev/null
  meas tran tb when v(tap_a)=$&tap_half rise=5 td=10n > /dev/null
  if ta < 0 or tb <= ta or iring <= 0
    let bad = 1
  else
    let f = 3 / (tb - ta)
    let rl = vr / iring
    let rlen = (rl - $r_zero) / $r_slope
    let cl = iring / (vr * f)
    let side = (-4 * $c_edge + sqrt(16 * $c_edge * $c_edge + 4 * $c_area * cl)) / (2 * $c_area)
    let i_ua = iring * 1e6
    let f_mhz = f / 1e6
    echo "ring at $&vc V: vreg $&vr V, $&i_ua uA, $&f_mhz MHz, load l = $&rlen um, mim side $&side um"
    set rlen_$share = "$&rlen"
    set side_$share = "$&side"
    let err = abs(vr - vcin) * 1000
    echo "tracking error at $&vc V: $&err mV"
    if $share ne 7
      if err > track_max
        let track_max = err
      end
    end
  end
  set track_text = "$&track_max"
  destroy all
  let track_max = $track_text
end
if bad > 0
  echo "regulator: the running ring gave no current or frequency, no loads"
  quit 1
end
alterparam rlen1 = $rlen_5
alterparam cside1 = $side_5
alterparam rlen2 = $rlen_7
alterparam cside2 = $side_7
alterparam rlen3 = $rlen_9
alterparam cside3 = $side_9
reset

* closed-loop bandwidth, least of the three
ac dec 40 1e5 1e10
let f1 = -1
let f2 = -1
let f3 = -1
let g1 = db(v(vreg_a1) / v(vctrl_a1))
let g2 = db(v(vreg_a2) / v(vctrl_a2))
let g3 = db(v(vreg_a3) / v(vctrl_a3))
meas ac f1 when g1=-3 > /dev/null
meas ac f2 when g2=-3 > /dev/null
meas ac f3 when g3=-3 > /dev/null

* own loop, least margin of the three
let t1 = -v(vreg_b1) / v(fb_b1)
let t2 = -v(vreg_b2) / v(fb_b2)
let t3 = -v(vreg_b3) / v(fb_b3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let p1 = 180 * cph(t1) / pi
let p2 = 180 * cph(t2) / pi
let p3 = 180 * cph(t3) / pi
let u1 = -1
let u2 = -1
let u3 = -1
meas ac u1 when t1db=0 > /dev/null
meas ac u2 when t2db=0 > /dev/null
meas ac u3 when t3db=0 > /dev/null
let bad = 0
if f1 < 0 or f2 < 0 or f3 < 0 or u1 < 0 or u2 < 0 or u3 < 0
  let bad = 1
else
  meas ac ph1 find p1 at=$&u1 > /dev/null
  meas ac ph2 find p2 at=$&u2 > /dev/null
  meas ac ph3 find p3 at=$&u3 > /dev/null
  let bw = f1
  if f2 < bw
    let bw = f2
  end
  if f3 < bw
    let bw = f3
  end
  let pm = 180 + ph1
  if 180 + ph2 < pm
    let pm = 180 + ph2
  end
  if 180 + ph3 < pm
    let pm = 180 + ph3
  end
  let bw_mhz = bw / 1e6
  echo "closed-loop -3 db at the window bottom, middle and top (hz): $&f1 $&f2 $&f3"
  echo "loop unity gain (hz): $&u1 $&u2 $&u3, phase there (deg): $&ph1 $&ph2 $&ph3"
  set bw_text = "$&bw_mhz"
  set pm_text = "$&pm"
end
if bad > 0
  echo "regulator: ac measure failed, no figures"
  quit 1
end

* output noise at 1 mhz, window middle
noise v(vreg_a2) vsrc_a2 lin 1 1e6 1e6
setplot noise1
let n_nv = onoise_spectrum * 1e9
set noise_text = "$&n_nv"
destroy all

* dropout: vctrl at the window top, where the ring draws most, and the
* regulator's own supply lowered on a 10 mv grid until vreg falls 20 mv behind
* the grid is walked in strides of eight steps and the stride that falls behind is then
* halved, because vreg only falls further behind as the supply drops; this finds the same
* step as a walk of every step in about a third of the runs
foreach k b1 b2 b3
  alter lbreak_$k = 1e-12
  alter cinj_$k = 1e-18
end
let vsup = $supply
let vc = vsup * 9 / 12
alter vsrc_c dc = vc
let dropout = -1
let follow = -1
let behind = 60
let k = 0
while behind - follow > 1
  let vs = vsup - 0.01 * k
  alter vsup_c dc = vs
  tran 10p 24n
  meas tran vr avg v(vreg_c) from=12n to=24n > /dev/null
  meas tran vcin avg v(vctrl_c) from=12n to=24n > /dev/null
  echo "supply $&vs V: vreg $&vr V, vctrl $&vcin V"
  if abs(vr - vcin) <= 0.02
    let follow = k
    let dropout = vs - vr
  else
    let behind = k
  end
  destroy all
  if behind > 59
    let k = k + 8
    if k > 59
      let k = 59
    end
  else
    let k = floor((follow + behind) / 2)
  end
end
if dropout < 0
  echo "regulator: vreg did not follow vctrl at the window top at the full supply, no dropout figure"
  quit 1
end
if behind > 59
  echo "regulator: vreg still followed at the end of the sweep, no dropout figure"
  quit 1
end

echo "reg_bw_mhz = $bw_text"
echo "reg_pm_deg = $pm_text"
echo "dropout_v = $&dropout"
echo "track_err_mv = $track_text"
echo "noise_nv_rthz = $noise_text"
.endc
.end
