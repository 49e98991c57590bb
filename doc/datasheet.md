# dahstart_xo_pll datasheet

dahstart_xo_pll generates the fabric clock of a network-on-chip from a 16 MHz crystal. The crystal oscillator wakes by momentary detuning, and a supply-regulated five-stage ring PLL multiplies the reference by N = 24, 28 or 32 to 384, 448 or 512 MHz. The fabric runs from the crystal in bypass until the loop has locked, and a glitch-free multiplexer then moves it to the PLL. Every analog block is a hand-written SPICE subcircuit on the SKY130 devices. The controller pll_ctrl is synthesisable SystemVerilog.

Every figure below names its source. Extracted ring means ngspice with the drawn ring (layout/ring.py) simulated from its layout's capacitance, the other analog blocks on their transistor netlists with estimated wire loads, and the kit's standard cells from their own layouts' capacitance; every bench that contains the ring simulates it so. Schematic means a bench without the ring. Model means the real-number SystemVerilog model (model/pll_model.sv) with every gain fitted by the model bench at that corner on the same netlists. The figures come from the clean-clone sign-off of commit b49c1a8 (`.ci/run` on eight cores) unless a table says otherwise.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Junction temperature | -40 to 125 °C |
| Crystal | 16 MHz, Rm 60 Ω, Cm 10 fF, Lm 9.91 mH, C0 3 pF |
| Output | 384, 448 or 512 MHz into a 0.5 pF fabric root |
| Register clock | always-on reg_clk of the SoC (the timeouts assume 4 MHz) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| xi, xo | analog | crystal |
| por_n | in | power-on reset, active low |
| reg_clk, reg_write, reg_addr[2:0], reg_wdata[7:0] | in | register port |
| reg_rdata[7:0] | out | register read data |
| clk_fabric | out | fabric clock |
| locked, ref_lost, cal_fail, xo_fail | out | status; inside the IP locked also turns on the detector's on-time limit |
| vdd, vss | supply | 1.8 V and ground |

The analog top pll_top (spice/pll_top.spice) exposes the controls between pll_ctrl and the analog blocks (boost, reg_en, preset, pump_en, band[2:0], ratio[3:0], sel_pll, gate, clk_ref, cnt_clk, fb_clk, near), which the testbenches drive.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | ratio | [3:0] | 15 | M − 1, every value 0 to 15 accepted, bits [7:4] ignored; N = 2M, so 11, 13 and 15 give 384, 448 and 512 MHz |
| 1 | release | [1:0] | 3 | release after 128, 256, 512 or 1024 comparator pulses |
| 2 | control | [0] hold-in-bypass, [1] band override | 0 | keep the fabric on the crystal; skip the band search |
| 3 | band override | [2:0] | 0 | band used when the override is set |
| 4 | status | read only | | [2:0] state (table below), [3] locked, [4] ref_lost, [5] cal_fail, [6] xo_fail, through two-flop synchronisers on reg_clk |
| 5 | band | read only | | band in use |

Reads return the register one reg_clk edge after the address. Unused bits and addresses 6 and 7 read 0.

Every ratio write ends in lock or in cal_fail. A ratio whose nearest band lies more than a factor of two from the target at mid-window is out of reach. Its search runs twice, then cal_fail parks the IP in BYPASS with the fabric on the crystal, and the next ratio write clears cal_fail and starts again. In the logic bench on the plant fitted at tt (commit 946f6a3, model), values 3 to 15 (M = 4 to 16, 128 to 512 MHz) lock and values 0 to 2 end in cal_fail. The out-of-reach ratios differ by corner, and only N = 24, 28 and 32 are specified.

| State code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| State | DETUNE | RELEASE | REGULATOR | SEARCH | CLOSE | PLL | HOLD | BYPASS |

doc/notes/logic.md gives the states, their timing and the band search in full.

## Modes

| State | Fabric | What happens |
|---|---|---|
| DETUNE | held low | boost raises the crystal amplifier's bias and loads until the release count, or a 2 ms timeout on reg_clk sets xo_fail |
| RELEASE | held low | 16 reference cycles for the crystal to settle; control preset to 7/12 of VDD with the regulator off, until xo_fail; a stopped crystal sets xo_fail after 64 reg_clk cycles (16 µs at 4 MHz) |
| REGULATOR | crystal | gate opens on the crystal, regulator on, control still preset, so at tt, ss and ff the ring starts at its band's mid-window speed (at ss, -40 °C, 1.71 V below it: crossing_logic_cold in signoff/pending) |
| SEARCH | crystal | binary search over the eight bands, 8 reference cycles a trial, then the nearer of the last two |
| CLOSE | crystal | pump on; lock after 32 consecutive cycles with the detector's pulse under the near delay; a second search after 256 cycles, then cal_fail |
| PLL | PLL | sel_pll; 8 missing near cycles restart the search through bypass |
| HOLD | unchanged | loss of reference: pump off, control held; 16 reference cycles after the crystal returns, to BYPASS, with two cycles of gate low first if the ring has stopped. ref_lost comes within 2.57 reference periods of the first missing edge at tt, 3.01 at ss and 2.48 at ff for every stop of the crystal with the ring running, REGULATOR to HOLD (logic bench cases on plants fitted at each corner, model, clean-clone sign-offs of commits 9074f26 and 1f98935, doc/notes/logic.md) |
| BYPASS | crystal | control preset, then a new search after 4 cycles (16 after a wake); with cal_fail the regulator, ring, dividers and pump are off until a ratio write, and a stopped crystal sets xo_fail after 64 reg_clk cycles (16 µs at 4 MHz) |

## Blocks

| Block | Design |
|---|---|
| xo_core | Pierce NMOS amplifier with a mirrored PMOS load of 2 µm devices, a poly self-bias resistor and 5 pF MIM loads. boost adds 3.5 pF on each side and 48 more 1.25 µA mirror units to the steady 3. |
| xo_comparator | AC-coupled low-Vt inverter held at a replica's trip point, a weak latch for hysteresis, two buffers |
| bias | beta multiplier with a low-Vt PMOS mirror on a res_high_po resistor, with start-up, about 10 µA to the crystal amplifier and to the regulator |
| pump_ref | VDD/2 across fourteen units of the loop filter's resistor, so that Icp·R is a resistor ratio times VDD |
| pfd | two kit reset flip-flops, reset through one a21boi gate with a capacitive trim, a near detector of delay cells, and in lock (limit) a reset of any pulse longer than the near delay |
| charge_pump | current-steering pump of two reference units (18.5 µA at tt), a two-stage buffer with a tail of three times Icp holding the dummy node |
| loop_filter | R 6.96 kΩ (res_high_po), C1 109 pF and C2 1.46 pF (MIM), zero at 210 kHz, preset to 7/12 of VDD |
| regulator | five-transistor OTA with a low-Vt NMOS pair and a two-finger load, low-Vt PMOS pass device, Miller compensation |
| ring | five low-Vt inverters with series poly resistors, 32/64/128 fF binary MIM band capacitors on each stage, wire loads from a floorplan sketch |
| level_shifter | two PMOS comparators on the taps, cross-coupled inverters, driver to VDD |
| div2 | TSPC divide-by-2 |
| prog_counter | 4-bit down-counter of kit flip-flops that reloads ratio at zero and holds it while preset is high |
| bypass_mux | NAND2 gating with two negative-edge synchroniser flops a side and cross-coupled enables, gate as a clear |
| out_buffer | two tapered inverter pairs, 90/40 µm last stage |

The control window is 5/12 to 9/12 of VDD, with the preset and the band search at 7/12.

## Performance

Corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). A limit marked (plan) is the project's own row from the architecture's budgets; the others are the specification's.

### Crystal oscillator (schematic)

xo_rn and comparator benches in the clean-clone sign-off of commit b49c1a8 and xo_start in that of commit ab0f9a3 (`.ci/run`), with the release after 1024 pulses; the comparator's threshold at ff reads 92 mV since its bench steps the amplitude up in one transient, and 60 to 90 mV over 8 mismatch samples at tt (doc/notes/xo.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Negative resistance, steady | 332 Ω | 260 Ω | 417 Ω | ≥ 180 Ω |
| Negative resistance, boosted | 869 Ω | 794 Ω | 829 Ω | ≥ 350 Ω |
| Growth ratio, boosted over steady | 2.97 | 3.67 | 2.15 | ≥ 2 (stretch) |
| Amplifier current, steady and boosted | 36 µA, 555 µA | 37 µA, 567 µA | 37 µA, 579 µA | ≤ 100 µA, ≤ 1 mA (plan) |
| Release from the start of the supply ramp (1024 pulses) | 305.5 µs | 341.6 µs | 328.4 µs | ≤ 1000 µs |
| Longest clk_ref period after release | 62.56 ns | 62.55 ns | 62.55 ns | ≤ 70 ns (plan) |
| Shortest clk_ref pulse after release | 28.7 ns | 27.8 ns | 28.4 ns | ≥ 25 ns (plan) |
| Comparator threshold, peak to peak | 70 mV | 59 mV | 92 mV | 50 to 100 mV (plan) |
| clk_ref duty from 100 mV | 50.3 to 52.8 % | 48.6 to 48.7 % | 51.8 to 56.8 % | 40 to 60 % (plan) |

### Ring oscillator and bands (extracted ring)

bands bench in the clean-clone sign-off of commit b49c1a8 (`.ci/run`); mismatch samples at tt, and each corner at its own temperature and the other end of the range (-40 and 125 °C at tt) (doc/notes/ring.md). Each frequency is read once the regulator and the ring have settled. The ring alone (signoff/ring.toml, same run) passes DRC and LVS, and band 7 at the window top with the level shifter as load runs at 1045, 790 and 1380 MHz at tt, ss and ff (at least 627 MHz). The drawn ring is 62.8 × 38.9 µm (doc/plots/ring_layout.png).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slowest band at the window bottom | 92.5 MHz | 65.6 MHz | 151.3 MHz | ≤ 370 MHz |
| Fastest band at the window top | 1045 MHz | 792 MHz | 1377 MHz | ≥ 530 MHz; ≥ 627 MHz at ss (plan, extraction margin) |
| Least overlap of neighbouring bands | 83.4 % (83.0 to 83.6 % over 8 mismatch samples) | 82.4 % | 84.1 % | ≥ 10 % |
| Fastest mid-window frequency | 734 MHz | 548.5 MHz, unmet against the plan's 550 MHz (546.4 to 553.8 MHz over 8 mismatch samples, commit d81cd47, read before the ring settled) | 994 MHz | ≥ 465 MHz; ≥ 550 MHz at ss (plan, nominal) |
| Slowest mid-window frequency | 253 MHz | 185 MHz | 375 MHz | ≤ 427 MHz (plan) |
| Mid-window span, largest step, least tuning ratio | 2.90, 20.2 %, 3.36 | 2.97, 20.9 %, 3.45 | 2.65, 18.2 %, 2.94 | ≥ 2.5, ≤ 21 %, ≥ 1.6 at tt (plan) |
| Ring gain at mid-window, d(ln f)/dV | 1.60 to 2.48 /V | 1.76 to 3.10 /V | 1.39 to 2.01 /V | 0.8 to 1.2 /V (plan), unmet |
| Room for temperature drift, least of -40 and 125 °C | 40.6 % | 47.0 % | 39.1 % | ≥ 5 % (plan) |
| clk_vco duty, 1.2 times the top band included | 48.7 to 50.7 % | 49.3 to 51.0 % | 49.3 to 51.5 % | 48 to 52 % (plan) |

### Detector, pump, regulator and clock path (schematic)

pump, regulator, counter and mux benches in the clean-clone sign-off of commit b49c1a8 (`.ci/run`); mismatch samples at tt.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Pump current, UP/DN mismatch | 18.6 µA, 1.6 % | 14.8 µA, 2.3 % | 23.4 µA, 1.2 % | mismatch ≤ 5 % (plan) |
| Icp·R against vdd/14 | +0.89 % (−1.07 to +3.28 % over 8 mismatch samples) | +1.14 % | +0.87 % | ±5 % (plan) |
| Dummy node against vctrl, held pulses | 2.2 mV | 2.4 mV | 2.1 mV | ≤ 5 mV (plan) |
| Detector reset pulse at zero phase error | 418 ps | 590 ps | 303 ps | 300 to 600 ps (plan) |
| Near delay | 2.10 ns | 2.86 ns | 1.60 ns | 1.5 to 3 ns (plan) |
| Regulator bandwidth, phase margin | 106 MHz, 73.4° | 72.5 MHz, 77.5° | 161 MHz, 70.3° | ≥ 20 MHz, ≥ 50° (plan) |
| Regulator dropout, tracking error, noise at 1 MHz | 0.239 V, 6.4 mV, 10.8 nV/√Hz | 0.224 V, 10.0 mV, 13.9 nV/√Hz | 0.251 V, 5.1 mV, 8.5 nV/√Hz | ≤ 0.3 V, ≤ 20 mV, ≤ 15 nV/√Hz (plan) |
| Feedback counter errors, M = 4, 12, 14, 16 | 0 | 0 | 0 | 0 (plan) |
| Shortest fabric pulse over 32 switches | 0.890 ns (0.876 to 0.892 ns over 8 mismatch samples) | 0.898 ns | 0.886 ns | ≥ 0.80 ns |
| Fabric edge, skew, longest period over the switches | 81 ps, 13.9 ps, 121.9 ns | 97 ps, 6.5 ps, 121.8 ns | 66 ps, 17.9 ps, 122.0 ns | ≤ 150 ps, ≤ 30 ps, ≤ 160 ns (plan) |

### Loop model (model)

model bench in the clean-clone sign-off of commit ab0f9a3 (`.ci/run`): the real-number model of model/pll_model.sv with its gains fitted at each corner from short runs of the same netlists, run with pll_ctrl from the detune release at N = 24, 28 and 32. Jitter is an estimate from the noise budget (doc/notes/noise.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time from release, worst N | 8.44 µs | 9.38 µs | 8.50 µs | ≤ 30 µs |
| Bandwidth, N = 24, 28, 32 | 0.798, 0.797, 0.792 MHz | 0.905, 0.771, 0.605 MHz | 0.712, 0.752, 0.744 MHz | 0.5 to 1.1 MHz |
| Phase margin, least over N | 62.9° | 65.0° | 58.0° | ≥ 55° |
| Jitter, 10 kHz to 8 MHz, worst N | 9.84 ps (N = 28) | 15.45 ps (N = 24) | 7.06 ps (N = 28) | ≤ 20 ps |
| Jitter with the crystal's swing when the fabric switches, worst N | 9.84 ps | 16.10 ps | 7.06 ps | ≤ 20 ps (plan) |
| Fabric's shortest pulse with one missing and one extra reference edge, clk_vco at 48 % duty, worst N | 0.884 ns | 0.895 ns | 0.888 ns | ≥ 0.80 ns (plan) |
| Reference spur, worst N | −50.4 dBc | −53.2 dBc | −49.7 dBc | ≤ −35 dBc (stretch) |

### Closed loop on transistors (extracted ring)

The loop bench (benches/loop.py) runs at N = 32 with pll_ctrl co-simulated through d_cosim and the band override set from the model fit of the same run. It uses the specification's two-run form at every corner: a settling run with the ring and dividers behavioural (fitted at the corner) and the crystal, detector, pump, filter and logic on transistors, and ten reference cycles with every block on transistors, started in lock by an open-loop calibration in their own deck. The settling run's filter starts 10 mV below its lock voltage and runs 2.06 µs past the switch to the PLL, with a 0.5 pF load on clk_fabric. The largest step is 1/45.2096 of the ring's period at 512 MHz (43.2 ps, trtol 50), and `make loop-steps` repeats the whole transistor run at tt at 68.2096 steps a ring period (doc/notes/loop.md). The figures are from `.ci/run` on a clean clone of commit ab0f9a3, with the extracted ring. In lock the detector's on-time limit is on (the ten-cycle run raises it with pump_en).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Phase error at the first comparison (settling run) | 8.25 ns | 8.15 ns | 7.88 ns | ≥ 1 ns |
| Largest phase error, last 16 reference cycles (settling run) | 60 ps | 65 ps | 44 ps | ≤ 250 ps |
| Largest phase error over the ten transistor cycles | 55 ps | 43 ps | 59 ps | ≤ 250 ps |
| Shortest fabric pulse, switch included (ten cycles) | 0.952 ns | 0.943 ns | 0.950 ns | ≥ 0.80 ns |
| Longest fabric period after the switch (ten cycles) | 1.96 ns | 1.96 ns | 1.98 ns | ≤ 4 ns (plan) |
| Ring frequency step at the switch (ten cycles) | 0.018 % | 0.015 % | 0.008 % | ≤ 0.12 % (plan) |
| Supply power in lock at 512 MHz (ten cycles) | 3.77 mW | 3.12 mW | 4.53 mW | ≤ 35 mW at tt |
| pump_en to locked (settling run; loop build with LOCK_COUNT 16; the shipped count of 32 takes at least 2.0 µs) | 1.75 µs | 1.81 µs | 1.69 µs | |
| Band, control voltage and ring gain at 512 MHz (calibration) | 5, 1.045 V, 2.38 /V | 7, 0.961 V, 1.94 /V | 3, 1.085 V, 2.06 /V | |
| Model against the settling run, share of the step | 1.2 % | 1.8 % | 1.0 % | ≤ 20 % |
| ngspice CPU of both runs, sign-off on eight cores | 17.9 min | 17.0 min | 19.9 min | |

The whole transistor run at the same step, outside the sign-off, locked to 5.5 ps at tt (and 15.4 ps at 68.2096 steps, `make loop-steps` on commit 01da33a), 31.7 ps at ss (sign-off of commit 55ea3bb) and 23.4 ps at ff (`make loop-whole CORNER=ff` on commit 296ddd8, 47.7 CPU minutes on an otherwise idle machine), with the model within 2.8, 4.5 and 7.4 % of the step.

doc/plots/lock_tt.png shows the whole transistor run at tt at the sign-off step (`make loop-steps` on commit 01da33a, scripts/plot_lock.py on its loop.txt, extracted ring): calibration to 1.02 µs, pump_en at 1.10 µs with the first comparison 3.6 ns late, lock and the switch to the PLL at 3.04 µs.

### Controller (routed, stock OpenROAD flow)

flow bench (`flow/run.py`, `signoff sim signoff/pll.toml flow` on the working tree that started the preset in RELEASE and took the monitor's first limit from the band table, which the commit after 43b07fc holds): pll_ctrl through the kit's stock OpenROAD flow on sky130hd, then timed one Liberty corner at a time on the routed parasitics with a 5 % derate. cnt_clk is timed at 3.2 ns on the slow cells and 1.75 ns on the fast ones, half the ring's frequency with band 7 at mid-window at ss and ff plus 14 %. clk_ref runs at 62.5 ns and reg_clk at 250 ns. doc/notes/logic.md gives the constraints.

| Figure | Slow (ss, 100 °C, 1.60 V) | Fast (ff, −40 °C, 1.95 V) | Limit |
|---|---|---|---|
| Worst setup slack | 0.103 ns | 0.676 ns | ≥ 0 |
| Worst hold slack | 0.304 ns | 0.086 ns | ≥ 0 |
| Routing DRC errors, antenna nets, slew and capacitance violations | 0 | 0 | 0 |

| Figure | Value |
|---|---|
| Cell area | 12,511 µm² synthesised (1,091 instances), 14,793 µm² placed with the flow's buffers |
| Core area | 30,669 µm² |
| Power in lock at 512 MHz, typical Liberty | 2.20 mW (OpenSTA estimate with the flow's default activity, not a transistor run) |

doc/plots/controller_layout.png shows this routed controller, 178.8 × 178.8 µm (scripts/plot_controller.py on that flow run's routed GDS). The flow's `make lvs` fails as installed and is not run. The routed GDS has had no KLayout DRC run, and the routed netlist is not simulated; the logic benches simulate the RTL.

## Power

The supply power in lock at 512 MHz, with the fabric root's 0.5 pF, is in the loop table above (3.77 mW at tt, ten-cycle run, extracted ring). It is measured over the analog IP with the controller co-simulated as logic, so it leaves out the controller, whose routed netlist the flow estimates at 2.36 mW at typical. The split by analog block has not been simulated in lock.

Parked, the regulator, ring, dividers, preset and pump switches are off and the band and ratio keep their codes. The loop bench's parked decks (transistors, extracted ring, other blocks schematic, the clean-clone sign-off of commit 22b8a69, the same to the printed digit as the runs in doc/notes/loop.md) give the supply power of the analog IP:

| State | tt | ss | ff | Project row |
|---|---|---|---|---|
| BYPASS after cal_fail, crystal running | 0.941 mW | 0.701 mW | 1.206 mW | ≤ 1 mW, unmet at ff |
| Crystal stopped before lock, or xo_fail | 0.915 mW | 0.672 mW | 1.191 mW | ≤ 1 mW, unmet at ff |

At tt the level shifter draws 0.373 mW and the charge pump's steered sources 0.261 mW of the parked power. Neither has an enable yet (signoff/pending), and the crystal amplifier keeps its bias after xo_fail.

## Open items

signoff/pending lists every row that is not met and every part that is not built: the ring's gain row, the fastest band's extraction margin at ss, the detector bench's clock skew, the crossing failures and the review findings not yet built.
