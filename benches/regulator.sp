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

* ac load: a running ring has no bias point for .ac, so each regulator sees a kit resistor
* drawing the fastest band's average current at that control voltage at tt (0.12, 0.36 and
* 0.65 ma at 0.75, 1.05 and 1.35 v) and a mim capacitor holding the charge the ring moves
* each cycle (i / (v f), about 0.5 to 0.6 pf)
.subckt ring_load vreg vss rlen=10 cside=17
xrload vreg vss vss sky130_fd_pr__res_high_po_5p73 l={rlen}
xcload vreg vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
.ends ring_load

* closed loop, window bottom, middle and top
* about 0.5 kohm of source resistance, which adds 3 nv/rthz to the noise figure
vsrc_a1 vc_a1 0 dc 0.75 ac 1
vsrc_a2 vc_a2 0 dc 1.05 ac 1
vsrc_a3 vc_a3 0 dc 1.35 ac 1
xrc_a1 vc_a1 vctrl_a1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xrc_a2 vc_a2 vctrl_a2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xrc_a3 vc_a3 vctrl_a3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
xreg_a1 vctrl_a1 vreg_a1 reg_en iota_a1 vdd 0 regulator
xreg_a2 vctrl_a2 vreg_a2 reg_en iota_a2 vdd 0 regulator
xreg_a3 vctrl_a3 vreg_a3 reg_en iota_a3 vdd 0 regulator
xload_a1 vreg_a1 0 ring_load rlen=110 cside=16
xload_a2 vreg_a2 0 ring_load rlen=51 cside=17
xload_a3 vreg_a3 0 ring_load rlen=37 cside=17.5

* open loop: dc closed through the inductor, ac driven into the feedback input
vctrl_b1 vctrl_b1 0 0.75
vctrl_b2 vctrl_b2 0 1.05
vctrl_b3 vctrl_b3 0 1.35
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
xload_b1 vreg_b1 0 ring_load rlen=110 cside=16
xload_b2 vreg_b2 0 ring_load rlen=51 cside=17
xload_b3 vreg_b3 0 ring_load rlen=37 cside=17.5

* running ring, fastest band
vsrc_c vc_c 0 1.05
xrc_c vc_c vctrl_c 0 sky130_fd_pr__res_high_po_0p35 l=10
xreg_c vctrl_c vreg_c reg_en iota_c vdd 0 regulator
xring_c vreg_c reg_en reg_en reg_en tap_a tap_b vdd 0 ring
xls_c tap_a tap_b clk_vco vdd 0 level_shifter
cw_vreg_c vreg_c 0 15f
cw_clk_vco clk_vco 0 30f
.ic v(xring_c.n3)=0

.option method=trap
* .noise reads wrong under klu
.option sparse
.control
set num_threads=1

* closed-loop bandwidth, least of the three
ac dec 40 1e5 1e10
let bw_min = 1e12
let g1 = db(v(vreg_a1) / v(vctrl_a1))
let g2 = db(v(vreg_a2) / v(vctrl_a2))
let g3 = db(v(vreg_a3) / v(vctrl_a3))
let f1 = -1
let f2 = -1
let f3 = -1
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
  echo "closed-loop -3 db at 0.75, 1.05 and 1.35 v (hz): $&f1 $&f2 $&f3"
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

* tracking at both window ends, ring running
* the loop breaks are shorted first: their huge l and c stall the transient
foreach k b1 b2 b3
  alter lbreak_$k = 1e-12
  alter cinj_$k = 1e-18
end
op
let vsup = v(vdd)
set supply = "$&vsup"
destroy all
let vsup = $supply
let track_max = 0
foreach vc 0.75 1.35
  alter vsrc_c dc = $vc
  tran 10p 20n
  meas tran vr avg v(vreg_c) from=10n to=20n > /dev/null
  meas tran vcin avg v(vctrl_c) from=10n to=20n > /dev/null
  let err = abs(vr - vcin) * 1000
  if err > track_max
    let track_max = err
  end
  destroy all
end

* dropout: vctrl stepped up until vreg falls 20 mv behind
let vc = 1.3
let dropout = -1
let n = 0
while n < 20
  alter vsrc_c dc = vc
  tran 10p 16n
  meas tran vr avg v(vreg_c) from=8n to=16n > /dev/null
  meas tran vcin avg v(vctrl_c) from=8n to=16n > /dev/null
  if abs(vr - vcin) <= 0.02
    let dropout = vsup - vr
  else
    let n = 100
  end
  destroy all
  let vc = vc + 0.025
  let n = n + 1
end
if dropout < 0
  echo "regulator: vreg never followed vctrl near the window top, no dropout figure"
  quit 1
end
if n < 100
  echo "regulator: vreg still followed at the end of the sweep, no dropout figure"
  quit 1
end

echo "reg_bw_mhz = $bw_text"
echo "reg_pm_deg = $pm_text"
echo "dropout_v = $&dropout"
echo "track_err_mv = $&track_max"
echo "noise_nv_rthz = $noise_text"
.endc
.end
