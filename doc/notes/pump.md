# Pump path

The pump path turns the phase error at the detector into charge on the loop filter. It is made of four blocks: the pump reference (`pump_ref`), the phase-frequency detector (`pfd`), the charge pump (`charge_pump`) and the loop filter (`loop_filter`).

## Ports

| Block | Ports |
|---|---|
| pump_ref | iref vdd vss |
| pfd | clk_ref fb_clk pump_en up dn near vdd vss |
| charge_pump | up dn iref vctrl vdd vss |
| loop_filter | vctrl preset vdd vss |

## Pump reference

The reference current is half of VDD across thirteen units of the loop filter resistor (res_high_po_1p41, l = 29 um, about 7 kOhm each). A divider of two equal res_xhigh_po resistors makes the half-VDD tap, and a five-transistor amplifier with a low-Vt NMOS pair drives the gate of a PMOS source so that the top of the resistor string follows the tap. A second PMOS with the same gate sources the output out of `iref` into the diode of the charge pump. The result is about 10 uA at tt, and the pump multiplies it by three.

Because the filter resistor is one unit of the same string, Icp·R is 3 · (VDD/2) / 13 (0.21 V at 1.8 V) and follows only VDD. Process and temperature move the current but not the product. The amplifier's tail runs from a poly resistor and does not depend on the loop, so the cell has no zero-current state and needs no start-up circuit. A 11 pF MIM capacitor on the PMOS gate sets the dominant pole of the regulation loop well below the pole at the top of the resistor string.

## Charge pump

The pump steers two always-on sources. A PMOS source of 30 uA and an NMOS sink of 30 uA, both mirrored from `iref` with 2 um long devices, are switched either to `vctrl` or to a dummy node. A unity-gain buffer (low-Vt NMOS pair, low-Vt PMOS load, 60 uA tail, 1.8 pF on its output) holds the dummy node at `vctrl`, so a source that is switched over finds its drain at the same voltage and does not kick charge into the filter. The low-Vt pair keeps the buffer working at the window's bottom (0.75 V) at the cold corner, and the low-Vt load keeps the pair saturated at the window's top (1.35 V) at 1.71 V.

The switch complements are made inside from `up` and `dn` with kit inverters. On each side the switch to the dummy node moves one gate delay after the switch to `vctrl`, so the `vctrl` switch closes before the dummy switch opens, and a source that floats briefly at turn-off spills into the dummy node rather than into `vctrl`.

The PMOS mirror diode is 2.5 % narrower than the output source. The diode sits at about 1.2 V source-drain and the output at VDD − vctrl, and the narrower diode balances the channel-length modulation that this difference causes.

## Loop filter

| Element | Device | Value at tt |
|---|---|---|
| R | res_high_po_1p41, l = 29 um | 6.96 kOhm |
| C1 | 60 × cap_mim_m3_1, 30 × 30 um | 109 pF |
| C2 | 2 × cap_mim_m3_1, 27 × 27 um | 2.9 pF |

The zero R·C1 is at 210 kHz (0.76 us) and the pole of R with C2 near 8.1 MHz. The loop is derived from the ring gain that the closed-loop run measures at its own lock point. Evaluated numerically (a hand calculation, not a simulation), the open-loop gain Icp·R·g·f_ref/s·(1 + s·R·C1)/(1 + s·R·Cs) with the half-period sampling delay and without the regulator's pole crosses unity at 0.61, 0.73, 0.80 and 0.93 MHz for a ring gain of 1.12, 1.35, 1.50 and 1.76 per volt, with a phase margin of 60 to 61 degrees (Icp 30.1 uA and R 6.96 kOhm from the pump bench at tt). The first cut's 251 pF left a tail of R·C1 = 1.75 us in the loop run.

With `preset` high, transmission gates connect both `vctrl` and the node between R and C1 to a divider at 7/12 of VDD (1.05 V at 1.8 V), so that C1 is not charged through R. The divider is 0.6 kOhm and settles C1 to within 1.1 % of its final value 1 us after `preset` rises (tt). It draws about 0.7 mA while `preset` is high. With C1 at 109 pF, two reference cycles of `preset` leave 0.36 of the filter's start offset from the preset level (closed-loop run's preset calibration, tt). A PMOS head switch turns it off when `preset` is low, and the supply current is then 7 nA (tt) to 0.11 uA (ss). The preset level follows VDD: 1.00 V at ss and 1.10 V at ff.

## Phase-frequency detector

Two kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1, D tied high) are clocked by `clk_ref` and `fb_clk`. A NAND of their outputs, one kit buffer and an AND with `pump_en` drive both resets. The delay in this path keeps both outputs on for about 0.42 ns at zero phase error (tt), long enough for the pump to switch fully, so the detector has no dead zone. `pump_en` low holds both flops and the `near` logic in reset.

`near` is high when the last UP or DN pulse was shorter than about 2.1 ns (tt). A copy of (UP or DN) goes through a chain of six kit delay buffers (five clkdlybuf4s50_1 and one clkdlybuf4s25_1), with an inverter after each so that rising and falling delays alternate and a 0.4 ns pulse is not swallowed. The rising edge of the delayed copy clocks a flop that samples whether the pulse is still on. A second flop, clocked on the falling edge of `clk_ref`, retimes the result, so `near` never changes close to the rising edge of `clk_ref`, where the logic samples it.

The kit's dlygate4sd cells were not used. Their high-Vt PMOS fails the model's parameter check at 125 °C in the ss corner, which aborts the run.

## Results

Pump bench, schematic. The bench drives the detector from kit buffers and holds `vctrl` with a source. It measures the DC currents of one pump with UP and then DN held on at 0.75, 1.05 and 1.35 V, the leakage with `pump_en` low, the pulse width and net charge per cycle at zero phase error, and the UP pulse width at which `near` falls, from phase steps of 0.2 ns (so `near_delay_ns` is known to about 0.1 ns).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| icp_ua | 30.1 | 24.1 | 37.7 | |
| mismatch_pct | 1.18 | 1.91 | 1.07 | at most 5 |
| icp_r_v | 0.209 | 0.200 | 0.219 | within ±5 % of tt |
| leak_na | 0.0003 | 0.0094 | 0.0002 | |
| pfd_reset_ps | 422 | 583 | 313 | 300 to 600 |
| spur_charge_fc | −0.53 | −0.28 | −0.78 | |
| near_delay_ns | 2.14 | 2.89 | 1.61 | 1.5 to 3 |

The figures come from `signoff sim signoff/pll.toml pump` at each corner with the pump at three units (schematic). Icp·R moves by −4.3 % at ss and +4.7 % at ff, which is the ±5 % of the supply. The filter resistor measured in the same bench is 6.96 kOhm at tt and 8.32 kOhm at ss. The first cut's four units gave 40.0, 32.0 and 50.1 uA and Icp·R of 0.278, 0.266 and 0.291 V.

A DC run of the same window sweep with device mismatch at tt (8 fixed seeds, outside the bench, with the first cut's four units and without mult on the mirror devices) gave a mismatch of 1.4 % to 4.8 % and Icp·R of 0.270 to 0.297 V. It has not been repeated with three units. The mismatch stays under 5 % with little margin, and Icp·R spreads beyond ±5 % because the offset of the reference amplifier and the match of the reference string to the separate filter resistor add to the supply's share. The bench has not been run with `--samples`.

## Design failures

**Pump reference output device too small.** With a 4 × 4 um PMOS source the amplifier's output sat at 0.27 V and the top of the resistor string reached only 0.79 V instead of 0.90 V, so the current was 14 % low. The run was a DC operating point of pump_ref with charge_pump at tt (schematic). Two 8 × 2 um devices in parallel for each of the source and the output fixed it (0.889 V against a 0.902 V tap).

**UP/DN mismatch of 4 to 6 %.** With equal PMOS mirror devices the UP current was 3 to 6 % below DN at every corner, because the PMOS diode sees about 1.2 V and the output only VDD − vctrl. The same DC deck showed it at tt, ss and ff (schematic). The diode was made narrower. A first trim (7.65 um) was fitted on a deck that had device mismatch enabled and over-corrected to 2.8 % (pump bench, tt, schematic). The trim was refitted with mismatch off (7.8 um), which gave 1.0 % at tt.

**Reset pulse too long.** A clkdlybuf4s50_1 in the reset path made the simultaneous pulses 706 ps wide (pump bench, tt, schematic), above the 600 ps limit. A buf_1 in its place gave 480 ps at tt, 608 ps at ss and 337 ps at ff in the same bench with a 0.1 ns time step. A later run with a 10 ps step showed that the coarse step had overstated the width by 20 to 60 ps, and the locked case of the bench now runs with the finer step.

**Net charge of −4.9 fC per cycle in lock.** With the DN switches driven as a complementary pair from two inverters, the dummy switch opened one gate delay before the `vctrl` switch closed, and the sink's drain fell meanwhile. When the `vctrl` switch closed, the sink pulled the difference out of `vctrl` (pump bench, tt, schematic). A third inverter on the DN side now makes the `vctrl` switch close first, and the net charge fell to −0.06 fC.

**Preset level and settling.** A first divider of 1 kOhm with a narrow head switch gave 1.00 V instead of 1.05 V at tt and reached only 0.95 V 1 us after `preset` rose (transient of loop_filter alone, tt, schematic). The divider units were shortened to 0.6 kOhm, the top units made slightly shorter than the bottom units to make up for the head switch, and the switches widened.

**near delay close to its upper limit at ss.** With six clkdlybuf4s50_1 cells in the chain, `near` changed at a pulse width of 2.97 ns at ss, 2.28 ns at tt and 1.66 ns at ff (pump bench, schematic), which left no margin under 3 ns at ss. The last cell was changed to a clkdlybuf4s25_1, which gave 2.13 ns at tt.
