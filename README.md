# dahstart_xo_pll

Fabric clock of a power-gated SoC's network-on-chip on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C).
A 16 MHz Pierce crystal oscillator starts fast by momentary detuning: at power-up its bias and both load
capacitors are raised together, and a counter of comparator pulses releases the boost. The crystal clock
feeds a supply-regulated five-stage ring PLL that multiplies it by N = 24, 28 or 32 to 384, 448 or 512 MHz.
The fabric is held low until the crystal has settled, runs from the crystal in bypass until lock, and is
then switched to the PLL by a glitch-free multiplexer.

```
 xi ─┬─ xo_core ─┬─ xo ── xo_comparator ── clk_ref ──────────┬──────────────┐
     └─ crystal ─┘   ▲boost                                  │              │
                     │                                       ▼              │
  por_n ──────────► pll_ctrl (logic) ◄── near, fb_clk      pfd ◄───────── fb_clk
   boost, reg_en, preset, pump_en, band[2:0], ratio[3:0],    │ up dn        │
   sel_pll, gate                                         charge_pump ◄── iref (pump_ref, V/R)
  bias (constant gm) ──► xo_core, regulator                  │              │
                                                        loop_filter         │
                                                             │ vctrl        │
                                    regulator ◄──────────────┘              │
                                        │ vreg                              │
                                      ring (band[2:0]) ── taps ── level_shifter ── clk_vco
                      clk_vco ─► div2 ─ cnt_clk ─► prog_counter (÷M) ─ fb_clk
                      clk_vco, clk_ref ─► bypass_mux (sel_pll, gate) ─► out_buffer ─► clk_fabric
```

N = 2M, and ratio[3:0] carries M − 1. The controller pll_ctrl (rtl/) sequences the start-up, searches the band, closes the loop, switches the fabric and watches the reference; doc/notes/logic.md is its reference.

## Results

Every figure below is from ngspice or from the SystemVerilog model, as marked. Extracted ring means the drawn ring (layout/ring.py) simulated from its layout's capacitance, with the other analog blocks on their schematics (estimated wire loads) and the kit cells from their own layouts' capacitance; every bench that contains the ring simulates it so. Schematic means a bench without the ring, and model means the SystemVerilog model with gains fitted at that corner on the same netlists. Every row comes from `.ci/run` on a clean clone of commit 22b8a69 (on eight cores, nothing else running); doc/datasheet.md gives every figure, and signoff/pending lists what is not built or not met. The ring alone is signed off by signoff/ring.toml: DRC and LVS clean, and band 7 at the window top with the level shifter as load at 1045, 790 and 1380 MHz at tt, ss and ff (at least 627 MHz) in the same run.

| Row (bench) | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| Negative resistance, steady / boosted (xo_rn) | 332 / 869 Ω | 260 / 794 Ω | 417 / 829 Ω | ≥ 180 / 350 Ω | schematic |
| Growth ratio with detuning (xo_rn) | 2.97 | 3.67 | 2.15 | ≥ 2, stretch | schematic |
| Release after 1024 pulses from a 1 µs supply ramp (xo_start) | 306 µs | 342 µs | 328 µs | ≤ 1000 µs | schematic |
| Slowest band at the window bottom (bands) | 92.5 MHz | 65.6 MHz | 151 MHz | ≤ 370 MHz | extracted ring |
| Fastest band at the window top (bands) | 1045 MHz | 792 MHz | 1377 MHz | ≥ 530 MHz | extracted ring |
| Band overlap (bands) | 83.4 % | 82.4 % | 84.1 % | ≥ 10 % | extracted ring |
| Fastest band at mid-window (bands) | 735 MHz | 548.5 MHz | 994 MHz | ≥ 465 MHz; ≥ 550 MHz at ss (plan) | extracted ring; unmet at ss against the plan's 550 MHz |
| Ring gain at mid-window (bands) | 1.61 to 2.48 /V | 1.76 to 3.10 /V | 1.39 to 2.01 /V | 0.8 to 1.2 /V (plan) | extracted ring, unmet |
| Lock time from release, worst N (model) | 8.38 µs | 9.38 µs | 8.50 µs | ≤ 30 µs | model |
| Bandwidth, N = 24 to 32 (model) | 0.79 to 0.80 MHz | 0.60 to 0.91 MHz | 0.71 to 0.75 MHz | 0.5 to 1.1 MHz | model |
| Phase margin, worst N (model) | 62.9° | 65.0° | 58.1° | ≥ 55° | model |
| Jitter, 10 kHz to 8 MHz, worst N (model, noise budget) | 9.83 ps | 15.5 ps | 7.06 ps | ≤ 20 ps | model, estimate |
| Jitter with the crystal's swing when the fabric switches (model) | 9.83 ps | 16.1 ps | 7.06 ps | ≤ 20 ps | model, estimate |
| Reference spur, worst N (model) | −50.4 dBc | −53.2 dBc | −49.7 dBc | ≤ −35 dBc, stretch | model |
| Fabric pulse with a missing and an extra reference edge (model) | 0.884 ns | 0.895 ns | 0.888 ns | ≥ 0.80 ns | model |
| Ring drift in HOLD at 125 °C, worst N (model) | 0.343 %/ms | 0.343 %/ms | 0.095 %/ms | ≤ 1 %/ms | model, fitted leakage |
| Start phase error (loop) | 8.25 ns | 8.15 ns | 7.88 ns | ≥ 1 ns | settling run (behavioural ring) |
| Phase error, last 16 cycles (loop) | 60 ps settling, 55 ps ten cycles | 65 ps settling, 43 ps ten cycles | 44 ps settling, 59 ps ten cycles | ≤ 250 ps | settling run behavioural ring; ten cycles extracted ring |
| Shortest fabric pulse with the switch (loop) | 0.952 ns | 0.943 ns | 0.950 ns | ≥ 0.80 ns | extracted ring |
| Ring frequency step at the switch (loop) | 0.018 % | 0.015 % | 0.008 % | ≤ 0.12 % (plan) | extracted ring |
| Power in lock at 512 MHz (loop) | 3.77 mW | | | ≤ 35 mW at tt | extracted ring |
| Power parked after cal_fail / with the crystal stopped (loop) | 0.94 / 0.91 mW | 0.70 / 0.67 mW | 1.21 / 1.19 mW | ≤ 1 mW (project) | extracted ring; unmet at ff |
| Model against the settling run (loop) | 1.2 % | 1.8 % | 1.0 % | ≤ 20 % | model and settling run |
| Fabric escape from a stopped ring (mux) | 280 ns | 280 ns | 280 ns | ≤ 312.5 ns | schematic |
| Logic bench failures (tt), loss-of-reference periods with the ring running, REGULATOR to HOLD, worst stop | 0, 2.57 | 3.01 | 2.48 | 0, ≤ 4 | model fitted at each corner, every stop of the sweep (doc/notes/logic.md); clean-clone sign-offs of commits 9074f26 and 1f98935 |
| Unknown outputs after reset (reset) | 0 | | | 0 | logic |
| Controller setup / hold slack, routing violations (flow) | 0.103 / 0.086 ns, 0 (worst of the slow and fast Liberty) | | | ≥ 0 / 0 ns, 0 | routed layout, flow run of the working tree that the commit after 43b07fc holds |

The loop bench fits the model at its corner, calibrates the ring open loop in its own deck and runs the specification's two-run form at every corner: a settling run with the ring and dividers behavioural, fitted at that corner, with the crystal, detector, pump, filter and co-simulated pll_ctrl on transistors, and ten reference cycles with every block on transistors, started in lock. The transient's largest step is 1/45.2096 of the ring's period at 512 MHz (43.2 ps, trtol 50), so that neither the ring's period nor the reference's is close to a whole or half number of steps, which locked the ring's phase to the time grid at 1/30. At that step the whole transistor run took 34.4 and 32.9 CPU minutes at tt and ss in the sign-off of commit 55ea3bb, over the 30 minutes that admit it to the sign-off, and locked to 5.5 and 31.7 ps over the last 16 cycles (ff two-run form, 45.3 and 47.1 ps). `make loop-steps` runs the whole tt deck at this step and at 68.2096 steps a ring period and requires the two lock figures to agree within 20 ps: on commit 01da33a they read 5.5 and 15.4 ps, and again on commit 296ddd8 on an otherwise idle machine, where the two whole runs took 43.7 and 54.1 CPU minutes and the whole ff deck 47.7. doc/notes/loop.md gives these runs, the whole ff deck and the design failures of the time step.

Sign-off time. `.ci/run` on a clean clone of commit 22b8a69 with an empty HOME and nothing else running took 26.8 minutes of wall time (1605 s) and 156 CPU minutes on eight cores: the spec check 1307 s, the three planted faults 143 s, signoff/ring.toml 8 s. It exited 0 with SIGNOFF OPEN for signoff/pll.toml (67 of 71 spec items, the four misses in signoff/pending) and SIGNOFF PASS for signoff/ring.toml. The loop's transistor runs took 13.3, 12.8 and 17.0 CPU minutes at tt, ss and ff (ten cycles and settling run together). A second clean clone, of commit 2f38bc1 (documents changed only), gave every figure to the last digit but took 32.9 minutes (1975 s) and 185 CPU minutes, with the same decks slower (the ten-cycle run at ff 18.5 against 14.7 CPU minutes), so the machine's own speed moved the sum by a fifth between the two runs. A two-core run of these commits has not been made; commit da20586, with 149 CPU minutes, took 76.5 minutes pinned to two cores. The clean clone of commit 9074f26, with nothing else running, took 71 minutes (4262 s) and 405 CPU minutes, over the 185-minute budget: the spec check 3433 s, the faults 469 s, and the loop's runs 34.7, 32.5 and 45.0 CPU minutes at tt, ss and ff. Most of the rise is the machine's. The crystal start-up deck at tt, whose 295,536 time points have not changed since commit c755a85, took 551 s of analysis under a load of 4 to 6 when it was timed (doc/notes/xo.md) and 870 s alone on the idle machine after this sign-off, and 1146 s inside the clean-clone sign-off of commit 43b07fc. At that speed the sum does not fit a two-core machine's 120 minutes. The clean clone of commit c420b23 (documents changed only), with nothing else running, took 34.1 minutes (2048 s) and 188 CPU minutes: signoff/pll.toml 185.0 CPU minutes (1872 s, the spec check 1673 s, the faults 198 s), over the budget by a little. The next clean clone, of commit d9cf01a (documents changed only), took 30.3 minutes (1815 s) and 167 CPU minutes, signoff/pll.toml 164.5 (the spec check 1428 s, the faults 235 s), with every spec figure as before: the machine's speed alone moves the sum across the budget (signoff/pending, signoff_cpu). No two-core run of either was made.

doc/plots/lock_tt.png shows the lock transient at tt, doc/plots/bands_tt.png the tuning curves, doc/plots/phase_noise_tt.png the estimated phase noise by source at tt, and doc/plots/ring_layout.png and doc/plots/controller_layout.png the drawn ring and the routed controller.

Release bars. `signoff run --release` was run once on each configuration, on a clean clone of commit b49c1a8 with nothing else running. signoff/ring.toml ends in SIGNOFF PASS. Its notes say that the configuration includes no locked limits file, that antenna rules are not run and that mismatch was not simulated. signoff/pll.toml ends in SIGNOFF FAIL: a release admits nothing open, and the spec check fails on ring_gain_high (3.10 per volt at ss against 1.2) and band_mid_fast_margin (548.5 MHz at ss against 550 MHz), the two rows that signoff/pending lists as unmet. Every other check passed or was not applicable, and the three planted faults were caught.

## Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.
It also needs ngspice with XSPICE and the ivlng co-simulation library, Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME` (for the controller's flow), Python 3 with NumPy, and
the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, set up and run the typical-corner characterisation and the closed-loop run. Every
bench runs, the whole results table is printed with its misses marked, and the command fails only
where a bench could not run or a row missed that signoff/pending does not list, naming it:

    python3 -m pip install pytest matplotlib numpy && make tt

On a fresh clone of commit 0bd7081 with an empty HOME and nothing else on the eight-core machine, this ran all thirteen benches in 40.7 minutes (2441 s), printed the whole table with ring_gain_high as its one miss (listed in signoff/pending) and exited 0.

Set up and run the tests (the command that CI runs, followed there by the whole sign-off):

    python3 -m pip install pytest matplotlib numpy && make test

`make signoff` runs `signoff run signoff/pll.toml` over every corner and mismatch sample, and `make flow` takes the controller through the stock OpenROAD flow into build/flow. Outside the sign-off, `make loop-steps` runs the tt loop at the sign-off time step and at about two thirds of it side by side and fails unless the two lock figures agree within 20 ps, `make loop-long CORNER=ff` runs the whole transistor loop for 10 us at one corner, `make loop-whole CORNER=ff` runs it to the sign-off run's stop (the whole form that the sign-off replaces by two runs at ff), and `make crossings` runs each block's shortest bench at the crossing corners (doc/notes/crossings.md). Each takes about an hour.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and pll_top, the level above them |
| rtl/ | the controller's SystemVerilog |
| model/ | the real-number SystemVerilog model of the PLL and its testbenches |
| benches/ | ngspice decks, the crystal model, the co-simulated logic's bridge, the loop, model and noise scripts, the logic and reset benches |
| pllmeas/ | waveform measurements, calibration, fitting, loop gain, phase noise and agreement arithmetic |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement code, the model and the logic; planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and plots |
