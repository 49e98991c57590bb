* pump: charge pump, pump reference and pfd across the control window
.include spice/pfd.spice
.include spice/charge_pump.spice
.include spice/loop_filter.spice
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
* up is the complement of dn, so that one nested sweep takes both
* its ac drive serves the hold's filter capacitance only
vwin vwin 0 dc {vdd*7/12} ac 1
vmc vwin vcc 0
eup up_src 0 vdd dn_src 1
vdn dn_src 0 0
xrefc irefc vdd 0 pump_ref
rupc up_src upc 100
rdnc dn_src dnc 100
xcpc upc dnc irefc vcc vdd 0 charge_pump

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

* hold: the loop filter with preset low and the regulator's input on the swept window
* the held-pulse pumps above sit idle at the same three voltages in the dc sweeps and give the pump's share
vmhf vwin vhf 0
xlfh vhf 0 vdd 0 loop_filter
vmhr vwin vhr 0
xregh vhr vhreg vdd iotah vdd 0 regulator
* the bias cell's 10 uA, and about the ring's current
iiotah vdd iotah 10u
rhload vhreg 0 1k

* reference clock through a kit buffer, first edge 1 ns after the operating point
* clk_ref drives both detectors in every run. With one detector on it, its edge is faster
* and the reset pulse reads 5 ps shorter (doc/notes/pump.md)
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 31.2n 62.5n)
rref ref_src ref_in 50
xbref ref_in 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2

* locked case: feedback clock in phase with the reference
vfbz fbz_src 0 pulse(0 {vdd} 1n 50p 50p 31.2n 62.5n)
rfbz fbz_src fbz_in 50
xbfbz fbz_in 0 0 vdd vdd fbz sky130_fd_sc_hd__buf_2
xrefz irefz vdd 0 pump_ref
* the on-time limit is low in both detectors, so the pulses are the flops' own
xpfdz clk_ref fbz en 0 upz dnz nearz vdd 0 pfd
xcpz upz dnz irefz vcz vdd 0 charge_pump
vcz vcz 0 {vdd*7/12}

* near case: the feedback clock lags, and the control block sets its lag and period for each run
vfbn fbn_src 0 pulse(0 {vdd} 1.6n 50p 50p 31.2n 62.6n)
rfbn fbn_src fbn_in 50
xbfbn fbn_in 0 0 vdd vdd fbn sky130_fd_sc_hd__buf_2
xpfdn clk_ref fbn en 0 upn dnn nearn vdd 0 pfd
xlun upn 0 0 vdd vdd upn_b sky130_fd_sc_hd__inv_1
xldn dnn 0 0 vdd vdd dnn_b sky130_fd_sc_hd__inv_1

* pump_en, low in the dc sweeps and high in the transients
ven en_src 0 0
ren en_src en 100

.control
set num_threads=1

* window sweeps, up held on and then dn held on, with pump_en low
dc vwin $&wlow $&whigh $&wstep vdn 0 $&vhigh $&vhigh
set cornerplot = $curplot
let iup = -i(vmc)[0,2]
let idn = i(vmc)[3,5]
let window = v(vwin)[0,2]
let mmv = 200*abs(iup - idn)/(iup + idn)
let mm = vecmax(mmv)
let icp = (iup[1] + idn[1])/2*1e6
let rfilt = vhigh/14/abs(i(vres)[1])
let icpr = icp*1e-6*rfilt
let icpr_err = 100*(icpr/(vhigh/14) - 1)
let leak = abs(i(vcz)[1])*1e9
let vmid = v(vwin)[1]
echo "window $&window V: up $&iup A, dn $&idn A"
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
alter ven dc = $&vhigh

* locked case, first reference cycle; fine steps for the pulse width and the charge
* the detector starts in reset from the operating point, and the charge settles within 15 ns
tran 10p 16n
let h = v(vdd)[0]/2
let wup = -1
let wdn = -1
let qnet = 1
let upstart = h
let dnstart = h
meas tran upstart find v(upz) at=0.9n > /dev/null
meas tran dnstart find v(dnz) at=0.9n > /dev/null
meas tran wup trig v(upz) val=h rise=1 targ v(upz) val=h fall=1 > /dev/null
meas tran wdn trig v(dnz) val=h rise=1 targ v(dnz) val=h fall=1 > /dev/null
meas tran qnet integ i(vcz) from=0.5n to=16n > /dev/null
if upstart < h and dnstart < h and wup > 0 and wdn > 0 and qnet < 1
  let wrst = (wup + wdn)/2*1e12
  let qfc = qnet*1e15
  echo "locked case: up pulse $&wup s, dn pulse $&wdn s"
  echo "pfd_reset_ps = $&wrst"
  echo "spur_charge_fc = $&qfc"
else
  echo "locked case not measured: up $&upstart V and dn $&dnstart V before the first edge"
end

* long pulses with the clocks stopped, dummy node against vctrl over the last 350 ns of each
* gear, because trap rings from step to step on the dummy node at steps of a few ns and adds
* up to 0.6 uV to the figure; the truncation error sets the step, at most 10 ns
alter @vref[pulse] = [ 0 $&vhigh 2u 50p 50p 31.2n 62.5n ]
alter @vfbz[pulse] = [ 0 $&vhigh 2u 50p 50p 31.2n 62.5n ]
alter @vfbn[pulse] = [ 0 $&vhigh 2u 50p 50p 31.2n 62.5n ]
option method=gear
tran 1n 1.2u 0 10n
option method=trap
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

* near case, one reference cycle a lag; the first run steps the lag by 0.3 ns from 0.8 to
* 2.9 ns, and the second takes the two lags 0.1 ns apart between its last near pulse and its
* first far pulse; the locked detector's feedback clock stays stopped
* the pulse widths need the truncation error to set the step: a uniform 0.1 ns step read each
* width up to 35 ps off and moved the threshold by 0.13 ns at tt (doc/notes/pump.md)
alter @vref[pulse] = [ 0 $&vhigh 1n 50p 50p 31.2n 62.5n ]
option trtol=0.5
set wnear = -1
set wfar = -1
set lagnear = -1
set bad = 0
set lag = 0.8e-9
set lagstep = 0.3e-9
set cycles = 8
foreach run 1 2
  if $bad = 0
    let tref = 62.5e-9
    let fbdelay = 1e-9 + $lag
    let fbperiod = tref + $lagstep
    let tstop = $cycles*tref + 1e-9
    alter @vfbn[pulse] = [ 0 $&vhigh $&fbdelay 50p 50p 31.2n $&fbperiod ]
    tran 0.1n $&tstop 0 5n

    * vectors belong to the run's plot, so the results so far come back from variables
    let h = v(vdd)[0]/2
    let tref = 62.5e-9
    let wnear = $wnear
    let wfar = $wfar
    let lagnear = $lagnear
    let bad = $bad
    let farseen = 0
    let k = 1
    while k <= $cycles
      let lagk = $lag + (k - 1)*$lagstep
      let tend = k*tref + 0.8e-9
      let wk = -1
      let nk = -9
      meas tran wk trig v(upn) val=h rise=$&k targ v(upn) val=h fall=$&k > /dev/null
      meas tran nk find v(nearn) at=$&tend > /dev/null
      if wk < 0 or nk < -1
        echo "near case: run $run cycle $&k not measured"
        let bad = 1
      end
      echo "near case: run $run lag $&lagk s, up pulse $&wk s, near $&nk V"
      if nk > h
        if farseen > 0
          echo "near case: near again after a long pulse"
          let bad = 1
        else
          let wnear = wk*1e9
          let lagnear = lagk
        end
      else
        if farseen = 0
          let wfar = wk*1e9
          let farseen = 1
        end
      end
      let k = k + 1
    end
    if wnear < 0 or wfar < 0
      let bad = 1
    end

    * the second run
    let lagnext = lagnear + 0.1e-9
    set wnear = "$&wnear"
    set wfar = "$&wfar"
    set lagnear = "$&lagnear"
    set bad = "$&bad"
    set lag = "$&lagnext"
    set lagstep = 0.1e-9
    set cycles = 2
  end
end
let wnear = $wnear
let wfar = $wfar
if $bad = 0 and wnear > 0 and wfar > wnear
  let ndel = (wnear + wfar)/2
  echo "near_delay_ns = $&ndel"
else
  echo "near threshold not found: last near pulse $&wnear ns, first far pulse $&wfar ns"
end

* hold: current into vctrl from the filter, the regulator's input and an idle pump at the three
* window voltages, in the corner's own dc sweep and in the window sweep again at 125 C
alter ven dc = 0
option temp=125
dc vwin $&wlow $&whigh $&wstep
set hotplot = $curplot

* c1 + c2 from the filter's admittance at 1 khz, far below its zero
ac lin 1 1e3 1e3
let cfilt = imag(i(vmhf))/(2*pi*1e3)
echo "hold at 125 C: filter capacitance $&cfilt F"
set cfilt = "$&cfilt"

set hot = 0
foreach plotname $cornerplot $hotplot
  setplot $plotname
  let k = 0
  let worst = 0
  foreach side b m t
    let vk = v(vwin)[$&k]
    let ifilter = -i(vmhf)[$&k]
    let iregulator = -i(vmhr)[$&k]
    let ipump = i(vc{$side})[$&k]
    let ihold = ifilter + iregulator + ipump
    echo "hold, $plotname: $&vk V, filter $&ifilter A, regulator $&iregulator A, pump $&ipump A"
    if abs(ihold) > abs(worst)
      let worst = ihold
    end
    let k = k + 1
  end
  let worst_na = worst*1e9
  if $hot = 0
    echo "hold_leak_na = $&worst_na"
  else
    echo "hold_leak_hot_na = $&worst_na"
    if $cfilt > 1e-12
      let drift = abs(worst)/$cfilt
      echo "hold_drift_mv_ms = $&drift"
    else
      echo "hold: no drift without a filter capacitance"
    end
  end
  set hot = 1
end
.endc
.end
