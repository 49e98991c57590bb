# Crossing runs

The sign-off corners pair slow transistors with heat and low supply and fast ones with cold and high supply. The crossing runs take each block's shortest bench to the other combinations that the specification's ranges allow, once, outside CI.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_passives_low | ss | 1.71 V | 125 °C | low |
| ff_passives_high | ff | 1.89 V | -40 °C | high |

scripts/crossings.py writes build/crossings/crossings.toml, which includes signoff/pll.toml and adds these four corners (signoff accepts the added corners, and the locked limits file is not touched). It then runs `signoff sim build/crossings/crossings.toml BENCH --corner NAME --samples 0 -j 1` for each bench and corner in turn, keeps each run's output in build/crossings/BENCH-NAME.log and collects the printed figures and rows in build/crossings/summary.md. Without arguments the script runs every bench at every corner, and a bench and corner list can be given on the command line (`python3 scripts/crossings.py comparator --corner ss_cold`). `make crossings` runs the whole list.

The script sets no time limit of its own. A run goes on until its bench ends, within the step and count limits of the deck and the bench time of signoff/pll.toml. Each `signoff sim` starts in its own process group, and stopping the script (Ctrl-C or SIGTERM) also stops the run in hand and its ngspice.

| Bench | Blocks |
|---|---|
| xo_rn | xo_core, bias |
| regulator | regulator |
| counter | prog_counter |
| pump | pump_ref, pfd, charge_pump |
| mux | bypass_mux, out_buffer |
| comparator | xo_comparator |
| bands | ring, level_shifter, div2 |

loop_filter appears only in the loop run and has no crossing bench.

## Run of 22 December 2026

The run started at 17:49 UTC on the working tree of commit f132cb5 with uncommitted changes in every block but bypass_mux, div2, out_buffer, prog_counter and xo_comparator. Other benches were running on the machine at the same time, and blocks of other parts could change while it ran. xo_rn and the regulator ran at all four corners. The counter bench at ss_cold was stopped after 12 min without a result, because the whole list would not have finished in the time left, and the comparator then ran at ss_cold and ff_hot_low from 18:07 UTC. The pump, mux and bands benches, the counter and the comparator at the other corners were not run.

All figures are schematic.

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| xo_rn, rn_steady_ohm | 244.9 | 410.8 | 418.3 | 272.1 |
| xo_rn, rn_boost_ohm | 865.4 | 712.3 | 695.6 | 889.3 |
| xo_rn, growth_ratio (stretch, ≥ 2) | 4.36 | 1.86, missed | 1.77, missed | 3.91 |
| xo_rn, i_steady_ua / i_boost_ua | 23.2 / 362 | 55.3 / 813 | 57.3 / 829 | 26.0 / 402 |
| regulator, reg_bw_mhz | no figure | 92.4 | 128.3 | 89.4 |
| regulator, reg_pm_deg | no figure | 89.5 | 80.8 | 64.7 |
| regulator, dropout_v | no figure | 0.256 | 0.225 | 0.240 |
| regulator, track_err_mv (≤ 20) | no figure | 20.6, missed | 10.2 | 4.8 |
| regulator, noise_nv_rthz | no figure | 12.9 | 12.5 | 9.6 |
| comparator, comp_threshold_mv (50 to 100) | 117.4, missed | 51.1 | not run | not run |
| comparator, comp_duty_min_pct / max_pct (40 to 60) | 0 / 98.7, missed | 49.3 / 50.1 | not run | not run |

### Failures of the 22 December run

- bias at ss_cold, found in a first check of xo_rn there before the run: the standard PMOS mirror and the NMOS diode needed more than 1.71 V, and the cell settled at 0.44 uA (xo_rn read 20 Ohm steady). The mirror is now low-Vt, and the run above is with that fix.
- regulator at ss_cold: the bench stopped because the ring in its deck gave no frequency at the window bottom (0.71 V, fastest band). The ring tap gave fewer than five rising edges between 10 and 40 ns, so either the ring does not start at that supply and temperature or it runs below about 150 MHz. The points at 1.00 V and 1.28 V ran (596 and 973 MHz, tracking 3.0 and 0.4 mV). That run did not settle which of the two holds. The run of 23 December does (below).
- regulator at ff_hot_low: the tracking error at the window bottom is 20.6 mV against 20 mV, with vreg above vctrl. The pass device carries only 224 uA there, so its gate sits well above the OTA's diode node and the mirror's drain voltages differ most. A longer input pair, for more OTA gain, is the likely fix and has not been tried.
- xo_rn at ff_hot_low and ss_passives_low: growth_ratio is 1.86 and 1.77, under the stretch target of 2, which gates nothing. In both the bias current is about 1.5 times that of tt and the capacitors are low, so the steady amplifier already sits near the peak of its negative resistance (418 Ohm at ss_passives_low).
- xo_comparator at ss_cold: clk_ref toggles on every cycle only from 117 mV peak to peak at xo, against the 50 to 100 mV of the project's row, and at 59 to 108 mV it gives at most one edge in 20 cycles (duty 0 and 98.7 % by the bench's rule). The latch's keeper is a standard-Vt pair against a low-Vt input stage, and at -40 °C the keeper gains on the input stage, so the hysteresis widens. A shorter or narrower keeper for that corner, checked again at ff, is the likely fix and has not been tried. The release counter still counts once the swing passes 117 mV, so by estimate the release comes about ln(117/70) = 0.5 growth time constants (about 13 us) later. xo_start was not run at that corner. These comparator runs judged 20 cycles a step with 19 rises required; the bench now judges 6 cycles with a rise in each (doc/notes/xo.md), and the crossing runs have not been repeated with it.

## Run of 23 December 2026

The run started at 08:59 UTC on commit 073aa25, whose working tree differed only in scripts/crossings.py (the time limit removed, which changes no deck). It ran the pump, mux, bands and counter benches at all four corners, the comparator at ss_passives_low and ff_passives_high, and the regulator at ss_cold, and it ended at 09:48 UTC. Commit f40c12a then added the longest fabric period to the mux bench and moved its deck to KLU, so the mux ran again at all four corners on f40c12a from 09:50 UTC. Both mux runs gave the same pulse, edge and skew figures except the skew at ss_cold (21.24 ps on 073aa25, 20.98 ps on f40c12a), and the table below is from f40c12a. Each bench and corner was started as its own invocation of the script, two at a time and each on one ngspice thread, so build/crossings/summary.md kept only the last run and the figures here are read from the run logs. Loop sign-off runs and ring bench runs of other work shared the 8 cores throughout (load average 2 to 6.6). xo_rn, the regulator at the other corners and the comparator at ss_cold and ff_hot_low were not run again, and their figures are those of 22 December.

Every run took 1.5 to 5.2 min except bands (9.1 to 10.7 min). The counter at ss_cold took 3.1 min, against the 12 min after which the 22 December run stopped it.

The project's own blocks are simulated from their schematics. The ring has a layout key in signoff/pll.toml, so signoff simulates it extracted (capacitance from Magic) in every bench that holds it, which here are bands, counter and regulator. The kit standard cells carry their own layouts' capacitance, as signoff/pll.toml sets for them. signoff's row lines read "on the schematic" for all of these.

`signoff sim` judges every row at an added corner, including those that the specification holds at tt only (band_mid_span, band_mid_step, band_tuning) or at ss only (band_high_margin, band_mid_fast_margin). Misses of those rows are marked below but gate nothing at these corners.

| Pump figure (row) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| icp_ua | 15.94 | 19.50 | 19.75 | 17.59 |
| mismatch_pct (≤ 5) | 0.69 | 2.31 | 2.13 | 1.21 |
| icpr_v | 0.1218 | 0.1236 | 0.1232 | 0.1365 |
| icpr_error_pct (-5 to 5) | -0.31 | 1.17 | 0.86 | 1.11 |
| leak_na | 0.0003 | 0.0095 | 0.0095 | 0.0003 |
| pfd_reset_ps (300 to 600) | 574.5 | 384.4 | 589.4 | 302.5 |
| spur_charge_fc | -0.78 | -0.33 | -0.61 | -0.45 |
| near_delay_ns (1.5 to 3) | 2.83 | 2.09 | 2.86 | 1.63 |
| dummy_offset_mv (≤ 5) | 2.18 | 4.84 | 2.99 | 1.92 |

Every pump row is met. The room is small in three places: the PFD reset pulse at ff_passives_high (2.5 ps over its floor) and at ss_passives_low (10.6 ps under its ceiling), and the dummy offset at ff_hot_low (0.16 mV under its limit).

| Mux figure (row) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| period_max_ns (≤ 160) | 121.77 | 121.86 | 121.77 | 122.00 |
| min_pulse_ns (≥ 0.8) | 0.842 | 0.862 | 0.888 | 0.874 |
| edge_ps (≤ 150) | 114.6 | 96.3 | 116.6 | 88.9 |
| skew_ps (≤ 30) | 20.98 | 13.22 | 10.13 | 10.06 |

| Comparator figure (row) | ss_passives_low | ff_passives_high |
|---|---|---|
| comp_threshold_mv (50 to 100) | 61.3 | 88.0 |
| comp_duty_min_pct (≥ 40) | 48.6 | 51.8 |
| comp_duty_max_pct (≤ 60) | 48.8 | 55.8 |

| Bands figure (row) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| band_low_mhz (≤ 370) | 23.8 | 179.8 | 83.6 | 114.5 |
| band_high_mhz (≥ 530, ≥ 627 at ss) | 875.8 | 1063.8 | 868.3 | 1217.8 |
| band_overlap_pct (≥ 10) | 79.3 | 84.6 | 86.4 | 78.3 |
| mid_fast_mhz (≥ 465, ≥ 550 at ss) | 518.3, ss row missed | 783.4 | 589.9 | 893.1 |
| mid_slow_mhz (≤ 427) | 130.3 | 372.0 | 240.1 | 279.8 |
| mid_span (≥ 2.5 at tt) | 3.98 | 2.11, tt row missed | 2.46, tt row missed | 3.19 |
| mid_step_pct (≤ 21 at tt) | 38.6, tt row missed | 13.7 | 15.8 | 22.9, tt row missed |
| tune_min (≥ 1.6 at tt) | 11.26 | 2.35 | 3.65 | 2.79 |
| gain_mid_min_per_v (≥ 0.8) | 2.93 | 1.37 | 1.86 | 1.31 |
| gain_mid_max_per_v (≤ 1.2) | 3.70, missed | 2.27, missed | 2.87, missed | 2.19, missed |
| duty_min_pct (≥ 48) | 45.6, missed | 50.0 | 49.2 | 50.0 |
| duty_max_pct (≤ 52) | 50.4 | 51.8 | 50.8 | 51.9 |
| div2_ok (1) | 0, missed | 1 | 1 | 1 |
| drift_room_pct (≥ 5) | 47.1 | 39.8 | 53.5 | 26.5 |

The bands bench runs each corner at its own temperature and again at the other end of the temperature range, for the drift figure. drift_room_pct is the lesser of the two runs, and every other figure is from the run at the corner's own temperature.

| Counter figure (row) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| top_ring_mhz | 872.4 | 1061.0 | 866.4 | 1212.0 |
| div2_test_mhz | 1046.9 | 1273.3 | 1039.7 | 1454.4 |
| counter_errors (0) | 0 | 0 | 0 | 0 |
| counter_fmax_ok | 1 | 1 | 1 | 1 |

These counter runs used the earlier deck (the ring read over 40 cycles from 100 ns at 20 ps steps, five feedback periods a ratio). The present deck reads the ring over 10 cycles at 14 ps, 0.1 to 0.3 % faster (doc/notes/clock_path.md), and has not been run at the crossing corners.

The regulator at ss_cold gave no figures, and none of its five rows was measured.

### Failures of the 23 December run

None of these has been mended.

- regulator at ss_cold, no figures: as on 22 December, both measures of the fastest band's period at the window bottom (0.7125 V) failed, because tap_a crossed vctrl/2 rising fewer than twice between 10 and 40 ns, and the deck stopped before sizing its ac loads. The window middle and top ran (528.5 MHz at 256.8 uA and 892.8 MHz at 598.5 uA, tracking 3.06 and 0.41 mV, extracted ring). The bands bench at the same corner settles the question left open on 22 December: band 7 runs at 64.7 MHz at 0.7125 V, so the ring starts but runs too slowly for the bench's 30 ns window, which needs about 150 MHz for its five edges. A longer transient at the window bottom (about 100 ns at 65 MHz) is the likely fix, in the bench and not in the circuit.
- bands at ss_cold, duty_min_pct 45.6 % against 48 %: the low figure is the level shifter driven from trapezoid taps at 1050.9 MHz, 1.2 times the fastest point. Driven by the ring, every band gives 47.1 to 47.4 % at the window top (1.2825 V, from 268 to 876 MHz) and 48.0 % or more at the other control voltages. The duty thus follows the control voltage rather than the frequency, which points at the level shifter's input comparators at the taps' highest common mode. The drift runs at -40 °C of ff_hot_low and ss_passives_low show the same (46.5 % and 44.2 % from the trapezoid taps), while ff_passives_high at -40 °C and 1.89 V gives 49.99 % or more. The fault is therefore one of cold and 1.71 V. The logs cannot tell the comparators' tail headroom from their input pairs' overdrive. A resize of the comparators is the likely fix. It must keep duty_max_pct under 52 % at the ff corners (51.8 % and 51.9 % now), and note that the 125 °C drift run of ff_passives_high already gives 53.0 % at the window top (1.4175 V), which no row judges.
- bands at ss_cold, div2_ok 0: ten slow points (22 to 232 MHz) printed "divider gave under one period", and no point printed a wrong ratio. Each point runs 26 ns (bands 4 to 7) or 44 ns (bands 0 to 3), three times that at the window bottom, and at these frequencies not one whole cnt_clk period fits between div2's first edge and the last clk_vco edge. The counter bench at the same corner ran div2 at 1046.9 MHz with no error. The miss comes from the bench, and run lengths set from each point's first period are the likely fix.
- bands at all four corners, gain_mid_max_per_v 3.70, 2.27, 2.87 and 2.19 per volt against 1.2: this is the ring's known excess gain, also unmet at tt, ss and ff (doc/notes/ring.md). The loop is derived from the measured gain.
- bands rows held at tt or ss only: mid_step_pct is 38.6 % at ss_cold, between bands 6 and 7 (373.9 and 518.3 MHz at mid-window), and 22.9 % at ff_passives_high, between bands 4 and 5. mid_span is 2.11 at ff_hot_low and 2.46 at ss_passives_low. mid_fast_mhz at ss_cold is 518.3 MHz against the 550 MHz of the ss extraction-margin row, whose margin is for an extraction that these runs already include, and the locked band_mid_fast row (465 MHz) is met. No change is proposed for these, because the band plan is set at tt and band_drift is met at every crossing.

## Logic bench at ss_cold, 26 December 2026

scripts/crossings.py now lists the logic bench (controller `pll_ctrl`), which fits its plant at the corner and runs the loss-of-reference cases. At ss_cold, run alone on the working tree that started the preset in RELEASE, it gave no figures: the plant fit stopped at the preset deck ("the run ends before the wave has settled"). In that deck's 1.6 µs the R-C1 node went from the window's bottom (0.7125 V) to 0.882 V in 0.4 µs and then crept to 0.949 V, and from the top (1.2825 V) to 1.012 V, against about 0.998 V at the window's middle, where the fit asks for 2 % of the step within half the run. So no lost case ran at this corner. The preset's transmission gates, whose overdrive at mid-supply is smallest at 1.71 V and -40 °C, are the likely cause and were not examined (signoff/pending, crossing_logic_cold).

