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
| xo_start | 1 ms from a 1 us supply ramp with the bias, the comparator and the co-simulated release counter (1024 pulses, the reset value), on to 50 us after release | release_us, tau_us, swing_dip_us, clk_ref_period_max_ns, clk_ref_pulse_min_ns |
| comparator | 16 MHz sine through 1 kOhm into the 5 pF MIM load of xo, its amplitude a staircase from 20 to 200 mV peak to peak at xo in 10 mV steps of 8 cycles (steps on zeros of the sine, after 1 us of settling from a 50 ns supply ramp), each step judged on its last 6 cycles | comp_threshold_mv, comp_duty_min_pct, comp_duty_max_pct |

i_steady_ua and i_boost_ua are the whole supply current of xo_core, diode branch included, at its operating point. The architecture's budget is 100 uA steady and 1 mA in boost.

In xo_start and the comparator bench clk_ref drives benches/clk_ref_load.spice, its fan-out in the IP: the PFD's two flops, the multiplexer's two synchroniser flops and inverter, a kit clock buffer standing for the logic's clock root with 100 fF behind it, and the 40 fF of wire that pll_top gives clk_ref. The comparator bench raises its source by 1.119 to make up for the divider of 1 kOhm and 5 pF at 16 MHz, and the swing it reports is the one measured at xo.

clk_ref_period_max_ns counts the time from the release to the first clk_ref edge and from the last edge to the end of the run as periods, so a reference that stops after release reads as long as it stays still.

After the release the swing at xo dips while the bias steps down, then grows again at the steady bias. swing_dip_us is the time from the release to the last fall of the swing, averaged over blocks of 16 cycles, by more than 0.1 % a block. The post script fails the run when the tail after the release is shorter than 1.5 times that time, because a dropout could then fall after the end of the data, and when the steps after the release are too coarse for the clk_ref figures (see Time steps).

The comparator's threshold is the smallest swing from which clk_ref rises once in every judged cycle of every higher step, so a step that misses a single cycle sets it back; when no step qualifies the bench prints no threshold and the row fails. In a mismatch sample the comparator bench prints the threshold alone, the only row with samples, and runs at steps of 1 ns instead of 0.25 ns.

## Results

Figures are from the schematic, from `signoff sim signoff/pll.toml BENCH --corner tt,ss,ff --samples 0` with the blocks as they stand (xo_core with the 2 um load mirror, bias with the low-Vt mirror). The comparator figures come from runs made before the bias change, with the same xo_core and the earlier bias (7.8 um resistor, standard PMOS mirror), whose current at those corners differed by 3 to 5 % from the present one. The xo_start run at tt was repeated with the present bias and moved the release from 271.5 to 272.3 us.

The xo_start figures are from the present deck (growth at steps of 1.8 ns, 50 us after the release at about 0.8 ns) on commit e5626fd with its working tree.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| rn_steady_ohm | 332 | 260 | 417 | 180 (design aim 250 at ss) |
| rn_gm_only_ohm | 647 | 712 | 515 | |
| rn_boost_ohm | 869 | 794 | 829 | 350 (design aim 600 at ss) |
| growth_ratio | 2.97 | 3.67 | 2.15 | 2, stretch |
| growth_ratio_gm | 1.38 | 1.13 | 1.69 | |
| i_steady_ua | 36.0 | 37.4 | 37.5 | 100 (architecture) |
| i_boost_ua | 555 | 567 | 579 | 1000 (architecture) |
| release_us | 273 | 309 | 296 | 1000 |
| tau_us | 24.7 | 27.3 | 26.0 | |
| swing_dip_us | 27.5 | 29.5 | 24.5 | |
| clk_ref_period_max_ns | 62.55 | 62.55 | 62.54 | 70 |
| clk_ref_pulse_min_ns | 29.3 | 28.2 | 28.6 | 25 |
| comp_threshold_mv | 70.0 | 58.7 | 81.8 | 50 to 100 |
| comp_duty_min_pct / max_pct | 50.2 / 52.8 | 48.4 / 48.5 | 51.8 / 56.8 | 40 to 60 |

The comparator has not been run with mismatch since its bench gained the 5 pF load and the clk_ref fan-out. With the earlier bench (no xo load, 20 fF on clk_ref), 8 mismatch samples at tt put the threshold between 70 and 90 mV.

An operating-point run of the first cut of xo_core (0.5 um mirror) with 10 uA into ixo (scratch deck, schematic) gave 50 uA steady and 630 uA in boost at tt, against 27 and 507 uA by the mirror ratios.

The xo_start runs of the present deck took 7.4, 7.2 and 10.9 min of CPU at tt, ss and ff with other simulations sharing the machine, so they can read up to three times high; the deck before took 10.6 to 12.4 min at tt and 13.5 min at ff. About half of the time points are the 11 growth time constants from the thermal level, which no bench setting removes without changing the start, and most of the rest are the clk_ref edges after the release. The comparator bench took 5 min of CPU at tt under the load of the earlier xo_start runs. The time steps of both benches were checked later (see Time steps), and xo_rn takes about 1.5 s a corner.

The comparator's edge jitter has not been simulated.

At ss with -40 °C and 1.71 V the comparator needs 117 mV peak to peak at xo, over the 100 mV of its row, and the steady growth ratio falls to 1.86 at ff with 125 °C and 1.71 V (crossing runs, doc/notes/crossings.md). Neither is mended yet.

## Time steps

Each deck prints its count of accepted time points. The runs below are `signoff sim signoff/pll.toml BENCH --corner C --samples 0` (mismatch with `--samples 2 -j 1`), schematic, while other simulations shared the machine. CPU times are the user time of the whole command, read up to three times high under that load and compare only roughly, so the time points are the measure.

### xo_start

The accuracy a figure needs follows from its use and its margin. release_us is a start-up time held to 1000 us, so an error of 1 % of it (2 to 3 us) is immaterial. The clk_ref figures are held to 70 and 25 ns and need about 0.1 ns. The converged estimates come from the finer runs in the tables below: for the release, the square of the growth step fitted to two runs at finer steps, since trap's error goes as the square of the step.

| figure | converged estimate, tt / ss / ff | from | need | present deck, tt / ss / ff |
|---|---|---|---|---|
| release_us | 271.64 / 307.20 / 293.65 | growth at 1.0 and 1.2 ns at tt (1.4 ns lies 0.03 us off that line), 1.2 and 1.4 ns at ss and ff | 2 to 3 us | 273.48 / 309.50 / 296.37 |
| tau_us | 24.52 at tt | growth at 1.0 and 1.2 ns | | 24.72 / 27.25 / 25.98 |
| clk_ref_period_max_ns | 62.50 / 62.52 / 62.52 | tail at 0.6 ns and uniform 0.7 ns at tt, tail at 0.6 ns at ss and ff | 0.1 ns | 62.549 / 62.545 / 62.540 |
| clk_ref_pulse_min_ns | 29.20 / 28.08 / 28.62 | the same | 0.1 ns | 29.268 / 28.155 / 28.639 |
| swing_dip_us | 27.5 / 29.5 / 24.5 | the finer runs, read to the 1 us block | tail at least 1.5 times it | 27.5 / 29.5 / 24.5 |

The deck has three phases with different needs. The growth from the thermal level to the comparator's first edges (about 240 us at tt) has no edges, and only the release time rests on it, so it runs at steps of 1.8 ns. The count of 512 pulses up to the release needs every pulse but not its timing. The 50 us after the release carry the clk_ref figures, whose edges need trtol 1 and whose crystal period needs steps under 1 ns: trap lengthens the crystal's period as the square of the step (0.04 ns at 1 ns), and the longest period also carries the scatter of the edge timing.

XSPICE sets trtol to 1 for the whole circuit, which costs 35 to 40 points at each clk_ref edge (steps of 25 to 60 ps across it). The control variable xtrtol overrides that value, and ngspice reads it again at each resume, so the deck runs to the release at trtol 7 and the tail at trtol 1. At trtol 7 a step of the largest size can jump a whole clk_ref edge (from 0 to 1.7 V in one step of 1.2 ns), which put up to 1 ns of error on single periods. ngspice keeps the transient's largest step over a resume, so the tail's step is set by the truncation error of a governor: four 60 MHz sines 45 degrees apart, each on its own 1 pF capacitor, which load nothing. At trtol 1 they hold the step away from the edges between 0.72 and 0.97 ns (0.8 ns on average), and at trtol 7 they allow more than 2 ns: a growth at 2 ns took the same points with and without them. Two sines in quadrature gave steps from 0.9 to 1.5 ns that varied with the beat against the crystal and doubled the period scatter (0.026 against 0.014 ns), so the longest period read 0.08 ns longer.

The post script fails the run when the steps after the release are too coarse: their root mean square over time must stay within 1.25 ns (0.71 to 0.76 ns in the present deck, 1.10 ns in the deck of commit e5626fd), and no clk_ref edge after the release may be crossed in a step longer than 0.15 ns (at most 0.065 ns at trtol 1, 0.31 ns at trtol 2).

Runs at tt on commit e5626fd with the working tree, on a machine shared with other simulations (from 2 to 15 of them). Growth is the largest step, and tail the steps after the release away from the edges.

| run | growth | trtol to release / tail | tail | time points (to release / total) | CPU | release_us | tau_us | swing_dip_us | clk_ref_period_max_ns | clk_ref_pulse_min_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| deck of e5626fd | 1.2 ns | 1 / 1 | 75 us, 1.2 ns | 263289 / 412801 | 652 s | 272.571 | 24.615 | 27.5 | 62.615 | 29.299 |
| trtol 7 throughout | 1.2 ns | 7 / 7 | 75 us, 1.2 ns | 232202 / 306113 | 397 s | 272.574 | 24.615 | 27.5 | 63.619 | 28.508 |
| trtol 2 in the tail | 1.2 ns | 7 / 2 | 75 us, 1.2 ns | 232202 / 339897 | 552 s | 272.574 | 24.615 | 27.5 | 62.653 | 29.327 |
| trtol 3 in the tail | 1.2 ns | 7 / 3 | 75 us, 1.2 ns | 232202 / 321418 | 500 s | 272.574 | 24.615 | 27.5 | 62.906 | 29.156 |
| finer growth | 1.0 ns | 7 / 1 | 75 us, at most 1.0 ns | 276932 / 441019 | 610 s | 272.287 | 24.586 | 27.5 | 62.571 | 29.250 |
| finer growth and tail, two sines | 1.4 ns | 7 / 1 | 50 us, 0.6 ns | 199411 / 331072 | 514 s | 272.878 | 24.644 | 27.5 | 62.530 | 29.203 |
| finer growth and tail, four sines | 1.4 ns | 7 / 1 | 50 us, 0.55 ns | 199461 / 338435 | 569 s | 272.878 | 24.644 | 27.5 | 62.520 | 29.203 |
| two sines, 48.5 MHz | 2 ns | 7 / 1 | 75 us, 1.2 ns | 143059 / 294216 | 493 s | 273.767 | 24.771 | 27.5 | 62.673 | 29.319 |
| two sines, 60 MHz | 2 ns | 7 / 1 | 50 us, 1.0 ns | 143127 / 249694 | 429 s | 273.765 | 24.771 | 27.5 | 62.629 | 29.247 |
| two sines, 70 MHz | 2 ns | 7 / 1 | 50 us, 0.9 ns | 159355 / 271069 | 499 s | 273.467 | 24.721 | 28.5 | 62.625 | 29.338 |
| four sines, 60 MHz | 2 ns | 7 / 1 | 50 us, 0.8 ns | 143203 / 259729 | 417 s | 273.765 | 24.771 | 27.5 | 62.546 | 29.236 |
| present deck | 1.8 ns | 7 / 1 | 50 us, 0.8 ns | 156781 / 272241 | 441 s | 273.476 | 24.723 | 27.5 | 62.549 | 29.268 |

The two sines at 70 MHz also bound the growth's step at trtol 7, which moved the release by 0.3 us. Against the converged 271.64 us the release at tt is 0.65 us late at 1.0 ns, 0.93 us at 1.2 ns, 1.24 us at 1.4 ns, 1.84 us at 1.8 ns and 2.13 us at 2 ns, a little less at the coarser steps than the square foretells. At ff it moves faster: 294.87 us at 1.2 ns and 295.31 us at 1.4 ns put it at 293.65 us, and 2 ns read 297.06 us, 3.4 us (1.2 %) late, past its need, where 1.8 ns reads 296.37 us (0.9 %). The growth therefore runs at 1.8 ns. The tail's figures at 0.8 ns lie within 0.07 ns of their converged estimates at tt and within 0.03 ns at ff, nearer than the deck of e5626fd (0.12 and 0.10 ns at tt). Run side by side at tt under the same load, the deck of e5626fd took 635 s of CPU (10.8 min of wall time) and the deck with 2 ns of growth 421 s (7.2 min), on 37 % fewer time points; the present deck took 441 s in a later run under a like load, 31 % less on 34 % fewer time points. The points at the clk_ref edges cost more than those of the growth.

At ss and ff (the two-sine rows ran the governor at 60 MHz in quadrature, the others as at tt):

| xo_start | growth | time points (to release / total) | CPU | release_us | tau_us | swing_dip_us | clk_ref_period_max_ns | clk_ref_pulse_min_ns |
|---|---|---|---|---|---|---|---|---|
| ss, deck of e5626fd (commit 5ca5ab2) | 1.2 ns | 429170 | 11.8 min | 308.28 | 27.13 | 29.5 | 62.589 | 28.026 |
| ss, finer growth and tail | 1.4 ns | 224881 / 358919 | 513 s | 308.671 | 27.167 | 29.5 | 62.523 | 28.081 |
| ss, two sines | 2 ns | 159464 / 265210 | 409 s | 310.001 | 27.305 | 29.5 | 62.601 | 28.097 |
| ss, four sines | 2 ns | 158877 / 269849 | 421 s | 310.002 | 27.306 | 29.5 | 62.550 | 28.083 |
| ss, present deck | 1.8 ns | 177104 / 289865 | 430 s | 309.496 | 27.254 | 29.5 | 62.545 | 28.155 |
| ff, deck of e5626fd | 1.2 ns | 442727 | 808 s | 294.871 | 25.865 | 25.5 | 62.630 | 28.546 |
| ff, finer growth and tail | 1.4 ns | 226895 / 374454 | 789 s | 295.313 | 25.897 | 24.5 | 62.515 | 28.622 |
| ff, two sines | 2 ns | 168376 / 286376 | 636 s | 297.121 | 26.029 | 23.5 | 62.562 | 28.622 |
| ff, four sines | 2 ns | 168107 / 291568 | 607 s | 297.058 | 26.029 | 24.5 | 62.550 | 28.634 |
| ff, present deck | 1.8 ns | 182572 / 306030 | 656 s | 296.374 | 25.979 | 24.5 | 62.540 | 28.639 |

The finer runs at ss and ff ran the present deck's governor at 85 MHz (tail steps of 0.53 to 0.56 ns). At ss they put the release at 307.20 us converged, 2.3 us (0.75 %) before the present deck's, and the present deck's clk_ref figures lie within 0.08 ns of theirs at both corners.

The earlier study with uniform steps and trtol 1 throughout (commit 10883fc to 5ca5ab2, 100 us after the release, the 75 us figures cut from the same runs):

| largest step | steps a cycle | time points (100 / 75 us) | CPU | release_us | tau_us | clk_ref_period_max_ns (100 / 75 us) | clk_ref_pulse_min_ns | swing_dip_us |
|---|---|---|---|---|---|---|---|---|
| 0.7 ns | 89 | 667314 / 605605 | 16.0 min | 271.98 | 24.55 | 62.532 / 62.530 | 29.239 | 27.5 |
| 1.04 ns | 60 | 505731 / 453609 | 13.5 min | 272.30 | 24.59 | 62.585 / 62.580 | 29.270 | 28.5 |
| 1.2 ns | 52 | 412801 (75 us) | 12.4 min | 272.57 | 24.61 | 62.615 (75 us) | 29.299 | 27.5 |
| 1.5 ns | 42 | 404879 / 358491 | 12.3 min | 273.00 | 24.66 | 62.679 / 62.679 | 29.293 | 27.5 |

At trtol 1 the crystal's own truncation error allows more than 1.5 ns, so every step away from the clk_ref edges sat at the largest step, and the figures moved with it as its square.

After the release the swing at xo first rises as the load capacitors drop, then falls while the bias steps down (2.5 MOhm and 4 pF, about 10 us), and grows again at the steady bias. At tt its growth rate falls to -17 /ms 14.5 us after the release and returns to the steady 5.8 /ms (a growth time constant of 173 us) with a time constant of 7.8 us. It is within 5 % of the steady rate at 39 us. The swing is smallest at 29 us (0.27 V peak to peak at xo, against the comparator's 70 mV). From 30 us on, each 1 us block of the swing grows by 0.1 to 0.6 % on the one before at tt, and by 0.46 to 0.82 % at ff. The tail is 50 us, 1.5 times the largest dip at the three corners (29.5 us at ss) with 13 % to spare, which is the post script's own check. The run of the e5626fd deck cut at 45, 50, 55 and 60 us gave the same dip, 27.5 us, and the longest period 62.601, 62.601, 62.608 and 62.608 ns against 62.615 ns at 75 us.

#### Cost by phase and corner

In the clean-clone sign-off of commit 5f26b64 the deck took 449, 460 and 685 s of CPU at tt, ss and ff on 272241, 289865 and 306030 time points, so ff costs half as much again as tt on 12 % more points. The runs below split that cost by phase. They are the present deck on commit 9e190d5 (working tree) with ngspice's `rusage all` after each phase, tt and ff run side by side on a machine shared with other simulations (schematic). The count is the 512 comparator pulses up to the release, from the first clk_ref edge (241.5 us at tt, 264.4 us at ff). Iterations are Newton iterations, and attempts count the rejected time points as well as the accepted ones.

| phase | tt: time points / iterations / CPU | ff: time points / iterations / CPU |
|---|---|---|
| supply ramp, 0 to 20 us | 11162 / 23038 / 12 s | 11176 / 23333 / 12 s |
| growth, 20 us to the first edge | 123070 points | 135773 points; to 260 us 133336 / 277617 / 162 s |
| count, first edge to the release | 22550 points | 35623 points; from 260 us 37851 / 535232 / 235 s |
| growth and count together | 145619 / 375538 / 191 s | 171396 / 813896 / 354 s |
| tail, 50 us after the release | 115460 / 561874 / 233 s | 123458 / 629233 / 294 s |
| whole run | 272241 / 960450 / 436 s | 306030 / 1466462 / 660 s |

The growth at ff costs about 2.1 iterations a point, and the tail about 3.5 an attempt at both corners. The count at ff takes 14 iterations a point, about 500 for each clk_ref edge, against about 5 a point at tt if its growth costs the same. By the growth's cost a point, the count took about 190 s at ff and 40 s at tt, which is most of ff's excess of 224 s; the tail (61 s) and the longer growth at ff (244 against 222 us) make up the rest. The count runs at trtol 7 and steps of 1.8 ns.

The count was studied in a scratch deck of the same netlist whose crystal starts at 0.2 mA (ikick), so that clk_ref toggles from 1 us with boost high, over 8 to 13 us (160 clk_ref edges, schematic, shared machine):

| count setting | ff: iterations / attempts / CPU | tt: iterations / attempts / CPU |
|---|---|---|
| trtol 7, 1.8 ns (present) | 81426 / 6841 / 35.6 s | 18598 / 4220 / 7.8 s |
| trtol 1, governor at 0.8 ns | 63910 / 17715 / 30.3 s | 59577 / 17113 / 29.1 s |
| trtol 3, 1.8 ns | 79047 / 9928 / 35.6 s | |
| trtol 7, 1.0 ns | 71328 / 8276 / 30.9 s | |
| trtol 7, 1.8 ns, chgtol 1e-15 | 78369 / 7998 / 29.3 s | 23834 / 5500 / 9.3 s |
| trtol 7, 1.8 ns, no clk_ref load | 75272 / 5959 / 8.3 s | |
| trtol 7, 1.8 ns, no comparator and no load | 7336 / 2781 / 0.7 s | |

Read in slices of 5 ns at ff (the same deck without the load), a slice between edges took 13 to 20 iterations and a slice holding an edge up to 520. The iterations follow the comparator, not the release counter's bridge (unchanged with the bridge's input tied off), the bias (unchanged with an ideal 10 uA) or the load, which holds three quarters of the cost of each iteration but does not change their number. The iteration limit (itl4 from 2 to 50, in the options and in the control block), abstol 1e-10 and the KLU solver left the count as it was. No step setting helps ff without costing tt more: trtol 1 saves 15 % of the count at ff and costs 3.7 times as much at tt. A whole run with growth and count at trtol 1 and the governor turned off while boost is high (its sines scaled by 1 - boost/vdd), tt and ff side by side, took from the start to the release 208124 points, 765066 iterations and 356 s at ff against 182572, 837229 and 366 s for the present deck, and 190865 points, 595414 iterations and 297 s at tt against 156781, 398576 and 203 s. It was stopped at the release, its split between growth and count was not read, and the deck is unchanged. The excess at ff comes from the comparator's switching at -40 C on fast devices, and no step setting tried here removes it without costing tt as much.

#### Cost after the change to 1024 pulses

The release now follows 1024 pulses, so the count lasts 64 us instead of 32 us. The runs below are `signoff sim signoff/pll.toml xo_start --corner C -j 1` on the working tree of commit c4df18f (schematic), two at a time on an 8-core machine whose load average stood at 4 to 6 from other simulations. CPU is the user and system time of the whole command under that load, which reads up to three times an idle machine's. The rows marked c4df18f are the deck of that commit. The present deck differs from it only in that it saves no v(xi) and prints ngspice's analysis time.

| corner, deck | release_us | tau_us | swing_dip_us | clk_ref_period_max_ns | clk_ref_pulse_min_ns | time points (to release / total) | CPU |
|---|---|---|---|---|---|---|---|
| tt, commit c4df18f | 305.543 | 24.761 | 29.5 | 62.560 | 28.718 | 179145 / 295536 | 542 s |
| tt, present | 305.543 | 24.761 | 29.5 | 62.560 | 28.718 | 179145 / 295536 | 557 s (analysis 551 s) |
| ss, present | 341.566 | 27.259 | 31.5 | 62.551 | 27.760 | 199243 / 313172 | 559 s (analysis 555 s) |
| ff, commit c4df18f | 328.435 | 26.396 | 25.5 | 62.551 | 28.351 | 218763 / 342727 | 977 s |
| ff, present | 328.435 | 26.396 | 25.5 | 62.551 | 28.351 | 218763 / 342727 | 991 s (analysis 987 s) |

The present deck writes the same data to the last digit at tt and ff, and leaving out v(xi) saves no measurable CPU. The plan's budget of 5 CPU minutes a corner is not met at any corner, and ff takes about three times it.

The time points of the runs above, by phase:

| phase | tt | ss | ff |
|---|---|---|---|
| supply ramp, 0 to 20 us, 1.8 ns | 11160 | 11160 | 11174 |
| growth, 20 us to the first clk_ref edge | 123084 (to 241.5 us) | 143054 (to 277.5 us) | 135798 (to 264.4 us) |
| count, 1024 pulses to the release | 44900 | 45027 | 71789 |
| tail, 50 us after the release | 116391 | 113930 | 123965 |

In the tail 60473 (tt), 56568 (ss) and 64233 (ff) steps are shorter than 0.5 ns, so the clk_ref edges hold half of its points and the governor's 0.8 ns the other half. The tail's judged extremes lie throughout it: the longest period came 31.3 us after the release at tt, 30.8 us at ff and 44.6 us at ss, and the shortest pulse is the first one after the release at tt and ss and 17.9 us after it at ff. The post script asks for a tail of 1.5 times the dip, 47.3 us at ss, so the 50 us tail cannot be cut by more than 5 %. A scratch run of the same netlist at ff with ngspice's `rusage` after each phase spent 23386 Newton iterations on the ramp, 1356245 on growth and count and 652548 on the tail.

At ff each clk_ref edge costs about 500 iterations. Across an edge the step falls from 1.8 ns to 3.5 ps at once, a cut of 8 three times over, so the Newton iteration fails at 1.8 ns, 225 ps and 28 ps. ngspice raises any transient iteration limit below 100 to 100 in its NIiter, so every failure costs 100 iterations and itl4 has no effect: itl4 of 3, 10 and 100 gave the same run to the last point. In a scratch deck without the clk_ref load whose crystal starts at 0.2 mA (ikick), 64 edges over 4 to 6 us at ff took 32650 iterations on 2491 attempts. The same deck took 21964 and 24402 iterations with largest steps of 0.8 and 0.5 ns, and 26000 to 34000 with gmin 1e-10, vntol 1e-4, rshunt 1e12, chgtol 1e-12, abstol 1e-9, an ideal 250 kOhm resistor in place of the comparator's res_xhigh_po bias resistor, or 20 fF more on the latch nodes y and z (diagnostics only). At 27 C with the ff models it took 5456 iterations on 44 edges, so the failures belong to the comparator's switching at -40 C and no deck setting tried removes them. They make up most of ff's count and tail.

Two solver settings were tried on the whole deck and left out. `.option bypass=1` with KLU took 731 s at ff against 977 s (under a lighter load at its start), but the release moved from 305.54 to 307.30 us at tt and from 328.44 to 327.00 us at ff (0.57 and 0.44 %), because a device whose terminal voltages move less than the tolerances keeps its old stamp, and during the growth the crystal's swing is below them. KLU alone moved the release at tt by 0.004 us and the clk_ref figures by 0.006 ns, put the dip one block earlier (28.5 us) and took the same CPU (534 s of analysis). At ff it took 913 s, and the operating point hit an out-of-range power in the body of the comparator's res_xhigh_po resistor, which ngspice reported as an error before its gmin stepping recovered, and signoff failed the run on that message.

### comparator

Runs on commit 10883fc to 5ca5ab2 with the working tree. The comparator at its corners, whose rows judge the duty as well as the threshold:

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

#### Cycles a step

The steps held 22 cycles and were judged on their last 20. A step now holds 8 cycles and is judged on its last 6, which start 125 ns after the step, about a time constant of the coupling and bias resistor (0.45 pF and 250 kOhm) past it. The runs below are on commit 9e190d5 with the working tree (schematic). The 22-cycle rows at 0.25 ns are the clean-clone sign-off of commit 5f26b64 (CPU on an otherwise idle machine), the 22-cycle rows at 0.125 ns the runs above, and the other rows ran while other simulations shared the machine (CPU of the whole `signoff sim` command, or of ngspice alone for the 0.125 ns rows).

| corner | cycles, largest step | time points | CPU | comp_threshold_mv | comp_duty_min_pct | comp_duty_max_pct |
|---|---|---|---|---|---|---|
| tt | 22, 0.125 ns | 218514 | 193 s | 70.031 | 50.236 | 52.796 |
| tt | 22, 0.25 ns | 110633 | 110 s | 70.030 | 50.308 | 52.796 |
| tt | 12, 0.25 ns | 62311 | 63 s | 70.030 | 50.280 | 52.824 |
| tt | 8, 0.125 ns | 84714 | 68 s | 70.031 | 50.227 | 52.786 |
| tt | 8, 0.25 ns | 42961 | 49 s | 70.030 | 50.307 | 52.813 |
| ss | 22, 0.25 ns | 110580 | 106 s | 58.718 | 48.628 | 48.780 |
| ss | 8, 0.25 ns | 42929 | 40 s | 58.718 | 48.574 | 48.680 |
| ff | 22, 0.125 ns | 219158 | 166 s | 91.900 | 51.836 | 56.795 |
| ff | 22, 0.25 ns | 111906 | 121 s | 91.899 | 51.788 | 56.836 |
| ff | 8, 0.125 ns | 84965 | 68 s | 91.900 | 51.826 | 56.785 |
| ff | 8, 0.25 ns | 43434 | 47 s | 91.897 | 51.826 | 56.758 |

Every step toggled or stayed still alike at 8 as at 22 cycles, at every corner, and the threshold moved by at most 0.002 mV. The duty moved by 0.001 and 0.017 % at tt, where halving the step at 8 cycles moves it by 0.080 and 0.027 %, and by 0.04 to 0.10 % at ss and ff. The duty is read on a 0.1 ns grid, and since the period is exactly 625 grid steps, each edge keeps its grid error of up to 0.1 ns (0.16 % of duty) in every cycle, so more cycles do not average it away. The margins are 8.6 % and 3.2 % at the worst corners. Run side by side at tt, the 22-cycle deck took 108 s of CPU and the 8-cycle deck 40 s.

Mismatch samples at tt, at 1 ns (`--samples 2 -j 1`):

| mismatch sample at tt | time points, 22 / 8 cycles | comp_threshold_mv, 22 / 8 cycles |
|---|---|---|
| 1 | 30217 / 11909 | 90.097 / 90.090 |
| 2 | 30591 / 11990 | 80.075 / 80.067 |

Run side by side, sample 1 took 31.0 s of CPU with 22 cycles and 12.9 s with 8. The eight samples take about 96 000 time points.

The threshold rule was also checked on the bench's own measurement with clk_ref from a behavioural source in place of the comparator and its load (scratch decks, tt, 8 cycles). A clock that toggles from 75 mV on gave the 80 mV step's swing and 50.07 % duty. A clock at 70 % duty gave 69.93 %. A clock at half the crystal's rate, one that never toggles, and one that drops one pulse in every 8 cycles gave no threshold and a duty minimum of 0, which fails both rows.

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
- xo_start at trtol 7 after the release: with the XSPICE override raised to ngspice's default (xtrtol 7) for the whole run, steps of 1.2 ns jumped whole clk_ref edges, and the longest period read 63.62 ns and the shortest pulse 28.51 ns against 62.62 and 29.30 ns at trtol 1 (xo_start at tt, schematic). The deck now runs the tail at trtol 1, and the post script fails a run whose clk_ref edges after the release are crossed in steps longer than 0.15 ns.
- Comparator bench, one missed cycle accepted: the threshold counted a step as toggling with 19 rises in its 20 judged cycles, so a comparator that drops one pulse in 20 could pass (no corner or sample had such a step). A step now needs a rise in every judged cycle, and a behavioural clock that drops one pulse in 8 cycles gives no threshold (scratch deck, tt).
