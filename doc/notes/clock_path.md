# Clock path

The clock path holds three blocks on kit standard cells and own transistors: the feedback counter (prog_counter) after div2, the glitch-free bypass multiplexer (bypass_mux) that picks the crystal or the PLL for the fabric, and the fabric root driver (out_buffer).

| Block | Ports |
|---|---|
| prog_counter | cnt_clk ratio0 ratio1 ratio2 ratio3 fb_clk vdd vss |
| bypass_mux | clk_ref clk_vco sel_pll gate clk_mux vdd vss |
| out_buffer | clk_mux clk_fabric vdd vss |

## Feedback counter

The counter is a 4-bit synchronous down-counter of kit flip-flops (dfxbp_1, both outputs used) that counts from ratio to 0 and loads ratio again, so it divides cnt_clk by M = ratio + 1 for any M from 4 to 16. The decrement is one XNOR2 and two XOR2 with NOR borrows, and a MUX2 per bit selects the reload. The terminal count is registered one cycle early: a NOR4 detects a count of 1 and a dfxtp_2 holds the zero flag that selects the reload on the next edge. The longest path is q0, NOR3, XOR2, MUX2 into the next state.

fb_clk comes straight from a dfxtp_4 that is set at counts 1 and 0, so it rises on the edge where the count goes from 1 to 0 and stays high for exactly two cnt_clk periods (counts 0 and ratio). The low phase is M - 2 periods. The rising edge is the one the PFD compares; the falling edge lies two cnt_clk periods later, clear of the rising edge for every M.

There is no reset. A count above ratio counts down through 0 and reloads, and a zero flag that disagrees with the count causes at most two extra reloads, so every period after the first fb_clk rising edge is exactly M cnt_clk periods. A two-inverter clock tree (clkinv_2, clkinv_4) loads div2 with one small input and drives the six clock pins.

## Bypass multiplexer

Each clock has two negative-edge synchroniser flops (dfrtn_1) whose last output is that side's enable. The PLL side samples sel_pll AND NOT en_ref and the reference side samples NOT sel_pll AND NOT en_vco (NOR2 gates), so a side starts only after it has seen the other side's enable cleared. Both enables change on their own clock's falling edge, while the clock is low, so no pulse is cut. A NAND2 per side gates its clock with its enable and a third NAND2 merges the two. Each clock edge thus passes one series-n pull-down and one single-p pull-up, and the rise and fall delays nearly cancel. No AND, OR or buffer cell sits in the clock path.

The gating NANDs see each clock through an inverter pair (inv_1, inv_2), one pair later than the flops see it. An enable that settles late in the low phase still arrives before the next rising edge at the NAND.

gate low clears all four flops asynchronously, which holds clk_mux low. Because the clear is asynchronous, the pulse in flight when gate falls can be cut. gate is also the only way out of a power-up state in which a side's clock is not running.

sel_pll must not change again until the switch it started has finished, which takes up to two reference periods plus two PLL periods each way. A change while the other side is still arming lets both enables be high for one reference period (see the failure log below). The controller changes sel_pll once per lock, far slower than this.

## Output buffer

Two tapered inverter pairs (taper about 3.3, p twice n) drive the fabric root. The last stage (p 90 um, n 40 um) gives 10-90 % edges near 100 ps into 0.5 pF at ss.

## Testbenches

The counter testbench (benches/counter.sp) first finds the corner's top frequency itself. The regulator, ring, level shifter and div2 run as in pll_top with band 7 and the control at the window's top (9/12 of vdd, through about 10 kOhm of poly), and the clk_vco frequency is counted over 40 cycles after 100 ns. Then, with the ring stopped (reg_en low), one div2 and prog_counter pair runs from a sine at 1.2 times that frequency, through kit inv_1 and inv_4 cells, once for each ratio 3, 11, 13 and 15 (M = 4, 12, 14, 16) set on the ratio pins by sources, with pll_top's 10 fF on cnt_clk and 25 fF on fb_clk. Each run lasts 16 + 5M + 4 counter clock periods, which covers a start from any count (up to 16 counts before the first reload) and five feedback periods. In each run the four fb_clk periods after the first are measured between rising edges at vdd/2 and counted as errors unless they are M cnt_clk periods (2M test clock periods) within a quarter of a cnt_clk period. A missing edge counts as an error. The bench prints each period in cnt_clk periods, and top_ring_mhz, div2_test_mhz, counter_errors (the sum) and counter_fmax_ok (1 when there is no error).

The multiplexer testbench (benches/mux.sp) drives clk_vco at 530.25 MHz through kit inv_1 and inv_4, clk_ref at 16 MHz through a kit buf_2, and sel_pll and gate through kit buf_1 cells, with out_buffer and 0.5 pF at the fabric root. sel_pll changes 2 ns after a reference rising edge, rising every four reference periods and falling two reference periods later. Four reference periods hold 132 + 9/16 PLL periods, so the 16 switches each way fall on 16 phases of sel_pll relative to clk_vco, spread over one PLL period, and the reference edges that clear en_ref take 16 phases as well. pllmeas/post_mux.py reads mux.txt from the run folder and prints:

| Figure | Definition |
|---|---|
| min_pulse_ns | shortest complete high or low pulse of clk_fabric at vdd/2 over the whole run |
| edge_ps | largest 10-90 % rise or fall time at clk_fabric |
| skew_ps | mean rise delay minus mean fall delay, clk_vco to clk_fabric at vdd/2, inner edges of each PLL burst |
| period_max_ns | longest time between rising edges of clk_fabric from its first rising edge to the end of the data, the open interval after the last edge included |

The script fails unless it finds one burst of the PLL clock at the fabric root for each rising edge of sel_pll, so a multiplexer that does not switch cannot pass. The project row mux_fabric_period holds period_max_ns to 160 ns. On a switch back to the crystal the PLL side lets go within two clk_vco falling edges, and the reference side opens on the second clk_ref falling edge after that, so the fabric waits at most two reference periods for that edge and half a period for the next rising edge (156 ns). A fabric clock that stops after a switch reads as long as the rest of the run. At tt it reads 121.9 ns, two reference periods less the switch's own delays (`signoff sim signoff/pll.toml mux --corner tt --samples 0`, schematic, with KLU).

## Results

The kit cells of prog_counter and bypass_mux are simulated from their own layouts' capacitance (signoff/pll.toml lists each as a leaf with its layout, parasitics = "c"), and both blocks are included by the decks and by pll_top.

| Bench | Corner | Figures | Run |
|---|---|---|---|
| counter | ss | top_ring_mhz = 836.1, div2_test_mhz = 1003.3, no counter figure (time step, see failure log) | `signoff sim signoff/pll.toml counter --corner ss --samples 0`, schematic |
| counter | ff | top_ring_mhz = 1467.9, div2_test_mhz = 1761.5, counter_errors = 0, counter_fmax_ok = 1 (11.7 minutes of CPU on the shared machine) | `signoff sim signoff/pll.toml counter --corner ff --samples 0`, schematic |
| mux | ss | min_pulse_ns = 0.888, edge_ps = 116.6, skew_ps = 10.1 (3.4 minutes of CPU on the shared machine) | `signoff sim signoff/pll.toml mux --corner ss --samples 0`, schematic |

Earlier runs with the kit's bare cell netlists (before this change): counter_errors = 0 at ss (420 MHz) and ff (660 MHz), and mux min_pulse_ns = 0.898, edge_ps = 116, skew_ps = 7.2 at ss. The counter bench at tt and ss with the present deck, the mux bench at tt and ff, and the mismatch samples of the mux rows have not been run with the extracted kit cells.

A short transient of the multiplexer and out_buffer alone at ss (schematic, sel_pll held high) gave a PLL-side enable 375 ps after the falling edge of clk_vco at the flop, and 650 ps from the enable to the next rising edge of the gated clock at the NAND. The shortest fabric pulses follow the low phase of clk_vco itself (0.912 ns after the kit inverter driver at ss), and the path takes less than 10 ps from it.

## Time steps

The runs below are at tt on commit 5ca5ab2 with the working tree, schematic bypass_mux, out_buffer and counter with the kit cells from their layouts' capacitance and the ring extracted. Each was run by hand from the deck that `signoff sim signoff/pll.toml BENCH --corner tt --samples 0` wrote, with only the step changed and `rusage all` added, and measured with the same scripts. The after rows are `signoff sim` runs of the present decks. Accepted and rejected time points are ngspice's counts, and the CPU times were taken with two to twelve other simulations sharing eight cores, so only the point counts compare exactly.

Multiplexer testbench (mux), clk_vco from a pulse source:

| Step control | Accepted / rejected points | CPU | min_pulse_ns | edge_ps | skew_ps | period_max_ns |
|---|---|---|---|---|---|---|
| 120 ps largest step | 91436 / 15832 | 187 s | 0.8707 | 106.9 | 0.24 | 121.875 |
| 60 ps largest step (former deck) | 111831 accepted | 198 s | 0.8741 | 93.0 | 16.5 | 121.888 |
| 30 ps largest step | 164254 / 1853 | 243 s | 0.8864 | 83.9 | 19.5 | 121.878 |
| 15 ps largest step | 298662 / 648 | 376 s | 0.8895 | 79.5 | 15.6 | 121.876 |
| trtol 1, 120 or 240 ps largest step | 151276 / 42697 | 275 s | 0.8900 | 78.0 | 13.3 | 121.877 |
| trtol 2, 120 ps (present deck, corners) | 124876 / 33000 | 240 s | 0.8879 | 78.8 | 13.2 | 121.878 |
| trtol 3, 120 ps (present deck, mismatch samples) | 112599 / 28554 | 212 s | 0.8892 | 79.3 | 9.6 | 121.875 |

The PLL clock's edges got only two or three points each at a fixed step, and most points went to the pulse source's breakpoints. The shortest pulse is the steady low phase of the PLL clock at the fabric root, and the smallest of about 500 noisy readings of it fell 15 ps short at 60 ps. Reading the 15 ps run at every fourth point moved edge_ps from 79.5 to 104.5 ps but min_pulse_ns by only 5 ps, so the interpolation between points sets edge_ps and the integration sets the rest. With the truncation error setting the step (trtol 1 to 3, the largest step of 120 ps never reached with trtol 1), min_pulse_ns and edge_ps agree with the 15 ps run within 2 ps. skew_ps needs trtol 2. A mismatch sample is judged on min_pulse_ns alone, so it runs at trtol 3, which takes about as many points as the former 60 ps deck. The corners run at trtol 2, with about 12 % more points than that. period_max_ns does not depend on the step.

Counter testbench (counter), with the test clock fixed at 1250.22 MHz so that only the step changed:

| Ring run step / test step | Points (ring, test runs) | CPU | top_ring_mhz | fb_clk rise at M = 16 | cnt_clk to fb_clk | Shortest next-state slack |
|---|---|---|---|---|---|---|
| 10 ps / 1/100 test period | 16008, 58032 | 316 s | 1044.65 | 152.801 ns | 380.2 ps | 566.9 ps |
| 20 ps / 1/50 (former deck) | 8010, 31032 | 186 s | 1041.85 | | | |
| 40 ps / 1/25 | 4305, 15628 | 109 s | 1033.46 | 152.809 ns | 382.7 ps | 563.0 ps |

Slack is the time from the last change of a next-state net (n0 to n3) to the next counter clock edge. At 1/25 of a test period every feedback period still read 16.000 counter clock periods within 0.001, against a tolerance of 0.25, and the timing moved by less than 3 ps against more than 560 ps of slack. The test runs now take 25 steps a test clock period. The ring frequency falls with a coarser step as the trapezoidal rule predicts (0.27 % from 10 to 20 ps, 1.1 % from 20 to 40 ps), so the ring run keeps its 20 ps step. It reads the top frequency about 0.3 % low, and the test clock is that much below 1.2 times the true top frequency.

The run lengths are set by the counter's start. At M = 16 the first fb_clk rising edge came 15.5 counter clock periods after the start and the sixth 7.2 ns before the end of the 160 ns run, so the allowance of 16 counts before the first reload is used in full, and no run was shortened.

| Bench at tt | Points before / after | CPU before / after | Figures before | Figures after |
|---|---|---|---|---|
| counter | 39042 / 23638 | 186 s (load 3) / 162 s (load 12) | top_ring_mhz 1041.8, div2_test_mhz 1250.2, counter_errors 0, counter_fmax_ok 1 | the same |
| mux | 111831 / 124880 accepted | 198 s (load 3) / 248 s (load 7) | min_pulse_ns 0.874, edge_ps 93.0, skew_ps 16.5, period_max_ns 121.9 | min_pulse_ns 0.889, edge_ps 80.3, skew_ps 12.3, period_max_ns 121.9 |

The deck sets trtol in its control block, and its `signoff sim` run at tt read 0.8892, 80.3 and 12.3 where the hand run with `.option trtol=2` read 0.8879, 78.8 and 13.2, within the spread of the trtol 1 and 15 ps runs. The trtol 3 branch has been run by hand at the nominal corner only; no mismatch sample has been run with the present deck.

## Failure log

**Counter testbench time.** With four divider and counter pairs in one deck, all of them were simulated during the ring's 160 ns run as well as during the 260 test clock periods, and the bench took 9.9 minutes of CPU at tt alone and 9 to 11 minutes a corner in the sign-off. One pair run once a ratio, each run as long as that ratio needs, took 3.5 minutes at tt, and 2.5 with KLU (`signoff sim signoff/pll.toml counter --corner tt`, and the same deck by hand with `.option klu`, schematic; top_ring_mhz 1107.13 in both). counter_errors stayed 0 at tt, ss (835.9 MHz top, 1003.1 MHz test) and ff (1467.9, 1761.5 MHz). The same deck with each ratio pin set one below (M − 2 on the pins, a scratch copy) printed counter_errors = 16, every period one counter clock short.

**Counter testbench stalled.** The first version of the new counter testbench drove the test clock from a pulse source whose amplitude was zero during the ring measurement. ngspice stopped that run at 154.5 ns with "timestep too small" on the source's branch (counter, ss, schematic), after the ring frequency had been measured but before the dividers ran. The test clock is now a sine through the two kit inverters, which has no breakpoints.

**Switch requested while the other side was arming.** The first multiplexer testbench raised sel_pll 5 ns before a reference falling edge on which en_ref was still being set (mux, tt, schematic). The PLL side saw en_ref low and enabled, then en_ref came high, and both clocks reached the fabric for one reference period (32 bursts of the PLL clock for 16 switches). The cross-coupling only sees the other side's enable, not its first flop. The fix was the documented rule that sel_pll holds until the switch has finished, and a testbench schedule with four reference periods a pair of switches.

**Fabric edges too slow for ss.** The first out_buffer (last stage p 54 um, n 27 um) gave 134 ps edges into 0.5 pF at tt (mux, tt, schematic), which scaled to about 180 ps at ss. The last stage was raised to p 90 um and n 40 um with the earlier stages at a taper of about 3.3, which gave 116 ps (mux, ss, schematic).

**Comparison in the counter deck.** In the ngspice control language `<` redirects input, so a first counter deck printed an empty counter_fmax_ok and its error test could not be trusted (counter, tt, schematic). The deck now compares with `lt` and `gt`.

**Multiplexer testbench too slow for mismatch runs.** One run of the multiplexer testbench (4 us of a 530 MHz clock, 16 switches each way, 60 ps largest step) takes 5 to 7 minutes of CPU on a loaded machine. With eight mismatch samples at ss running side by side, seven samples and the nominal run passed the 15-minute limit and gave no value (mux, ss, 8 samples, schematic). The run time is set by the four reference periods each pair of switches needs, so the schedule cannot shrink much. Splitting it into shorter runs, or preset synchroniser states, is still open. The deck now uses KLU, which gave the same figures at tt (min_pulse_ns 0.874, edge_ps 93.0, skew_ps 16.5) in 3.1 minutes of CPU against 3.4 with the default solver, the two runs side by side on a shared machine (`signoff sim signoff/pll.toml mux --corner tt --samples 0`, schematic).

**Ring frequency step at the switch to the PLL.** In the closed loop the control voltage fell by 2.7, 4.9 and 2.3 mV at tt, ss and ff when sel_pll moved the fabric root from clk_ref to clk_vco, a ring step of 0.39, 0.54 and 0.36 % against a target of 0.12 %. An open-loop copy of the loop deck was run to find the path: the leaf blocks wired as in pll_top without the crystal amplifier and comparator, vctrl held at the lock voltage through 100 ohm, clk_ref from a 16 MHz pulse source through a kit buf_2, the controls through kit buf_2 cells, band 6 at tt, 7 at ss and 5 at ff, ratio 15, 0.5 pF on clk_fabric, vdd through 0.1 ohm, trap and a maximum step of 1/20 of the 512 MHz period as in benches/loop.py (schematic). The step is the change of the average clk_vco frequency between a window of about 300 ns before sel_pll rises and one of 250 to 400 ns after the switch has finished. Over 50 ns windows the frequency scatters by about 0.06 %, so a step below 0.03 % is not resolved.

At tt the ring ran 0.25 % faster after the switch, while vreg moved by 0.01 mV, vdd by 0.08 mV and the regulator's internal nodes by less than 0.5 mV. Changing one thing at a time (tt, maximum step 1/20, schematic) gave:

| Variant | Step |
|---|---|
| as in the loop | +0.25 % |
| ideal supply, no 0.1 ohm | +0.20 % |
| out_buffer on a separate ideal supply | +0.23 % |
| bypass_mux clocked from an ideal copy of clk_vco | +0.19 % |
| 1 fF in place of the 0.5 pF fabric load | +0.09 % |
| out_buffer input held low | -0.19 % |

No circuit path accounts for this. The step stayed with an ideal supply and with the multiplexer unable to load clk_vco, and it changed sign when only the fabric buffer stopped. The time step did change. The fast edges of the fabric root at 512 MHz cut the median step of the whole circuit from 67 ps to 42 ps, and the trapezoidal rule runs an oscillator slow by an amount that grows with the square of the step, so the ring appeared to speed up. With a maximum step of 1/80 of the period (24 ps) the step disappeared:

| Corner | Step at 1/20 | Step at 1/80 | clk_vco before the switch, 1/20 and 1/80 |
|---|---|---|---|
| tt | +0.25 % | +0.004 % | 506.4 and 509.6 MHz |
| ss | +0.50 % | +0.016 % | 503.8 and 509.5 MHz |
| ff | +0.30 % | 0.000 % | 505.9 and 509.9 MHz |

With the fabric buffer stopped the step at 1/80 was -0.002 % (tt). No block was changed. The loop testbench needs a maximum step near 1/80 of the VCO period, or a step fine enough that the fabric edges no longer set it, before its phase error after the switch can be trusted. In the open-loop deck 1/80 took about 1.8 times the CPU time of 1/20. The closed loop has not been run with a finer step, 1/40 has not been tried, and the isolation variants were run at tt only. The mux and bands testbenches were not re-run, since neither bypass_mux, out_buffer nor level_shifter changed. An open-loop deck for the same check at a maximum step of 1/50 of the VCO period, with the kit cells from their layouts, was written outside the project but has not been run, so the step with the extracted multiplexer cells is not measured.

**Multiplexer step too coarse.** At a fixed 60 ps largest step the multiplexer testbench read min_pulse_ns 0.874, edge_ps 93.0 and skew_ps 16.5 at tt, against 0.890, 79.5 and 15.6 at 15 ps (mux, tt, schematic). Both errors lay on the safe side of their limits, but neither figure was resolved. The deck now lets the truncation error set the step (trtol 2 at the corners, 3 in mismatch samples, largest step 120 ps), which gave 0.888, 78.8 and 13.2 at trtol 2 (see Time steps).
