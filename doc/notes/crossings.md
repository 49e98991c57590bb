# Crossing runs

The sign-off corners pair slow transistors with heat and low supply and fast ones with cold and high supply. The crossing runs take each block's shortest bench to the other combinations that the specification's ranges allow, once, outside CI.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_passives_low | ss | 1.71 V | 125 °C | low |
| ff_passives_high | ff | 1.89 V | -40 °C | high |

scripts/crossings.py writes build/crossings/crossings.toml, which includes signoff/pll.toml and adds these four corners (signoff accepts the added corners, and the locked limits file is not touched). It then runs `signoff sim build/crossings/crossings.toml BENCH --corner NAME --samples 0 -j 1` for each bench and corner in turn, keeps each run's output in build/crossings/BENCH-NAME.log and collects the printed figures and rows in build/crossings/summary.md. `make crossings` runs all of it. A bench and corner list can be given on the command line (`python3 scripts/crossings.py comparator --corner ss_cold`).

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

## Failures

- bias at ss_cold, found in a first check of xo_rn there before the run: the standard PMOS mirror and the NMOS diode needed more than 1.71 V, and the cell settled at 0.44 uA (xo_rn read 20 Ohm steady). The mirror is now low-Vt, and the run above is with that fix.
- regulator at ss_cold: the bench stopped because the ring in its deck gave no frequency at the window bottom (0.71 V, fastest band). The ring tap gave fewer than five rising edges between 10 and 40 ns, so either the ring does not start at that supply and temperature or it runs below about 150 MHz. The points at 1.00 V and 1.28 V ran (596 and 973 MHz, tracking 3.0 and 0.4 mV). Which of the two holds has not been simulated.
- regulator at ff_hot_low: the tracking error at the window bottom is 20.6 mV against 20 mV, with vreg above vctrl. The pass device carries only 224 uA there, so its gate sits well above the OTA's diode node and the mirror's drain voltages differ most. A longer input pair, for more OTA gain, is the likely fix and has not been tried.
- xo_rn at ff_hot_low and ss_passives_low: growth_ratio is 1.86 and 1.77, under the stretch target of 2, which gates nothing. In both the bias current is about 1.5 times that of tt and the capacitors are low, so the steady amplifier already sits near the peak of its negative resistance (418 Ohm at ss_passives_low).
- xo_comparator at ss_cold: clk_ref toggles on every cycle only from 117 mV peak to peak at xo, against the 50 to 100 mV of the project's row, and at 59 to 108 mV it gives at most one edge in 20 cycles (duty 0 and 98.7 % by the bench's rule). The latch's keeper is a standard-Vt pair against a low-Vt input stage, and at -40 °C the keeper gains on the input stage, so the hysteresis widens. A shorter or narrower keeper for that corner, checked again at ff, is the likely fix and has not been tried. The release counter still counts once the swing passes 117 mV, so by estimate the release comes about ln(117/70) = 0.5 growth time constants (about 13 us) later. xo_start was not run at that corner.
