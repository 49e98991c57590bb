* bypass_mux and out_buffer, 16 switches each way at 16 phases of clk_vco

.include spice/bypass_mux.spice

.param fvco = 530.25e6
.option method=trap klu
* 1 in a mismatch sample, whose only row is min_pulse_ns
.csparam mismatch_run = {MC_MM_SWITCH}

vdd vdd 0 {vdd}

* pll clock at 16 MHz times 33 + 9/64, so that four reference periods move
* the phase by 9/16 of a pll cycle and 16 switches visit every sixteenth
vvco vco_src 0 pulse(0 {vdd} 0 50p 50p {0.5/fvco-50p} {1/fvco})
xvco1 vco_src 0 0 vdd vdd vco_n sky130_fd_sc_hd__inv_1
xvco2 vco_n 0 0 vdd vdd clk_vco sky130_fd_sc_hd__inv_4
cvco clk_vco 0 10f

* crystal clock
vref ref_src 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
xref ref_src 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
cref clk_ref 0 5f

* controls from the logic
vgate gate_src 0 pwl(0 0 10n 0 10.05n {vdd})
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
+ 3752.05n 0 3877n 0 3877.05n {vdd} 4002n {vdd} 4002.05n 0)
xsel sel_src 0 0 vdd vdd sel_pll sky130_fd_sc_hd__buf_1

xmux clk_ref clk_vco sel_pll gate clk_mux vdd 0 bypass_mux
xbuf clk_mux clk_fabric vdd 0 out_buffer
cfab clk_fabric 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* steps set by the truncation error on the edges; a fixed 60 ps step read the shortest
* pulse 15 ps short and the edges 14 ps slow. The skew needs trtol 2, the pulse only 3.
if mismatch_run > 0.5
  option trtol=3
else
  option trtol=2
end
tran 20p 4015n 0 120p
wrdata mux.txt v(clk_vco) v(clk_fabric) v(sel_pll) v(vdd)
.endc
.end
