# Clock path

The clock path holds three blocks on kit standard cells and own transistors: the feedback counter (prog_counter) after div2, the glitch-free bypass multiplexer (bypass_mux) that picks the crystal or the PLL for the fabric, and the fabric root driver (out_buffer).

| Block | Ports |
|---|---|
| prog_counter | cnt_clk ratio0 ratio1 ratio2 ratio3 load fb_clk vdd vss |
| bypass_mux | clk_ref clk_vco sel_pll gate clk_mux vdd vss |
| out_buffer | clk_mux clk_fabric vdd vss |

## Feedback counter

The counter is a 4-bit synchronous down-counter of kit flip-flops (dfxbp_1, both outputs used) that counts from ratio to 0 and loads ratio again, so it divides cnt_clk by M = ratio + 1 for any M from 4 to 16. The decrement is one XNOR2 and two XOR2 with NOR borrows, and a MUX2 per bit selects the reload. The terminal count is registered one cycle early: a NOR4 detects a count of 1 and a dfxtp_2 holds the zero flag that selects the reload on the next edge. The longest path is q0, NOR3, XOR2, MUX2 into the next state.

fb_clk comes straight from a dfxtp_4 that is set at counts 1 and 0, so it rises on the edge where the count goes from 1 to 0 and stays high for exactly two cnt_clk periods (counts 0 and ratio). The low phase is M - 2 periods. The rising edge is the one the PFD compares; the falling edge lies two cnt_clk periods later, clear of the rising edge for every M.

load (preset in pll_top) holds the count at ratio through two dfxtp_1 flops and an OR2 into the reload select, so the first fb_clk rising edge after its release comes exactly M cnt_clk periods after the first edge that sees it low. Counting needs no reset. A count above ratio counts down through 0 and reloads, and a zero flag that disagrees with the count causes at most two extra reloads, so every period after the first fb_clk rising edge is exactly M cnt_clk periods. A two-inverter clock tree (clkinv_2, clkinv_4) loads div2 with one small input and drives the eight clock pins.

## Bypass multiplexer

Each clock has two negative-edge synchroniser flops (dfrtn_1) whose last output is that side's enable. The PLL side samples sel_pll AND NOT en_ref and the reference side samples NOT sel_pll AND NOT en_vco (NOR2 gates), so a side starts only after it has seen the other side's enable cleared. Both enables change on their own clock's falling edge, while the clock is low, so no pulse is cut. A NAND2 per side gates its clock with its enable and a third NAND2 merges the two. Each clock edge thus passes one series-n pull-down and one single-p pull-up, and the rise and fall delays nearly cancel. No AND, OR or buffer cell sits in the clock path.

The gating NANDs see each clock through an inverter pair (inv_1, inv_2), one pair later than the flops see it. An enable that settles late in the low phase still arrives before the next rising edge at the NAND.

gate low clears all four flops asynchronously, which holds clk_mux low. Because the clear is asynchronous, the pulse in flight when gate falls can be cut. gate is also the only way out of a power-up state in which a side's clock is not running.

sel_pll must not change again until the switch it started has finished, which takes up to two reference periods plus two PLL periods each way. A change while the other side is still arming lets both enables be high for one reference period (see the failure log below). The controller changes sel_pll once per lock, far slower than this.

## Output buffer

Two tapered inverter pairs (taper about 3.3, p twice n) drive the fabric root. The last stage (p 90 um, n 40 um) gives 10-90 % edges near 100 ps into 0.5 pF at ss.

## Testbenches

The counter testbench (benches/counter.sp) first finds the corner's top frequency itself. The regulator, ring, level shifter and div2 run as in pll_top with band 7 and the control at the window's top (9/12 of vdd, through about 10 kOhm of poly), and the clk_vco frequency is counted over 10 cycles from 25 ns of a 45 ns run. Then, with the ring stopped (reg_en low), one div2 and prog_counter pair runs from a sine at 1.2 times that frequency, through kit inv_1 and inv_4 cells, once for each ratio 3, 11, 13 and 15 (M = 4, 12, 14, 16) set on the ratio pins by sources, with pll_top's 10 fF on cnt_clk and 25 fF on fb_clk and load held low. Each run lasts 16 + 2M + 2 counter clock periods, which covers a start from any count (up to 16 counts before the first fb_clk rising edge) and two feedback periods. In each run the two fb_clk periods that follow the first rising edge are measured between rising edges at vdd/2 and counted as errors unless they are M cnt_clk periods (2M test clock periods) within a quarter of a cnt_clk period. A missing edge counts as an error. The bench prints each period in cnt_clk periods, and top_ring_mhz, div2_test_mhz, counter_errors (the sum) and counter_fmax_ok (1 when there is no error).

The multiplexer testbench (benches/mux.sp) drives clk_vco at 530.25 MHz through kit inv_1 and inv_4, in 16 windows of 28 cycles, one about each pair of switches (Time steps), clk_ref at 16 MHz through a kit buf_2, and sel_pll and gate through kit buf_1 cells, with out_buffer and 0.5 pF at the fabric root. sel_pll changes 2 ns after a reference rising edge, rising every four reference periods and falling two reference periods later. Four reference periods hold 132 + 9/16 PLL periods, so the 16 switches each way fall on 16 phases of sel_pll relative to clk_vco, spread over one PLL period, and the reference edges that clear en_ref take 16 phases as well. Two escapes from a stopped clk_vco follow the switches (Escape from a stopped ring). pllmeas/post_mux.py reads mux.txt from the run folder and prints:

| Figure | Definition |
|---|---|
| min_pulse_ns | shortest complete high or low pulse of clk_fabric at vdd/2 over the whole run |
| edge_ps | largest 10-90 % rise or fall time at clk_fabric |
| skew_ps | mean rise delay minus mean fall delay, clk_vco to clk_fabric at vdd/2, inner edges of each PLL burst |
| period_max_ns | longest time between rising edges of clk_fabric from its first rising edge to the end of the data, the open interval after the last edge included, each escape left out from the last clk_vco edge to the rise of the first full pulse from clk_ref |

The script fails unless it finds one burst of the PLL clock at the fabric root for each rising edge of sel_pll, so a multiplexer that does not switch cannot pass. The project row mux_fabric_period holds period_max_ns to 160 ns. On a switch back to the crystal the PLL side lets go within two clk_vco falling edges, and the reference side opens on the second clk_ref falling edge after that, so the fabric waits at most two reference periods for that edge and half a period for the next rising edge (156 ns). A fabric clock that stops after a switch reads as long as the rest of the run. At tt it reads 121.9 ns, two reference periods less the switch's own delays (`signoff sim signoff/pll.toml mux --corner tt --samples 0`, schematic, with KLU).

## Escape from a stopped ring

In lock the fabric runs from clk_vco (sel_pll high), and it stays there in HOLD while the crystal is missing. If the crystal stays away long enough, the held control leaks to a rail and the ring stops. Dropping sel_pll then moves nothing, because the PLL-side flops (xv1, xv2) clear en_vco only on falling clk_vco edges, and the reference side waits for en_vco to clear. The fabric would have no clock until por_n.

Once the controller has seen that the ring is stopped, it leaves through gate. At a clk_ref rising edge it drops sel_pll and gate together (both registered on that edge, so they move 1 to 2 ns after it), holds gate low for two reference periods, and raises it again at a later rising edge with sel_pll left low. gate low clears all four flops, so en_vco falls and clk_mux is held low. No pulse is cut, since clk_vco is still and en_ref is already low. After gate rises, the reference side sets en_ref on the second falling clk_ref edge and the fabric follows the crystal from the next rising edge. The multiplexer itself is unchanged.

From the gate fall to the end of the first full fabric pulse, this takes two reference periods of gate low, one and a half to the second falling edge and one to the end of the next high phase, 281.25 ns less the controller's delay. The project row mux_escape holds it to 312.5 ns (five periods): two of gate low, at most two more to the second falling edge wherever gate rises within a period, and one for the rising edge and the high phase.

The multiplexer testbench runs two escapes after its 16 switches each way, the first with clk_vco stopped low and the second stopped high. In each, clk_vco runs in a window of 12 cycles that starts about 9 ns ahead of the reference edge that clears en_ref, so that 5 or 6 cycles reach the fabric, and then stops. The high stop is a step source in series with the windows that holds the last rise. clk_ref keeps running, and gate falls 3.3 reference periods after clk_vco stops. sel_pll falls 0.5 ns after gate in the first escape and 0.5 ns before it in the second, so both orders are covered. The run lasts 5320 ns against the former 4015 ns, which also lets the 16th switch back to the crystal finish. Source times (the kit buffers add under 1 ns):

| Event | Stopped low | Stopped high |
|---|---|---|
| sel_pll rises | 4127 ns | 4689.5 ns |
| clk_vco window starts | 4209.3 ns | 4771.3 ns |
| clk_vco stops | 4231.0 ns (fall) | 4794.0 ns (rise) |
| gate falls, sel_pll falls | 4439 ns, 4439.5 ns | 5001.5 ns, 5001 ns |
| gate rises | 4564 ns | 5126.5 ns |
| first full pulse from clk_ref | 4687.5 to 4718.75 ns | 5250 to 5281.25 ns |

pllmeas/post_mux.py also reads clk_ref and gate. Every gate fall after the release at power-up is an escape, and the script fails unless clk_vco has been still for at least three reference periods before it, a burst of the PLL clock at the fabric root ends with clk_vco's last rising edge, sel_pll is high where clk_vco stops and falls within 5 ns of gate, and there is one escape at each level. A full pulse starts within 5 ns of a clk_ref rising edge and ends within 5 ns of that clk_ref pulse's falling edge. An escape with no full pulse after gate rises, before the next rise of sel_pll, fails the run (the fabric never leaves the stopped ring).

| Figure | Definition |
|---|---|
| escape_high_ns, escape_low_ns | gate fall to the falling edge of the first full clk_fabric pulse after gate rises, at vdd/2, clk_vco stopped high or low |
| escape_ns | the larger of the two, held by mux_escape |
| escape_high_stopped_v, escape_low_stopped_v | clk_fabric where gate falls |
| escape_high_held_v, escape_low_held_v | highest clk_fabric voltage from 5 ns after gate falls until it rises |
| escape_high_edges, escape_low_edges | clk_fabric crossings of vdd/2 from 5 ns after the last clk_vco edge to the first full pulse |

min_pulse_ns and edge_ps take in the escapes' pulses and edges. period_max_ns leaves out each escape from the last clk_vco edge to the rise of the first full pulse, where the fabric has no edges by construction, and escape_ns judges that stretch instead. skew_ps is taken over the switches' bursts alone, because an escape's burst ends where clk_vco stops. The four former figures came out exactly as before at every corner, so the appended stretch does not disturb the switches.

Figures (`signoff sim signoff/pll.toml mux --corner C --samples 0 --out build/escape/mux_C`, working tree on commit df5d31d, schematic bypass_mux and out_buffer with the kit cells from their layouts' capacitance):

| Corner | escape_ns (high, low) | stopped_v (high, low) | held_v (high, low) | edges (high, low) | min_pulse_ns | edge_ps | skew_ps | period_max_ns |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 280.23, 280.23 | 1.80, 0.00 V | 9 uV, 0.2 uV | 1, 0 | 0.88994 | 80.59 | 13.86 | 121.88 |
| ss, 1.71 V, 125 C | 280.36, 280.36 | 1.71, 0.00 V | 10 uV, 5 uV | 1, 0 | 0.89753 | 97.30 | 6.46 | 121.77 |
| ff, 1.89 V, -40 C | 280.14, 280.14 | 1.89, 0.00 V | 0.8 uV, 0.06 uV | 1, 0 | 0.88574 | 66.30 | 17.92 | 121.99 |

The one edge with clk_vco stopped high is the fall that the clear forces, 0.6 ns after gate. The shortest pulse of the escapes' part of the run (from 4100 ns) is a PLL pulse of a burst, 0.890, 0.898 and 0.886 ns at tt, ss and ff, so the escapes do not set min_pulse_ns. A mismatch sample therefore stops at 4015 ns, because its only row (mux_pulse_mismatch) judges min_pulse_ns alone. By then the PLL side of the 16th switch back to the crystal has let go (last fabric pulse from clk_vco ending at 4005.3 ns in sample 1 at tt) and clk_vco has stopped (4012.4 ns). The deck writes escapes 0 into mux_escapes.txt in a sample and escapes 2 in the nominal run, and pllmeas/post_mux.py fails a run without that file or line, a run that expects no escape and sees gate fall after the release, and a run that expects two and lacks either. Sample 1 read min_pulse_ns 0.88382 ns both when stopped at 4015 ns and when run by hand to 5320 ns with both escapes, so the escapes do not set it under mismatch either. In `signoff sim signoff/pll.toml mux --corner tt --samples 2 -j 1` (working tree of commit c4df18f, schematic bypass_mux and out_buffer with the kit cells from their layouts' capacitance) the two samples read min_pulse_ns 0.88382 and 0.88329 ns on 48874 and 48596 accepted points, the same as the samples under Time steps, and the nominal run read min_pulse_ns 0.88994 ns and escape_ns 280.23 ns. All six rows of the bench were met.

The escapes add about 5250 time points (58690 against 53445 at tt, 54348 against 49391 at ss, 60623 against 55219 at ff, 10 %). Their CPU was read by running each corner's deck by hand beside the former deck from the same corner's run folder (ngspice alone, `/usr/bin/time`, the two side by side with other simulations on the machine): 115.3 against 110.3 s at tt, 118.1 against 108.5 s at ss and 126.2 against 121.6 s at ff, so 5 to 10 s a corner. A mismatch sample that stops after the switches takes 229508 Newton iterations and 64306 time points (48874 accepted) against 250352 and 70299 (53751) when it runs to 5320 ns, 8 % fewer (sample 1 at tt). The CPU was read on the decks of sample 1 and of the nominal run from that sign-off run with `rusage all` added, and for the longer sample the tran and the escapes line of the nominal branch, run by hand one at a time in the run's ngspice setup with four to five other simulations on the machine. ngspice's analysis time read 100.6 and 112.7 s for the stopped sample against 130.4 and 118.1 s for the long one in two rounds, and 129.8 s for the nominal run. The spread between the rounds is the shared machine's, so the saving is taken from the iteration count, about 10 s a sample and 1.3 minutes of CPU for the 8 samples of mux_pulse_mismatch at tt.

## Results

The kit cells of prog_counter and bypass_mux are simulated from their own layouts' capacitance (signoff/pll.toml lists each as a leaf with its layout, parasitics = "c"), and both blocks are included by the decks and by pll_top.

| Bench | Corner | Figures | Run |
|---|---|---|---|
| counter | tt | top_ring_mhz = 1043.07, div2_test_mhz = 1251.68, counter_errors = 0, counter_fmax_ok = 1 | `signoff sim signoff/pll.toml counter --corner tt`, extracted ring |
| counter | ss | top_ring_mhz = 790.835, div2_test_mhz = 949.002, counter_errors = 0, counter_fmax_ok = 1 | `signoff sim signoff/pll.toml counter --corner ss`, extracted ring |
| counter | ff | top_ring_mhz = 1375.84, div2_test_mhz = 1651.01, counter_errors = 0, counter_fmax_ok = 1 | `signoff sim signoff/pll.toml counter --corner ff`, extracted ring |
| mux | ss | min_pulse_ns = 0.888, edge_ps = 116.6, skew_ps = 10.1 (3.4 minutes of CPU on the shared machine) | `signoff sim signoff/pll.toml mux --corner ss --samples 0`, schematic |

Earlier runs with the kit's bare cell netlists (before this change): counter_errors = 0 at ss (420 MHz) and ff (660 MHz), and mux min_pulse_ns = 0.898, edge_ps = 116, skew_ps = 7.2 at ss. The counter rows are from commit 9e190d5 with the working tree (Time steps). Later mux runs with the extracted kit cells are under Time steps and Escape from a stopped ring.

A short transient of the multiplexer and out_buffer alone at ss (schematic, sel_pll held high) gave a PLL-side enable 375 ps after the falling edge of clk_vco at the flop, and 650 ps from the enable to the next rising edge of the gated clock at the NAND. The shortest fabric pulses follow the low phase of clk_vco itself (0.912 ns after the kit inverter driver at ss), and the path takes less than 10 ps from it.

## Time steps

### Counter testbench

The counter runs are on commit 9e190d5 with the working tree: the ring extracted, the counter's kit cells from their layouts' capacitance, and bias, regulator, level shifter and div2 on their schematics. Each study run is the deck that `signoff sim signoff/pll.toml counter --corner tt` wrote (with the ss and ff headers of the same command for the other corners), run by hand in that run folder's ngspice setup with only the step, the run length or the part of the circuit changed and `rusage` added. The CPU times were taken with four to eight other simulations sharing the eight cores, so only the point counts compare exactly.

The test clock is 1.2 times the top ring frequency, and an error of 0.5 % in that frequency moves the test clock to 1.194 times the true top, which is immaterial against the 20 % margin. The ring part of the deck alone, counted over 10 cycles of clk_vco from 30 ns, read:

| Ring step | tt | ss | ff |
|---|---|---|---|
| 5 ps | 1045.22 MHz | | 1379.61 MHz |
| 10 ps | 1044.51 MHz | 791.13 MHz | 1377.94 MHz |
| 14 ps (present deck) | 1043.58 MHz | 790.75 MHz | 1375.80 MHz |
| 20 ps (former deck) | 1041.74 MHz | 790.01 MHz | 1371.96 MHz |
| Error at 14 ps and 20 ps | -0.18 and -0.36 % | -0.10 and -0.19 % | -0.32 and -0.59 % |

The frequency falls with the square of the step, as the trapezoidal rule predicts, and the errors are taken against the value at zero step that the two finest steps give. The former 20 ps reads the ff ring 0.59 % slow. 14 ps stays within 0.32 % at every corner and divides none of the three periods exactly.

The regulator and ring settle within 25 ns. At 14 ps, 10 cycles from 25 ns read 0.005 % (tt), 0.010 % (ss) and 0.001 % (ff) away from 10 cycles from 35 ns, and at 20 ps, 10 cycles from 30 ns lay within 0.012 % of the former 40 cycles from 100 ns (160 ns runs). The ring run now lasts 45 ns at 14 ps and counts 10 cycles from 25 ns, which leaves room for a top frequency down to 550 MHz. A 10-cycle count scatters by about 0.06 % with the circuit around it (1043.07 MHz in the whole deck and 1043.66 MHz in the ring part alone, both at 14 ps, tt).

The counter part alone, with the test clock fixed at 1250.22 MHz, M = 4 and 80 test clock periods, read:

| Test step | Accepted / rejected points | CPU | Largest period error | cnt_clk to fb_clk | Shortest next-state slack |
|---|---|---|---|---|---|
| 1/100 of a test period | 8008 / 0 | 29.2 s | 0.0002 | 513.8 ps | 567.2 ps |
| 1/25 (former deck) | 2024 / 55 | 13.8 s | 0.0010 | 516.9 ps | 560.5 ps |
| 1/16 (present deck) | 1426 / 240 | 8.8 s | 0.0013 | 520.7 ps | 551.2 ps |
| 1/12.5 | 1261 / 365 | 8.0 s | 0.0071 | 519.1 ps | 561.1 ps |

The period error is in counter clock periods. cnt_clk to fb_clk is the mean delay between rising edges at vdd/2, and slack is the time from the last change of a next-state net (n0 to n3 and the feedback decode) to the next edge of the counter's own clock. At 1/16 the periods, the delay and the slack lie within 0.002 periods, 7 ps and 16 ps of the 1/100 run, against a tolerance of 0.25 periods and more than 550 ps of slack. The truncation error already sets the step at the edges, so 1/12.5 computed nearly as many points (1626 against 1666, accepted and rejected) and spread the periods five times as far. The former 1/25 step came from an earlier study (commit 5ca5ab2) in which 1/25 and 1/100 agreed within 4 ps.

The counter's operating point lies 15 counts before its first feedback edge whatever the ratio pins say, so the first fb_clk rising edge came 15.5 counter clock periods after the start for M = 4 and for M = 16, and the allowance of 16 counts before that edge is used in full. Every later period is exactly M (Feedback counter), so a wrong ratio bit or a slow next-state path shows in each of them, and two periods also catch a count that alternates. A run now lasts 16 + 2M + 2 counter clock periods and measures the two periods after the first edge, 164 counter clock periods for the four ratios against 310 (16 + 5M + 4, four periods after the second edge).

Copies of the tt run folder's deck with one fault each gave:

| Fault | counter_errors | Periods |
|---|---|---|
| ratio0 tied low | 8 | M - 1 throughout |
| one test clock cycle left out, 36.75 to 37.75 test clock periods | 4 | the first period of each M reads M + 0.5 |
| ring held off (reg_en low from the start) | 8 | "ring did not run", no test run |
| fb_clk pin left open | 8 | no edge |

The whole deck at tt, run by hand (the former and present decks side by side, the finer run beside an ss run):

| Deck | Ring run points | Test run points, accepted / rejected | CPU | top_ring_mhz | div2_test_mhz | counter_errors | counter_fmax_ok | Largest period error |
|---|---|---|---|---|---|---|---|---|
| former: 20 ps for 160 ns; 1/25, 16 + 5M + 4 | 8010 | 15628 / 325 | 123.2 s | 1041.85 | 1250.22 | 0 | 1 | 0.0009 |
| present: 14 ps for 45 ns; 1/16, 16 + 2M + 2 | 3223 | 5830 / 972 | 55.0 s | 1043.07 | 1251.68 | 0 | 1 | 0.0035 |
| finer: 7 ps for 45 ns; 1/32, 16 + 2M + 2 | 6437 | 10528 / 0 | 85.8 s | 1045.0 | 1254.0 | 0 | 1 | 0.0002 |

top_ring_mhz and div2_test_mhz moved up by 0.12 %, less than the 0.30 % by which the former deck read low against the finer run. The test runs per ratio (M = 4, 12, 14, 16) took 930, 1491, 1634 and 1775 accepted points against 2024, 4033, 4538 and 5033.

The corners (`signoff sim signoff/pll.toml counter --corner ss` and `--corner ff`), with the former deck's figures from the clean-clone sign-off of commit 5f26b64:

| Corner | Deck | Points, ring and test runs | CPU | top_ring_mhz | div2_test_mhz | counter_errors | Largest period error |
|---|---|---|---|---|---|---|---|
| ss | former | 8008, 15532 | 164 s (ngspice alone, sign-off) | 790.083 | 948.099 | 0 | 0.0001 |
| ss | present | 3223, 5808 | 67 s (whole command) | 790.835 | 949.002 | 0 | 0.0025 |
| ff | former | 8131, 15592 | 217 s (ngspice alone, sign-off) | 1372.08 | 1646.5 | 0 | 0.0009 |
| ff | present | 3224, 5873 | 91 s (whole command) | 1375.84 | 1651.01 | 0 | 0.0050 |

counter_fmax_ok read 1 in every run. At tt the whole `signoff sim` command, with the kit cells' extraction, took 155 s with the former deck and 93 s with the present one, at loads of 5 and 6.

### Multiplexer testbench

The multiplexer runs are on commit e5626fd with the working tree, schematic bypass_mux and out_buffer with the kit cells from their layouts' capacitance. Each study run is a `signoff sim signoff/pll.toml mux` run folder's deck and cells, run by hand in that folder's ngspice setup with only the step control changed and `rusage all` added, and measured with pllmeas/post_mux.py. The sign-off's own .spiceinit (ngbehavior=hsa among others) must be in place: without it the same deck reads skew_ps about 1 ps higher and edge_ps 1.6 ps shorter, which is why the former deck's hand run read 0.8879, 78.8 and 13.2 where its `signoff sim` run read 0.8892, 80.3 and 12.3. The CPU times were taken with three to fifteen other simulations sharing the eight cores.

Each figure must be read to a small part of its margin at tt:

| Figure | tt | Limit | Accuracy needed |
|---|---|---|---|
| min_pulse_ns | 0.890 ns | at least 0.80 ns | 5 ps on the shortest pulse, and about 5 ps on every pulse of the PLL clock at the fabric root |
| edge_ps | 79 ps | at most 150 ps | 5 ps |
| skew_ps | 14.4 ps | at most 30 ps | 2 ps |
| period_max_ns | 121.9 ns | at most 160 ns | 1 ns |

The shortest pulse is the steady low phase of the PLL clock, read about 280 times, so every single pulse is held to about 5 ps as well: a switch that cut a pulse would show as one pulse among them. A mismatch sample is judged on min_pulse_ns alone. Each setting is compared with a reference at trtol 1 and a 10 ps largest step, and the largest pulse error is the largest difference of any PLL clock pulse at the fabric root from that run's.

With a free-running clk_vco, 76 % of the 124880 points fell outside the PLL bursts at the fabric root. Out of every 250 ns the fabric carries the PLL clock for only about 33 ns, from the reference falling edge that clears en_ref (218.8 ns) to en_vco clearing (near 255 ns). The rest of the time the PLL side is held clear, yet its clock still toggled the driver, the delay pair and the synchroniser clocks at 27 points a ns (51 a PLL cycle). The deck now runs clk_vco in 16 windows of 28 cycles, one about each pair of switches (the window described in the deck), from 16 pulse sources in series, each limited to 28 pulses and started on a whole cycle of the free-running clock. At trtol 1 and a 20 ps largest step, the free-running clock and windows of 32 cycles from 205 ns read the same four figures within 0.01 ps and every PLL pulse at the fabric root within 0.02 ps (both without the sign-off's .spiceinit). clk_vco's own pulses are the same from a window's first cycle on, within 0.01 ps. pllmeas/post_mux.py fails unless clk_vco runs from four periods before each burst at the fabric root to two periods after it.

The remaining error came from the charge tolerance. ngspice holds each device charge to reltol times the larger of the charge and chgtol (1e-14 C by default). The kit cells' internal nodes hold less charge than that, so their edges took 20 to 40 ps steps while the fabric root took 5 ps, and the PLL rising path read 4.6 ps long (skew_ps 2.1 ps low at trtol 2). The earlier choice of trtol 2 for the skew rested on a trtol 1 run at 120 ps, which has the same fault (13.4 ps against 15.5 ps at 10 ps, without the .spiceinit). With chgtol 1e-16, trtol 2 matched the reference within 0.7 ps on every pulse. chgtol 1e-15 with a looser trtol costs fewer points, and a 1 ns largest step leaves the steps between the windows to the reference edges.

With the sign-off's .spiceinit, at tt:

| Step control | Accepted / rejected points | CPU | min_pulse_ns | edge_ps | skew_ps | period_max_ns | Largest pulse error |
|---|---|---|---|---|---|---|---|
| free-running clock, trtol 2, 120 ps (former deck) | 124880 / 33109 | 239 s | 0.88916 | 80.29 | 12.29 | 121.878 | 7.6 ps |
| windows, trtol 1, 10 ps (reference) | 412020 / 3850 | 438 s | 0.89046 | 79.14 | 14.41 | 121.877 | |
| windows, trtol 2, 120 ps, chgtol 1e-16 | 139628 / 45167 | 249 s | 0.89044 | 79.35 | 14.55 | 121.876 | 0.7 ps |
| windows, trtol 3, 1 ns, chgtol 1e-15 | 61103 accepted | 131 s | 0.89048 | 79.99 | 13.39 | 121.876 | 4.3 ps |
| windows, trtol 4, 1 ns, chgtol 1e-15 (present deck, corners) | 53445 / 18096 | 97 s | 0.88994 | 80.59 | 13.86 | 121.876 | 4.9 ps |
| windows, trtol 5, 1 ns, chgtol 1e-15 (present deck, mismatch samples) | 48592 / 15502 | 104 s | 0.88840 | 81.49 | 14.87 | 121.877 | 5.2 ps |

The former deck and the present one at trtol 4 ran side by side (239 s and 97 s). Without the sign-off's .spiceinit, against trtol 0.5 at 10 ps (windows of 32 cycles from 205 ns, 417596 / 8870 points, 419 s, 0.88934 ns, 77.53 ps, 15.50 ps, 121.877 ns):

| Clock | Step control | Accepted / rejected points | CPU | min_pulse_ns | edge_ps | skew_ps | period_max_ns | Largest pulse error |
|---|---|---|---|---|---|---|---|---|
| free-running | trtol 2, 120 ps (former deck) | 124876 / 33000 | 237 s | 0.88794 | 78.83 | 13.19 | 121.878 | 8.1 ps |
| free-running | trtol 1, 20 ps | 244452 / 21938 | 378 s | 0.88872 | 77.99 | 16.16 | 121.877 | 1.8 ps |
| 32 cycles | trtol 1, 10 ps | 413051 / 4994 | 402 s | 0.88932 | 77.70 | 15.55 | 121.877 | 0.2 ps |
| 32 cycles | trtol 1, 20 ps | 220613 / 12257 | 265 s | 0.88872 | 77.99 | 16.16 | 121.877 | 1.8 ps |
| 32 cycles | trtol 1, 120 ps | 80507 / 18843 | 136 s | 0.88997 | 77.97 | 13.43 | 121.876 | 7.3 ps |
| 32 cycles | trtol 2, 120 ps | 68459 / 13656 | 129 s | 0.88821 | 78.81 | 12.84 | 121.873 | 8.1 ps |
| 32 cycles | trtol 2, 120 ps, chgtol 1e-16 | 146216 / 47152 | 217 s | 0.88926 | 77.80 | 15.69 | 121.876 | 0.6 ps |
| 32 cycles | trtol 2, 500 ps, chgtol 1e-15 | 78808 / 27321 | 135 s | 0.88949 | 78.14 | 15.41 | 121.877 | 2.5 ps |
| 32 cycles | trtol 4, 500 ps, chgtol 1e-16 | 93469 / 32449 | 151 s | 0.88923 | 77.96 | 15.63 | 121.877 | 1.1 ps |
| 28 cycles | trtol 3, 1 ns, chgtol 1e-15 | 60983 / 21219 | 105 s | 0.88950 | 78.58 | 14.89 | 121.876 | 5.1 ps |
| 28 cycles | trtol 4, 500 ps, chgtol 1e-15 | 56561 / 17936 | 93 s | 0.88838 | 78.83 | 14.58 | 121.877 | 5.0 ps |
| 28 cycles | trtol 4, 1 ns, chgtol 1e-15 | 53632 / 17917 | 92 s | 0.88838 | 78.96 | 14.55 | 121.877 | 5.0 ps |
| 28 cycles | trtol 5, 1 ns, chgtol 1e-15 | 48864 / 15972 | 88 s | 0.88739 | 79.91 | 14.91 | 121.877 | 4.5 ps |
| 28 cycles | trtol 6, 1 ns, chgtol 1e-15 | 45592 / 14669 | 79 s | 0.88583 | 79.64 | 14.62 | 121.874 | 5.3 ps |
| 28 cycles | trtol 8, 500 ps, chgtol 1e-15 | 43261 / 11772 | 70 s | 0.88159 | 82.55 | 15.44 | 121.875 | 8.6 ps |
| 28 cycles | trtol 3, 1 ns | 38135 / 11409 | 74 s | 0.89085 | 79.45 | 10.52 | 121.878 | 9.3 ps |
| 28 cycles | trtol 4, 1 ns | 34358 / 9631 | 64 s | 0.88288 | 80.11 | 16.71 | 121.876 | 15.2 ps |

The corners run at trtol 4, whose figures lie within 0.6 ps (min_pulse_ns), 1.5 ps (edge_ps) and 0.6 ps (skew_ps) of the reference, and every pulse within 4.9 ps. trtol 3 takes 14 % more points and is not reliably closer on single pulses (4.3 and 5.1 ps in the two setups, against 4.9 and 5.0 ps). A mismatch sample runs at trtol 5, which reads min_pulse_ns 2 ps short. trtol 6 read it 3.5 ps short with single pulses 5.3 ps out, and trtol 8 7.8 ps short. At the default chgtol, trtol 3 and 4 read single pulses 9 and 15 ps out. period_max_ns does not depend on the step.

Two mismatch samples at tt (`signoff sim signoff/pll.toml mux --corner tt --samples 2`), each against its own deck at trtol 2, 120 ps and chgtol 1e-16:

| Sample | Step control | Accepted / rejected points | CPU | min_pulse_ns | edge_ps | skew_ps | period_max_ns | Largest pulse error |
|---|---|---|---|---|---|---|---|---|
| 1 | free-running clock, trtol 3, 120 ps (former deck) | 112108 / 26632 | 211 s | 0.88485 | 81.05 | 10.55 | 121.878 | 13.3 ps |
| 1 | trtol 2, 120 ps, chgtol 1e-16 (reference) | 140690 / 46596 | 221 s | 0.88491 | 79.44 | 14.78 | 121.878 | |
| 1 | trtol 5, 1 ns, chgtol 1e-15 (present deck) | 48874 / 15432 | 93 s | 0.88382 | 81.44 | 14.36 | 121.878 | 5.2 ps |
| 2 | free-running clock, trtol 3, 120 ps (former deck) | 112606 accepted | | 0.88453 | 80.84 | 15.99 | 121.884 | 10.1 ps |
| 2 | trtol 2, 120 ps, chgtol 1e-16 (reference) | 140735 / 46766 | 226 s | 0.88497 | 79.22 | 20.13 | 121.879 | |
| 2 | trtol 5, 1 ns, chgtol 1e-15 (present deck) | 48596 accepted | | 0.88329 | 81.23 | 19.48 | 121.879 | 5.5 ps |

The former deck's sample 1 was rerun by hand and matched the figures of the full sign-off of commit e5626fd, from which sample 2's former row is taken. At tt the reference setting (trtol 2, 120 ps, chgtol 1e-16) lay within 0.2 ps of trtol 1 at 10 ps on every figure and within 0.7 ps on every pulse. In the samples the present deck reads min_pulse_ns 1.1 and 1.7 ps short, and single pulses within 5.5 ps.

The corners with the present deck (`signoff sim signoff/pll.toml mux --corner ss` and `--corner ff`, `--samples 0`):

| Corner | Step control | Accepted / rejected points | CPU | min_pulse_ns | edge_ps | skew_ps | period_max_ns | Largest pulse error |
|---|---|---|---|---|---|---|---|---|
| ss | free-running clock, trtol 2, 120 ps (former deck) | 116699 accepted | | 0.90005 | 96.32 | 3.04 | 121.767 | 7.2 ps |
| ss | trtol 2, 120 ps, chgtol 1e-16 (reference) | 129876 / 42290 | 208 s | 0.89852 | 95.07 | 6.21 | 121.769 | |
| ss | trtol 4, 1 ns, chgtol 1e-15 (present deck) | 49391 accepted | 112 s | 0.89753 | 97.30 | 6.46 | 121.768 | 4.6 ps |
| ff | free-running clock, trtol 2, 120 ps (former deck) | 128757 accepted | | 0.88659 | 66.00 | 14.22 | 121.988 | 7.1 ps |
| ff | trtol 2, 120 ps, chgtol 1e-16 (reference) | 145455 / 50475 | 234 s | 0.88615 | 65.14 | 18.51 | 121.991 | |
| ff | trtol 4, 1 ns, chgtol 1e-15 (present deck) | 55219 accepted | 113 s | 0.88573 | 66.30 | 17.92 | 121.989 | 5.1 ps |

The former rows at ss and ff are from the full sign-off of commit e5626fd. The former deck read skew_ps 3.2 and 4.3 ps low there, where the present deck lies within 0.6 ps of the reference. Its other figures lie within 1.0 ps (min_pulse_ns) and 2.2 ps (edge_ps).

### Before and after

| Bench at tt | Points before / after | CPU before / after | Figures before | Figures after |
|---|---|---|---|---|
| counter | 23638 / 9053 accepted | 123 s / 55 s (side by side, load 6) | top_ring_mhz 1041.85, div2_test_mhz 1250.22, counter_errors 0, counter_fmax_ok 1 | top_ring_mhz 1043.07, div2_test_mhz 1251.68, counter_errors 0, counter_fmax_ok 1 |
| mux | 124880 / 53445 accepted | 239 s / 97 s (side by side, load 5) | min_pulse_ns 0.8892, edge_ps 80.3, skew_ps 12.3, period_max_ns 121.88 | min_pulse_ns 0.8899, edge_ps 80.6, skew_ps 13.9, period_max_ns 121.88 |
| mux, mismatch sample 1 | 112108 / 48874 accepted | 211 s / 93 s (load 5) | min_pulse_ns 0.8848 | min_pulse_ns 0.8838 |

## Failure log

**Counter testbench time.** With four divider and counter pairs in one deck, all of them were simulated during the ring's 160 ns run as well as during the 260 test clock periods, and the bench took 9.9 minutes of CPU at tt alone and 9 to 11 minutes a corner in the sign-off. One pair run once a ratio, each run as long as that ratio needs, took 3.5 minutes at tt, and 2.5 with KLU (`signoff sim signoff/pll.toml counter --corner tt`, and the same deck by hand with `.option klu`, schematic; top_ring_mhz 1107.13 in both). counter_errors stayed 0 at tt, ss (835.9 MHz top, 1003.1 MHz test) and ff (1467.9, 1761.5 MHz). The same deck with each ratio pin set one below (M − 2 on the pins, a scratch copy) printed counter_errors = 16, every period one counter clock short.

**Counter testbench split by .if.** The counter pair's kit cells hold three quarters of the deck's transistors and sit still during the ring run, where they made a time point about four times as costly as in the ring part alone (16.3 s for 3223 points against 5.4 s for 3580 points, tt). A deck that held each part under `.if (testing == 0)`, `.else` and `.endif`, switched by the same alterparam and reset, stopped while parsing with "Undefined parameter" for cl1f, rrdl and others (counter, tt, extracted ring). With a .if in the deck ngspice keeps every model card, because it cannot tell which branch uses which, and the kit's unused capacitor and resistor models name parameters that the corner files do not define. The deck keeps both parts in one circuit, and the ring run was shortened instead (Time steps).

**Counter testbench stalled.** The first version of the new counter testbench drove the test clock from a pulse source whose amplitude was zero during the ring measurement. ngspice stopped that run at 154.5 ns with "timestep too small" on the source's branch (counter, ss, schematic), after the ring frequency had been measured but before the dividers ran. The test clock is now a sine through the two kit inverters, which has no breakpoints.

**Switch requested while the other side was arming.** The first multiplexer testbench raised sel_pll 5 ns before a reference falling edge on which en_ref was still being set (mux, tt, schematic). The PLL side saw en_ref low and enabled, then en_ref came high, and both clocks reached the fabric for one reference period (32 bursts of the PLL clock for 16 switches). The cross-coupling only sees the other side's enable, not its first flop. The fix was the documented rule that sel_pll holds until the switch has finished, and a testbench schedule with four reference periods a pair of switches.

**Fabric edges too slow for ss.** The first out_buffer (last stage p 54 um, n 27 um) gave 134 ps edges into 0.5 pF at tt (mux, tt, schematic), which scaled to about 180 ps at ss. The last stage was raised to p 90 um and n 40 um with the earlier stages at a taper of about 3.3, which gave 116 ps (mux, ss, schematic).

**Comparison in the counter deck.** In the ngspice control language `<` redirects input, so a first counter deck printed an empty counter_fmax_ok and its error test could not be trusted (counter, tt, schematic). The deck now compares with `lt` and `gt`.

**Multiplexer testbench too slow for mismatch runs.** One run of the multiplexer testbench (4 us of a 530 MHz clock, 16 switches each way, 60 ps largest step) takes 5 to 7 minutes of CPU on a loaded machine. With eight mismatch samples at ss running side by side, seven samples and the nominal run passed the 15-minute limit and gave no value (mux, ss, 8 samples, schematic). The run time is set by the four reference periods each pair of switches needs, so the schedule cannot shrink much. The PLL clock now runs only in a window about each pair of switches, and the step is set by a tighter charge tolerance and trtol 4 (5 in samples), which took a run from 124880 to 53445 time points (Time steps). The deck now uses KLU, which gave the same figures at tt (min_pulse_ns 0.874, edge_ps 93.0, skew_ps 16.5) in 3.1 minutes of CPU against 3.4 with the default solver, the two runs side by side on a shared machine (`signoff sim signoff/pll.toml mux --corner tt --samples 0`, schematic).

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

**Multiplexer step too coarse.** At a fixed 60 ps largest step the multiplexer testbench read min_pulse_ns 0.874, edge_ps 93.0 and skew_ps 16.5 at tt, against 0.890, 79.5 and 15.6 at 15 ps (mux, tt, schematic). Both errors lay on the safe side of their limits, but neither figure was resolved. The deck now lets the truncation error set the step (trtol 2 at the corners, 3 in mismatch samples, largest step 120 ps), which gave 0.888, 78.8 and 13.2 at trtol 2. That trtol 2 reference itself read the skew about 2 ps low, because ngspice's default charge tolerance let the kit cells' small internal nodes take 20 to 40 ps steps; the deck now sets chgtol 1e-15 with trtol 4 (see Time steps).
