* bypass_mux and out_buffer, 16 switches each way at 16 phases of clk_vco, then the escape from a stopped clk_vco

.include spice/bypass_mux.spice

.param fvco = 530.25e6
.option method=trap klu
* 1 in a mismatch sample, whose only row is min_pulse_ns
.csparam mismatch_run = {MC_MM_SWITCH}

vdd vdd 0 {vdd}

* pll clock at 16 MHz times 33 + 9/64, so that four reference periods move
* the phase by 9/16 of a pll cycle and 16 switches visit every sixteenth
* The clock runs in windows of vco_cycles, each from the last whole cycle before
* vco_from into its four reference periods, 8 to 10 ns ahead of the reference edge
* that clears en_ref, to at least 6 ns after en_vco clears. Outside them the pll
* side is held clear and nothing measured sees its edges, yet a free-running clock
* there took three quarters of the run's time points. A window that starts on a
* whole cycle puts every edge where a free-running clock's would be.
.param vco_from = 211n vco_cycles = 28
vvco1 vco_src vco_1 pulse(0 {vdd} {floor(vco_from*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco2 vco_1 vco_2 pulse(0 {vdd} {floor((vco_from+250n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco3 vco_2 vco_3 pulse(0 {vdd} {floor((vco_from+500n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco4 vco_3 vco_4 pulse(0 {vdd} {floor((vco_from+750n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco5 vco_4 vco_5 pulse(0 {vdd} {floor((vco_from+1000n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco6 vco_5 vco_6 pulse(0 {vdd} {floor((vco_from+1250n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco7 vco_6 vco_7 pulse(0 {vdd} {floor((vco_from+1500n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco8 vco_7 vco_8 pulse(0 {vdd} {floor((vco_from+1750n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco9 vco_8 vco_9 pulse(0 {vdd} {floor((vco_from+2000n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco10 vco_9 vco_10 pulse(0 {vdd} {floor((vco_from+2250n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco11 vco_10 vco_11 pulse(0 {vdd} {floor((vco_from+2500n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco12 vco_11 vco_12 pulse(0 {vdd} {floor((vco_from+2750n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco13 vco_12 vco_13 pulse(0 {vdd} {floor((vco_from+3000n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco14 vco_13 vco_14 pulse(0 {vdd} {floor((vco_from+3250n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco15 vco_14 vco_15 pulse(0 {vdd} {floor((vco_from+3500n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})
vvco16 vco_15 vco_16 pulse(0 {vdd} {floor((vco_from+3750n)*fvco)/fvco} 50p 50p {0.5/fvco-50p} {1/fvco} {vco_cycles})

* escapes, clk_vco stopped low, then high
* Each window runs only until a few cycles have reached the fabric, and the clock
* then stays at its level for over three reference periods before gate falls.
.param escape_cycles = 12 low_from = {floor((vco_from+4000n)*fvco)/fvco} high_from = {floor(4772n*fvco)/fvco}
vvco17 vco_16 vco_17 pulse(0 {vdd} {low_from} 50p 50p {0.5/fvco-50p} {1/fvco} {escape_cycles})
vvco18 vco_17 vco_18 pulse(0 {vdd} {high_from} 50p 50p {0.5/fvco-50p} {1/fvco} {escape_cycles})
vvco19 vco_18 0 pwl(0 0 {high_from+escape_cycles/fvco} 0 {high_from+escape_cycles/fvco+50p} {vdd})

xvco1 vco_src 0 0 vdd vdd vco_n sky130_fd_sc_hd__inv_1
xvco2 vco_n 0 0 vdd vdd clk_vco sky130_fd_sc_hd__inv_4
cvco clk_vco 0 10f

* crystal clock
vref ref_src 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
xref ref_src 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
cref clk_ref 0 5f

* controls from the logic
* gate low for two reference periods in each escape, 1.5 ns after a rising edge of
* clk_ref, against 2 ns for sel_pll in the first escape and 1 ns in the second
vgate gate_src 0 pwl(0 0 10n 0 10.05n {vdd}
+ 4439n {vdd} 4439.05n 0 4564n 0 4564.05n {vdd} 5001.5n {vdd} 5001.55n 0 5126.5n 0 5126.55n {vdd})
xgate gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_1

* sel_pll moves 2 ns after a reference rising edge, every two reference periods,
* which lets each switch finish before the next starts
vsel sel_src 0 pwl(
+ 0 0 127n 0 127.05n {vdd} 252n {vdd} 252.05n 0 377n 0
+ 377.05n {vdd} 502n {vdd} 502.05n 0 627n 0 627.05n {vdd} 752n {vdd}
+ 752.05n 0 877n 0 877.05n {vdd} 1002n {vdd} 1002.05n 0 1127n 0
+ 1127.05n {vdd} 1252n {vdd} 1252.05n 0 1377n 0 1377.05n {vdd} 1502n {vdd}
+ 1502.05n 0 1627n 0 1627.05n {vdd} 1752n {vdd} 1752.05n 0 1877n 0
+ 1877.05n {vdd} 2002n {vdd} 2002.05n 0 2127n 0 2127.05n {vdd} 2252n {vdd}
+ 2252.05n 0 2377n 0 2377.05n {vdd} 2502n {vdd} 2502.05n 0 2627n 0
+ 2627.05n {vdd} 2752n {vdd} 2752.05n 0 2877n 0 2877.05n {vdd} 3002n {vdd}
+ 3002.05n 0 3127n 0 3127.05n {vdd} 3252n {vdd} 3252.05n 0 3377n 0
+ 3377.05n {vdd} 3502n {vdd} 3502.05n 0 3627n 0 3627.05n {vdd} 3752n {vdd}
+ 3752.05n 0 3877n 0 3877.05n {vdd} 4002n {vdd} 4002.05n 0 4127n 0
+ 4127.05n {vdd} 4439.5n {vdd} 4439.55n 0 4689.5n 0 4689.55n {vdd} 5001n {vdd} 5001.05n 0)
xsel sel_src 0 0 vdd vdd sel_pll sky130_fd_sc_hd__buf_1

xmux clk_ref clk_vco sel_pll gate clk_mux vdd 0 bypass_mux
xbuf clk_mux clk_fabric vdd 0 out_buffer
cfab clk_fabric 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* steps set by the truncation error, with chgtol lowered so that it also holds the
* kit cells' small nodes; at the default, trtol 2 read the rise delay 5 ps long
option chgtol=1e-15
* a mismatch sample stops after the switches, since its only row does not
* judge the escapes; the file tells the script how many escapes to expect
if mismatch_run > 0.5
  option trtol=5
  tran 20p 4015n 0 1n
  echo escapes 0 > mux_escapes.txt
else
  option trtol=4
  tran 20p 5320n 0 1n
  echo escapes 2 > mux_escapes.txt
end
wrdata mux.txt v(clk_vco) v(clk_fabric) v(clk_ref) v(sel_pll) v(gate) v(vdd)
.endc
.end
