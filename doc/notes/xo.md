# Crystal oscillator

## Design

The reference is a Pierce oscillator. xo_core holds an NMOS amplifier (nfet_01v8, 8 x 6/0.5 um) with a mirrored low-Vt PMOS load, a 1 MOhm res_xhigh_po self-bias resistor from xo to xi, 5 pF MIM loads on xi and xo, and a 3.5 pF MIM addition on each side that an NMOS switch connects while boost is high. The bias (10 uA into ixo) is divided into 1.25 uA units. Three units feed the PMOS diode in steady operation and 48 more join in boost, and the PMOS mirror multiplies by 8. The mirror ratios set 30 uA steady and 510 uA in boost, a ratio of 17.

The PMOS mirror's diode runs at about 0.6 V source-drain and the load at about 1.3 V, because xo sits one NMOS gate-source voltage above ground. Both mirror devices are 2 um long (fingers of 4/2 um, two in the diode and sixteen in the load), which holds the ratio within a few percent at those voltages. A scratch sweep of the pfet_01v8_lvt showed 1.7 to 2.0 times the diode's current density in the load at 0.5 um and 1.03 to 1.05 times at 2 um, over tt, ss and ff.

Raising the bias and both load capacitors together (momentary detuning, after "A 0.4 V 4.8 uW 16 MHz CMOS crystal oscillator achieving 74-fold startup-time reduction using momentary detuning", section II-B) gives more negative resistance than raising the bias alone, because the larger loads move the peak of Rn(gm) to a higher gm.

At release the PMOS load gate is driven through 2.5 MOhm (res_xhigh_po) with 4 pF (MIM) to vdd, so the load current falls with a time constant of about 10 us. That is slow against the self-bias loop, so xi follows the falling current and the drain never collapses.

xo_comparator couples xo through 0.45 pF into an inverter (low-Vt PMOS) whose input is held by 250 kOhm at the trip point of a replica inverter. A weak latch on the inverter's output (keeper devices of 6 um length, the PMOS 1.6 um wide against 0.42 um for the NMOS) sets a hysteresis that is centred on the trip point, so the comparator stays still below about 50 mV peak to peak and the duty stays near 50 %. Two inverters buffer the latch to clk_ref.

bias is a beta multiplier (k = 4, 2 um nfet_01v8, 1 um pfet_01v8_lvt) on an 8.8 um res_high_po_0p35 resistor. A start-up branch drives the PMOS gate into the NMOS diode while that diode is off and is cut off once it conducts. It sources 10 uA out of ixo and out of iota at tt. An operating-point scratch run with NMOS diodes as loads gave 9.8 uA at tt, 10.2 uA at ss, 10.1 uA at ff, 6.5 uA at ss with -40 C and 15.0 uA at ff with 1.71 V and 125 C, and a transient scratch run started it from supply ramps of 10 ns, 1 us and 100 us at tt and at both of those crossings (schematic).

| block | ports |
|---|---|
| xo_core | xi xo boost ixo vdd vss |
| xo_comparator | xo clk_ref vdd vss |
| bias | ixo iota vdd vss |

## Crystal model

benches/crystal.spice holds the bench model of the external part: Rm 60 Ohm, Lm 9.91 mH, Cm 10 fF, C0 3 pF, plus 1.2 pF of pad, ESD and bond and 0.8 pF of package on each pin, and 0.2 pF pin to pin. The motional nodes are ma (between rm and lm) and mb (between lm and cm). A node .ic cannot start the motional arm, because the operating point leaves the inductor without current whatever the node voltages. The parameter ikick therefore sets the inductor current at t = 0. xo_start uses the thermal level, sqrt(kT/Lm) = 0.65 nA. In a scratch run at tt with boost low (schematic), the arm settled near 0.65 mA peak with about 1.0 V peak to peak on xi and xo and 0.48 V of DC on xo, so ikick=0.65m starts a loop run at its steady amplitude.

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| xo_rn | AC impedance at 16 MHz between xi and xo with the pad and package shunt, steady, gm-only and boosted; the amplifier has its own supply source | rn_steady_ohm, rn_gm_only_ohm, rn_boost_ohm, growth_ratio, growth_ratio_gm, i_steady_ua, i_boost_ua |
| xo_start | 1 ms from a 1 us supply ramp with the bias, the comparator and the co-simulated release counter (512 pulses), on to 75 us after release | release_us, tau_us, swing_dip_us, clk_ref_period_max_ns, clk_ref_pulse_min_ns |
| comparator | 16 MHz sine through 1 kOhm into the 5 pF MIM load of xo, its amplitude a staircase from 20 to 200 mV peak to peak at xo in 10 mV steps of 22 cycles (steps on zeros of the sine, after 1 us of settling from a 50 ns supply ramp), each step judged on its last 20 cycles | comp_threshold_mv, comp_duty_min_pct, comp_duty_max_pct |

i_steady_ua and i_boost_ua are the whole supply current of xo_core, diode branch included, at its operating point. The architecture's budget is 100 uA steady and 1 mA in boost.

In xo_start and the comparator bench clk_ref drives benches/clk_ref_load.spice, its fan-out in the IP: the PFD's two flops, the multiplexer's two synchroniser flops and inverter, a kit clock buffer standing for the logic's clock root with 100 fF behind it, and the 40 fF of wire that pll_top gives clk_ref. The comparator bench raises its source by 1.119 to make up for the divider of 1 kOhm and 5 pF at 16 MHz, and the swing it reports is the one measured at xo.

clk_ref_period_max_ns counts the time from the release to the first clk_ref edge and from the last edge to the end of the run as periods, so a reference that stops after release reads as long as it stays still.

After the release the swing at xo dips while the bias steps down, then grows again at the steady bias. swing_dip_us is the time from the release to the last fall of the swing, averaged over blocks of 16 cycles, by more than 0.1 % a block. The post script fails the run when the tail after the release is shorter than 1.5 times that time, because a dropout could then fall after the end of the data.

In a mismatch sample the comparator bench prints the threshold alone, the only row with samples, and runs at steps of 1 ns instead of 0.25 ns.

## Results

Figures are from the schematic, from `signoff sim signoff/pll.toml BENCH --corner tt,ss,ff --samples 0` with the blocks as they stand (xo_core with the 2 um load mirror, bias with the low-Vt mirror). The xo_start figures at ss and ff and the comparator figures come from runs made before the bias change, with the same xo_core and the earlier bias (7.8 um resistor, standard PMOS mirror), whose current at those corners differed by 3 to 5 % from the present one. The xo_start run at tt was repeated with the present bias and moved the release from 271.5 to 272.3 us.

The xo_start figures at tt and ss are from the present deck (steps of at most 1.2 ns, 75 us after the release) on commit 5ca5ab2 with its working tree, and those at ff from the earlier deck (1.04 ns, 100 us).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| rn_steady_ohm | 332 | 260 | 417 | 180 (design aim 250 at ss) |
| rn_gm_only_ohm | 647 | 712 | 515 | |
| rn_boost_ohm | 869 | 794 | 829 | 350 (design aim 600 at ss) |
| growth_ratio | 2.97 | 3.67 | 2.15 | 2, stretch |
| growth_ratio_gm | 1.38 | 1.13 | 1.69 | |
| i_steady_ua | 36.0 | 37.4 | 37.5 | 100 (architecture) |
| i_boost_ua | 555 | 567 | 579 | 1000 (architecture) |
| release_us | 273 | 308 | 295 | 1000 |
| tau_us | 24.6 | 27.1 | 25.6 | |
| swing_dip_us | 27.5 | 29.5 | | |
| clk_ref_period_max_ns | 62.61 | 62.59 | 62.60 | 70 |
| clk_ref_pulse_min_ns | 29.3 | 28.0 | 28.6 | 25 |
| comp_threshold_mv | 70.0 | 58.7 | 81.8 | 50 to 100 |
| comp_duty_min_pct / max_pct | 50.2 / 52.8 | 48.4 / 48.5 | 51.8 / 56.8 | 40 to 60 |

The comparator has not been run with mismatch since its bench gained the 5 pF load and the clk_ref fan-out. With the earlier bench (no xo load, 20 fF on clk_ref), 8 mismatch samples at tt put the threshold between 70 and 90 mV.

An operating-point run of the first cut of xo_core (0.5 um mirror) with 10 uA into ixo (scratch deck, schematic) gave 50 uA steady and 630 uA in boost at tt, against 27 and 507 uA by the mirror ratios.

The xo_start runs took 11 to 13.5, 13.5 and 17 min of CPU at tt, ss and ff with other simulations sharing the machine, so they can read up to three times high; the first cut took 5 to 7 min at each corner on a lighter load. Most of it is the 11 growth time constants from the thermal level, which no bench setting removes without changing the start. The comparator bench took 5 min of CPU at tt under the same load. The time steps of both benches were checked later (see Time steps), and xo_rn takes about 1.5 s a corner.

The comparator's edge jitter has not been simulated.

At ss with -40 °C and 1.71 V the comparator needs 117 mV peak to peak at xo, over the 100 mV of its row, and the steady growth ratio falls to 1.86 at ff with 125 °C and 1.71 V (crossing runs, doc/notes/crossings.md). Neither is mended yet.

## Time steps

Each deck prints its count of accepted time points. The runs below are `signoff sim signoff/pll.toml BENCH --corner C --samples 0` (mismatch with `--samples 2 -j 1`) on commit 10883fc to 5ca5ab2 with the working tree, schematic, while other simulations shared the machine. CPU times read up to three times high under that load and compare only roughly, so the time points are the measure.

xo_start at tt, at three largest steps, 100 us after the release (the 75 us figures are the same runs cut at 75 us, which stop exactly there, and the run at 1.2 ns ran 75 us):

| largest step | steps a cycle | time points (100 / 75 us) | CPU | release_us | tau_us | clk_ref_period_max_ns (100 / 75 us) | clk_ref_pulse_min_ns | swing_dip_us |
|---|---|---|---|---|---|---|---|---|
| 0.7 ns | 89 | 667314 / 605605 | 16.0 min | 271.98 | 24.55 | 62.532 / 62.530 | 29.239 | 27.5 |
| 1.04 ns | 60 | 505731 / 453609 | 13.5 min | 272.30 | 24.59 | 62.585 / 62.580 | 29.270 | 28.5 |
| 1.2 ns | 52 | 412801 (75 us) | 12.4 min | 272.57 | 24.61 | 62.615 (75 us) | 29.299 | 27.5 |
| 1.5 ns | 42 | 404879 / 358491 | 12.3 min | 273.00 | 24.66 | 62.679 / 62.679 | 29.293 | 27.5 |

The release moves about as the square of the step, as trap's error does (0.32 us from 0.7 to 1.04 ns, 0.70 us from 1.04 to 1.5 ns). At 1.5 ns it moves by more than the finer rerun's own difference and is not used. At 1.2 ns every figure moves from the 1.04 ns run by less than the 0.7 ns run moves it: release 0.27 against 0.32 us, tau 0.03 against 0.04 us, longest period 0.035 against 0.050 ns, shortest pulse 0.029 against 0.031 ns. The deck runs at 1.2 ns. The longest period is the edge timing's step-to-step scatter (about 0.03 ns a period) at its largest over the run, so it grows with the step and with the number of periods.

Before the release the step is at its largest throughout. From the comparator's first edges on, each clk_ref edge costs 35 to 40 points at steps of 10 to 50 ps (XSPICE sets trtol to 1), so a cycle takes about 130 points at 1.04 ns, and the 100 us after the release held 41 % of the run.

After the release the swing at xo first rises as the load capacitors drop, then falls while the bias steps down (2.5 MOhm and 4 pF, about 10 us), and grows again at the steady bias. At tt its growth rate falls to -17 /ms 14.5 us after the release and returns to the steady 5.8 /ms (a growth time constant of 173 us) with a time constant of 7.8 us. It is within 5 % of the steady rate at 39 us. The swing is smallest at 29 us (0.27 V peak to peak at xo, against the comparator's 70 mV), and every later period and pulse falls within the scatter of the earlier ones (62.51 to 62.59 ns between 5 and 100 us, pulses of at least 29.49 ns from 10 us on, the shortest pulse being the first one after the release). At ss the swing is smallest at 31 us (0.24 V). The tail is 75 us: 2.5 times the dip at ss and more than 7 time constants of the bias. The post script checks at each corner that the dip lies in the first two thirds of the tail.

| xo_start | time points | CPU | release_us | tau_us | swing_dip_us | clk_ref_period_max_ns | clk_ref_pulse_min_ns |
|---|---|---|---|---|---|---|---|
| tt before (1.04 ns, 100 us) | 505731 | 13.5 min | 272.30 | 24.59 | 28.5 | 62.585 | 29.270 |
| tt after (1.2 ns, 75 us) | 412801 | 12.4 min | 272.57 | 24.61 | 27.5 | 62.615 | 29.299 |
| ss after (1.2 ns, 75 us) | 429170 | 11.8 min | 308.28 | 27.13 | 29.5 | 62.589 | 28.026 |

The comparator at its corners, whose rows judge the duty as well as the threshold:

| corner, largest step | time points | CPU | comp_threshold_mv | comp_duty_min_pct | comp_duty_max_pct |
|---|---|---|---|---|---|
| tt, 0.125 ns | 218514 | 193 s | 70.031 | 50.236 | 52.796 |
| tt, 0.25 ns | 110633 | 104 s | 70.030 | 50.308 | 52.796 |
| tt, 0.5 ns | 57111 | 65 s | 70.027 | 50.324 | 52.764 |
| tt, 1 ns | 30840 | 44 s | 70.017 | 50.100 | 52.452 |
| ff, 0.125 ns | 219158 | 166 s | 91.900 | 51.836 | 56.795 |
| ff, 0.25 ns | about 110000 (deck before it printed them) | 104 s | 91.899 | 51.788 | 56.836 |
| ff, 0.5 ns | 58531 | 77 s | 91.887 | 51.596 | 56.651 |

At 0.5 ns the duty at ff moves by 0.19 %, four times the 0.05 % that the finer rerun moves it, so the corners stay at 0.25 ns. The threshold counts rising edges in each step and takes the swing at xo. Every step toggled or stayed still alike at 1 ns as at 0.25 ns, at tt and in two mismatch samples at tt:

| mismatch sample at tt | time points, 0.25 / 1 ns | comp_threshold_mv, 0.25 / 1 ns |
|---|---|---|
| 1 | 110362 / 30217 | 90.115 / 90.097 |
| 2 | 110463 / 30591 | 80.089 / 80.075 |

At 1 ns the swing reads 0.02 mV low, since the sampled sine misses its peak, which is nothing against the staircase's 10 mV steps. A mismatch sample therefore runs at 1 ns and prints no duty. The eight samples take about 240 000 time points where they took 880 000.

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
- xo_core, 0.5 um load mirror: the mirror ran 13.4:1 steady and 8.9:1 in boost instead of 8:1, because the diode's source-drain voltage was about 0.4 V and the load's about 1.3 V (design review of the first loop, L12). xo_rn read 50 uA steady and 630 uA in boost at tt for that cut (schematic). The boost ratio was 12 instead of 19, and growth_ratio was 1.90 at tt and 1.37 at ff. The mirror devices are now 2 um long, which gave 2.99 at tt and 2.26 at ff, and one more steady unit keeps rn_steady_ohm above 250 Ohm at ss.
- xo_core, 2 um mirror with two steady units of 1.67 uA: rn_steady_ohm fell to 240 Ohm at ss, under the 250 Ohm design aim (xo_rn at ss, schematic). The units are now 1.25 uA, three steady and 48 more in boost.
- Comparator bench, no load at xo: the 5 pF load capacitor that xo carries in the IP was missing, so the bench drove the comparator from 1 kOhm alone. It now has the MIM capacitor and reads the swing at xo.
- Comparator bench, one transient a amplitude: each of the 19 amplitudes ran from power-up with 1 us of settling, 2.25 us a run at steps of at most 0.1 ns, about 5 minutes of CPU a corner and 57 minutes over the sign-off's eleven runs. The bench now steps the amplitude up in one transient, as a crystal's swing grows, with 22 cycles a step and steps of at most 0.25 ns. Run alone at tt (scratch runs of the two decks on the sign-off's netlist, schematic), the former deck took 294 s, the staircase at 0.1 ns 197 s and at 0.25 ns 86 s, with the threshold at 70.03 mV in all three and the duty within 0.05 %. At ss the threshold stayed at 58.7 mV. At ff it rose from 81.8 to 91.9 mV: at 81.8 mV the comparator that has sat high through the lower steps stays high, where one started at that amplitude from power-up toggled. Of the 8 mismatch samples at tt, one moved from 70.0 to 80.1 mV and the largest stayed at 90.1 mV (`signoff sim signoff/pll.toml comparator --corner tt`, schematic). The staircase reads the higher of the two thresholds, which is the one a growing crystal meets.
- Bias, standard PMOS mirror: at ss and -40 C with 1.71 V the PMOS diode (about 1.1 V) and the NMOS diode did not fit in the supply, and the cell settled at 0.44 uA with its start-up branch still on. xo_rn read 20 Ohm steady and 177 Ohm boosted there (crossing check run, schematic). The mirror is now pfet_01v8_lvt, and the resistor is 8.8 um instead of 7.8 um to keep 10 uA at tt.
- xo_start bench, 20-minute time-out: in the clean-clone sign-off of commit 2370890, with a ninth simulation sharing the eight cores, all three corners stopped at 20 minutes and gave no figures (they took 14.9 to 16.4 minutes in the run before, with eight). The run is about 400 us of crystal at 60 steps a cycle and cannot be shortened without coarser steps; the bench's time-out is now 45 minutes (commit f019be7), and the next sign-off gave release at 272, 308 and 295 us.
