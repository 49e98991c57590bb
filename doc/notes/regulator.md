# Regulator

## Design

The ring runs from vreg, which a PMOS-pass regulator holds at vctrl. The error amplifier is a five-transistor OTA with a low-Vt NMOS input pair (20/0.5 um each) on a 100 uA tail mirrored from the 10 uA of iota. Its load is a low-Vt PMOS mirror of two 10/1 um fingers a side. The OTA drives the gate of a single 60/0.35 um low-Vt PMOS pass device. A 0.8 pF MIM capacitor in series with a 2 um res_high_po resistor from the pass gate to vreg sets the dominant pole and moves the right half-plane zero out. With reg_en low the tail is cut, the pass gate is pulled to VDD and vreg is discharged.

| Port | Function |
|---|---|
| vctrl | reference input, the loop filter's control voltage |
| vreg | ring supply |
| reg_en | high enables the regulator, low pulls vreg low |
| iota | 10 uA bias current into the cell |
| vdd, vss | supply |

regulator_core has one more port, vfb, which is the OTA's feedback input. The regulator subcircuit ties it to vreg, and the testbench breaks the loop there.

The load mirror is sized so that its diode sits near the pass gate's own level. Then the two mirror devices see similar drain voltages, the systematic offset stays small, and the diode node stays above the tail node when the supply is low, which keeps the input pair saturated. With a single 10/1 um finger a side the diode needed about 0.87 V at ss and its node came down onto the tail at the window top.

## Testbench

benches/regulator.sp runs the regulator with the ring as load at the bottom, middle and top of the control window, which are 5/12, 7/12 and 9/12 of the corner's VDD. A running ring (fastest band, with its level shifter) is simulated at each of the three points first. Its average current and frequency give the AC stand-in at that point, a res_high_po_5p73 resistor that draws the same current at that voltage and a MIM capacitor that holds the charge the ring moves each cycle (I/(V·f)). The resistor length and capacitor side are computed from two sizes of each device measured in the same deck, so the stand-in follows the corner. The same transients give the tracking error at the two window ends.

| Figure | Definition |
|---|---|
| reg_bw_mhz | least closed-loop -3 dB frequency of vreg/vctrl over the three points |
| reg_pm_deg | least phase margin of the loop broken at vfb over the three points |
| dropout_v | regulator supply less vreg at the last 10 mV supply step at which vreg stays within 20 mV of vctrl, with vctrl at the window top and the ring running |
| track_err_mv | larger of the average \|vreg - vctrl\| at the window's two ends, ring running |
| noise_nv_rthz | output noise density at 1 MHz, window middle |

The dropout run holds vctrl at the window top, where the ring draws the most current of any locked state, and lowers only the regulator's own supply. The OTA shares that supply, so its headroom is part of the figure. The earlier bench raised vctrl past the window top instead, so the ring drew up to 27 % more current than it ever does in operation.

## Results

Schematic, from `signoff sim signoff/pll.toml regulator --corner tt,ss,ff --samples 0` with the regulator and the bias as they stand (bias with the low-Vt mirror).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| reg_bw_mhz | 104.7 | 71.6 | 156.7 | ≥ 20 |
| reg_pm_deg | 74.2 | 78.0 | 71.4 | ≥ 50 |
| dropout_v | 0.246 | 0.225 | 0.259 | ≤ 0.3 |
| track_err_mv | 6.1 | 9.6 | 4.9 | ≤ 20 |
| noise_nv_rthz | 10.8 | 13.9 | 8.5 | ≤ 15 |
| ring current at the window top (uA) | 859 | 642 | 1194 | |
| ring frequency at the window top (MHz) | 1132 | 855 | 1502 | |

The ring figures are those of the bench's own ring instance with its level shifter only, which runs faster than the ring in the bands bench with its dividers.

The ss run of the earlier bench deck (absolute window, vctrl swept upward, loads sized at tt) with the present regulator gave a dropout of 0.275 V.

## Run time and step checks

The dropout run walks the supply grid in strides of eight 10 mV steps from the full supply and then halves the stride that fell behind. Because vreg only falls further behind as the supply drops, this lands on the same step as a walk of every step. At tt it takes 7 transients instead of 25. The tracking run at the window bottom uses a 20 ps step, the middle and top 10 ps. Every run keeps its length and its averaging window (10 to 40 ns for tracking, 12 to 24 ns for dropout), and the 30 ns tracking window is unchanged.

The runs below are at tt on commit 10883fc plus working tree, with the ring extracted and the other blocks on their schematics.

| Deck | Accepted time points | CPU |
|---|---|---|
| before: three tracking runs at 10 ps, 25 dropout runs | 12 024 + 60 200 = 72 224 | 128 s (ngspice alone), 141 s (`signoff sim`) |
| after: tracking at 20, 10 and 10 ps, 7 dropout runs | 10 024 + 16 856 = 26 880 | 50 s (`signoff sim`) |

The CPU figures were taken while up to seven other simulations shared the machine, so they can read up to three times high. The time point counts do not depend on the load.

| Figure | before | after | 5 ps rerun | 20 ps rerun |
|---|---|---|---|---|
| reg_bw_mhz | 106.235 | 106.235 | 106.208 | 106.350 |
| reg_pm_deg | 73.439 | 73.439 | 73.439 | 73.436 |
| dropout_v | 0.23886 | 0.23886 | 0.23893 | 0.23866 |
| track_err_mv | 6.3573 | 6.3578 | 6.3571 | 6.3578 |
| noise_nv_rthz | 10.815 | 10.815 | 10.815 | 10.815 |

The reruns changed the step of every tracking run (bandwidth, margin, tracking) or of every dropout run (dropout) together. A 20 ps step moved the ring's current at the window middle by 0.1 % and the bandwidth with it, so only the window bottom runs at 20 ps. There the ring runs at 316 MHz at tt (158 steps a cycle) and its current and frequency moved by under 0.01 %. At 20 ps the dropout moved by 0.2 mV against 0.07 mV for 5 ps, and averaging over 8 to 16 ns in place of 12 to 24 ns moved vreg by up to 2 mV at the full supply, because vreg is still settling, so the dropout runs keep 10 ps and 24 ns.

At the crossing corners (doc/notes/crossings.md) the regulator met every row with resistors and capacitors swapped, missed the tracking row at ff with 125 °C and 1.71 V (20.6 mV at the window bottom), and gave no figures at ss with -40 °C, where the bench's ring gave too few edges at the window bottom to size the load.

## Dropout attempts

| Attempt | Change | dropout_v at ss | Run |
|---|---|---|---|
| 0 | first cut, vctrl swept past an absolute window top | 0.316 V | signoff run signoff/pll.toml of commit 7053ae3 |
| 1 | bench only: window as a fraction of VDD, loads measured at the corner, supply lowered at the window top | 0.308 V | signoff sim signoff/pll.toml regulator --corner ss |
| 2 | pass device 90 um (9 fingers) | 0.329 V, tracking 18.6 mV, noise 14.97 nV/rtHz | same |
| 3 | input pair 1 um and load 2 um long | no figure, tracking error 195 mV at the window top | same |
| 4 | load mirror of two 10/1 um fingers a side, pass device back to 60 um | 0.224 V, and 0.225 V with the low-Vt bias mirror | same |

The second and third attempts showed the cause. In the first cut the regulator did not run out of pass-device drive but out of OTA headroom. At a 1.62 V supply vreg stood 21 mV above vctrl (attempt 1), and a DC scratch run at ss with a 1.98 kOhm load showed the diode node only 0.14 V above the tail there, so the input device on that side was leaving saturation. A wider pass device needs less gate drive, which moves the gate further from the diode level and makes the offset worse.

## Design failures

- Regulator, single-finger load mirror: the diode needed about 0.87 V at ss, so at a 1.62 V supply and the window top its node sat only 0.14 V above the tail (DC scratch run) and vreg rose 21 mV above vctrl (regulator bench at ss, schematic). The load is now two fingers a side.
- Regulator bench, loads sized at tt: the AC stand-in drew the tt ring current at every corner, while the bench's own ring draws 642 uA at ss and 1194 uA at ff at the window top against 859 uA at tt. The bench now sizes the stand-in from its own ring at the corner.
