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

N = 2M, and ratio[3:0] carries M − 1.

## Results

Figures at the typical corner (tt, 1.8 V, 27 °C) and the two extremes, all from the schematic, from the
`signoff run signoff/pll.toml` of commit 7053ae3 (the blocks and benches have not changed since). No figure comes from the model or an extracted layout yet.
doc/datasheet.md gives every measured figure, and signoff/pending lists what is not built or not met.

| Row (bench) | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|
| Negative resistance, steady (xo_rn) | 423 Ω | 338 Ω | 513 Ω | ≥ 180 Ω | met |
| Negative resistance, boosted (xo_rn) | 747 Ω | 735 Ω | 678 Ω | ≥ 350 Ω | met |
| Growth ratio with detuning (xo_rn) | 1.90 | 2.42 | 1.37 | ≥ 2, stretch | unmet at tt and ff |
| Release from a 1 µs supply ramp (xo_start) | 306 µs | 316 µs | 347 µs | ≤ 1000 µs | met |
| Comparator threshold (comparator) | 70 mV | 60 mV | 90 mV | 50 to 100 mV | met |
| Slowest band at 0.75 V (bands) | 102 MHz | 86 MHz | 141 MHz | ≤ 370 MHz | met |
| Fastest band at 1.35 V (bands) | 785 MHz | 634 MHz | 989 MHz | ≥ 530 MHz | met |
| Band overlap (bands) | 80.3 % | 77.2 % | 78.9 % | ≥ 10 % | met |
| Ring gain at mid-window (bands) | 1.23 to 1.74 /V | 1.20 to 1.79 /V | 1.20 to 1.67 /V | 0.8 to 1.2 /V | unmet |
| Regulator bandwidth (regulator) | 121 MHz | 69 MHz | 196 MHz | ≥ 20 MHz | met |
| Regulator dropout (regulator) | 0.236 V | 0.316 V | 0.256 V | ≤ 0.3 V | unmet at ss |
| Pump current and mismatch (pump) | 40.0 µA, 1.0 % | 32.0 µA, 1.7 % | 50.1 µA, 1.2 % | mismatch ≤ 5 % | met |
| Icp·R (pump) | 0.278 V | 0.266 V | 0.291 V | ±5 % | met |
| Counter errors, M = 4 to 16 (counter) | 0 | 0 | 0 | 0 | met |
| Shortest fabric pulse, 16 phases both ways (mux) | 0.890 ns | 0.898 ns | 0.892 ns | ≥ 0.80 ns | met, 0.869 ns with mismatch |
| Start phase error (loop) | 4.45 ns | 4.22 ns | no figure | ≥ 1 ns | met at tt and ss |
| Phase error, last 16 reference cycles (loop) | 303 ps | 1398 ps | no figure | ≤ 250 ps | unmet |
| Shortest fabric pulse with the switch (loop) | 0.930 ns | 0.941 ns | no figure | ≥ 0.80 ns | met at tt and ss |
| Power in lock at 512 MHz (loop) | 3.39 mW | | | ≤ 35 mW at tt | met |
| Lock bandwidth, phase margin, lock time, jitter (model) | | | | | not built |

The loop run takes 72 CPU minutes at tt and 63 at ss for 4.5 µs of simulated time; the ff run
exceeds its 85-minute limit. Every corner takes more than 30 minutes, so the two-run form of the
specification (a behavioural settling run and ten reference cycles on transistors) is planned.

doc/plots/lock_tt.png shows the lock transient at tt and doc/plots/bands_tt.png the tuning curves.

## Use

The project needs the `signoff` command, which is its sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in signoff/pending.
It also needs ngspice with XSPICE and the ivlng co-simulation library, Icarus Verilog, Yosys, Python 3
with NumPy, and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, set up and run the typical-corner characterisation and the closed-loop run, which
print the results table:

    python3 -m pip install pytest matplotlib numpy && make tt

Set up and run the tests (the command that CI runs, followed there by the whole sign-off):

    python3 -m pip install pytest matplotlib numpy && make test

`make signoff` runs `signoff run signoff/pll.toml` over every corner and mismatch sample.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and pll_top, the level above them |
| rtl/ | the controller's SystemVerilog |
| benches/ | ngspice decks, the crystal model, the co-simulated logic's bridge, the closed-loop run script |
| benches/dev/ | a behavioural development deck of the loop, never used for sign-off |
| pllmeas/ | waveform measurements (edges, periods, pulses, phase error, power) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement code and the logic |
| doc/ | datasheet, design review, design notes and plots |
