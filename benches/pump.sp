* pump: charge pump, pump reference and pfd across the control window
.include spice/pfd.spice
.include spice/charge_pump.spice
.option method=trap

* control window as fractions of vdd, for the dc sweeps
.csparam vhigh = {vdd}
.csparam wlow = {vdd*5/12}
.csparam whigh = {vdd*9/12 + vdd*1e-4}
.csparam wstep = {vdd*2/12}
* 1 in a mismatch sample, whose only row is icp*r; its transients are judged at the corners only
.csparam mismatch_run = {MC_MM_SWITCH}

vdd vdd 0 {vdd}

* filter resistor alone, as sized in loop_filter, at mid-window with the design icp*r across it
vrmid rbot 0 {vdd*7/12}
vres rtop rbot {vdd/14}
xres rtop rbot 0 sky130_fd_pr__res_high_po_1p41 l=29

* dc: up held on, then dn held on, in one pump so that both see the same iref
vwin vwin 0 {vdd*7/12}
vmc vwin vcc 0
vup up_src 0 {vdd}
vdn dn_src 0 0
xrefc irefc vdd 0 pump_ref
rupc up_src upc 100
rdnc dn_src dnc 100
xcpc upc dnc irefc vcc vdd 0 charge_pump

* pump disabled behind the pfd
xrefl irefl vdd 0 pump_ref
xpfdl 0 0 0 upl dnl nearl vdd 0 pfd
xcpl upl dnl irefl vcl vdd 0 charge_pump
vcl vcl 0 {vdd*7/12}

* long pulses: up held for 450 ns, then dn, at the bottom, middle and top of the window
vupl upl_src 0 pwl(0 0 100n 0 100.05n {vdd} 550n {vdd} 550.05n 0)
vdnl dnl_src 0 pwl(0 0 750n 0 750.05n {vdd} 1200n {vdd} 1200.05n 0)
rupb upl_src upb 100
rdnb dnl_src dnb 100
xrefb irefb vdd 0 pump_ref
xcpb upb dnb irefb vcb vdd 0 charge_pump
vcb vcb 0 {vdd*5/12}
rupm upl_src upm 100
rdnm dnl_src dnm 100
xrefm irefm vdd 0 pump_ref
xcpm upm dnm irefm vcm vdd 0 charge_pump
vcm vcm 0 {vdd*7/12}
rupt upl_src upt 100
rdnt dnl_src dnt 100
xreft ireft vdd 0 pump_ref
xcpt upt dnt ireft vct vdd 0 charge_pump
vct vct 0 {vdd*9/12}

* reference clock through a kit buffer
vref ref_src 0 pulse(0 {vdd} 10n 50p 50p 31.2n 62.5n)
rref ref_src ref_in 50
xbref ref_in 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2

* locked case: feedback clock in phase with the reference
vfbz fbz_src 0 pulse(0 {vdd} 10n 50p 50p 31.2n 62.5n)
rfbz fbz_src fbz_in 50
xbfbz fbz_in 0 0 vdd vdd fbz sky130_fd_sc_hd__buf_2
xrefz irefz vdd 0 pump_ref
xpfdz clk_ref fbz en upz dnz nearz vdd 0 pfd
xcpz upz dnz irefz vcz vdd 0 charge_pump
vcz vcz 0 {vdd*7/12}

* near case: the feedback period is 0.1 ns longer than the reference's, so the lag grows
* from 0.6 ns in the first cycle to 2.9 ns in the 24th
vfbn fbn_src 0 pulse(0 {vdd} 10.6n 50p 50p 31.2n 62.6n)
rfbn fbn_src fbn_in 50
xbfbn fbn_in 0 0 vdd vdd fbn sky130_fd_sc_hd__buf_2
xpfdn clk_ref fbn en upn dnn nearn vdd 0 pfd
xlun upn 0 0 vdd vdd upn_b sky130_fd_sc_hd__inv_1
xldn dnn 0 0 vdd vdd dnn_b sky130_fd_sc_hd__inv_1

ven en_src 0 {vdd}
ren en_src en 100

.control
set num_threads=1

* window sweeps, up held on and then dn held on
dc vwin $&wlow $&whigh $&wstep
let iupw = -i(vmc)
alter vup dc = 0
alter vdn dc = $&vhigh
dc vwin $&wlow $&whigh $&wstep
let idn = i(vmc)
let iup = dc1.iupw
let mmv = 200*abs(iup - idn)/(iup + idn)
let mm = vecmax(mmv)
let icp = (iup[1] + idn[1])/2*1e6
let rfilt = vhigh/14/abs(i(vres)[1])
let icpr = icp*1e-6*rfilt
let icpr_err = 100*(icpr/(vhigh/14) - 1)
let leak = abs(i(vcl)[1])*1e9
let vmid = v(vwin)[1]
echo "window $&v(vwin) V: up $&iup A, dn $&idn A"
echo "filter resistor $&rfilt ohm at $&vmid V"
echo "icp_ua = $&icp"
echo "mismatch_pct = $&mm"
echo "icpr_v = $&icpr"
echo "icpr_error_pct = $&icpr_err"
echo "leak_na = $&leak"

if mismatch_run > 0.5
  echo "mismatch sample: the dc figures only"
  quit
end

* locked case, first reference cycle; fine steps for the pulse width and the charge
* the detector starts in reset from the operating point, and the first cycle reads the same
* widths and charge as the second within 0.2 ps and 0.01 fc, so the run stops after one period
tran 10p 68n
let h = v(vdd)[0]/2
let tref = 62.5e-9
let wup = -1
let wdn = -1
let qnet = 1
let upstart = h
let dnstart = h
meas tran upstart find v(upz) at=9n > /dev/null
meas tran dnstart find v(dnz) at=9n > /dev/null
meas tran wup trig v(upz) val=h rise=1 targ v(upz) val=h fall=1 > /dev/null
meas tran wdn trig v(dnz) val=h rise=1 targ v(dnz) val=h fall=1 > /dev/null
meas tran qnet integ i(vcz) from=5n to=67.5n > /dev/null
if upstart < h and dnstart < h and wup > 0 and wdn > 0 and qnet < 1
  let wrst = (wup + wdn)/2*1e12
  let qfc = qnet*1e15
  echo "locked case: up pulse $&wup s, dn pulse $&wdn s"
  echo "pfd_reset_ps = $&wrst"
  echo "spur_charge_fc = $&qfc"
else
  echo "locked case not measured: up $&upstart V and dn $&dnstart V before the first edge"
end

* near case, one reference cycle a phase step, and the long pulses
* the pulse widths need the truncation error to set the step: a uniform 0.1 ns step read each
* width up to 35 ps off and moved the threshold by 0.13 ns at tt (doc/notes/pump.md)
option trtol=0.5
tran 0.1n 1.52u 0 0.5n
let h = v(vdd)[0]/2
let tref = 62.5e-9
let wnear = -1
let wfar = -1
let bad = 0
let k = 3
while k <= 24
  let trise = (k - 1)*tref + 10e-9
  let tend = trise + tref - 0.2e-9
  let wk = -1
  let nk = -9
  meas tran wk trig v(upn) val=h rise=$&k targ v(upn) val=h fall=$&k > /dev/null
  meas tran nk find v(nearn) at=$&tend > /dev/null
  if wk < 0 or nk < -1
    echo "near case: cycle $&k not measured"
    let bad = 1
  end
  echo "near case: cycle $&k up pulse $&wk s, near $&nk V"
  if nk > h
    if wfar < 0
      let wnear = wk*1e9
    else
      echo "near case: near again after a long pulse"
      let bad = 1
    end
  else
    if wfar < 0
      let wfar = wk*1e9
    end
  end
  let k = k + 1
end
if bad = 0 and wnear > 0 and wfar > wnear
  let ndel = (wnear + wfar)/2
  echo "near_delay_ns = $&ndel"
else
  echo "near threshold not found: last near pulse $&wnear ns, first far pulse $&wfar ns"
end

* dummy node against vctrl over the last 350 ns of each long pulse
let doff = 0
foreach side b m t
  let offset = v(xcp{$side}.dummy) - v(vc{$side})
  let upmax = 1
  let upmin = -1
  let dnmax = 1
  let dnmin = -1
  meas tran upmax max offset from=200n to=550n > /dev/null
  meas tran upmin min offset from=200n to=550n > /dev/null
  meas tran dnmax max offset from=850n to=1200n > /dev/null
  meas tran dnmin min offset from=850n to=1200n > /dev/null
  echo "window $side: dummy - vctrl $&upmin to $&upmax V with up held, $&dnmin to $&dnmax V with dn held"
  foreach figure upmax upmin dnmax dnmin
    if abs($figure) > doff
      let doff = abs($figure)
    end
  end
end
let doff_mv = doff*1e3
echo "dummy_offset_mv = $&doff_mv"
.endc
.end
