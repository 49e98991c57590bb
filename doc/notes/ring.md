# Ring oscillator and its path

## Lock point at 512 MHz

Figures are from the bands testbench (`signoff sim signoff/pll.toml bands`, schematic). The control voltage for 512 MHz is interpolated between the bench points, and the gain is d(ln f)/d(vctrl) by a ±50 mV step about mid-window.

| corner | band | vctrl for 512 MHz | band's mid-window frequency | ring gain at mid-window, this band | Kvco at 512 MHz |
|---|---|---|---|---|---|
| tt | 6 | 1.06 V | 505 MHz | 1.45 | 740 MHz/V |
| ss | 7 | 1.09 V | 492 MHz | 1.19 (least of the bands) | 610 MHz/V |
| ff | 5 | 1.01 V | 546 MHz | 1.47 | 755 MHz/V |

The control voltage is interpolated linearly between the bench points, so it is good to about 30 mV. The ss run kept only the summary figures. Band 7 is the only band above 465 MHz there, and its gain is taken as the least over the bands, which band 7 has at tt and ff. Over the bands the mid-window gain runs from 1.23 to 1.77 per volt at tt, 1.19 to 1.88 at ss and 1.19 to 1.68 at ff, above the plan's 0.8 to 1.2, so the loop must be derived from these measured values and not from 17.6 MHz/V.

| figure | tt | ss | ff |
|---|---|---|---|
| band_low_mhz | 104 | 89 | 143 |
| band_high_mhz | 796 | 645 | 1000 |
| band_overlap_pct | 80.6 | 75.6 | 79.1 |
| mid_fast_mhz | 603 | 492 | 761 |
| mid_slow_mhz | 228 | 189 | 308 |
| mid_span | 2.64 | 2.60 | 2.47 |
| mid_step_pct | 19.3 | 19.2 | 18.8 |
| tune_min | 2.52 | 2.35 | 2.46 |
| gain_mid_min_per_v | 1.23 | 1.19 | 1.19 |
| gain_mid_max_per_v | 1.77 | 1.88 | 1.68 |
| duty_min_pct | 42.0 | 33.9 | 46.7 |
| duty_max_pct | 48.4 | 45.4 | 50.3 |
| div2_ok | 1 | 1 | 1 |

With mismatch (bands, tt, 8 samples, schematic) the least band overlap is 80.3 % and the least duty cycle 40.8 %. That run had a 100 µm pass device in the regulator, since returned to 60 µm, and the nominal tt figures of the two runs differ by under 0.5 %. The regulator testbench gives:

| figure | tt | ss | ff |
|---|---|---|---|
| reg_bw_mhz | 121 | 69 | 196 |
| reg_pm_deg | 65.2 | 71.7 | 62.9 |
| dropout_v | 0.236 | 0.316 | 0.256 |
| track_err_mv | 9.1 | 15.7 | 7.0 |
| noise_nv_rthz | 11.0 | 14.7 | 8.7 |

The extracted ring will run at 0.45 to 0.8 of these frequencies. At ss the fastest band then falls below 465 MHz at mid-window, so the ring needs more speed before layout.

## Design

Five inverter stages run on vreg. Each stage is a low-Vt inverter (nfet_01v8_lvt 14/0.15, pfet_01v8_lvt 28/0.35) with a 0.7 kΩ high-resistance poly resistor between each drain and the output. The resistors carry most of the stage's drive, so the current rises nearly linearly with vreg above threshold and the gain stays near 1.2 to 1.8 per volt. Minimum lengths are used because the ring needs all its speed to reach 465 MHz at mid-window at ss, and the band plan leaves no room for twice the minimum length.

Each stage output carries a binary bank of MIM capacitors (27, 54 and 108 fF) switched to ground by standard NMOS devices. Inverters on vdd drive the switch gates, so a low band bit switches its capacitors in. The switches are narrow and 0.25 µm long on purpose. Their resistance makes a capacitor weigh less in the fast bands, whose edges are short against the switch time constant, and this evens the band steps of a binary bank (the largest step at tt is 19 %).

tap_a and tap_b are the outputs of stages 1 and 2. Their phases differ by 216°.

## Bands at tt

| band | 0.75 V | 1.05 V | 1.35 V |
|---|---|---|---|
| 0 | 104 | 228 | 344 |
| 1 | 115 | 252 | 380 |
| 2 | 129 | 281 | 419 |
| 3 | 147 | 317 | 470 |
| 4 | 170 | 368 | 542 |
| 5 | 196 | 425 | 615 |
| 6 | 240 | 505 | 706 |
| 7 | 315 | 603 | 796 |

Frequencies are of clk_vco in MHz (bands, tt, schematic). doc/plots/bands_tt.png shows the same points and is made by `python3 scripts/plot_bands.py <run folder>/bands.csv`.

## Level shifter and divider

The level shifter described here was the first design. It coupled each tap through a 100 fF MIM capacitor into an inverter on vdd that a 230 kΩ poly resistor held at its own trip point, with a cross-coupled inverter pair between the two paths, a second stage and a driver. The tap comparators below replaced it, and the band figures above were measured with the first design. The divider is a true single-phase clock flip-flop whose inverted output is fed back to its data input, followed by an inverter.

## Design failures

- A ring of plain low-Vt inverters (ring alone on an ideal supply, tt, schematic) had a gain of about 1.9 per volt between 1.05 and 1.35 V and about 2.6 per volt below, because the nfet_01v8_lvt at 0.15 µm sits near 0.55 V threshold. Series poly resistors in each stage brought the gain at mid-window down to about 1.25 for the fastest band, at a cost in speed.
- Band switch drivers on vreg instead of vdd lowered the mid-window gain of the capacitor-loaded bands to 0.6 to 1.0 per volt (ring alone, tt, schematic), but at 0.75 V the switches were nearly off and band 0 ran faster than at 1.05 V. The tuning curve was not monotonic, so the drivers went back to vdd.
- Binary switch widths at 0.15 µm length gave band steps up to 25 % at tt (ring alone, schematic). Narrow 0.25 µm switches brought the largest step to 20 %.
- A 2 ns coupling time constant in the level shifter (bands, tt, schematic) read the slow bands at 0.75 V about 2.6 times too fast, because the high-pass filter let the slow tap edges cross the trip point more than once. The time constant is now 23 ns.
- The clk_vco duty cycle is 42 to 48 % at tt (bands, tt, schematic), below the 48 % limit at every point. The cross-coupled pair is too weak to average the two taps fully. Keepers as strong as the input inverters moved it to 44 to 50 % but stopped the slowest band at 0.75 V, so they were not kept. This is open.
- Regulator noise read 17.4 nV/√Hz at 1 MHz (regulator, tt, schematic) with a 60 µA tail, 12 nV/√Hz of it from the 9.3 kΩ resistor that fed vctrl in the testbench. The tail is now 100 µA and the testbench feeds the closed-loop regulators through 0.5 kΩ.
- The divider check first asked for cnt_clk within 0.5 % of half of clk_vco (bands, tt, schematic) and failed, although the divider divided by two everywhere. Over windows of one to three divider periods the ring is still settling, so the check now allows 5 %, far below the third that a wrong ratio would give.
- At ss the dropout is 0.316 V (regulator, ss, schematic), over the 0.3 V limit. A 100 µm pass device made it 0.343 V, so the limit is the OTA output, which cannot pull the pass gate below the tail node (about vctrl minus 0.45 V). A folded or PMOS-input stage is needed. This is open.
- The regulator testbench's transient stopped on a too-small time step (regulator, tt, schematic) because the 1 MH and 1 F loop-break elements of the open-loop regulators stayed in the circuit. They are now shorted before the transient.

## Level shifter with tap comparators

The level shifter now compares tap_a with tap_b instead of holding each tap against a trip point, and it replaces the capacitively coupled design above. Two PMOS comparators run from vdd, each with a low-Vt input pair (pfet_01v8_lvt 1/0.35 µm, chosen because the tap common mode falls to 0.37 V at the bottom of the control window) and an NMOS mirror load. One output is high when tap_a is above tap_b and the other has its inputs swapped. An edge of clk_vco therefore falls where a rising tap crosses a falling one, and the ring's own rise and fall times drop out. Both comparators lag in the same way on the same edge, so their inverted outputs are tied together by a cross-coupled inverter pair, which places each edge between a rising edge of one path and a falling edge of the other. A second stage and the output driver follow. A 10 µA branch (a pfet_01v8_lvt diode and a 120 kΩ poly resistor) biases the two 80 µA tails. No device of the level shifter is held at its trip point, so there is no static crowbar current.

Each tap is loaded by two 1/0.35 µm gates. That costs the ring about 2 % of its frequency, and the fastest band at ss falls from 492 to 479 MHz at mid-window.

| figure | tt | ss | ff |
|---|---|---|---|
| duty_min_pct | 49.5 | 48.8 | 49.9 |
| duty_max_pct | 50.6 | 50.2 | 51.1 |
| band_low_mhz | 102 | 86 | 141 |
| band_high_mhz | 785 | 634 | 989 |
| band_overlap_pct | 80.3 | 77.2 | 78.9 |
| mid_fast_mhz | 593 | 479 | 751 |
| mid_slow_mhz | 223 | 178 | 302 |

Figures are from the bands testbench (schematic). The lock point table above was measured with the earlier level shifter. With mismatch (bands, tt, 8 samples, schematic) the duty cycle runs from 48.8 to 52.4 %. The level shifter draws about 115 µA at 100 MHz, 200 to 206 µA at 494 to 529 MHz and 260 µA at 785 MHz at tt, most of it the two tails and the clk_vco load.

### Design failures of the level shifter

- The first cut's dummy load on ya had its PMOS drain on vss and its NMOS drain on vdd, so one of the two always conducted and the level shifter drew 1.75 mA at every point (a copy of the bands testbench with the level shifter on its own supply, tt, schematic). The dummy is now a pair of gate loads whose drains sit on their own rails.
- pfet_01v8_lvt has no model below 0.35 µm length, so a 0.15 µm input pair stopped the same copy at the netlist. The input pair is 0.35 µm long.
- A bias diode of standard pfet_01v8 sat at 1.18 V source-gate voltage and left 23 µA in each tail. The comparator outputs then rose slowly, and the duty cycle reached 52.9 % at 904 MHz (the same copy, ff, band 7 at 1.35 V, schematic). With the bias and tails on pfet_01v8_lvt it was 51.5 %.
- Minimum-size inverters, cross-coupled pair and mirrors gave 48.2 to 57.3 % with mismatch (bands, tt, 8 samples, schematic) against 50.2 to 51.2 % without. Their threshold mismatch moved the instant at which the cross-coupled pair settled between the two paths. Doubling their length and width, raising the tails to 80 µA and the output change below brought eight samples to 49.3 to 52.5 % (the same copy, tt, bands 0, 4 and 7, schematic). The longer devices delayed the rising edge of clk_vco by about 2 % of the period at the fastest point, which a wider output pull-up (8 µm) and a wider xmn2b (1.5 µm) restore.
- With mismatch the bands testbench still gives up to 52.4 % (bands, tt, 8 samples, schematic), over the specification's 52 % in two samples. This is open. In sample 5 of the minimum-size version the two comparator outputs had nearly equal duty cycles and the split appeared after the cross-coupled stage, so a larger stage or a slow duty-correcting loop is the next step.
- A scratch deck run without the start-up file that signoff gives ngspice (`set ngbehavior=hsa`) drew a much smaller mismatch and read 50.4 % where the bench read 54.7 % (seed 5, tt, band 4 at 1.05 V). Scratch decks must use the same start-up file.
