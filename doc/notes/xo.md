# Crystal oscillator

## Design

The reference is a Pierce oscillator. xo_core holds an NMOS amplifier (nfet_01v8, 8 x 6/0.5 um) with a mirrored low-Vt PMOS load, a 1 MOhm res_xhigh_po self-bias resistor from xo to xi, 5 pF MIM loads on xi and xo, and a 3.5 pF MIM addition on each side that an NMOS switch connects while boost is high. The bias (10 uA into ixo) is divided into 1.67 uA units. Two units feed the PMOS diode in steady operation and 36 more join in boost, and the PMOS mirror multiplies by 8. The mirror ratios set 27 uA steady and 507 uA in boost, a ratio of 19.

Raising the bias and both load capacitors together (momentary detuning, after "A 0.4 V 4.8 uW 16 MHz CMOS crystal oscillator achieving 74-fold startup-time reduction using momentary detuning", section II-B) gives more negative resistance than raising the bias alone, because the larger loads move the peak of Rn(gm) to a higher gm.

At release the PMOS load gate is driven through 2.5 MOhm (res_xhigh_po) with 4 pF (MIM) to vdd, so the load current falls with a time constant of about 10 us. That is slow against the self-bias loop, so xi follows the falling current and the drain never collapses.

xo_comparator couples xo through 0.45 pF into an inverter (low-Vt PMOS) whose input is held by 250 kOhm at the trip point of a replica inverter. A weak latch on the inverter's output (keeper devices of 6 um length, the PMOS 1.6 um wide against 0.42 um for the NMOS) sets a hysteresis that is centred on the trip point, so the comparator stays still below about 50 mV peak to peak and the duty stays near 50 %. Two inverters buffer the latch to clk_ref.

bias is a beta multiplier (k = 4, 2 um nfet_01v8, 1 um pfet_01v8) on a 7.8 um res_high_po_0p35 resistor. A start-up branch drives the PMOS gate into the NMOS diode while that diode is off and is cut off once it conducts. It sources 10 uA out of ixo and out of iota.

| block | ports |
|---|---|
| xo_core | xi xo boost ixo vdd vss |
| xo_comparator | xo clk_ref vdd vss |
| bias | ixo iota vdd vss |

## Crystal model

benches/crystal.spice holds the bench model of the external part: Rm 60 Ohm, Lm 9.91 mH, Cm 10 fF, C0 3 pF, plus 1.2 pF of pad, ESD and bond and 0.8 pF of package on each pin, and 0.2 pF pin to pin. The motional nodes are ma (between rm and lm) and mb (between lm and cm). A node .ic cannot start the motional arm, because the operating point leaves the inductor without current whatever the node voltages. The parameter ikick therefore sets the inductor current at t = 0. xo_start uses the thermal level, sqrt(kT/Lm) = 0.65 nA. In a scratch run at tt with boost low (schematic), the arm settled near 0.65 mA peak with about 1.0 V peak to peak on xi and xo and 0.48 V of DC on xo, so ikick=0.65m starts a loop run at its steady amplitude.

## Results

Figures are from the schematic. xo_rn and xo_start were run with `--samples 0`, the comparator also with `--samples 8` at tt.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| rn_steady_ohm | 423 | 339 | 513 | 180 (design aim 250 at ss) |
| rn_gm_only_ohm | 542 | 628 | 425 | |
| rn_boost_ohm | 747 | 734 | 677 | 350 (design aim 600 at ss) |
| growth_ratio | 1.90 | 2.42 | 1.36 | 2, stretch |
| growth_ratio_gm | 1.43 | 1.19 | 1.69 | |
| release_us | 306 | 316 | 347 | 1000 |
| tau_us | 28.9 | 29.5 | 32.1 | |
| clk_ref_period_max_ns | 62.58 | 62.58 | 62.59 | 70 |
| clk_ref_pulse_min_ns | 29.1 | 28.1 | 28.3 | 25 |
| comp_threshold_mv | 70 | 60 | 90 | 50 to 100 |
| comp_duty_min_pct / max_pct | 50.2 / 52.9 | 48.4 / 48.6 | 51.8 / 57.2 | 40 to 60 |

With 8 mismatch samples at tt the comparator threshold lies between 70 and 90 mV.

An operating-point run of xo_core with 10 uA into ixo (scratch deck, schematic) gave 50 uA steady and 630 uA in boost at tt, 52 and 656 uA at ss, and 53 and 653 uA at ff. The steady figure is above the 27 uA of the mirror ratio because the load PMOS sits at a higher drain-source voltage than its diode. The same scratch deck started bias from supply ramps of 10 ns, 1 us and 1 ms at all three corners.

An xo_start run took 5.1 to 7.3 min of CPU at tt (two runs on a shared machine), 5.2 to 6.5 min at ss and 6.6 min at ff (1.04 ns maximum step, trap). Most of it is the 11 growth time constants from the thermal level, which no bench setting removes without changing the start.

The comparator's edge jitter has not been simulated.

## Design failures

- Comparator, first keeper (0.42/4 um for both devices, pfet_01v8 input stage): clk_ref did not toggle at 200 mV peak to peak (scratch transient at tt, schematic). The standard PMOS sits close to threshold at the trip point and could not lift the input stage's output against the keeper. The input stage and replica now use pfet_01v8_lvt, and the keeper is 6 um long.
- Comparator, symmetric keeper widths: the hysteresis was off centre and the duty was 58 to 62 % near threshold (scratch transient at tt, schematic). The keeper PMOS is now 1.6 um wide against 0.42 um for the NMOS, which gives 51 % at 100 mV.
- Comparator, 1 MOhm input bias resistor: the input took 0.5 us to settle after power-up and the first threshold sweep read the settling instead of the hysteresis (scratch transient at tt, schematic). The resistor is now 250 kOhm, which keeps the high-pass corner at 1.3 MHz.
- Comparator, no supply ramp in the first deck: the operating point left the latch balanced at mid-rail and clk_ref at vdd/2, which no real start leaves. The comparator deck now ramps its supply.
- xo_start, release counter never reset: por_n low from t = 0 gave Icarus no falling edge, so boost stayed unknown and the amplifier started at low bias (xo_start at tt, schematic). The deck now gives por_n a short pulse at 0.1 us.
- xo_start, crystal never started: the supply ramp leaves almost no energy in the motional arm, and no swing was visible at xo after 120 us (xo_start at tt, schematic). The deck now starts the arm at its thermal current with ikick.
- xo_rn, gm-only case past the peak of Rn(gm): at ff the gm-only figure (425 Ohm) is below the steady one (513 Ohm), because with 5 pF loads Rn falls beyond about 3 mS. This is the behaviour that the detuning avoids, and it is why growth_ratio is low at ff.
- Bias, start-up pull-up of 0.42/20 um: at ss, ngspice stopped on the kit's parameter check for that PMOS bin (negative pclm) in a scratch run with a second bias instance, schematic. The pull-up is now 0.42/8 um, which still draws well under 1 uA.
- Comparator, 0.5 um input stage and replica: with 8 mismatch samples at tt the threshold spread from 60 to 100 mV and the duty at 100 mV reached 66 % (comparator bench, schematic), because the trip points of the replica and the input stage differed. Both now use four times the gate area at the same W/L, which gave 70 to 90 mV and at most 61 %.
