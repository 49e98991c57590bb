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

RESULTS_TABLE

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
