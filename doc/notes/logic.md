# Control logic

The controller `pll_ctrl` is synthesisable SystemVerilog in `rtl/`, one module a file, every flip-flop with an asynchronous reset. It starts the crystal oscillator, brings up the regulator, picks the ring's band, closes the loop, switches the fabric to the PLL once locked, and watches the reference afterwards. It runs in four clock domains.

| Domain | Clock | Contents |
|---|---|---|
| release | raw `clk_ref`, reset by `por_n` alone | release counter (`xo_release`) and the synchroniser of its count select |
| sequencer | `clk_ref` | state machine, band search, lock detector, reference edge count (`pll_sequencer`) |
| register | `reg_clk` | registers, status, detune timeout, reference watchdog (`ctrl_registers`) |
| ring | `cnt_clk` | band counter (`band_counter`) and loss-of-reference monitor (`ref_monitor`) |

Before release only the release counter runs. The sequencer, the band counter and the monitor are held in reset until the release counter has finished, through a two-stage synchroniser on `clk_ref`. The register block leaves reset two `reg_clk` edges after `por_n` rises. Every signal that crosses a domain passes a two-stage synchroniser (`sync_bit`) or is a quasi-static value read only after it has settled.

## Ports

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| por_n | in | async | power-on reset, active low |
| reg_clk | in | | always-on register clock of the SoC |
| reg_write, reg_addr[2:0], reg_wdata[7:0] | in | reg_clk | write strobe, address, data |
| reg_rdata[7:0] | out | reg_clk | read data, registered one `reg_clk` edge after the address |
| clk_ref | in | | comparator output of the crystal oscillator |
| fb_clk | in | | divider output, not used (see the monitor) |
| cnt_clk | in | | div2 output, half the ring frequency |
| near | in | clk_ref | PFD phase error small, sampled on the rising edge of `clk_ref` |
| boost | out | release | crystal detuning, high from reset until release or `xo_fail` |
| reg_en, preset, pump_en | out | clk_ref | regulator enable, control preset, pump enable |
| band[2:0], ratio[3:0] | out | clk_ref | ring band, counter ratio M − 1 |
| sel_pll, gate | out | clk_ref | multiplexer select (1 is the ring), fabric gate (0 holds the fabric low) |
| locked, ref_lost, cal_fail, xo_fail | out | | status; locked also turns on the detector's on-time limit (pfd limit) |
| state[2:0] | out | | sequencer state, shown as HOLD while `ref_lost` is high |

`pump_en` and `locked` are the sequencer's registered outputs gated by the monitor's `lost`, so a lost reference clears them at once and not at the next `clk_ref` edge, which never comes.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| RELEASE_CYCLES | 16 | reference cycles in RELEASE |
| REGULATOR_CYCLES | 16 | reference cycles in REGULATOR |
| SEARCH_COUNT_CYCLES | 8 | reference cycles of one band count |
| LOCK_COUNT | 32 | consecutive `near` samples for lock |
| CLOSE_TIMEOUT | 256 | reference cycles in CLOSE without lock |
| DETUNE_TIMEOUT | 8192 | `reg_clk` cycles of boost before `xo_fail` (2.05 ms at a 4 MHz register clock) |
| RELOCK_MISSES | 8 | consecutive missing `near` samples in PLL that restart the search |
| RELEASE_SCALE | 1 | divides the release counts 128, 256, 512 and 1024 (simulation builds only) |
| REF_WATCH | 64 | `reg_clk` cycles without a reference handshake in RELEASE, or in BYPASS after `cal_fail`, before `xo_fail` |

The sequencer also holds HOLD_CYCLES (16 reference cycles in HOLD once the reference is back), ESCAPE_CYCLES (2 cycles of `gate` low when HOLD leaves a stopped ring) and BYPASS_CYCLES (4 cycles in BYPASS before a new search), which `pll_ctrl` leaves at their defaults.

DETUNE_TIMEOUT and REF_WATCH are counted on `reg_clk` and must be scaled with the SoC's register clock. REF_WATCH must exceed the handshake's round trip of about three `reg_clk` cycles plus three reference cycles.

## States

The state changes on the rising edge of `clk_ref`. The outputs are registered from the next state, so they change on the same edge as the state.

| Code | State | boost | gate, reg_en | preset | pump_en | sel_pll | Leaves when |
|---|---|---|---|---|---|---|---|
| 0 | DETUNE | 1 | 0 | 0 | 0 | 0 | release count reached (RELEASE), or the detune timeout sets `xo_fail` and drops `boost` |
| 1 | RELEASE | 0 | 0 | 1 | 0 | 0 | RELEASE_CYCLES later (REGULATOR) |
| 2 | REGULATOR | 0 | 1 | 1 | 0 | 0 | REGULATOR_CYCLES later (SEARCH) |
| 3 | SEARCH | 0 | 1 | 1 | 0 | 0 | four trials (CLOSE), one cycle with the band override (CLOSE) |
| 4 | CLOSE | 0 | 1 | 0 | 1 | 0 | LOCK_COUNT consecutive `near` (PLL), CLOSE_TIMEOUT (SEARCH once, then BYPASS with `cal_fail`) |
| 5 | PLL | 0 | 1 | 0 | 1 | 1 | RELOCK_MISSES missing `near` (BYPASS) |
| 6 | HOLD | 0 | 1 | 0 | 0 | kept | 16 reference cycles after the reference returns (BYPASS) |
| 7 | BYPASS | 0 | 1 | 1 | 0 | 0 | 4 cycles (SEARCH), 16 after a wake, or never while `cal_fail` is set |

Any state after DETUNE goes to HOLD when the synchronised `ref_lost` is seen. A ratio write in SEARCH, CLOSE, PLL or BYPASS goes to BYPASS and so restarts the search with the fabric on the crystal. A ratio write in an earlier state, or in HOLD, is picked up on the next entry to SEARCH, which HOLD reaches through BYPASS. `sel_pll` is 1 in PLL unless hold-in-bypass is set. It keeps its value in HOLD, so the multiplexer is never switched to a stopped crystal, and falls in BYPASS, which is entered only with the reference running.

`cal_fail` parks the analog blocks. In BYPASS with `cal_fail` set, `reg_en` and `preset` are low, so the regulator, the ring, both dividers and the preset divider stop, the pump is off and the monitor is disarmed. The fabric runs on the crystal with the gate open. A ratio write clears `cal_fail` and wakes the blocks, and BYPASS then waits REGULATOR_CYCLES (16) for the regulator and the preset before the search. After `xo_fail` the controller stays in DETUNE or RELEASE (or in parked BYPASS, where the reference watchdog found the crystal gone), so the regulator, ring and pump are already off, and `xo_fail` drops the preset that RELEASE turns on. The crystal amplifier has no enable and keeps running in every state.

At the default parameters the sequence from release to lock takes 16 cycles of RELEASE, 16 of REGULATOR, 48 of SEARCH (36 when the fastest band is still too slow after three trials) and at least 32 of CLOSE. The gate opens on the crystal on entry to REGULATOR, 16 reference cycles after release. The preset is on from RELEASE, so at tt, ss and ff the control stands at the window's middle when the regulator starts, whatever charge the filter kept through a reset (at ss, -40 °C, 1.71 V it stays below the middle, listed as crossing_logic_cold in signoff/pending); the ring then starts at its band's mid-window speed, which the loss-of-reference monitor relies on before it has measured a reference period.

## Band search

The shadow ratio is loaded from the ratio register on every entry to SEARCH, and the search starts at band 4. A trial lasts 12 reference cycles. The band is set and the counter cleared for 2 cycles, `cnt_clk` is counted over SEARCH_COUNT_CYCLES (8), and the counter's synchroniser drains for 2 cycles before the count is read. The count is compared with 8M, because 8 reference cycles at N = 2M hold 4N = 8M cycles of `cnt_clk`.

The first three trials are a binary search: a count below 8M moves to the faster half (bands 6 or 2 after band 4, then one band up or down). The third trial leaves the two bands that bracket the target, and the fourth trial measures whichever of the two is not yet measured. The band whose count lies nearer to 8M is kept, the earlier one on a tie. When the third trial is band 7 and still slow, band 7 is kept after three trials. A count is good to one count (4 MHz of `clk_vco`), because both ends of the window pass the same synchroniser.

The counter is cleared asynchronously while the sequencer holds `count_run` low, so a stopped ring reads zero and sends the search to the fastest band, where CLOSE then times out.

A search whose kept band lies more than a factor of two from the target count (a count above 16M or below 4M) cannot lock inside the control window. The first such search runs again from band 4. The second sets `cal_fail` and parks in BYPASS without entering CLOSE. A CLOSE timeout counts the same way, so any ratio ends in lock or in `cal_fail` after at most two searches.

With the band override enabled (control bit 1), the ring runs in the override band from REGULATOR on, as soon as the synchronised register reaches the sequencer, and SEARCH lasts one cycle and goes straight to CLOSE. The transistor loop run relies on this to calibrate the ring in the band it locks in.

## Lock and relock

In CLOSE, `near` is sampled on every rising edge of `clk_ref`. `locked` and `sel_pll` rise on the edge that takes the 32nd consecutive high sample. A low sample restarts the count. CLOSE times out after 256 cycles. The first timeout searches again, and the second sets `cal_fail` and parks the controller in BYPASS with the fabric on the crystal, the control preset and the pump off. Only a ratio write leaves it, and that write also clears `cal_fail`.

In PLL, eight consecutive missing `near` samples clear `locked` and go through BYPASS to a new search. Seven do not.

## Loss of reference

The sequencer counts reference edges in a 4-bit Gray code (`ref_phase`). The monitor synchronises that count into the `cnt_clk` domain and looks at it on a tick every S + 1 cycles of `cnt_clk`, where S is the 4-bit `spacing` from the sequencer's band table (S = 0 for bands 0 to 3, 1 for bands 4 to 6, 2 for band 7). `cnt_clk` is half of `clk_vco`, so with the fitted bands at mid-window that gives 6.7 to 11.6 ticks a reference period at tt, 5.2 to 8.8 at ss and 9.5 to 16.5 at ff; the table follows the band, never the ratio. A change of the count between two ticks starts the count of unchanged ticks again. Once the monitor has seen two changes, the ticks between them are its measured period P, in its own ticks, so the limit follows the ring's speed and not the table. `lost` rises on the unchanged tick that makes 2P + 1 (3P + 1 while the ring starts from rest, in REGULATOR and in a BYPASS that wakes the ring, where it may speed up by up to twice a period), at most 31, or the band's first limit before any period is measured. `lost` appears as `ref_lost`, clears `pump_en` and `locked` at once and shows HOLD on `state`. A ring slowed after the loss (the PFD holds DN on in CLOSE, the ring drops by up to 1.8 times with a band change at CLOSE's entry) stretches the measured limit in time, which is why the factor outside the ramp is 2.

After a reset, a clear, a restart or disarming, the monitor waits three cycles, since a ring that was stopped holds a stale count in its synchroniser, and its next tick only takes the count: the reset value 0 of the previous count is never judged, so a count of 0 at the end of HOLD's clear does not look unchanged. The Gray count is four bits wide, so a tick sees no change only if 16 edges passed between two ticks, which no ring in the window allows.

HOLD's last cycles end the flag. From 8 cycles before the end a ring parked by the flag (the fabric on the crystal) is woken; from 5 before, the sequencer asks the monitor to restart with a pulse every other cycle while `lost_sync` stands. The monitor takes each rising request once on its own clock and keeps its measured period, so a reference that stops while the request stands is flagged again, and the request then repeats when the reference is back. A ring that does not run there (the control leaked to a rail: at once with the fabric on it, from the cycle before the end for a woken ring) gets the monitor cleared without `cnt_clk` instead, as does a ring parked by `cal_fail`; the clear keeps the period too. `lost` sets its synchroniser in the sequencer at once and leaves it on two reference edges, so HOLD cannot end on the stale low of a synchroniser whose clock stopped. Only a power-up reset leaves the monitor without a period.

The monitor does not look at `fb_clk`, because the counter holds `fb_clk` while `preset` is high (REGULATOR, SEARCH and BYPASS), so a monitor on `fb_clk` stays blind there. The divided `cnt_clk` runs at the same rate in lock and keeps running while the counter is loaded.

Before the monitor has measured a period, which happens only in REGULATOR after a power-up reset, its time base is the ring at its band's preset speed, since at tt, ss and ff the preset from RELEASE has brought the control to the window's middle before the regulator starts; at ss, -40 °C, 1.71 V it has not, and a crystal that stops in REGULATOR's first edges is flagged after more than 4 periods there (crossing_logic_cold in signoff/pending). The limit is then the band's first limit from the sequencer's table (`first_limit`): 1.6 reference periods of the band at mid-window at ff (16 to 27 ticks), so that no running reference is flagged, which is 2.8 to 3.3 periods at ss. One limit for every band cannot do both, because the ticks a period differ by up to 3.2 times between the fastest band at ff (band 3) and the slowest at ss (band 4). Bands 2 and 3 tick on every cycle of `cnt_clk`, since a spacing of 1 gives band 2 only 3.7 ticks a period at ss.

In RELEASE the ring is off, so no monitor sample is taken. There the register block sends a toggle to the sequencer and waits for its echo. REF_WATCH `reg_clk` cycles without an echo set `xo_fail`. The same flag is set in DETUNE by the detune timeout. `xo_fail` is kept until `por_n`, and a crystal that starts late still releases and runs the sequence.

When the reference returns, the sequencer already holds `lost_sync` high and enters HOLD. HOLD counts 16 reference cycles on the crystal's own edges and needs nothing from the ring but the restart above; `ref_lost` falls before HOLD goes through BYPASS, with the crystal running, to a new search.

A long loss lets the held control leak to a rail, where the ring may stop. The sequencer sends a toggle into the `cnt_clk` domain and waits for its echo, and eight reference cycles without an echo mark the ring as stopped. If the fabric is still on the ring when HOLD ends, HOLD drops `gate` and `sel_pll` for ESCAPE_CYCLES (2). The low gate clears the multiplexer's PLL-side flip-flops, which a stopped `clk_vco` can no longer clock, so the fabric returns to the crystal (`mux_escape` in the mux bench). BYPASS then waits REGULATOR_CYCLES for the preset to bring the control back before the search.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | ratio | read, write | [3:0] M − 1, bits [7:4] ignored | 15 (N = 32) |
| 1 | release count | read, write | [1:0] 0, 1, 2, 3 for 128, 256, 512, 1024 pulses | 3 |
| 2 | control | read, write | [0] hold in bypass, [1] band override enable | 0 |
| 3 | band override | read, write | [2:0] band | 0 |
| 4 | status | read | [2:0] state, [3] locked, [4] ref_lost, [5] cal_fail, [6] xo_fail | 0 |
| 5 | band | read | [2:0] band in use | 4 |

A write to address 0 is signalled to the sequencer by a toggle, so every ratio write counts, also one of the same value. The release count select is synchronised on the raw `clk_ref` and takes effect if written before the count is reached. Status bits pass two-stage synchronisers, so a read can show a state one `reg_clk` cycle old, and the three state bits may disagree for one read while they change.

## Co-simulation wrapper

`benches/ctrl_pll.sv` wraps `pll_ctrl` for the transistor loop run. It has one input vector `pins_in` ({por_n, clk_ref, near, fb_clk, cnt_clk, band_p[2:0]}) and one output vector `pins_out` ({boost, reg_en, preset, pump_en, band[2:0], ratio[3:0], sel_pll, gate, locked, ref_lost}), most significant bit first. `reg_clk` is `clk_ref`, so the deck needs no extra clock. After `por_n` rises, the wrapper writes ratio 15, the band on `band_p` into the band override and the override enable, on the falling edges of `clk_ref` 3, 4 and 5. `benches/ctrl_pll.spice` holds the subcircuit `ctrl_pll` around it, with the same bridges, delays, output buffers and rules as `ctrl_loop` below.

The loop run starts with the crystal at full swing and calibrates its own control voltage while the regulator runs with the pump off, so its build shortens the start-up with `iverilog -P`: RELEASE_SCALE = 1024 releases on the first pulse instead of the 1024th (the release count register resets to 1024 pulses), and RELEASE_CYCLES is 1 instead of 16, because the crystal has nothing left to settle. REGULATOR_CYCLES is 11 instead of 16, which leaves the override band time to reach the ring and the run's open-loop calibration time with the preset on. LOCK_COUNT is 16 instead of 32, so the fabric moves to the ring a microsecond sooner and less settled, and the run is a microsecond shorter (the Makefile's build/loop/ctrl_pll.vvp). The table below is the result of the wrapper's own testbench, which builds it with REGULATOR_CYCLES 8 and the product's LOCK_COUNT of 32.

| Rising edge of clk_ref after por_n | Event |
|---|---|
| 1 | `boost` falls |
| 2, 3 | reset synchroniser, then one edge of DETUNE |
| 4 | `preset` rises (RELEASE) |
| 4 + RELEASE_CYCLES (5) | `gate` and `reg_en` rise, band from the pins |
| 5 + RELEASE_CYCLES + REGULATOR_CYCLES (14) | `preset` falls and `pump_en` rises |
| 14 + 32 (46) | `locked` and `sel_pll` rise, with `near` high at every sample since edge 14 |

The table is the result of `tests/rtl/tb_ctrl_pll.sv`. A scratch deck, with the controller of a commit before the preset started in RELEASE, the tt models, the kit's standard-cell netlist, `ctrl_pll` built as above with band pins 6, `por_n` released at 305 ns, `near` high from 1010 ns and 16, 16 and 256 MHz sines through kit buffers on `clk_ref`, `fb_clk` and `cnt_clk` was run once with `ngspice -b` at 1.8 V. It gave `boost` falling at 312 ns, `reg_en` at 562 ns, `pump_en` with `preset` falling at 1125 ns, `locked` and `sel_pll` at 3125 ns, band 110 at the outputs and `ref_lost` low throughout, which are edges 1, 5, 14 and 46 of the table. The run took 63 s of CPU on a shared machine.

## Older modules

`rtl/pll_ctrl_loop.sv` with `lock_detect` and `fabric_switch` is the controller of the earlier loop run (`benches/ctrl_loop.spice`), kept while a bench still uses it. It holds no sequencer: `por_n` is released through a two-stage synchroniser, `reg_en`, `gate` and `preset` rise on edge 3, `preset` falls and `pump_en` rises on edge 3 + PRESET_CYCLES (2), `locked` rises after 32 consecutive `near` samples, and `sel_pll` one edge later. Band and ratio pass straight from its preset pins. `ctrl_loop` wraps `build/rtl/pll_ctrl_loop.vvp` with input bridges at half of `vhigh` and 2 ps delays, a 5 ps `d_cosim` delay, output bridges with 50 ps edges and a kit `buf_2` on every output except `locked`. Two rules hold for every deck that uses `ctrl_loop` or `ctrl_pll`. `por_n` must start low, because the asynchronous reset needs a falling edge. `clk_ref`, `fb_clk` and `cnt_clk` must come from circuits or from a sine through a kit buffer, never from a PULSE source.

`rtl/xo_release.sv` is the release counter inside `pll_ctrl`. It is also co-simulated alone by the crystal start-up bench (`build/rtl/xo_release.vvp`), with the ports `clk_comp`, `por_n`, `count_sel[1:0]` and `boost`.

## Verification

The logic bench (`python3 benches/logic/run.py logic`) runs `benches/logic/tb_logic.sv`, which closes the loops of `pll_ctrl` around the plant model `model/pll_model.sv` in Icarus. The plant is fitted in the bench's own run at its corner, from the same transistor decks as the model bench's fit at N = 32 (the ring's bands, the pump and filter, the regulator's load, the preset, the crystal and comparator), and carries the hold leakage of the filter, the idle pump and the regulator's input at 125 °C at the lock voltage. No plant value is typed in. The register clock runs at 4.1 MHz. The crystal starts with its swing at 80 % of the fitted comparator threshold rather than from its thermal 1 µV, so every restart after a removed crystal still grows through the threshold while the case stays short, and start-up times from this bench say nothing about the crystal. One case is one `vvp` run. Every case carries the same assertions, sampled every 5 ns and on every edge:

- the state steps only along the table above, `boost` only in DETUNE, and nothing but `boost` before REGULATOR except the preset in RELEASE, which `xo_fail` drops
- `preset` and `pump_en` are never high together, `pump_en` only in CLOSE and PLL, `locked` only in PLL, `sel_pll` only in PLL and HOLD, and `ref_lost` only with the pump off, lock low and HOLD shown
- the fabric clock is low while the gate is low, `sel_pll` rises only with lock and falls only within a reference period of a `clk_ref` edge
- no fabric pulse is shorter than 0.8 ns or 0.8 of the ring's half period, and in steady bypass none shorter than 0.4 of a reference period
- `ref_lost` never rises within 1.5 reference periods of a reference edge
- every search step goes the right way for the ring frequency that the bench measures in the trial, and the band kept is within two counts (8 MHz) of the nearest band tried

| Case | What is checked |
|---|---|
| start_m16 | release on pulse 512, RELEASE and REGULATOR of 16 cycles, SEARCH of 48, lock at M = 16, status register in PLL |
| ratio_m12, ratio_m14 | release on pulse 128 and 256, ratio written in DETUNE, lock at M = 12 and 14 without a restart |
| write_release, write_regulator | ratio written in RELEASE and REGULATOR, used at SEARCH without a restart |
| write_search, write_close, write_pll | ratio written in SEARCH, CLOSE and PLL, back to BYPASS with the fabric on the crystal, lock at the new ratio |
| write_hold | ratio written with the crystal missing, lock at the new ratio after it returns |
| unreachable | M = 2, below every band of the fitted ring: two searches out of reach, `cal_fail` without CLOSE, parked in BYPASS with the regulator and preset off, no ring edge in 1 µs, 16 fabric edges in 16 reference periods, then a ratio write (M = 16) clears `cal_fail`, waits the regulator's 16 cycles and locks |
| every_ratio | every ratio register value 0 to 15 (M = 1 to 16) written in turn after lock: each ends in lock or in parked `cal_fail` within 80 µs with `ref_lost` low, M = 12, 14 and 16 lock, and at least one value is out of reach |
| override_m12, override_m16 | every band override 0 to 7 at M = 12 and 16: lock or `cal_fail` in the override band |
| long_loss | crystal removed in lock, the held control's leakage scaled by 3·10⁴ until the control reaches the rail and the ring stops, leakage restored: the fabric stays on the stopped ring while the crystal is away, then HOLD ends on the crystal's edges, the gate drops for 2 reference periods, the fabric follows the crystal (16 edges in 16 periods), `ref_lost` falls and the loop relocks, without `por_n` |
| override | SEARCH of one cycle, lock in override band 5 |
| hold_bypass | locked with the fabric on the crystal, switched to the ring when the bit is cleared |
| relock | seven missing `near` samples keep lock, eight go through BYPASS to a new search and relock |
| missing_from_reset | no crystal: `xo_fail` at about 2 ms, `boost` dropped, gate low, status shows it |
| lost_detune, lost_release | crystal removed in DETUNE and RELEASE: `xo_fail`, the preset off in RELEASE once `xo_fail` is set, then in RELEASE a restored crystal locks |
| lost_search, lost_close, lost_pll, lost_bypass | the crystal stopped 20 ns after each of the state's first four reference edges (the edge that entered it first; BYPASS entered by a ratio write in SEARCH), each time flagged, checked and restored through HOLD to the next entry; then once more 8 cycles in (PLL: 2 µs in lock, BYPASS: after a write in lock) with `ref_lost` on the monitor's rule, pump off, lock low, control held (under 1 mV from 0.3 to 2.3 µs after the flag), multiplexer not moved, and a relock |
| lost_regulator_0 to lost_regulator_3, lost_regulator | the same in REGULATOR, one case a stop, since it is entered only from power-up |
| lost_override_1 to lost_override_3 | REGULATOR's stops 1 to 3 with the band override on band 3 (written in DETUNE), the band with the most ticks a period, so that the monitor runs on its first limit at the most ticks a period; band 3 in CLOSE after the return |
| lost_hold | ten times: a loss in lock, the crystal back, and stopped again on HOLD's edge 0 to 3 and 10 to 15 after it returned (the monitor's restart lies in the last five); `ref_lost` high within 4 periods, HOLD kept, back through BYPASS and a relock; then the crystal back for four cycles of HOLD and stopped again with the held-control checks |

Every flag is also checked against the monitor's rule, read at its ticks from its synchronised count (`ref_lost after N unchanged ticks, expected M`). The bench runs every case at tt and the lost cases alone at ss and ff, where only the loss-of-reference rows hold. It prints `failures` (the sum over the cases), `lost_failures` (over the lost cases), `lor_periods` (the longest time from the first missing reference edge to `ref_lost`, in reference periods, over every stop), `droop_mv` (the largest control change from the last reference edge to 2 µs after the flag) and `fabric_min_pulse_ns`. It exits non-zero on a compile error, a crash, a case that does not finish, a time-out or a missing figure.

The loss-of-reference figures below come from `vvp` runs of the lost cases on the images that `signoff sim signoff/pll.toml logic --corner C` compiled and fitted at tt, ss and ff on the working tree of the change that started the preset in RELEASE and took the first limit from the band table (schematic blocks, extracted ring, model), one run a case, which printed the same `lor_periods` as the bench (2.568, 3.013 and 2.485). Each stop's delay is from the first missing reference edge to `ref_lost`, in reference periods, the worst over the stops of the state (`+k`: the crystal stopped 20 ns after the state's k-th edge, the entering edge being 0). The fits gave bands 0 to 7 at 252.8 to 724.0 MHz at mid-window at tt, 184.8 to 544.7 MHz at ss and 373.6 to 967.5 MHz at ff. No lost case failed a check at any of the three corners.

| Stop | tt | ss | ff |
|---|---|---|---|
| REGULATOR + 0 | 1.92 | 2.71 | 1.12 |
| REGULATOR + 1 | 1.66 | 2.29 | 0.86 |
| REGULATOR + 2 | 2.00 | 3.01 | 2.08 |
| REGULATOR + 3 | 2.48 | 2.40 | 2.46 |
| REGULATOR + 8 | 1.99 | 2.34 | 2.48 |
| REGULATOR + 1 to 3, band override 3 | 1.90 | 2.50 | 1.04 |
| SEARCH + 0 to 3, + 8 | 2.57 | 3.00 | 2.46 |
| CLOSE + 0 to 3, + 8 | 1.79 | 2.87 | 1.48 |
| PLL + 0 to 3, 2 µs in | 1.40 | 1.77 | 1.14 |
| BYPASS + 0 to 3, after a write in lock | 1.49 | 1.84 | 1.15 |
| HOLD + 0 to 3, + 10 to 15, and the second loss | 1.59 | 1.78 | 1.38 |
| lor_periods | 2.57 | 3.01 | 2.48 |

The control changes between the last reference edge and 2 µs after the flag by up to −15.8 mV at tt (lost_close, the DN pulse the PFD leaves on until the flag) and by under 1 mV in PLL and HOLD; after the flag it stays within 1 mV, which every lost case checks.

| Ratio register | M | Outcome at tt on the fitted plant |
|---|---|---|
| 0, 1, 2 | 1, 2, 3 | `cal_fail` after two searches out of reach (6.0 to 6.8 µs after the write) |
| 3 to 7 | 4 to 8 | lock in band 0 at 0.822 to 1.055 V |
| 8 to 15 | 9 to 16 | lock in bands 1 to 5 at 1.019 to 1.068 V |

Every accepted ratio ends in lock or `cal_fail`, so no write leaves the controller stuck. Band 0 reaches down to about 93 MHz at the window bottom, but the out-of-reach rule judges the band at mid-window (252.8 MHz), so M = 3 (96 MHz) ends in `cal_fail`. At M = 16 the band overrides 0 and 1 end in `cal_fail` after two CLOSE timeouts and bands 2 to 7 lock (1.398 to 0.921 V). At M = 12 every band locks (1.325 to 0.834 V). In long_loss the scaled leakage took the control to 0.257 V and stopped the ring 17.1 µs after it was applied. The ratio and override outcomes above are from the sign-off of commit 22b8a69, on the monitor before this one. The locked row logic_bench holds at tt only and still carries the reason that the bench runs on the model's design values, which signoff prints as a note and which is not true of this bench; loss_of_reference holds at every corner.

The bench's CPU at tt was 460 s (`/usr/bin/time` of the run above, with four other simulations on the machine), of which the 26 `vvp` cases took 183 s run one at a time and the plant's fit the rest. The restart from 10 mV made the lost cases wait about 140 µs for the crystal to grow through the 70 mV threshold (lost_hold 45 s, lost_pll 24 s, write_hold 20 s of `vvp` CPU). With the restart at 80 % of the threshold (28 mV, same plant) the 26 cases took 128 s in all, run one at a time. The sweep restarts the crystal once a stop, so the restart is now at 98 %, which grows through the threshold in about 1 µs: the ten lost cases of the present bench took 102, 110 and 98 s of `vvp` CPU at tt, ss and ff, eight runs at a time on the eight cores (lost_hold alone 52, 59 and 47 s).

The reset bench (`python3 benches/logic/run.py reset`) runs `benches/logic/tb_reset.sv` on `pll_ctrl` alone. It checks every output bit for x or z every 3.7 ns with `por_n` low and the clocks stopped, with the clocks running in reset, for 60 µs of free-running clocks after reset, with the clocks stopped, and again through a second reset. It also checks the reset values. It printed `unknown_outputs = 0` and `reset_value_errors = 0` (`signoff sim` of the reset bench).

`tests/test_rtl.py` compiles each testbench in `tests/rtl/` with all of `rtl/*.sv` and `benches/ctrl_pll.sv` and passes it only if it prints `PASS` and no `FAIL` line. It also tests the benches' parsing and runs `scripts/synth_check.ys`, which synthesises every module as its own top and fails on a latch or on a flip-flop without a reset.

| Testbench | Cases |
|---|---|
| tb_pll_ctrl | reset values, register read-back, ratio output unchanged before SEARCH, detune timeout with no crystal, status and band reads, a late crystal released on pulse 128 |
| tb_ref_monitor | no loss while disarmed; a first limit of 20 ticks with no period measured; at 8, 16 and 4 ticks a period the measured period and limits 17, 31 and 9, no false loss, and the flag's delay; limit 25 with the ramp; a ring slowing to two thirds after the loss; held while the reference is missing and after it returns; cleared by `clear` with `cnt_clk` stopped, keeping the period; a restart request that stands while the reference stops still flags; no false loss after a restart that ends with the count at 0; the ring echo answering only while `cnt_clk` runs |
| tb_band_counter | 128 and 64 counts over 500 and 250 ns at 256 MHz, exact counts over windows of 1 to 600 edges across every carry between the three-bit groups, saturation at 511, clear with the clock stopped |
| tb_ctrl_pll | the edge table of the wrapper above |
| tb_xo_release | release on exactly pulse 128, 256, 512 and 1024, none after, restart after a reset mid-count |
| tb_lock_detect, tb_fabric_switch, tb_pll_ctrl_loop | the older modules |

The planted fault `tests/faults/lor_sample_count.patch` makes the monitor wait one measured period more (3P + 1 outside the ramp). The bench's rule check is what catches it, in every lost case whose flag follows a measured period; the sign-off's fault check runs it on a patched copy.

## Physical flow

`flow/run.py` (`make flow`, and the sign-off's flow bench) runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) on `pll_ctrl` from `flow/pll_ctrl/`, which holds only `config.mk` and `constraint.sdc`, in the run's own folder with two threads. The flow loads the slow Liberty (ss, 100 °C, 1.60 V) and the fast one (ff, −40 °C, 1.95 V) into one session and repairs against both. The routed design is then timed again by `flow/sta.tcl` in OpenSTA, one corner at a time, with the routed parasitics, propagated clocks and a 5 % derate (early 0.95, late 1.05). A third session at the typical Liberty gives the power estimate and is not judged. The bench prints the worst setup and hold slack over the slow and fast corners, and the sum of the routing DRC errors, antenna nets and maximum slew and capacitance violations.

| Clock | Period | Reason |
|---|---|---|
| clk_ref, fb_clk | 62.5 ns | 16 MHz reference; fb_clk has no sink in the logic |
| reg_clk | 250 ns | the 4 MHz that the timeouts assume |
| cnt_clk | 3.2 ns at slow, 1.75 ns at fast | half the ring with band 7 at mid-window, 274 MHz at ss and 497 MHz at ff (bands bench), plus 14 % |

The SDC picks the cnt_clk period from the corner being timed. The flow's own session, which holds both corners, gets the slow period, so the fast corner's cnt_clk paths are judged only by the second timing. Every clock has 0.1 ns of uncertainty. The register bus has input and output delays of 30 % of reg_clk, and `near` and the analog controls 20 % of clk_ref.

The crossings are declared as the synchronisers make them. Paths from reg_clk to clk_ref and cnt_clk, from clk_ref to reg_clk, and from cnt_clk to clk_ref and reg_clk are false paths, since each ends in a `sync_bit` or is a count read after it has settled. Paths from clk_ref to cnt_clk (the Gray reference count, `arm`, `window`, `ratio`, the counter's clear and the monitor's `spacing` and `first_limit`) are held to one cnt_clk period with `set_max_delay -ignore_clock_latency`, so that the Gray bits reach the monitor within one sample of each other.

`signoff sim signoff/pll.toml flow` on the working tree of the change that started the preset in RELEASE and took the monitor's first limit from the band table (routed layout):

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 0.103 ns | 0.304 ns |
| fast | 0.676 ns | 0.086 ns |
| typical (not judged) | 1.581 ns | 0.159 ns |

Routing ended with no DRC error, no antenna net and no slew, capacitance or fanout violation. The synthesised cells take 12,511 µm² (1,091 instances) and the placed design 14,793 µm² with the flow's buffers and fill, in a core of 30,669 µm². The typical session estimates 2.20 mW with cnt_clk at 256 MHz, the ring in lock at 512 MHz, and the flow's default switching activity. That is an estimate from Liberty, not a transistor run. An earlier flow of the controller before the monitor's spacing and the parking (working tree of commit 9e190d5) gave 0.080 and 0.679 ns of setup slack, 0.256 and 0.087 ns of hold slack and 11,462 µm² of cells, and took 4.5 CPU minutes.

Not run: the flow's `make lvs`, which fails as installed, a KLayout DRC of the routed GDS, and a simulation of the routed netlist (the logic and reset benches simulate the RTL).

## Failure notes

| Run | Failure | Cause | Fix |
|---|---|---|---|
| tb_xo_release, first run | `boost` unknown after reset | `por_n` started at 0, so the asynchronous reset saw no edge | testbenches drive `por_n` from unknown to 0; decks start `por_n` low |
| tb_lock_detect, first run | no lock after 32 samples | the testbench cleared `near` between samples | `near` held through the samples |
| tb_fabric_switch, first run | every edge reported unknown | Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits | unknowns tested bit by bit with `===` |
| scripts/synth_check.ys, first run | `lock_detect` not found | `read_slang` elaborates only uninstantiated modules as tops | each top read with `read_slang --top` after `design -reset` |
| ctrl_loop deck, `por_n` high from time 0 | `reg_en` on the first edge | registers never reset | `por_n` starts low |
| ctrl_loop deck, PULSE sources | "timestep too small" at a later PULSE breakpoint | `d_cosim` and breakpoint handling of ngspice 45 with clocked logic and transistor loads | clocks from circuits or sines through kit buffers |
| logic bench, first run | lost_regulator, lost_search and lost_bypass never set `ref_lost` | the monitor sampled on `fb_clk`, which the counter holds while `preset` is high | the monitor divides `cnt_clk` by M itself |
| logic bench, unreachable on the slow plant | false `ref_lost` and a loop through HOLD | with the ring at a quarter of its target a 2-bit Gray count advanced by 4 between samples and looked unchanged | 4-bit Gray count |
| logic bench, unreachable | the ratio written after `cal_fail` never left BYPASS | the BYPASS timer had saturated past its exit compare | the timer restarts on a ratio write and the exit compares greater or equal |
| logic bench, ratio cases | release after 512 pulses with 128 written | the testbench wrote before the register block had left reset | the testbench waits three `reg_clk` edges after `por_n` |
| logic bench, write_hold | band 5 kept at M = 12 where the design values put band 4 nearer | the model's fitted ring runs band 4 at 354.7 MHz and band 5 at 414.6 MHz, 29 and 31 MHz from 384 MHz, within one count | the bench judges the search on the frequencies it measures in each trial |
| flow, first run | setup slack −2.85 ns at the slow corner with cnt_clk at 1.75 ns | the band counter's nine-bit carry chain and saturation compare took 4.9 ns from clock to data on the slow cells | the counter counts in three-bit groups with registered carries, and the slow corner is timed at its own ring's frequency (3.2 ns); the count settles two cycles after the window closes, long before the sequencer reads it |
| tb_logic, first run | every case ran the first case's steps | Icarus 13 mis-compiles `case` on a string | an `if` chain |
| logic bench after the model's fit values landed (write_hold, lost_pll, lost_hold) | fabric pulse of 1.377 ns against 1.407 ns 13 ns after HOLD | the pump holds DN for three cycles after the last reference edge, so the control sits Icp·R below C2; when HOLD stops the pump it returns within a few ring periods and the ring speeds up by about 40 %, faster than the check's reference, the shortest of the last four cnt_clk periods, could follow | the check judges each fabric pulse against the ring's own last two half periods, read from the plant's clk_vco; a model with the multiplexer's synchroniser removed still fails it (0.527 ns against 0.800 ns in start_m16, run by hand) |
| logic bench on the fitted plant, low ratios | `ref_lost` in the first search trial at M ≤ 6, then HOLD for ever | the monitor sampled every M cycles of `cnt_clk` in every state, so band 4 at mid-window (430 MHz) put two samples inside one reference period, and HOLD waited for 16 changed samples that a stopped or mistuned ring never gave | the spacing comes from the band while the control is preset and from the ring's own count in CLOSE and PLL; HOLD counts reference edges and clears the monitor itself |
| logic bench, every HOLD entry | a one-cycle `monitor_clear` on entering HOLD | the clear was decoded from the next state and the timer, which still held the previous state's count | the clear also needs the present state to be HOLD |
| logic bench, long_loss | `gate` low for 3 reference periods instead of 2 | HOLD's exit waited ESCAPE_CYCLES past its own end, one cycle more than the escape needs, since `gate` already falls inside HOLD | the exit waits ESCAPE_CYCLES − 1 more cycles, and the bench requires 1.9 to 2.1 periods |
| logic bench, long_loss with the model | the model's ring toggled once a poll for ever after it restarted | a ring that starts at full speed within one poll runs ahead of its edge target | the model starts the edge target afresh from the present phase |
| flow, after the monitor's spacing | setup slack −0.109 ns at the slow corner into the band counter | the counter's `full` flag was decoded from the upper groups in the same cycle as the step | `full` is registered, since the upper groups reach 7 at least seven steps before the low group |
| logic bench, stops swept over each state's first edges at tt, ss and ff (monitor of commit 8a933c3) | `ref_lost` up to 5.20 periods after the first missing edge at tt and 5.65 at ss in REGULATOR, 4.40 at ss in CLOSE; at ff a flag on a running reference after HOLD; no flag at all for a stop in HOLD's last four cycles | samples once a period on a spacing from the band table, slower than the ring's real speed early in REGULATOR, at ss, and in CLOSE with DN held on; the first sample after HOLD's clear compared the count with its reset value 0; a reference that stopped while the asynchronous clear stood held the monitor in reset | eighth-period ticks, the limit from the ring's own measured period, priming after every reset or restart, a restart taken on the monitor's own clock and repeated while the flag stands, `lost` setting its synchroniser at once; three attempts in the commit of this change: a first limit of 8 quarter-period ticks (4.99 at ss, a flag too early at tt), first limits of 7 and 10 eighth-period ticks (within 3.91 everywhere, but a ring at full speed from REGULATOR flagged a running reference), and a first limit of 20 (REGULATOR's first stops 5.80 at tt and 6.81 at ss, mended in the row below) |
| logic bench sweep, REGULATOR's first stops (monitor of commit 43b07fc) | `ref_lost` 5.80 periods after the first missing edge at tt and 6.81 at ss for a stop on REGULATOR's entering edge | the preset started with the regulator, so the ring started from rest and ran at a tenth to a half of its speed for REGULATOR's first two periods (the preset's 130 to 150 ns time constant), while one first limit of 20 ticks had to cover a ring at full speed from a filter left charged | the preset from RELEASE, so the ring starts at its band's mid-window speed; a first limit for each band, 1.6 periods at ff, since one limit of 20 ticks flagged a running reference with the override on band 3 at ff (1.34 periods after its last edge, the new case lost_override_1); bands 2 and 3 at a spacing of 0; worst stop 3.01 at ss |
| flow, the measured-period monitor | setup slack −0.840 ns at the slow corner into `lost`, then −0.325 ns into the limit | `since + 1` compared with the limit through a set-type flop and two majority gates; then the limit computed as 3 × (since + 1) on the measuring tick | the limit register holds the limit less one, computed a cycle after the measuring tick from the registered period (the count cannot reach a limit of at least 3 before), and `lost` compares two registers for equality; 0.133 ns |
| logic bench, lost cases on the fitted plant | each restart took about 140 µs of plant time and the bench 183 s of `vvp` CPU | the crystal restarted from 10 mV and grew with the fitted 72.9 µs constant to the 70 mV threshold | the restart starts at 80 % of the fitted threshold |

## Run time of the logic bench

The plant's ring phase is integrated by Simpson's rule over each stretch between events, in steps of at most PHASE_STEP_S. The logic bench sets it to 1 ns (the model's default, used by the model and loop benches, is 100 ps). Every one of the 22 cases of that time gave the same checks at both steps (vvp runs of the working tree of commit a6261f3, four at a time): 183 s of CPU in all against 405 s, with lor_periods moving by at most 0.002 periods (lost_regulator 2.184 against 2.186), the held control's droop by at most 0.013 mV, and one band-counter count in lost_close by one (117 against 118 of 128). With tests/faults/lor_sample_count.patch applied to a copy, the bench at 1 ns still fails (8 failures, lor_periods 5.685).
