# Noise budget

The PLL's random jitter is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so no simulation of the running loop can show it. benches/noise.py measures how sensitive the ring is to injected charge, takes every source's noise density from `.noise` at its own bias point, and combines them with the loop's transfer functions in pllmeas/phase_noise.py. The jitter is the phase spectrum integrated from 10 kHz to 8 MHz at the output frequency, by source and in total, summed in power, for each of N = 24, 28 and 32 at its own lock point, and the figure is the worst of the three. Every run logs that its figure is an estimate and how it was made.

The model bench calls `budget(header, netlist, folder, vdd, loop)` with its fitted loop. Run alone under signoff (a command bench with `python3 benches/noise.py`), the script measures every loop value at its corner and prints `jitter_ps`, one `jitter_SOURCE_ps` for each source, `comparator_jitter_ps`, `gamma_rms` and `gamma_dc`.

## Lock point

All runs share the bands bench's oscillator path: bias, regulator, ring, level shifter and div2 as load, with the control voltage fed through 10 kOhm of poly. Run alone, for each N one transient steps the band through its eight codes at the preset level (7/12 of VDD) and picks the band nearest N·16 MHz. A second steps the control voltage of that band over the window in steps of VDD/24. A parabola of ln f through the three levels nearest the target gives its control voltage and the ring gain there, and Kvco is the target times that gain. A level at which the band runs too slowly to give two edges in its 12 ns window is left out. The model bench passes each N's band and control voltage from its controller run instead.

## Loop values

Every loop value that the caller passes is used as given. Run alone, the script measures the rest at its corner and lock point. Icp is the mean of the UP and DN currents of the pump with its output held at the lock point. With 1 A of AC current into the filter (preset low), the admittance at 10 Hz gives C1 + C2, and at 100 MHz its real part gives 1/R and its imaginary part 2π·f·C2. The regulator's pole is 10 MHz over the tangent of the phase lag of vreg/vctrl at 10 MHz with the ring as load, because its response dips and peaks above 100 MHz and has no single -3 dB point.

## Impulse sensitivity of the ring

One transient at the lock point (125 time steps a cycle, reltol 3e-4) injects 30 charge kicks of 3.0 fC (200 uA for 15 ps) into the output of stage 5 (net n5). The kicks are 3 + 1/30 cycles apart, so they sweep the cycle's phase evenly. The rising edges of tap_a are fitted by least squares as t0 + n·T, plus a quadratic drift, plus one step at each kick. The first edge after a kick is left out while the disturbance settles. The drift term is needed because the regulator and the ring are still settling by a few tenths of a picosecond a period after 50 ns. Without it the steps took up the drift and the sensitivity read far off (see the failure notes). The run fails if the fit's residual exceeds a tenth of the steps' rms. The step was first checked at tt with 40 kicks 6 cycles apart, three edges left out and reltol 1e-5, against coarser and finer runs of the same deck (working tree of commit 10883fc, band 5 at 1.0451 V, the bench's header and cells, schematic apart from the extracted ring):

| Steps a cycle | Time points | Gamma rms | Gamma dc | Fit residual |
|---|---|---|---|---|
| 125 (the bench) | 55977 | 0.6868 | 0.1245 | 0.029 ps |
| 160 | 62405 | 0.6856 | 0.1209 | 0.061 ps |
| 200 | 70462 | 0.6859 | 0.1228 | 0.025 ps |
| 250 | 80766 | 0.6863 | 0.1223 | 0.022 ps |
| 500 | 141825 | 0.6854 | 0.1222 | 0.021 ps |

From 250 to 500 steps Gamma dc moved by 0.0001, and every coarser step moved it by 0.0005 or more. The run first kept 250 steps a cycle on that account. The jitter row needs far less: jitter goes as the first power of Gamma, and at 125 steps a cycle Gamma rms lies 0.2 % and Gamma dc 1.9 % from the 500-step run, which moves the 9.8 ps estimate by under 0.2 ps against a 20 ps limit. The kick run therefore takes 125 steps a cycle (31 % fewer time points).

The run now takes reltol 1e-4 (abstol 1e-13, vntol 1e-6) instead of 1e-5 (1e-14, 1e-7), because it runs once for each N. At tt in band 5 at 1.0458 V (kick run alone on the header and cells of a model bench run of commit ee9c07b's working tree, schematic, shared machine) 1e-4 gave Γ rms 0.6846 and Γ dc 0.1257 against 0.6859 and 0.1276 at 1e-5, in 47 s of CPU against 90 s. The count of kicks matters more: 24, 40 and 60 kicks (6 cycles apart) gave Γ rms 0.659, 0.686 and 0.699 and Γ dc 0.098, 0.128 and 0.144 at 1e-5, so 40 kicks read Γ rms about 2 % and Γ dc about 11 % under 60. The ring's share of the jitter goes as Γ, and it is 3.2 ps of 9.8 ps at tt, so the estimate reads low by roughly 0.1 ps on that account. Fewer cycles between kicks (5 instead of 6) also lowered Γ dc, to 0.112 with 40 kicks.

The model bench runs the kick run once for each N at every corner, and it took about 170 s of the bench's CPU at tt. The run was cut to 30 kicks 3 + 1/30 cycles apart with one edge left out, at reltol 3e-4, which takes 41 % of the time points and a third of the CPU. The settings were compared on the kick decks of the model bench run `signoff sim signoff/pll.toml model --corner tt -j 2` (working tree of commit 899f7ee, extracted ring, schematic elsewhere, N = 32 in band 5 at 1.0458 V unless noted). Each row reran the kick, stage and regulator runs at the run's lock point with the run's loop values (from its log, to four digits, so the first row gives 9.791 ps against the bench's 9.792). The totals of every row but the first take the detector's reset pulse from the bench's fit (417 ps against the reset run's 407 ps). CPU is user plus system time of the kick deck with other simulations sharing the machine, which reads up to three times high.

| Kicks, cycles apart, edges left out, reltol, steps a cycle | Time points | CPU | Γ rms | Γ dc | Fit residual | Ring | Total |
|---|---|---|---|---|---|---|---|
| 40, 6, 3, 1e-4, 125 (before) | 39066 | 51.8 s | 0.684 | 0.127 | 0.030 ps | 3.248 ps | 9.791 ps |
| 40, 6, 3, 1e-4, 80 | 29681 | 39.4 s | 0.677 | 0.125 | 0.030 ps | 3.220 ps | 9.786 ps |
| 40, 4, 2, 1e-4, 125 | 27486 | 33.5 s | 0.685 | 0.102 | 0.035 ps | 3.265 ps | 9.801 ps |
| 40, 4, 2, 3e-4, 125 | 25545 | 28.6 s | 0.683 | 0.101 | 0.032 ps | 3.257 ps | 9.799 ps |
| 40, 4, 2, 3e-4, 100 | 21030 | 24.5 s | 0.681 | 0.101 | 0.092 ps | 3.248 ps | 9.796 ps |
| 40, 3, 1, 1e-4, 125 | 21689 | 26.2 s | 0.683 | 0.102 | 0.053 ps | 3.260 ps | 9.800 ps |
| 40, 3, 1, 3e-4, 125 | 20178 | 25.2 s | 0.683 | 0.106 | 0.051 ps | 3.260 ps | 9.800 ps |
| 40, 3, 1, 3e-4, 200 | 31184 | 33.1 s | 0.679 | 0.099 | 0.051 ps | 3.247 ps | 9.795 ps |
| 30, 4, 2, 3e-4, 125 | 20268 | 25.4 s | 0.677 | 0.096 | 0.035 ps | 3.235 ps | 9.792 ps |
| 30, 3, 1, 3e-4, 125 (the bench) | 16180 | 17.3 s | 0.672 | 0.093 | 0.069 ps | 3.217 ps | 9.785 ps |
| 30, 3, 1, 3e-4, 200 | 25009 | 28.0 s | 0.671 | 0.092 | 0.055 ps | 3.214 ps | 9.784 ps |
| N = 24 (band 3, 1.0647 V): 40, 6, 3, 1e-4, 125 (before) | 40245 | 52.3 s | 0.701 | 0.101 | 0.031 ps | 3.246 ps | 9.828 ps |
| N = 24: 30, 3, 1, 3e-4, 125 (the bench) | 15657 | 17.7 s | 0.699 | 0.100 | 0.073 ps | 3.244 ps | 9.832 ps |
| N = 28 (band 4, 1.0666 V): 30, 3, 1, 3e-4, 125 (the bench) | 15893 | 20.5 s | 0.713 | 0.096 | 0.073 ps | 3.257 ps | 9.832 ps |

The ring's share moved by at most 1.4 % (N = 28, against 3.302 ps in the bench's run before) and every total by at most 0.1 %, and 200 steps a cycle moved the bench's setting by 0.1 % in the ring's share. Γ dc depends on the spacing and the count (0.093 to 0.127 over the rows) but changes the ring's share little, because the flicker term weights Γ by the flicker's own modulation over the cycle. 30 kicks read Γ rms 0.3 to 1.6 % under 40, so the ring's share reads low by up to about 0.05 ps on that account. The fit residual stays under 3 % of the steps' rms, against the run's limit of 10 %.

The whole model bench before and after, with both changes (`signoff sim signoff/pll.toml model --corner C -j 2`, working tree of commit 899f7ee at tt and of commit c755a85 at ss and ff, which changed only the crystal start-up bench, the runs before with the model and noise scripts of that commit from a copy of the configuration; extracted ring, schematic elsewhere; jitter in ps rms, estimate):

| Corner | N | Ring before, after | Total before, after | Γ rms before, after | Γ dc before, after |
|---|---|---|---|---|---|
| tt | 24 | 3.246, 3.245 | 9.829, 9.834 | 0.701, 0.699 | 0.101, 0.100 |
| tt | 28 | 3.302, 3.256 | 9.842, 9.831 | 0.721, 0.713 | 0.103, 0.096 |
| tt | 32 | 3.249, 3.217 | 9.792, 9.786 | 0.684, 0.672 | 0.126, 0.093 |
| ss | 24 | 5.370, 5.410 | 15.450, 15.469 | 0.823, 0.820 | 0.126, 0.105 |
| ss | 28 | 4.646, 4.562 | 13.996, 13.973 | 0.652, 0.635 | 0.140, 0.086 |
| ss | 32 | 4.035, 3.890 | 12.212, 12.169 | 0.486, 0.462 | 0.151, 0.079 |
| ff | 24 | 2.231, 2.240 | 6.821, 6.830 | 0.600, 0.603 | 0.084, 0.088 |
| ff | 28 | 2.352, 2.323 | 7.060, 7.056 | 0.610, 0.602 | 0.093, 0.092 |
| ff | 32 | 2.308, 2.376 | 7.007, 7.035 | 0.602, 0.620 | 0.093, 0.094 |

jitter_ps moved from 9.842 to 9.834 at tt (the worst N from 28 to 24), from 15.45 to 15.47 at ss and from 7.06 to 7.056 at ff, and jitter_switch_ps from 9.842 to 9.834, 16.09 to 16.11 and 7.06 to 7.056, all within 0.2 %. The largest change of the ring's share is 3.6 % (ss, N = 32, where Γ dc halved), which moves that N's total by 0.35 %. No other figure of the bench reads the budget, and every other printed figure stayed the same to its last digit.

The kicks are small enough to be linear. Halving them to 1.5 fC at tt (the kick run alone, on the tt run's header and netlist, schematic) moved Γ rms from 0.766 to 0.760 and Γ dc from 0.122 to 0.129.

A step Δt becomes a phase shift of −2π·Δt/T, and that over the kick's charge is Γ(φ)/q_max. The phase φ of a kick is counted from the last rising crossing of n5 before it. Only the ratio Γ/q_max enters the phase noise. For the printed Γ, q_max is taken as the charge that one stage draws from vreg in a cycle (the ring's supply current over five times the frequency).

## Noise sources

| Source | Run | Taken as |
|---|---|---|
| Ring devices | the whole ring with stage 5's input (n4) and output (n5) and vreg held at 12 points of the cycle (from the kick run), band inputs as in the lock band, because the drawn ring is extracted flat with no stage subcircuit; short-circuit noise current at the output, 10 kHz to 512 MHz | white level at 512 MHz, flicker as the excess over the sweep's lowest level |
| Regulator | regulator and bias, vctrl held, vreg loaded by a noiseless resistor with the ring's mean current and a capacitor with the charge that the ring moves a cycle | output noise voltage at vreg |
| Pump | pump reference and charge pump, UP and DN both on, output held at the lock point | output noise current, on for the reset pulse of the detector in lock each reference period |
| Detector reset pulse | run alone: detector driving the pump, both clocks in phase through kit buffers, three reference periods; in the model bench: its fit's pump_locked deck at the corner | mean width of UP and DN |
| Filter resistor | loop filter, preset low, vctrl held by a noiseless 1 GOhm | open-circuit noise voltage at vctrl |
| Reference | crystal, crystal amplifier (boost low) and comparator, 1.5 us from an arm current of 0.65 mA peak, for the slope of xo at the comparator's crossings; then the crystal amplifier with the crystal's shunt capacitance and the comparator at their operating point | edge jitter of clk_ref: noise at the comparator's first stage output (net y, 10 kHz to 10 GHz) over that stage's gain from xo at 16 MHz and the slope of xo. The comparator alone, with xo driven by an ideal source, is run the same way for its own figure. |

All `.noise` runs use the default sparse solver, since KLU breaks `.noise`.

The reset-pulse run holds the step at 20 ps within 2.05 ns of every clock edge (from 50 ps before the source's edge), through the breakpoints of an unconnected PWL source, and lets the truncation error set it between the edges, up to 100 ps. At tt (same runs as above, vctrl 1.0451 V) the pump's on-time was 406.938 ps with 10 ps throughout (18794 time points, the earlier deck), 407.005 ps with 5 ps throughout (37544), 406.943 ps with the grid at 20 ps (4593) and 406.988 ps with the grid at 10 ps (7200).

The model bench passes the reset pulse of its own fit instead: the pump_locked deck, with three detectors on the clock buffers and each pump held at one N's lock voltage, gives the mean of UP and DN over the three. Both decks measure the on-time of the same detector and pump with the clocks in phase and the on-time limit on. In the model bench runs before and after the kick run was cut (Impulse sensitivity of the ring; before: the bench's own reset run) the fit read 417, 589 and 302 ps at tt, ss and ff against 407, 578 and 291 ps. The pump's share goes as the square root of the on-time, so it rose by about 1 % (2.903 to 2.930 ps at ss, N = 24), which moves the total by under 0.03 ps.

The runs go three at a time (WORKERS in benches/noise.py), each ngspice on one thread: the reference runs start first, since they need no lock point; after the lock point the kick run, the detector's reset pulse (unless the caller passes one), the pump and the filter go side by side, and the ring stage and regulator runs follow the kick run, whose bias points they use. The model bench at tt with this order (`signoff sim signoff/pll.toml model --corner tt`, schematic, with the unit tests running beside it) printed jitter_ps = 9.622 against 9.6 from the serial order in the sign-off of commit f019be7, and its noise runs took 82 s of wall time against about 150 s there.

## Combination

The open loop is G(s) = (Icp/2π)·Z(s)·(2π·Kvco/s)·P(s)·e^(−s·Tref/2)/N, with Kvco in Hz per volt, Z the series R and C1 in parallel with C2, and P the regulator's pole. The output phase follows the reference with N·G/(1 + G) and the oscillator with 1/(1 + G).

The ring's open-loop phase noise has Hajimiri's form for every stage, L(f) = [Γ_rms,eff²·i_w² + Γ_dc,eff²·i_f²(f)]/(8π²·q_max²·f²), after "A General Theory of Phase Noise in Electrical Oscillators". The noise is cyclostationary, so Γ is weighted point by point by the noise at that phase of the cycle: the white part with the rms of Γ·i_w(φ), and the flicker part with the mean of Γ·i_f(φ), because a slow source stays the same over a whole cycle. The five stages add in power. The result is shaped by |1/(1 + G)|².

The regulator's noise at vreg moves the frequency by Kvco per volt, so its phase spectrum is (Kvco·v_n/f)² shaped by |1/(1 + G)|². The filter's noise at vctrl passes the regulator's pole first. The pump's noise current is scaled by its duty in lock (reset pulse times f_ref), referred to the detector's input by 2π/Icp, and shaped by |N·G/(1 + G)|². The reference's edge jitter σ is white phase at the reference, 2·(2π·f_ref·σ)²/f_ref over 0 to f_ref/2, shaped the same way.

## Results

Schematic, estimate. Each corner is one `signoff sim build/noise/plot.toml noise --corner CORNER`, the configuration that scripts/plot_phase_noise.py writes: signoff/pll.toml up to its benches, with one command bench `python3 benches/noise.py` on the loop bench's cells (kit cells from their own layouts' capacitance). The tt run is the one behind doc/plots/phase_noise_tt.png. Every loop value is the run's own measurement at its corner, not the model bench's fit.

| Jitter, 10 kHz to 8 MHz (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring | 2.71 | 3.49 | 2.00 |
| regulator | 4.79 | 6.22 | 3.45 |
| pump | 2.35 | 2.95 | 1.85 |
| filter resistor | 5.17 | 6.50 | 3.81 |
| reference (crystal amplifier and comparator) | 3.49 | 7.35 | 2.37 |
| total | 8.64 | 12.48 | 6.28 |

| Measured in the same runs | tt | ss | ff |
|---|---|---|---|
| band, control voltage for 512 MHz | 4, 1.085 V | 6, 0.994 V | 2, 1.098 V |
| ring gain, Kvco | 2.33 /V, 1191 MHz/V | 2.25 /V, 1153 MHz/V | 2.07 /V, 1061 MHz/V |
| Icp, R | 30.0 uA, 6.96 kOhm | 23.9 uA, 8.32 kOhm | 37.7 uA, 5.82 kOhm |
| C1, C2 | 100 pF, 1.50 pF | 112 pF, 1.68 pF | 88.5 pF, 1.33 pF |
| regulator pole | 120 MHz | 94 MHz | 155 MHz |
| crossover, phase margin (from these values) | 1.24 MHz, 60.5 deg | 1.13 MHz, 62.4 deg | 1.18 MHz, 58.4 deg |
| Γ rms, Γ dc | 0.77, 0.12 | 0.64, 0.18 | 0.69, 0.10 |
| detector reset pulse (pump on-time) | 407 ps | 578 ps | 291 ps |
| clk_ref edge jitter | 5.73 ps | 12.85 ps | 3.91 ps |
| of it, comparator alone | 5.62 ps | 12.79 ps | 3.79 ps |

The specification's limit is 20 ps rms. The block budgets add to 6.5 ps (regulator 5, ring 3, filter resistor 2, comparator 2, pump 1).

The ring's open-loop phase noise at 1 MHz is -106.7 dBc/Hz at tt, where the ring draws 0.54 mA from vreg. By the estimate the comparator meets its block budget of 5 ps edge jitter only at ff. The crossover with these values is above the specification's 1.1 MHz at every corner, because the ring's gain at its lock point (2.1 to 2.3 per volt) is about twice the 0.8 to 1.2 per volt that the loop was designed for. The model bench judges bandwidth and margin with its fitted loop, and it calls this budget with that loop, so its jitter figure can differ from the table.

One corner took 2.6 to 2.7 minutes of CPU for the whole budget with signoff's own set-up and the kick run of that time (40 kicks 6 cycles apart), measured with several other simulations sharing the machine, which reads up to three times high. The kick run took about half of it.

## Every ratio and the switch to the ring

The model bench runs the budget once for each N, with the band and control voltage that N holds 2 µs after lock in its controller run and the loop fitted in the same run. The comparator's run does not depend on the ring and runs once. The wider loops of the lower ratios pass more of the filter resistor's and the regulator's noise, and at ss N = 24 locks in band 5 with a gain of 2.88 per volt against 1.89 for N = 32 in band 7, so the worst N is 24 there.

| Corner | N | Band, control voltage, gain | Ring | Regulator | Pump | Filter resistor | Reference | Total | Swing at the switch, jitter there |
|---|---|---|---|---|---|---|---|---|---|
| tt | 24 | 3, 1.065 V, 2.37 /V | 3.25 | 5.91 | 1.98 | 6.31 | 2.74 | 9.83 | 1068 mV, 9.83 |
| tt | 28 | 4, 1.067 V, 2.37 /V | 3.30 | 5.90 | 1.98 | 6.30 | 2.74 | 9.84 | 1069 mV, 9.84 |
| tt | 32 | 5, 1.046 V, 2.35 /V | 3.25 | 5.88 | 1.98 | 6.28 | 2.73 | 9.79 | 1052 mV, 9.79 |
| ss | 24 | 5, 0.980 V, 2.88 /V | 5.37 | 8.78 | 2.90 | 9.08 | 6.47 | 15.45 | 685 mV, 16.10 |
| ss | 28 | 6, 0.972 V, 2.44 /V | 4.65 | 8.00 | 2.69 | 8.23 | 5.94 | 14.00 | 687 mV, 14.59 |
| ss | 32 | 7, 0.963 V, 1.89 /V | 4.03 | 6.98 | 2.43 | 7.11 | 5.26 | 12.21 | 689 mV, 12.73 |
| ff | 24 | 0, 1.117 V, 1.93 /V | 2.23 | 4.05 | 1.45 | 4.45 | 1.81 | 6.82 | 1138 mV, 6.82 |
| ff | 28 | 2, 1.084 V, 2.06 /V | 2.35 | 4.18 | 1.48 | 4.61 | 1.86 | 7.06 | 1143 mV, 7.06 |
| ff | 32 | 3, 1.087 V, 2.03 /V | 2.31 | 4.15 | 1.47 | 4.58 | 1.85 | 7.01 | 1141 mV, 7.01 |

Jitter in ps rms from 10 kHz to 8 MHz, estimate, schematic with the extracted ring (`signoff sim signoff/pll.toml model --corner C` on commit ee9c07b, and the same figures in the clean-clone `.ci/run` of commit ab0f9a3). jitter_ps is 9.84, 15.45 and 7.06 ps at tt, ss and ff, and jitter_switch_ps 9.84, 16.10 and 7.06 ps.

The fabric switches to the ring 7 to 10 µs after the release, while the crystal's swing is still below its steady value at ss, and the comparator's edge jitter goes as one over the slope of xo at its threshold. jitter_switch_ps takes the budget with the reference's share multiplied by the steady swing over the swing at the switch (never below one). The steady swing is the noise run's own (850, 835 and 871 mV at tt, ss and ff), and the swing at the switch is the model's: the comparator's threshold measured in the same run (70.0, 58.7 and 81.8 mV), grown by the boosted growth constant over the release count and by the steady one up to the switch (2Lm/(Rn − Rm) with Rn of 869, 794 and 829 Ω boosted and 332, 260 and 417 Ω steady, 24.5, 27.0 and 25.8 µs and 72.9, 99.0 and 55.5 µs).

The estimate was checked against the xo_start bench's envelope of xo (`signoff sim signoff/pll.toml xo_start --corner C` on the working tree of commit ee9c07b, schematic, peak to peak over whole cycles). The estimate leaves out the release's own transient. At the release the boost capacitors drop, which first raises the swing at xo, and then the bias steps down over about 10 µs, which lowers it to a minimum about 33 µs after the release.

| Corner | xo_start at the release | xo_start at the switch (N = 32, 24) | model at the switch | smallest swing after the release |
|---|---|---|---|---|
| tt | 858 mV | 909, 855 mV | 1052, 1068 mV | 624 mV at 32.7 µs |
| ss | 547 mV | 742, 730 mV | 689, 685 mV | 545 mV at 35.3 µs |

At tt the model reads 16 to 25 % high at the switch, where the swing is above the steady one by both counts and the figure does not change. At ss, the corner that sets the row, it reads 7 % low, so the figure there is pessimistic. The fabric is on the ring when the swing is smallest. With 545 mV at ss the reference's share grows by 835/545 and the N = 24 budget by estimate to 17.2 ps, under the 20 ps row; the bench does not print this figure.

## Limits of the estimate

- The reference figure is likely pessimistic. The first stage's noise is referred to xo by the stage's gain at its operating point, where the latch holds the stage's output low (0.26 V at tt). There its gain at 16 MHz is 5.7 at tt, 3.3 at ss and 8.0 at ff, and its band is wider than at the crossing, where the output slews 14 to 19 times faster than xo. The noise is integrated over that whole band.
- The crystal's motional arm is left out of the noise run, since it matters only within a few kHz of 16 MHz, below the 10 kHz start of the jitter band. The crystal's arm starts at 0.65 mA peak, near the level that it settles to at tt, and the swing is read from the run's own cycles after 0.5 us, so at ss and ff it is not the steady swing of that corner.
- The level shifter, div2, the counter, the multiplexer and the buffer are not included.
- The ring's noise is found on one stage with its neighbours' voltages held, and the white level is the stage's output noise at 512 MHz. Noise that the band switches couple through the band capacitors is seen there only at its value at 512 MHz.
- Supply and substrate noise are not included.

## Failure notes

- First kick fit, Γ_dc of −2.3: the fit started 1 ns into the run, while the ring's period was still rising from 1.89 to 1.95 ns, and a single period T cannot follow that. The fit now starts at 30 ns, the first kick comes at 50 ns, and a quadratic drift term takes up the rest. The residual is now 0.01 to 0.06 ps rms against steps of 2.5 to 4.5 ps rms, and Γ_dc is 0.10 to 0.18.
- Regulator pole at 722 MHz: the -3 dB point of vreg/vctrl was searched, but the response dips to -2.9 dB near 160 MHz and peaks again near 600 MHz. The pole is now taken from the phase lag at 10 MHz, about a decade above the loop's crossover.
- ss had no lock point: a fit over ±40 mV about the preset level could not reach 512 MHz, because the band nearest 512 MHz ran at 446 MHz at the preset level at ss. The control voltage is now stepped over the whole window.

Stage run on the drawn ring. The first model bench at ss with the extracted ring stopped with "unknown subckt ring_stage" (`signoff sim signoff/pll.toml model --corner ss`, commit cba745a), because the drawn ring is extracted flat and has no stage subcircuit. The stage run now places the whole ring with n4, n5 and vreg held, which leaves the noise current at n5 to stage 5's devices and its band capacitors and switches, as before.
- Jitter at the switch with the release after 512 pulses: with the release count at its earlier reset value the crystal had grown for 32 µs with boost from the comparator's threshold, and the model put the swing at the switch at about 210 mV at ss. The reference's share grew by about four, and jitter_switch_ps read 29.4 ps at ss against 20 ps (N = 24, `signoff sim signoff/pll.toml model --corner ss` on a copy of the working tree with the release counter at 512 pulses, schematic). The release count now resets to 1024 pulses (128 to 1024 selectable), which adds 32 µs with boost and gives 685 mV and 16.1 ps. release_us rises by 32 µs to 305.5, 341.6 and 328.4 µs at tt, ss and ff (xo_start on the working tree of commit ee9c07b), within the 1 ms row, and lock_us, which counts from the release, does not move.
