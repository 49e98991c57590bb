* pump: charge pump, pump reference and pfd across the control window
.option method=trap

vdd vdd 0 {vdd}

* filter resistor alone, as sized in loop_filter
vres rtop 0 0.28
xres rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=29

* dc: up held on, then dn held on, in one pump so that both see the same iref
vwin vwin 0 1.05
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
vcl vcl 0 1.05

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
vcz vcz 0 1.05

* near case: feedback clock lags by 0, 0, then 0.8 to 3.6 ns in 0.2 ns steps
vfbn fbn_src 0 pwl(
+ 0 0 10.000n 0 10.050n {vdd} 41.250n {vdd} 41.300n 0 72.500n 0
+ 72.550n {vdd} 103.750n {vdd} 103.800n 0 135.800n 0 135.850n {vdd} 167.050n {vdd}
+ 167.100n 0 198.500n 0 198.550n {vdd} 229.750n {vdd} 229.800n 0 261.200n 0
+ 261.250n {vdd} 292.450n {vdd} 292.500n 0 323.900n 0 323.950n {vdd} 355.150n {vdd}
+ 355.200n 0 386.600n 0 386.650n {vdd} 417.850n {vdd} 417.900n 0 449.300n 0
+ 449.350n {vdd} 480.550n {vdd} 480.600n 0 512.000n 0 512.050n {vdd} 543.250n {vdd}
+ 543.300n 0 574.700n 0 574.750n {vdd} 605.950n {vdd} 606.000n 0 637.400n 0
+ 637.450n {vdd} 668.650n {vdd} 668.700n 0 700.100n 0 700.150n {vdd} 731.350n {vdd}
+ 731.400n 0 762.800n 0 762.850n {vdd} 794.050n {vdd} 794.100n 0 825.500n 0
+ 825.550n {vdd} 856.750n {vdd} 856.800n 0 888.200n 0 888.250n {vdd} 919.450n {vdd}
+ 919.500n 0 950.900n 0 950.950n {vdd} 982.150n {vdd} 982.200n 0 1013.600n 0
+ 1013.650n {vdd} 1044.850n {vdd} 1044.900n 0 )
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
dc vwin 0.75 1.35 0.3
let iupw = -i(vmc)
let vhigh = v(vdd)[0]
alter vup dc = 0
alter vdn dc = $&vhigh
dc vwin 0.75 1.35 0.3
let idn = i(vmc)
let iup = dc1.iupw
let mmv = 200*abs(iup - idn)/(iup + idn)
let mm = vecmax(mmv)
let icp = iup[1]*1e6
let rfilt = 0.28/abs(i(vres)[1])
let icpr = icp*1e-6*rfilt
let leak = abs(i(vcl)[1])*1e9
let vmid = v(vwin)[1]
echo "window $&v(vwin) V: up $&iup A, dn $&idn A"
echo "filter resistor $&rfilt ohm at $&vmid V"
echo "icp_ua = $&icp"
echo "mismatch_pct = $&mm"
echo "icp_r_v = $&icpr"
echo "leak_na = $&leak"

* locked case, second cycle; fine steps for the pulse width and the charge
tran 10p 135n
let h = v(vdd)[0]/2
let tref = 62.5e-9
let wup = -1
let wdn = -1
let qnet = 1
meas tran wup trig v(upz) val=h rise=2 targ v(upz) val=h fall=2 > /dev/null
meas tran wdn trig v(dnz) val=h rise=2 targ v(dnz) val=h fall=2 > /dev/null
meas tran qnet integ i(vcz) from=67.5n to=130n > /dev/null
if wup > 0 and wdn > 0 and qnet < 1
  let wrst = (wup + wdn)/2*1e12
  let qfc = qnet*1e15
  echo "locked case: up pulse $&wup s, dn pulse $&wdn s"
  echo "pfd_reset_ps = $&wrst"
  echo "spur_charge_fc = $&qfc"
else
  echo "locked case not measured"
end

* near case, one reference cycle a phase step
tran 0.1n 1.08u
let h = v(vdd)[0]/2
let tref = 62.5e-9
let wnear = -1
let wfar = -1
let bad = 0
let k = 3
while k <= 17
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
.endc
.end
