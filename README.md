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

Figures at the typical corner (tt, 1.8 V, 27 °C) and the two extremes, all from the schematic. No figure comes from the model or an extracted layout yet. The crystal, band, regulator, counter and multiplexer figures come from the `signoff run signoff/pll.toml` of commit 7053ae3, and those blocks and benches have not changed since. The pump figures come from `signoff sim signoff/pll.toml pump` and the loop figures from `signoff sim signoff/pll.toml loop` at each corner, with the pump, filter and loop bench of commit d47fe70.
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
| Pump current and mismatch (pump) | 30.1 µA, 1.2 % | 24.1 µA, 1.9 % | 37.7 µA, 1.1 % | mismatch ≤ 5 % | met |
| Icp·R (pump) | 0.209 V | 0.200 V | 0.219 V | ±5 % | met |
| Counter errors, M = 4 to 16 (counter) | 0 | 0 | 0 | 0 | met |
| Shortest fabric pulse, 16 phases both ways (mux) | 0.890 ns | 0.898 ns | 0.892 ns | ≥ 0.80 ns | met, 0.869 ns with mismatch |
| Start phase error (loop) | 1.91 ns | 5.68 ns | no figure | ≥ 1 ns | met at tt and ss, ff over its time limit |
| Phase error, last 16 reference cycles (loop) | 184 ps | 163 ps | no figure | ≤ 250 ps | met at tt and ss, ff over its time limit |
| Shortest fabric pulse with the switch (loop) | 0.942 ns | 0.953 ns | no figure | ≥ 0.80 ns | met at tt and ss, ff over its time limit |
| Power in lock at 512 MHz (loop) | 3.40 mW | | | ≤ 35 mW at tt | met |
| Lock bandwidth, phase margin, lock time, jitter (model) | | | | | not built |

The loop run calibrates its own start at its corner (the band nearest 512 MHz at mid-window, the control voltage for 512 MHz in it, and the filter's preset pulse), then runs the whole transistor loop with the co-simulated controller for 70 reference cycles (4.375 µs). It took 42 minutes of ngspice CPU at tt and 39 at ss, calibration included, with up to five simulations sharing the machine. At ff the run had reached 2.5 µs of its 4.375 µs after 59 minutes of ngspice CPU, calibration included, and needs about 100 minutes, over the bench's 85-minute limit, so ff gives no loop figure. `.ci/run` on a clean clone of commit db4d57b (sign-off wall time 5370 s) gave the same tt and ss figures, with 50 and 46 CPU minutes, ended SIGNOFF OPEN, and stopped the ff run at its limit at 3.5 µs. Every corner takes more than 30 minutes, so the specification's two-run form (a behavioural settling run and ten reference cycles on transistors) is allowed, and it is planned for the corner that does not finish.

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
