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

Every figure below is from ngspice or from the SystemVerilog model, as marked. Extracted ring means the drawn ring (layout/ring.py) simulated from its layout's capacitance, with the other analog blocks on their schematics (estimated wire loads) and the kit cells from their own layouts' capacitance; every bench that contains the ring simulates it so. Schematic means a bench without the ring, and model means the SystemVerilog model with gains fitted at that corner on the same netlists. Every row comes from `.ci/run` on a clean clone of commit b49c1a8 (on eight cores, nothing else running); doc/datasheet.md gives every figure, and signoff/pending lists what is not built or not met. The ring alone is signed off by signoff/ring.toml: DRC and LVS clean, and band 7 at the window top with the level shifter as load at 1045, 790 and 1380 MHz at tt, ss and ff (at least 627 MHz) in the same run.

| Row (bench) | tt | ss | ff | Limit | Kind |
|---|---|---|---|---|---|
| Negative resistance, steady / boosted (xo_rn) | 332 / 869 Ω | 260 / 794 Ω | 417 / 829 Ω | ≥ 180 / 350 Ω | schematic |
| Growth ratio with detuning (xo_rn) | 2.97 | 3.67 | 2.15 | ≥ 2, stretch | schematic |
| Release from a 1 µs supply ramp (xo_start) | 273 µs | 309 µs | 296 µs | ≤ 1000 µs | schematic |
| Slowest band at the window bottom (bands) | 93 MHz | 66 MHz | 151 MHz | ≤ 370 MHz | extracted ring |
| Fastest band at the window top (bands) | 1045 MHz | 792 MHz | 1377 MHz | ≥ 530 MHz | extracted ring |
| Band overlap (bands) | 83.4 % | 82.3 % | 84.1 % | ≥ 10 % | extracted ring |
| Fastest band at mid-window (bands) | 734 MHz | 548.5 MHz | 994 MHz | ≥ 465 MHz; ≥ 550 MHz at ss (plan) | extracted ring; unmet at ss against the plan's 550 MHz |
| Ring gain at mid-window (bands) | 1.60 to 2.48 /V | 1.76 to 3.10 /V | 1.39 to 2.01 /V | 0.8 to 1.2 /V (plan) | extracted ring, unmet |
| Lock time from release, worst N (model) | 8.56 µs | 9.38 µs | 8.50 µs | ≤ 30 µs | model |
| Bandwidth, N = 24 to 32 (model) | 0.79 to 0.80 MHz | 0.60 to 0.91 MHz | 0.71 to 0.75 MHz | 0.5 to 1.1 MHz | model |
| Phase margin (model) | 62.9° | 65.0° | 58.0° | ≥ 55° | model |
| Jitter, 10 kHz to 8 MHz (model, noise budget) | 9.8 ps | 12.2 ps | 7.0 ps | ≤ 20 ps | model, estimate |
| Reference spur (model) | −50.4 dBc | −53.2 dBc | −49.7 dBc | ≤ −35 dBc, stretch | model |
| Start phase error (loop) | 4.53 ns | 3.90 ns | 7.89 ns | ≥ 1 ns | extracted ring |
| Phase error, last 16 cycles (loop) | 138 ps | 140 ps | 71 ps settling, 57 ps ten cycles | ≤ 250 ps | extracted ring; ff settling run behavioural ring |
| Shortest fabric pulse with the switch (loop) | 0.931 ns | 0.924 ns | 0.907 ns | ≥ 0.80 ns | extracted ring |
| Ring frequency step at the switch (loop) | 0.066 % | 0.003 % | 0.038 % | ≤ 0.12 % (plan) | extracted ring |
| Power in lock at 512 MHz (loop) | 3.75 mW | 3.13 mW | 4.55 mW | ≤ 35 mW at tt | extracted ring |
| Model against the transistor run (loop) | 7.1 % | 5.4 % | 1.2 % | ≤ 20 % | model and extracted ring |
| Logic bench failures, loss-of-reference periods (logic) | 0, 3.33 | | | 0, ≤ 4 | model |
| Unknown outputs after reset (reset) | 0 | | | 0 | logic |
| Controller setup / hold slack, routing violations (flow) | 0.080 / 0.087 ns, 0 (worst of the slow and fast Liberty) | | | ≥ 0 / 0 ns, 0 | routed layout |

The loop bench fits the model at its corner, then runs the whole transistor loop with pll_ctrl co-simulated: the ring is calibrated open loop in the same deck, the filter starts 10 mV below its lock voltage with the counter's phase step, and the run goes on 1.5 µs past the switch to the PLL. At ff, where the whole run took 44.7 CPU minutes against 26 at tt under the same load, it uses the specification's two-run form: a settling run with the ring and dividers behavioural, fitted at ff, and ten reference cycles on transistors started in lock. Sign-off time. `.ci/run` on a clean clone of commit b49c1a8 with nothing else running took 29.1 minutes of wall time (1747 s) and 154 CPU minutes on eight cores: the spec check 1385 s, the three planted faults 244 s, signoff/ring.toml 5 s of checks. Pinned to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, nothing else on the machine), a clean clone of commit da20586, whose benches and logic are those of b49c1a8, took 76.5 minutes (4589 s) and 149 CPU minutes, with the spec check 4037 s and the faults 440 s. Both exited 0 with SIGNOFF OPEN for signoff/pll.toml (63 of 65 spec items, the two misses in signoff/pending) and SIGNOFF PASS for signoff/ring.toml, and both printed the same figures. CPU by bench in the eight-core run (minutes, all corners, samples and temperature points, read from each process's own time; the two-core run in parentheses): loop 53.3 (48.2; tt whole run 18.6, ss whole run 16.9, ff ten transistor cycles 11.9 and settling run 1.9), xo_start 23.0 (24.9), bands 16.6 (17.6), mux 16.2 (15.7), model 9.3 (9.9), flow 3.7 (3.4), comparator 3.2 (3.1), pump 3.1 (2.6), counter 2.7 (2.3), regulator 2.4 (2.2), logic 1.9 (1.9), xo_rn and reset under 0.1; faults 13.8 (12.6: pump_up_mirror 9.2, band_capacitor_weight 2.6, lor_sample_count 2.0). The loop run's largest step (65.104 ps) is exactly a thirtieth of the ring's period at 512 MHz, which can hold the ring's phase on the time grid, and no second step has been run on this circuit, so the loop rows have not had their second look (signoff/pending, loop_time_grid). doc/notes/loop.md gives every run, the CPU times and a 10 µs run at tt (`make loop-long`).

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
