# dahstart_xo_pll datasheet

dahstart_xo_pll generates the fabric clock of a network-on-chip from a 16 MHz crystal. The crystal oscillator wakes by momentary detuning, and a supply-regulated five-stage ring PLL multiplies the reference by N = 24, 28 or 32 to 384, 448 or 512 MHz. The fabric runs from the crystal in bypass until the loop has locked, and a glitch-free multiplexer then moves it to the PLL. Every analog block is a hand-written SPICE subcircuit on the SKY130 devices. The control logic is synthesisable SystemVerilog.

Every figure below names its source: schematic (ngspice on the transistor netlists with junction areas and estimated wire loads), model or extracted. No figure is extracted yet, and no figure comes from the model yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Junction temperature | -40 to 125 °C |
| Crystal | 16 MHz, Rm 60 Ω, Cm 10 fF, Lm 9.91 mH, C0 3 pF |
| Output | 384, 448 or 512 MHz into a 0.5 pF fabric root |

## Pins

| Pin | Direction | Function |
|---|---|---|
| xi, xo | analog | crystal |
| boost | in | raises the amplifier's bias and load capacitors (from the release counter) |
| reg_en | in | enables the ring's regulator; low pulls vreg low |
| preset | in | holds vctrl at 7/12 of VDD and the feedback counter at its load value |
| pump_en | in | low holds the detector in reset and the pump off |
| band[2:0] | in | ring band, 0 slowest to 7 fastest |
| ratio[3:0] | in | M − 1, the feedback counter divides cnt_clk by M (4 to 16) |
| sel_pll | in | 1 selects the PLL for the fabric |
| gate | in | 0 holds the fabric clock low |
| clk_ref | out | crystal clock, VDD level |
| cnt_clk | out | VCO clock divided by 2 |
| fb_clk | out | feedback clock, cnt_clk divided by M |
| near | out | the last detector pulse was shorter than about 2 ns |
| clk_fabric | out | fabric clock |
| vdd, vss | supply | 1.8 V and ground |

## Blocks

| Block | Design |
|---|---|
| xo_core | Pierce NMOS amplifier with a mirrored PMOS load and a 1 MΩ poly self-bias resistor, 5 pF MIM loads. boost adds 3.5 pF on each side and raises the amplifier current from 27 µA to 507 µA. The bias steps down through a 10 µs RC at release. |
| xo_comparator | AC-coupled low-Vt inverter held at a replica's trip point, a weak latch for hysteresis, two buffers |
| bias | beta multiplier on a res_high_po resistor with start-up, 10 µA to the crystal amplifier and to the regulator |
| pump_ref | VDD/2 across thirteen units of the loop filter's resistor, so that Icp·R depends only on VDD |
| pfd | two kit reset flip-flops with a delayed reset (about 0.42 ns at tt) and a near detector of about 2 ns |
| charge_pump | current-steering pump, 30 µA at tt, unity-gain buffer with a low-Vt input pair and a 60 µA tail on the dummy node |
| loop_filter | R 6.96 kΩ (res_high_po), C1 109 pF and C2 2.9 pF (MIM), zero at 210 kHz, preset to 7/12 of VDD |
| regulator | five-transistor OTA with a low-Vt NMOS pair and a 100 µA tail, 60 µm low-Vt PMOS pass device, Miller compensation |
| ring | five low-Vt inverters with series poly resistors, 27/54/108 fF binary MIM band capacitors on each stage |
| level_shifter | two PMOS comparators on the taps, cross-coupled inverters, driver to VDD |
| div2 | TSPC divide-by-2 |
| prog_counter | 4-bit down-counter of kit flip-flops that reloads ratio at zero, and holds it while preset is high |
| bypass_mux | NAND2 gating with two negative-edge synchroniser flops a side and cross-coupled enables, gate as a clear |
| out_buffer | two tapered inverter pairs, 90/40 µm last stage |

## Control logic

The logic that acts in the transistor runs is the release counter, which holds boost high until 64, 128, 256 or 512 comparator pulses have been counted, and the loop-run controller. The controller synchronises por_n to clk_ref, then enables the regulator and opens the fabric gate on the crystal. It holds preset for two reference cycles, releases it together with pump_en on one reference edge, counts 32 consecutive cycles with near high, and then sets sel_pll. The start-up sequencer, the band search, the loss-of-reference monitor and the registers are not built yet (signoff/pending).

## Performance

All figures are schematic, at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low). The crystal, band, regulator and clock path figures are from `signoff run signoff/pll.toml` at commit 7053ae3 (the CI run), and those blocks and benches have not changed since. The pump figures are from `signoff sim signoff/pll.toml pump` with the pump of commit b7d7c5a. A limit marked (plan) is the project's own row from the architecture's budgets; the others are the specification's.

### Crystal oscillator

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Negative resistance, steady | 423 Ω | 338 Ω | 513 Ω | ≥ 180 Ω |
| Negative resistance, gm raised alone | 542 Ω | 629 Ω | 427 Ω | shown only |
| Negative resistance, boosted | 747 Ω | 735 Ω | 678 Ω | ≥ 350 Ω |
| Growth ratio, boosted over steady | 1.90 | 2.42 | 1.37 | ≥ 2 (stretch) |
| Release from the start of the supply ramp, 512 pulses | 306 µs | 316 µs | 347 µs | ≤ 1000 µs |
| Growth time constant before release | 28.9 µs | 29.5 µs | 32.1 µs | |
| Longest clk_ref period after release | 62.58 ns | 62.58 ns | 62.59 ns | ≤ 70 ns (plan) |
| Shortest clk_ref pulse after release | 29.1 ns | 28.1 ns | 28.3 ns | ≥ 25 ns (plan) |
| Comparator threshold, peak to peak | 70 mV | 60 mV | 90 mV | 50 to 100 mV (plan) |
| Comparator threshold, 8 mismatch samples at tt | 70 to 90 mV | | | 50 to 100 mV (plan) |
| clk_ref duty from 100 mV | 50.2 to 52.9 % | 48.4 to 48.6 % | 51.8 to 57.2 % | 40 to 60 % (plan) |

### Ring oscillator and bands

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Slowest band at vctrl 0.75 V | 102 MHz | 86 MHz | 141 MHz | ≤ 370 MHz |
| Fastest band at vctrl 1.35 V | 785 MHz | 634 MHz | 989 MHz | ≥ 530 MHz |
| Least overlap of neighbouring bands | 80.3 % | 77.2 % | 78.9 % | ≥ 10 % |
| Least overlap, 8 mismatch samples at tt | 80.1 % | | | ≥ 10 % |
| Fastest mid-window frequency | 593 MHz | 479 MHz | 751 MHz | ≥ 465 MHz (plan) |
| Slowest mid-window frequency | 223 MHz | 178 MHz | 302 MHz | ≤ 427 MHz (plan) |
| Mid-window span | 2.66 | 2.69 | 2.49 | ≥ 2.5 at tt (plan) |
| Largest band step at mid-window | 20.0 % | 19.3 % | 19.1 % | ≤ 21 % at tt (plan) |
| Least tuning ratio over the window | 2.53 | 2.36 | 2.47 | ≥ 1.6 at tt (plan) |
| Ring gain at mid-window, d(ln f)/dV | 1.23 to 1.74 /V | 1.20 to 1.79 /V | 1.20 to 1.67 /V | 0.8 to 1.2 /V (plan), unmet |
| clk_vco duty | 49.5 to 50.6 % | 48.8 to 50.2 % | 49.9 to 51.1 % | 48 to 52 % (plan) |

### Regulator, pump and detector

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Regulator closed-loop bandwidth | 121 MHz | 69 MHz | 196 MHz | ≥ 20 MHz (plan) |
| Regulator phase margin | 65° | 72° | 63° | ≥ 50° (plan) |
| Regulator dropout | 0.236 V | 0.316 V | 0.256 V | ≤ 0.3 V (plan), unmet at ss |
| Tracking error at the window ends | 9.0 mV | 15.7 mV | 7.1 mV | ≤ 20 mV (plan) |
| Regulator output noise at 1 MHz | 11.0 nV/√Hz | 14.7 nV/√Hz | 8.7 nV/√Hz | ≤ 15 nV/√Hz (plan) |
| Pump current | 30.1 µA | 24.1 µA | 37.7 µA | |
| UP/DN mismatch over the window | 1.2 % | 1.9 % | 1.1 % | ≤ 5 % (plan) |
| Icp·R | 0.209 V | 0.200 V | 0.219 V | ±5 % of tt (plan) |
| PFD reset pulse | 422 ps | 583 ps | 313 ps | 300 to 600 ps (plan) |
| near delay | 2.14 ns | 2.89 ns | 1.61 ns | 1.5 to 3 ns (plan) |

### Clock path

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Counter errors at M = 4, 12, 14, 16 | 0 | 0 | 0 | 0 (plan) |
| Shortest fabric pulse, 32 switches at 530 MHz | 0.890 ns | 0.898 ns | 0.892 ns | ≥ 0.80 ns |
| Shortest fabric pulse, 8 mismatch samples at tt | 0.869 ns | | | ≥ 0.80 ns |
| Fabric edge, 10 to 90 %, 0.5 pF | 99 ps | 116 ps | 81 ps | ≤ 150 ps (plan) |
| Rise and fall skew of the PLL path | 1.3 ps | 7.2 ps | 0.2 ps | ≤ 30 ps (plan) |
| Rise and fall skew, 8 mismatch samples at tt | up to 9.7 ps | | | ≤ 30 ps (plan) |

### Closed loop on transistors

The loop run (benches/loop.py) first calibrates its start at its corner, open loop: it picks the band nearest 512 MHz at mid-window, finds the control voltage for 512 MHz in that band, and takes the filter's start voltage from a run of the preset pulse. It then co-simulates the controller in Icarus with every block on transistors, at N = 32, for 70 reference cycles (4.375 µs). The crystal starts at a 0.25 mA arm current. A 0.5 pF load sits on clk_fabric. The figures are from `signoff sim signoff/pll.toml loop` of commit d47fe70 at each corner (schematic).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Phase error at the first comparison | 1.91 ns | 5.68 ns | no figure | ≥ 1 ns |
| Largest phase error, last 16 reference cycles | 184 ps | 163 ps | no figure | ≤ 250 ps |
| Shortest fabric pulse over the run | 0.942 ns | 0.953 ns | no figure | ≥ 0.80 ns |
| Supply power in lock, 512 MHz | 3.40 mW | 3.09 mW | no figure | ≤ 35 mW at tt |
| pump_en to locked | 2.12 µs | 2.62 µs | no figure | |
| Band and control voltage at 512 MHz | 6, 1.080 V | 7, 1.121 V | 5, 1.024 V | |
| Ring gain at the lock point | 1.37 /V | 0.99 /V | 1.56 /V | |
| VCO frequency in lock | 512.0 MHz | 512.0 MHz | no figure | 512 MHz |
| CPU time of the run | 42 min | 39 min | over 85 min | |

The loop locks at tt and ss and meets the 250 ps row there. No step of the phase error stands out at the switch from bypass to the PLL at tt and ss, and an open-loop copy of the deck at the run's time-step settings moved the ring by 0.01 % at the switch (tt). At ss the ring gain at the lock point is 0.99 per volt, which puts the loop's crossover near the 0.5 MHz bandwidth limit. The ff run needs about 100 minutes of CPU on this machine, because ngspice takes about twice the Newton iterations a time point at -40 °C, and it does not finish within its time limit.

## Open items

signoff/pending lists every row that is not met and every part that is not built: the loop model and its rows, the noise budget, the sequencer with band search, loss-of-reference monitor and registers, the ring layout, the planted faults and the crossing-corner runs.
