# Closed loop

## Top level

spice/pll_top.spice wires the fourteen leaf blocks by their port lists. It holds no devices other than the wire loads between blocks, at about 1 fF per 10 um of estimated route.

| net | from | to | load |
|---|---|---|---|
| ixo | bias | xo_core | 30 fF |
| iota | bias | regulator | 25 fF |
| iref | pump_ref | charge_pump | 10 fF |
| clk_ref | xo_comparator | pfd, bypass_mux, logic | 40 fF |
| up, dn | pfd | charge_pump | 5 fF each |
| near | pfd | logic | 10 fF |
| vctrl | charge_pump, loop_filter | regulator | 20 fF |
| vreg | regulator | ring | 15 fF |
| tap_a, tap_b | ring | level_shifter | 5 fF each |
| clk_vco | level_shifter | div2, bypass_mux | 25 fF |
| cnt_clk | div2 | prog_counter | 10 fF |
| fb_clk | prog_counter | pfd, logic | 25 fF |
| clk_mux | bypass_mux | out_buffer | 5 fF |

The 0.5 pF fabric root load on clk_fabric belongs to the testbench.

## Closed-loop run

benches/loop.py builds one deck per corner from the corner's header, the leaf cells, pll_top, the crystal model and the co-simulated logic (benches/ctrl_loop.spice), and runs it in ngspice. Every block is on transistors. The supply is fed through 0.1 ohm, and por_n, the band and the ratio presets come from sources through 1 kohm. The ratio is 15 (M = 16, N = 32).

The run calibrates its own start at its corner before the closed loop, in three short decks built from the same header and netlist:

| deck | what it runs | result |
|---|---|---|
| bandscan | pll_top open loop with the regulator on and the pump off, vctrl forced to the window's middle (1.05 V) through 10 ohm, the band stepped from 0 to 7 every 60 ns | clk_vco frequency of each band over the last 40 ns of its step, and the band nearest 512 MHz on a log scale |
| lockscan | the same with that band and vctrl at 0.97, 1.05 and 1.13 V, 80 ns a step | a parabola of ln f against the measured vctrl, the control voltage that gives 512 MHz and the ring gain there |
| preset | two loop filters started at 0.95 and 1.15 V through one preset pulse of two reference periods from a kit buffer | the linear map from start to settled voltage, and the start that the preset leaves at the lock voltage |

The band bench's figures are not used, because the ring runs about 3 % slower in pll_top (489 MHz in band 6 at 1.05 V at tt) than in the band testbench (503 MHz). The logic asserts preset for two reference cycles before pump_en, and the preset pulls both capacitors towards 7/12 of vdd, so the filter starts beyond the lock voltage by what that pulse takes off. pllmeas/calibration.py holds the frequency, band, lock-voltage and preset arithmetic, with tests in tests/test_calibration.py.

The crystal starts at the peak of a 0.25 mA arm current. ngspice holds .ic nodes during the operating point and carries no current through a series L-C arm, so the script first finds the amplifier's bias point (xi) in a short operating-point run, then holds xi and the far end of lm apart by rm times the current. That current is in lm at t = 0 and the oscillation starts at full amplitude (about 0.2 V peak at xi, growing slowly because the steady amplitude is higher).

The run lasts 76 reference cycles (4.75 us) with trap and a maximum step of 1/20 of the 512 MHz period. The waveforms are written by wrdata into the run folder (loop.txt) and measured by pllmeas.loop:

| figure | definition |
|---|---|
| step_ns | magnitude of the first fb_clk rising edge after pump_en minus the first clk_ref rising edge after it (the detector's first comparison, since pump_en low holds it reset) |
| phase_error_ps | largest magnitude of the phase error over the last 16 reference cycles |
| min_pulse_ns | shortest high or low pulse of clk_fabric after gate rises |
| power_mw | average supply power over the last 16 reference cycles |
| lock_us | pump_en rising to locked rising |
| f_vco_mhz | clk_vco frequency over the last 16 reference cycles |
| band_code, lock_vctrl_v, ring_gain_per_v | the calibration's band, lock voltage and ring gain d(ln f)/d(vctrl) at the lock voltage |
| cpu_min | ngspice CPU time of the calibration decks and the closed loop together |

The phase error is the nearest rising fb_clk edge minus the rising clk_ref edge (positive when the feedback is late), taken where an fb_clk edge lies within half a reference period. The measurement fails when locked or sel_pll has not risen before the last 16 cycles, or when a reference edge in them has no feedback edge.

scripts/plot_lock.py draws vctrl and the phase error against time from loop.txt into doc/plots/lock_tt.png.

## Results

The runs below are `signoff sim signoff/pll.toml loop --corner C` of commit d47fe70 (70 reference cycles, maximum step 1/30 of the VCO period, trtol 50, schematic), with up to five simulations sharing the machine.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band_code | 6 | 7 | 5 | |
| lock_vctrl_v | 1.080 | 1.121 | 1.024 | |
| ring_gain_per_v | 1.37 | 0.99 | 1.56 | |
| step_ns | 1.91 | 5.68 | no figure | >= 1 |
| phase_error_ps | 184 | 163 | no figure | <= 250 |
| min_pulse_ns | 0.942 | 0.953 | no figure | >= 0.80 |
| power_mw | 3.40 | 3.09 | no figure | <= 35 at tt |
| lock_us | 2.12 | 2.62 | no figure | |
| f_vco_mhz | 512.0 | 512.0 | no figure | |
| cpu_min | 41.8 | 38.5 | over 85 | |

At tt the error fell from +1.91 ns to -0.25 ns within 0.6 us, held between -0.33 and -0.41 ns until 2.3 us and then rose towards zero. sel_pll rose at 2.57 us without a visible step, and over the last 16 cycles the error lay between +18 and -184 ps, with cycle-to-cycle changes of up to 60 ps. At ss the ring gain at the lock point is 0.99 per volt, which puts the crossover near 0.5 MHz, and the error decayed from +5.7 ns without overshoot to +0.2 ns at 1.8 us. It then moved in steps of 60 to 80 ps and drifted by about -1.5 ps a cycle after the switch at 3.07 us, to -163 ps at the end. The steps of 60 to 80 ps are close to the 65 ps time step, so the phase error is resolved to about that. A whole `signoff run signoff/pll.toml` in `.ci/run` on a clean clone of commit db4d57b gave the same tt and ss figures (184 and 162.9 ps) with 50 and 46 minutes of CPU, and stopped the ff run at its 85-minute limit at 3.5 us. The ff run calibrated band 5 (532.5 MHz at mid-window) and 1.024 V for 512 MHz, then had reached 2.5 us of its 4.375 us after 59 minutes of CPU, so it cannot finish within the bench's 85-minute limit and gives no figure (CPU time, below).

## CPU time

Every corner takes more than 30 minutes of ngspice CPU on this machine (table above), so the specification allows its two-run form in place of the whole transistor run. The whole run stays the sign-off run where it finishes within the bench's limit of 110 minutes. At ff ngspice needs about ten Newton iterations a time point against five at tt and at ff with the temperature set to 27 C (the lockscan deck, 0.24 us, with `rusage all`), and neither abstol, vntol nor reltol changed that count, while Gear integration raised it. The ff run therefore costs about twice the tt run.

## Development bench

benches/dev/loop_behavioural.sp runs pll_top with behavioural stand-ins of every leaf block (benches/dev/blocks_behavioural.spice) and fixed control ramps in place of the logic. It checks the loop's dynamics, the wiring and the measurement, and is never a sign-off bench. With the ring at 512 MHz mid-window and gain 1.1 /V, a 5.6 ns start error settles below 250 ps within 2.5 us of pump_en, with an overshoot of 0.48 ns that decays with the filter's zero time constant R C1 (1.75 us). A 31 mV start offset of the filter leaves a frequency error whose phase-error tail reaches 9 ns and decays with the same time constant.

## Design failures

Crystal start. Holding both motional nodes with .ic gave no arm current at t = 0 (the current ran from one held node to the other, not through lm), so the crystal started from rest. Holding xi and the far end of lm apart by rm times the current fixed it (scratch run of xo_core, bias, xo_comparator and the crystal at tt).

Time step. The bridges and d_cosim make ngspice reduce trtol to 1 for the whole circuit, which held the step at about 23 ps against a 43 ps maximum and rejected 22 % of the steps. `set xtrtol=7` and KLU cut the CPU time by 2.5 times (0.4 us slices at tt, above).

Start offset. With the filter started at the lock voltage, the preset pulled it 6 mV towards 7/12 of vdd before pump_en. The phase-error tail of such an offset is about (delta omega / omega_c) exp(-t / R C1), 1.3 ns at first and 0.25 ns after 3 us, too close to the 250 ps limit for a run of a few microseconds. The filter now starts beyond the lock voltage by the share the preset removes. The ring also ran 1.7 % slower in the loop than in the band table (500.3 MHz at vctrl about 1.058 V in the 0.4 us slice at tt), which is included in the lock voltage.

Start phase. The ring starts only when reg_en rises, two reference cycles before pump_en, so the feedback phase at the first comparison is set by the counter's start state and was 40 ns (tt) and 31 ns (ss) from the reference edge. The charge that the pull-in leaves on C1 gives an overshoot of about the step times omega_z / omega_c, 2.5 ns at tt, which decays with the zero's time constant. The tt run of 4.5 us ended before the error had fallen below 250 ps. The run was lengthened to 96 cycles. A start state of the counter that puts the first comparison a few nanoseconds apart would shorten the run.

Start phase. With the feedback counter free-running from power-up, the first comparison after pump_en was 40 ns apart at tt (the counter's power-up state decides it), the pull-in discharged C1 by 0.2 V, and the recovery of that charge left a tail of 2.5 ns that decayed with about 1.4 us (run above). prog_counter now has a load input, tied to preset in pll_top: while preset is high the count is held at ratio, and two flops on the counter clock release it so that the first fb_clk edge comes exactly M cnt_clk periods after the first counter clock edge that sees preset low. preset falls with pump_en on one reference edge, so the first comparison is a few ns late, within one cnt_clk period (3.9 ns at 512 MHz). A 0.69 us run at tt with this counter (signoff sim of the loop bench with the run cut to 11 cycles, schematic) gave a first comparison of +4.45 ns (feedback late), then 3.58, 2.75 and 2.03 ns on the next three cycles. The run was then shortened to 72 cycles and the maximum step raised to 1/20 of the VCO period, which cut the CPU time to about 10 minutes a simulated microsecond on the loaded machine (404 s for the 0.69 us run).

Ring running before reg_en. In the runs above clk_vco ran at about 158 MHz while reg_en was low. That was the first level shifter oscillating on its own around its self-biased trip points; with the comparator level shifter no clk_vco edge appears before reg_en rises (the 0.69 us run).

Switch disturbance and slow tail. In the CI corner runs (signoff run, 72 cycles, schematic) the loop locked at tt and ss with the counter load, but missed the 250 ps row: 303 ps at tt and 1398 ps at ss. At tt the error fell from +4.45 ns to about +250 ps by 2.5 us, then moved to -354 ps within 0.4 us of sel_pll rising at 2.76 us, and decayed to -144 ps by 4.44 us. At ss it sat near -600 ps before the switch and reached -1.4 ns after it. Both tails decay with about R C1 (1.75 us). The cause of the step at the switch (the multiplexer and the fabric buffer starting to toggle at 512 MHz) is not isolated yet. The fixes to try are a faster zero (a smaller C1 with the margin re-derived from the measured ring gain), the supply and substrate path of the fabric buffer, and a longer run. The ff run took more than 85 minutes of CPU and did not finish within the bench's limit.

Faster zero and the switch step. C1 was cut to 109 pF (zero at 210 kHz) and Icp to 30 uA (Icp·R 0.21 V), and the start was calibrated in the run itself. A 76-cycle run at tt with the maximum step at 1/20 of the VCO period and trtol 7 (`signoff sim signoff/pll.toml loop --corner tt` at commit d984577, schematic) started at +1.85 ns, overshot to -0.58 ns at 1.25 us and was back to -70 ps when sel_pll rose at 2.57 us. The switch then moved it to -0.47 ns, and the largest error of the last 16 cycles was 256 ps, at the first of them; the error was -50 to -60 ps over the last eight. The same run at ss gave 1249 ps: the error had settled to -40 ps at 3.1 us, and the switch at 3.13 us drove it to -1.25 ns. The switch step is the time step, not a circuit (clock path notes, failure log): the fabric root's edges at 512 MHz cut the step, and the trapezoidal rule makes a ring run slow by an amount that grows with the step squared. An open-loop copy at tt (scratch, schematic) gave a step of +0.21 % at 1/20 with trtol 7, +0.08 % at 1/40, -0.01 % at 1/20 with trtol 50 and +0.01 % at 1/30 with trtol 50, and the last two took 0.55 and 0.7 of the CPU time of the first. The loop run and its calibration now hold the step at 1/30 of the VCO period with trtol 50, where the ring reads 0.55 % slow at tt in both the calibration and the loop.

CPU time on a loaded machine. The 76-cycle runs above took 75 and 63 minutes of ngspice CPU at tt and ss, with up to seven simulations sharing the eight cores, and an ff run at the same settings had reached 2 us after 40 minutes when it was stopped. The CPU time per simulated microsecond rises with the number of runs at once, because they share the memory bandwidth.
