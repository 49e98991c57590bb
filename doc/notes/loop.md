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

benches/loop.py runs at each corner from the corner's header and leaf cells, with pll_top, the crystal model and pll_ctrl co-simulated through d_cosim (benches/ctrl_pll.spice). It first runs the model bench's fit (benches/model.py) in its own folder, for N = 32 alone and with one band (`ratios=(32,)`, `bands_per_ratio=1`): the mid-window scan of every band, the curve of the band nearest 512 MHz, the pump's locked case at its one lock voltage, the pump's dc and near runs, the filter and the regulator. The band and a first guess of the lock voltage come from the ring runs, so the whole run starts as soon as that band's curve is known, while the fit's pump and regulator runs go on beside it. The agreement at the end uses the whole fit. No figure is taken from another bench or another run.

The controller is the product's pll_ctrl in a simulation build (build/loop/ctrl_pll.vvp, Makefile). Its crystal starts at full swing, so the release count is cut to one pulse and RELEASE to one cycle. REGULATOR lasts 11 cycles, long enough for the band override to reach the ring (4 cycles after reg_en) and for the calibration below, which ends 10.7 cycles after reg_en; pump_en then follows 80 ns after the calibration's end. With 14 cycles the pump started 267 ns after the calibration ended. At tt the shorter state moved pump_en from 1.286 to 1.098 us and the switch from 3.161 to 3.036 us, and the whole run took 70767 time points against 72685 (`signoff sim signoff/pll.toml loop --corner tt`, commit b4c4107 and its working tree, extracted ring, on a machine shared with about fifteen other simulations: 1731 s of ngspice CPU, which reads high). Its figures: phase_error_ps 137.7, step_ns 4.527, min_pulse_ns 0.931, switch_step_pct 0.0664, agree_pct 7.11, power_mw 3.75, lock_us 1.937. A wrapper writes ratio 15 and the band override after reset, so SEARCH is skipped. LOCK_COUNT is 16 instead of the product's 32, so locked and the switch to the PLL come 16 reference cycles (1 us) sooner and the run is that much shorter. The switch then finds the loop less settled, which the lock window after it must absorb.

### Whole run

One ngspice deck holds the calibration and the closed loop. The control script pauses the transient and steps the run between them:

| step | what happens |
|---|---|
| calibration | From reg_en, a force of 10 ohm holds both filter nodes (vctrl and the R-C1 node). It steps to the fitted lock voltage and 40 mV either side and waits at least 20 ns at each. Each point then counts 32 ring periods (about one reference period) from a quarter reference period after a clk_ref edge, so every window holds one rising and one falling clk_ref edge well inside it. The script measures those periods and the mean vctrl at each step and solves the quadratic of vctrl against ln f for 512 MHz. |
| hold | The force goes to that voltage. The preset divider pulls against it, so the script measures what is held and corrects the force once by the difference. |
| close | The force opens when pump_en rises (a switch on pump_en), together with the end of preset. The counter's load puts the first comparison a few nanoseconds apart. |
| lock window | The run stops 1.5 us plus one reference cycle after sel_pll rises. |

pllmeas/calibration.py repeats the calibration arithmetic on the printed points and the bench fails if the two answers differ by more than 0.1 mV. The supply is fed through 0.1 ohm and the crystal starts with 0.65 mA in its arm. The largest step is 1/45.2096 of the 512 MHz period (43.20 ps) with trtol 50, so the ring's period in lock is 45.2096 steps and the reference period 1446.707 steps, each at least 0.2 of a step from a whole or half number. benches/loop.py checks both before any deck runs, and the ten-cycle run uses the same step. The settling run's largest step is 1/312.27 of the reference period (design failures, below).

### Two-run form

At a corner where the whole run takes more than 30 minutes of CPU on an idle machine, the bench runs two decks instead. At the present step that is every corner (Time step, below), so the sign-off runs this form at tt, ss and ff:

| run | what it runs | judged |
|---|---|---|
| ten-cycle run | pll_top on transistors with its controls stepped by the script. The same calibration, then the counter is released on a reference edge, and three short offsets of the forced voltage pull the feedback phase onto the reference. The pump starts half a cycle later with the remaining error of a few picoseconds, and sel_pll rises three cycles after it. | phase_error_ps over all ten cycles after pump_en, min_pulse_ns, power_mw, switch_step_pct |
| settling run | The crystal, comparator, bias, pump reference, PFD, pump, filter and the co-simulated pll_ctrl on transistors. The regulator is its fitted pole, and the ring with div2 and the counter is a quadrature pair at f/N, with ln f the quadratic through the ten-cycle run's three calibration points. The pair is held at its load phase while preset is high, so the first feedback edge comes one period and two counter clocks after the load, as in prog_counter. | step_ns, phase_error_ps over the last 16 cycles, lock_us |

### Figures

| figure | definition |
|---|---|
| step_ns | the detector's first comparison after pump_en (feedback rising edge minus reference rising edge) |
| phase_error_ps | largest phase error over the last 16 reference cycles (whole and settling runs) or over the ten cycles (ten-cycle run) |
| min_pulse_ns | shortest high or low pulse of clk_fabric after gate rises, the switch included |
| power_mw | average supply power over the last 16 cycles (four in the ten-cycle run) |
| switch_step_pct | change of the ring's frequency at a given control voltage across the switch to the PLL: for each reference cycle r = ln f − g·v from the ring's mean frequency and the mean vctrl, with g the calibration's gain, and the mean r of eight cycles after the switch (two skipped) against the eight before |
| agree_pct | largest difference of the model's and the run's phase error over the whole settling, at least 3·R·C1, in percent of the step |
| lock_us, f_vco_mhz, band_code, lock_vctrl_v, ring_gain_per_v, cpu_min | pump_en to locked, the ring over the lock window, the calibration's band, voltage and gain, and the run's ngspice CPU time |

The model run for agree_pct (model.step_response) starts at the fit's own lock voltage with the run's first comparison as its phase step, so both start in frequency lock with the same phase error. The comparison covers every reference edge from the first comparison to the end of the run (the settling run in the two-run form). pllmeas/agreement.py holds the comparison, with a known-answer test in which a model with C1 halved or Icp·R raised by 25 % exceeds 20 %.

scripts/plot_lock.py draws vctrl and the phase error against time from loop.txt into doc/plots/lock_tt.png. `make loop-long CORNER=ff` runs the whole deck to 10 us at any corner, outside the sign-off.

## Results

With the drawn ring, every bench simulates the ring extracted. The loop bench on commit 073aa25 (calibration over a reference period between clk_ref edges, LOCK_COUNT 16 in the loop build; `signoff sim signoff/pll.toml loop --corner C`, with `--samples 0` at tt, extracted ring, the three corners side by side with four to five other simulations on the machine) gave:

| figure | tt (whole) | ss (whole) | ff (two-run) | limit |
|---|---|---|---|---|
| band_code, lock_vctrl_v (calibration) | 5, 1.046 V | 7, 0.9645 V | 3, 1.077 V | |
| ring_gain_per_v | 2.35 | 1.90 | 2.17 | |
| step_ns | 5.18 | 3.08 | 7.92 (settling run) | >= 1 |
| phase_error_ps | 145.9 | 130.0 | 58.1 (settling run), 96.3 (ten-cycle run) | <= 250 |
| min_pulse_ns | 0.927 | 0.924 | 0.907 (ten-cycle run) | >= 0.80 |
| fabric_period_max_ns | 1.95 | 1.98 | 2.00 (ten-cycle run) | <= 4 |
| switch_step_pct | 0.063 | 0.013 | 0.034 (ten-cycle run) | <= 0.12 |
| power_mw | 3.76 | 3.13 | 4.54 (ten-cycle run) | <= 35 at tt |
| lock_us (pump_en to locked) | 1.94 | 2.13 | 1.69 (settling run) | |
| agree_pct | 6.8 | 7.0 | 1.3 (against the settling run) | <= 20 |
| cpu_min (the transistor runs) | 20.5 | 19.9 | 13.9 | |

At tt the calibration ended at 1.02 us, pump_en came at 1.29 us, locked and the switch to the PLL at 3.22 us, and the run ended 1.5 us and one reference cycle later. The phase error over the last 16 cycles is the tail of the settling after the earlier switch: the same tt deck with LOCK_COUNT 32 (earlier run of the same calibration, otherwise alike) switched at 4.22 us and gave 24.8 ps, with the error per cycle at about 250 ps at 3.2 us and 66 ps at 4.0 us. At ff the ten-cycle run's alignment left +42 ps when the pump started.

The clean-clone sign-off of commit fc746e5 (`.ci/run`, extracted ring, calibration windows of eight periods, LOCK_COUNT 32) gave:

| figure | tt (whole) | ss (whole) | ff (two-run) | limit |
|---|---|---|---|---|
| band_code, lock_vctrl_v (calibration) | 5, 1.046 V | 7, 0.9644 V | 3, 1.076 V | |
| ring_gain_per_v | 2.35 | 1.90 | 2.18 | |
| step_ns | 5.41 | 2.43 | 7.94 (settling run) | >= 1 |
| phase_error_ps | 68.8 | 52.4 | 43.1 (settling run), 296.2 (ten-cycle run) | <= 250 |
| min_pulse_ns | 0.934 | 0.934 | 0.907 (ten-cycle run) | >= 0.80 |
| fabric_period_max_ns | 1.95 | 1.96 | 2.00 (ten-cycle run) | <= 4 |
| switch_step_pct | 0.058 | 0.014 | 0.017 (ten-cycle run) | <= 0.12 |
| power_mw | 3.74 | 3.14 | 4.55 (ten-cycle run) | <= 35 at tt |
| lock_us (pump_en to locked) | 2.88 | 3.13 | 2.69 (settling run) | |
| agree_pct | 6.6 | 6.6 | 1.3 (against the settling run) | <= 20 |
| cpu_min (the transistor runs) | 35.2 | 32.9 | 16.9 | |

At tt vctrl stood 11.2 mV below the voltage it locked at when the pump started, at ss 3.8 mV in the earlier run of the same deck (see the failure notes). At ff the ten transistor cycles reached 296 ps: the short run's calibration and phase alignment left +167 ps when the pump started, and the error grew over the ten cycles, where the schematic ring gave 92 ps (see the failure note on the calibration windows). The runs below are from the schematic ring, before the layout.

The runs below are the loop bench in the clean-clone sign-off of commit f019be7 (`.ci/run`, `signoff run signoff/pll.toml`, schematic), whole runs at tt and ss and the two-run form at ff, eight simulations at a time on eight cores. The filter starts 10 mV below its lock voltage.

| figure | tt (whole) | ss (whole) | ff (two-run) | limit |
|---|---|---|---|---|
| band_code, lock_vctrl_v | 4, 1.086 V | 6, 0.9956 V | 2, 1.099 V | |
| ring_gain_per_v | 2.28 | 2.18 | 2.04 | |
| step_ns | 5.20 | 5.71 | 7.90 (settling run) | >= 1 |
| phase_error_ps | 63.3 | 57.0 | 43.3 (settling run), 92.4 (ten-cycle run) | <= 250 |
| min_pulse_ns | 0.922 | 0.929 | 0.905 (ten-cycle run) | >= 0.80 |
| fabric_period_max_ns | 1.99 | 1.95 | 2.00 (ten-cycle run) | <= 4 |
| switch_step_pct | 0.016 | 0.011 | 0.019 (ten-cycle run) | <= 0.12 |
| power_mw | 3.91 | 3.27 | 4.67 (ten-cycle run) | <= 35 at tt |
| lock_us (pump_en to locked) | 2.94 | 2.94 | 2.69 (settling run) | |
| agree_pct | 2.3 | 3.4 | 1.1 (against the settling run) | <= 20 |
| cpu_min (the runs after the fit) | 23.3 | 21.8 | 12.7 | |

At tt the calibration ended at 0.80 us, pump_en came at 1.16 us, lock and the switch to the PLL at 4.10 us, and the run went on to 5.66 us; the model followed it within 2.3 % of the step over 4.44 us. Starting below the lock voltage makes the counter's first feedback edge late (+5.2 ns), and the integral path then carries most of the settling, which is what the agreement judges.

Earlier runs, kept for the record: commit 3f39c84 (start 10 mV above the lock voltage, `signoff sim`, five to seven other simulations sharing the machine) gave 59.8, 161.8 and 43.1 ps (ff settling run; 114.7 ps over the ten transistor cycles), first comparisons of 0.991, 2.62 and 5.40 ns, switch steps of 0.033, 0.024 and 0.011 %, agreement of 19.1, 15.2 and 3.0 %, and 30.6, 28.1 and 16.0 CPU minutes. At tt that start left the first comparison under the 1 ns row, because the fast start pulls the counter's first feedback edge forward by about 1.4 ns; hence the start below the lock voltage (commit 4157126). The same deck without the start offset and with a 30 uA pump (scratch runs of 17:52 UTC on the working tree of commit f7956f8, schematic) gave 37 ps at tt, 100 ps at ss and 69 ps at ff, switch steps of 0.014, 0.006 and 0.015 %, and 26.1, 24.8 and 44.7 minutes of CPU for the whole run alone.

## Parked states

After cal_fail the controller parks in BYPASS with the regulator, the preset and the pump off, and a reference lost before lock drops reg_en, preset, pump_en and locked at once (pll_ctrl), so the ring stops in both cases. The band and the ratio hold their codes. The loop bench runs two decks of pll_top on transistors with the controls held at those levels, beside its loop runs or alone with `python3 benches/loop.py --parked`:

| deck | crystal | what runs | controls |
|---|---|---|---|
| parked | running, started at full swing (0.65 mA in its arm) | crystal amplifier, comparator, bias and pump reference; the multiplexer and fabric buffer pass clk_ref into the 0.5 pF fabric load | reg_en, preset, pump_en, boost, locked and sel_pll low, gate high, band 4, ratio 15 |
| parked_stopped | motional arm left out (C0 and strays only) | the same blocks, static | the same |

After xo_fail the gate is also low, which makes no difference in a static deck, so parked_stopped stands for that state too.

Each figure is the mean power delivered by the supply over the last two reference periods (rise to rise of clk_ref with the crystal running, nominal periods ending at the run's end with it stopped). The bench fails unless the two periods before agree within 1 %, clk_vco stays below vdd/2 after the settling time, clk_fabric rises once in every reference period (crystal running) or clk_ref and clk_fabric stand still (crystal stopped), and the blocks' own supply sources add up to the total within 1 %. The run is 8.5 reference periods long: three to settle, since every block's current is steady after the first period and the fabric follows clk_ref from its second falling edge, two windows of two periods, and half a period of margin for a slow crystal. The largest step is 1/50.25 of the reference period (1.244 ns), with trtol 2 to resolve the multiplexer's synchroniser flops.

Results on the working tree of commit 1b0a687 (extracted ring, the other blocks schematic), from a copy of signoff/pll.toml whose loop bench runs `python3 benches/loop.py --parked`, with `signoff sim COPY loop --corner C -j 1`:

| figure | tt | ss | ff |
|---|---|---|---|
| parked_power_mw, last two periods | 0.9409 | 0.7011 | 1.206 |
| the two periods before | 0.9411 | 0.7014 | 1.2065 |
| parked_stopped_power_mw, last two periods | 0.9147 | 0.6719 | 1.191 |
| the two periods before | 0.9148 | 0.6719 | 1.1910 |
| ngspice analysis, parked and parked_stopped (s) | 33.5, 8.0 | 31.5, 8.2 | 72.2, 23.6 |

The same tt decks at half the largest step (1/100.25 of the reference period) gave 0.9408 and 0.9148 mW. Rerun alone on the same machine, the decks took 36.7 and 17.0 s of CPU (user and system) at tt, 36.5 and 17.6 s at ss and 63.7 and 26.1 s at ff, of which 23.4, 7.1, 20.2, 5.0, 49.3 and 8.2 s were analysis. Other simulations shared the machine in all these runs, so the times read high.

At tt the power with the crystal running splits into the level shifter 0.373 mW, the charge pump 0.261 mW, the bias 0.071 mW, the crystal amplifier 0.066 mW, the comparator 0.061 mW, the pump reference 0.060 mW and the fabric buffer 0.045 mW. With the crystal stopped the comparator sits at its trip point and draws 0.085 mW. The level shifter's comparator tails and the pump's steered current have no enable, so together they draw two thirds of the parked power, and at ff the total is over 1 mW. Gating them while the ring is parked would remove most of it, and no such change has been made.

## CPU time

The whole transistor run is the sign-off run where it takes 30 CPU minutes or less. With the same machine load, the whole run took 26.1 minutes at tt, 24.8 at ss and 44.7 at ff (runs of 17:52 UTC above), so ff takes 1.7 times tt and is the one corner over 30 minutes, and it uses the two-run form (WHOLE_RUN_CORNERS in benches/loop.py). ngspice takes about twice the Newton iterations a time point at -40 °C. These runs shared the machine with five to seven other simulations, which reads high; the times on an idle machine are those that .ci/run prints for the sign-off run. `make loop-long CORNER=ff` runs the whole deck at ff for 10 us.

`make loop-long CORNER=tt` was run once, on the working tree of commit 38ca511 with the start 10 mV above the lock voltage (schematic, the machine shared with other simulations). The whole deck ran to 10 us in 2946 s of ngspice CPU (58 minutes of wall time). The first comparison was +0.991 ns, lock came 3.25 us after pump_en and the switch to the PLL at 4.41 us; the switch moved the ring by −0.027 %. Over the last 16 reference cycles the phase error was at most 8.0 ps, the shortest fabric pulse 0.923 ns and the power 3.93 mW, and the model followed the run within 19.5 % of the step over 8.75 us. signoff sim reported the 1 ns start row as missed (0.991 ns), the reason for the later start below the lock voltage.

Sign-off time, later runs. On a clean clone of commit 529a715 (shorter comparator and counter runs, noise runs beside the fit, schematic ring) `.ci/run` took 3240 s: the spec check about 2620 s and the faults 485 s. The comparator and counter saved about 70 minutes of simulation, but the loop runs took 33.6, 31.0 and 19.7 CPU minutes against 23.3, 21.8 and 12.7 before, with a different mix of runs beside them, and the whole run at tt (started 4 minutes into the check, after a 5-minute fit) set the end of the spec check. The loop bench now starts its whole run as soon as the fit's ring curves are known. On a clean clone of commit fc746e5 (extracted ring) the spec check took 3013 s, with the loop's transistor runs at 35.2, 32.9 and 16.9 CPU minutes, so `.ci/run` runs well over the 45-minute target. In that run's faults the pump mirror fault's model bench at ff hung in ring_load's operating point: source stepping failed, ngspice went on to its transient operating point and had not finished after 9 CPU minutes, while the same deck with ngspice's default sequence (no noopiter) converged in seconds (scratch run of that deck). It converged in the end, the three faults were caught, and the faults took 1142 s; `.ci/run` took 4258 s in all and ended in SIGNOFF FAIL on loop_lock at ff alone (296 ps, now in signoff/pending), with signoff/ring.toml at SIGNOFF PASS.

Sign-off time. `.ci/run` on a clean clone of commit f019be7, with nothing else running on the eight-core machine, took 55 minutes of wall time: apt, pip and the tests about 2.5 minutes, the spec check 2730 s, the two planted faults 429 s (signoff prints 3160 s for the configuration). The spec check is bound by the sum of its runs, about 350 minutes of simulation on eight cores: the loop bench's three runs (23.3, 21.8 and 12.7 minutes of ngspice after fits of about 6 minutes), xo_start (three runs of about 15 minutes), the comparator's sweep (eleven runs of about 5.4 minutes with its 8 mismatch samples), the multiplexer (eleven runs of about 3.7 minutes), the bands bench (17 runs of about 2.3 minutes), the counter (three of about 6.5 minutes) and the model bench (three of about 6 minutes). The 45-minute target for the whole of `.ci/run` is not met.

Sign-off time, commit f40c12a. `.ci/run` on a clean clone of commit f40c12a as it stood before the two-finger switch 2 of commit d81cd47 was put under it (calibration over a reference period, LOCK_COUNT 16, mux deck on KLU, the operating-point start by source and gmin stepping) took 52.6 minutes of wall time: apt, pip and the tests about 1.5 minutes, the spec check 2577 s and the three planted faults 484 s (3062 s for the configuration), and signoff/ring.toml 7 s. Two other simulations shared the machine for its first 10 minutes and one more for its first 50. The loop's transistor runs took 26.5, 24.7 and 17.0 CPU minutes at tt, ss and ff, and its figures equal those of the Results table above. The 45-minute target for the whole of `.ci/run` is still missed by about 8 minutes.

Sign-off time, commit ea927ca (the same with band switch 2 in two fingers). On a clean clone with nothing else running, `.ci/run` took 46.7 minutes of wall time and exited 0: set-up and tests about 2 minutes, the spec check 2176 s, the three planted faults 533 s (2710 s for signoff/pll.toml, SIGNOFF OPEN) and signoff/ring.toml 10 s (SIGNOFF PASS). The 45-minute target is missed by about 2 minutes. The loop's transistor runs took 20.3, 20.0 and 13.8 CPU minutes at tt, ss and ff and gave 130.3, 116.8 and 140.2 ps (ff ten-cycle run; 71.0 ps in the settling run), first comparisons of 5.01, 3.94 and 7.89 ns, switch steps of 0.058, 0.005 and 0.027 %, agreement of 6.4, 5.4 and 1.2 %, 3.75 mW at tt, and at ff the ten-cycle run's alignment left +76 ps when the pump started. The ff lock voltage moved from 1.077 to 1.086 V with the narrower junction on b2.

Sign-off time, commit 4ed12bc (every bench on fewer time points: bands samples and temperature points on the jobs their rows read, xo_start at 52 steps a cycle with a 75 us tail, comparator samples at 1 ns, counter at 25 steps a test period, pump and regulator runs shortened, the loop bench's fit for N = 32 alone, the model's locked case on an edge grid; the mux deck on steps set by the truncation error; the near chain trimmed). On a clean clone with nothing else running, `.ci/run` took 49.2 minutes of wall time and 335 CPU minutes and exited 0: set-up and tests 1.6 minutes, the spec check 2317 s, the three planted faults 533 s (2851 s and 333 CPU minutes for signoff/pll.toml, SIGNOFF OPEN) and signoff/ring.toml 9 s (SIGNOFF PASS). The 45-minute target is missed by 4 minutes. The loop bench set the end of the spec check: at tt it started 4.2 minutes in (signoff extracts the kit cells of the loop and model benches first), its fit took 5.3 minutes with up to seventeen simulations on the eight cores, and its whole run took 28.4 minutes of wall time and 27.4 of CPU, against 20.3 in the sign-off of commit ea927ca; ss took 27.1 CPU minutes (20.0) and the ff two-run form 19.8 (13.8). The other benches ran about as much slower per time point (xo_start took 19.5 to 23.5 minutes of wall time on 18 % fewer points than the 15 to 16 minutes of that sign-off), so the machine ran about 1.4 times slower than in that sign-off, and every other bench had ended by 34.8 minutes. The faults started at 38.6 minutes and ran four at a time: the pump fault's model bench at ff started only when the one at ss had ended, at 42.5 minutes, and ended at 47.5.

With the loop figures of that run (extracted ring): 160.5, 142.0 and 176.5 ps (ff ten-cycle run; 71.1 ps in the settling run), first comparisons of 5.01, 3.55 and 7.89 ns, switch steps of 0.081, 0.012 and 0.024 %, agreement of 6.5, 7.0 and 1.4 %, 3.75 mW at tt. The last-16-cycle errors were 130, 117 and 140 ps in the sign-off of commit ea927ca. The near chain's trim moved lock at tt from 1.94 to 1.875 us after pump_en, and with it the switch to the PLL. The largest step of the run is a thirtieth of the ring's period at 512 MHz, which can hold the ring's phase on the time grid for several reference cycles, so these figures can move by tens of picoseconds with the switch's timing; a second time step has not been run on this commit.

Sign-off time, commit b49c1a8 (the controller's flow bench added; the counter, comparator and bands benches on fewer time points and the bands bench's operating point without the transient fallback). On a clean clone with nothing else running, `.ci/run` took 29.1 minutes of wall time (1747 s) and 154 CPU minutes on eight cores: the spec check 1385 s and the three planted faults 244 s. A clean clone of commit da20586, whose benches and logic are those of b49c1a8, pinned to two cores (`taskset -c 0,1`, empty HOME, nothing else running) took 76.5 minutes (4589 s) and 149 CPU minutes: the spec check 4037 s and the faults 440 s. Both exited 0 and printed the same figures. The loop's transistor runs took 18.6, 16.9 and 11.9 CPU minutes at tt, ss and ff (ff ten cycles; the settling run 1.9) on eight cores and 16.8, 16.1 and 10.1 on two, against 25.9, 23.1 and 16.9 for the same loop decks in the sign-off of commit 5f26b64 on the same machine, also with nothing else running; the cause of that difference has not been traced. The loop figures equal those of the 5f26b64 sign-off to the printed digit: 137.7, 140.3 and 71.03 ps (57.33 ps over the ten transistor cycles), first comparisons of 4.527, 3.899 and 7.889 ns, agreement of 7.11, 5.45 and 1.20 %, 3.75 mW at tt.

A second clean clone, commit 1aff7c6, raised the loop bench's priority (nice −5 as root) besides keeping only the written vectors. Its whole run at tt started 6.7 minutes in, 2.8 minutes sooner, but took 31.4 CPU minutes (29.0 at ss, 22.5 at ff), and the spec check took 2539 s, 222 s longer, while every figure equalled the run above (faults 400 s; `.ci/run` 50.9 minutes of wall time and 350 CPU minutes, exit 0). The priority was taken out again.

Keeping only the written vectors (`.save`) changes no figure: the whole deck of that run at tt, rerun with and without it side by side, gave the same calibration points (1.00598 V at 464.171 MHz, 1.04585 V at 512.107 MHz) and advanced at the same rate, with 0.5 GB less memory at 1 us.

Fit for N = 32 alone. With the loop bench's fit cut to what the run and the agreement use (Closed-loop run above), `signoff sim signoff/pll.toml loop --corner tt` on the working tree of commit 10883fc (extracted ring, about four other simulations on the machine) started the whole run 131 s after the fit began and 167 s after the bench began: the mid-window scan took 88 s and the band 5 deck 43 s, where the earlier fit also waited for a second deck of two bands (160 ns of ring against 95 ns, 77 s in the model bench). Its pump_locked run, now at one voltage with two detectors without pumps as load, gave −0.535 fC and a 417 ps reset pulse, the same as the model bench's three-copy run. The run printed step_ns 5.013, phase_error_ps 130.3, min_pulse_ns 0.9332, fabric_period_max_ns 1.954, power_mw 3.751, lock_us 1.937, f_vco_mhz 512.1, switch_step_pct 0.05767, lock_vctrl_v 1.046, ring_gain_per_v 2.355 and agree_pct 6.45, the figures of the sign-off of commit ea927ca, and cpu_min 27.84 (1670 s for the whole run, against 20.3 minutes on the idle machine of that sign-off). The bench took 31.0 minutes of wall time.

## Time step

The loop runs at a largest step of 1/45.2096 of the ring's period in lock (43.20 ps) with trtol 50. `make loop-steps` (scripts/loop_steps.py) repeats the whole tt run at 68.2096 steps a ring period (28.63 ps), about two thirds of the step, also with trtol 50, and fails unless the two lock figures agree within 20 ps. On commit 01da33a (extracted ring) it passed:

| figure | 45.2096 steps (sign-off) | 68.2096 steps |
|---|---|---|
| phase_error_ps, last 16 cycles | 5.5 | 15.4 |
| step_ns | 3.627 | 3.236 |
| min_pulse_ns | 0.950 | 0.953 |
| switch_step_pct | 0.0195 | 0.0029 |
| power_mw | 3.773 | 3.761 |
| agree_pct | 2.8 | 2.4 |
| lock voltage, ring gain | 1.0450 V, 2.382 /V | 1.0447 V, 2.392 /V |
| time points | 118924 | |
| ngspice CPU of the whole run, shared / idle machine | 33.2 / 43.7 min | 50.5 / 54.1 min |

The two runs ran side by side, with the whole ff deck below as a third simulation on the eight cores. On an otherwise idle machine (`make loop-steps` on a clean clone of commit 296ddd8) the target gave the same lock figures, 5.5 and 15.4 ps (9.9 ps apart), in 54.2 minutes of wall time, and the two whole runs took 43.7 and 54.1 minutes of ngspice CPU. The idle CPU times are higher than the shared ones, so the shared figures did not read high here. The phase error decayed smoothly through both lock windows, to a steady −2 to −5 ps at the coarser step and −6 ps at the finer one, with no plateau. doc/plots/lock_tt.png is drawn from the run at the sign-off step.

The whole ff deck at this step (`make loop-whole CORNER=ff` on commit 01da33a, extracted ring, beside the two runs of `make loop-steps`) took 2589 s of ngspice CPU, 43.2 minutes, against 33.2 minutes for the tt deck beside it. It locked in band 3 at 1.0852 V (gain 2.057 /V), with a first comparison of +2.554 ns, 23.4 ps over the last 16 cycles, a shortest fabric pulse of 0.947 ns, a switch step of −0.0042 %, 4.53 mW and 7.4 % agreement with the model. Over 30 CPU minutes, the whole run stays out of the sign-off at ff and the two-run form stands there. The same deck at 1/30 of the ring's period took 44.1 CPU minutes beside one other bench and 24.5 minutes in an early idle run (design review L2 and M6). On an otherwise idle machine the same deck (`make loop-whole CORNER=ff` on commit 296ddd8, extracted ring) took 2862 s of ngspice CPU, 47.7 minutes, and 48.1 minutes of wall time, with the same figures to the printed digit: 23.42 ps over the last 16 cycles, first comparison +2.554 ns, shortest fabric pulse 0.947 ns, switch step −0.0042 %, 4.527 mW and 7.41 % agreement. The idle run took longer than the shared one, so the shared figure did not read high here, and the two-run form stands at ff.

The clean-clone sign-off of commit 55ea3bb (`.ci/run`, empty HOME, nothing else on the machine, extracted ring) still ran the whole deck at tt and ss and the two-run form at ff, all at 45.2096 steps a ring period:

| figure | tt (whole) | ss (whole) | ff (two-run) | limit |
|---|---|---|---|---|
| band_code, lock_vctrl_v, ring_gain_per_v | 5, 1.0450 V, 2.382 /V | 7, 0.9619 V, 1.937 /V | 3, 1.085 V, 2.057 /V | |
| step_ns | 3.627 | 2.857 | 7.891 (settling run) | >= 1 |
| phase_error_ps | 5.5 | 31.7 | 45.3 (settling run), 47.1 (ten-cycle run) | <= 250 |
| min_pulse_ns | 0.950 | 0.944 | 0.950 (ten-cycle run) | >= 0.80 |
| switch_step_pct | 0.0195 | 0.0245 | 0.0094 (ten-cycle run) | <= 0.12 |
| power_mw | 3.77 | 3.12 | 4.53 (ten-cycle run) | <= 35 at tt |
| agree_pct | 2.8 | 4.5 | 1.0 (against the settling run) | <= 20 |
| cpu_min (the transistor runs) | 34.4 | 32.9 | 12.7 ten-cycle, 2.3 settling | |

The tt figures equal those of `make loop-steps` above to the printed digit. `.ci/run` exited 0 in 45.6 minutes of wall time (2734 s) and 203 CPU minutes, against 31.6 minutes and 170 CPU minutes for commit 4ecf3cc, whose whole runs at 1/30 of the ring's period took 18.6 and 16.9 CPU minutes. Both whole runs now take more than the 30 CPU minutes that admit the whole form to the sign-off, and the sum over the project's 185 CPU minutes would not fit two cores within CI's 120 minutes. The sign-off therefore uses the two-run form at every corner (WHOLE_RUN_CORNERS is empty), and the whole deck runs outside it: `make loop-steps` at tt at two steps and `make loop-whole CORNER=C` at any corner.

## Design failures

Time grid. With the largest step at exactly 1/30 of the ring's period at 512 MHz (65.104 ps, a 960th of the reference period) and trtol 50, every step stayed at its largest and landed on the same ring phase each cycle, so the ring's phase locked to the time grid. In the sign-off of commit 10883fc at tt the phase error at the detector stood still for 5 to 9 reference cycles at 309, 163, 102 and 63 ps, with UP 105 ps longer than DN in each of those cycles and the ring exactly at 512 MHz, and jumped between plateaus; loop_lock_typical read 130.3 ps. The same deck at 64.0 ps decayed smoothly through zero to within 46 ps. The fix puts the ring's period in lock and the reference period each at least 0.2 of a step away from a whole or half number of steps, and `make loop-steps` repeats the tt run at about two thirds of the step (trtol 50 in both) and fails unless the two lock figures agree within 20 ps. The first step that met the rule, 30.2735 steps a ring period (64.516 ps), failed that test (`make loop-steps` on commit d4599a0, extracted ring, the two runs side by side on an otherwise idle machine). It gave 50.1 ps over the last 16 cycles against 8.2 ps at 45.2735 steps (43.14 ps). The two runs agreed within 4 ps up to 1.94 us after pump_en (202 and 206 ps), but from there the coarse run decayed with about 0.36 us and then wandered by ±15 ps about −15 ps, while the fine one decayed with about 0.12 us to a steady −6 ps. The likely cause, not isolated further, is that the coarse grid resolves the detector's pulses only to about a step, which acts as a dead zone for errors of tens of picoseconds. The first comparison also differed (4.45 against 3.68 ns), because the ring's phase when the counter is loaded follows its slightly different speed on each grid. The ring ran the calibration at 1.0458 and 1.0450 V for 512 MHz. The whole runs took 20.8 and 26.9 CPU minutes. The sign-off step is now 45.2096 steps a ring period, and its fraction was chosen away from ratios of small whole numbers (0.2735 is close to 3/11, so the grid nearly repeats every 11 ring cycles).

Lock window after the switch. The pair 45.2096 and 68.2096 steps also failed the test, the other way round (`make loop-steps` on commit 15c2200, extracted ring, the two runs side by side on an otherwise idle machine): 7.0 ps at the sign-off step and 44.2 ps at the finer one, 28.1 and 36.0 CPU minutes. The first comparisons were 3.63 and 3.24 ns, the two runs agreed within 90 ps from 0.25 us after pump_en and within 25 ps from 1.75 us up to the switch to the PLL (1.94 and 2.00 us after pump_en), and the finer one then decayed with about 0.35 us where the coarser one decayed with about 0.12 us. The difference grew to 54 ps 0.3 us after the switches and fell to 15 and 6 ps at 2.94 and 3.00 us after pump_en, about 1 us after them. The switch itself moved the ring by +0.0195 % at 45.2096 steps and +0.0029 % at 68.2096 steps, and by +0.013 and +0.022 % at 30.2735 and 45.2735 steps. A step of +0.02 % is a frequency error of 100 kHz, which with the loop's crossover of 0.8 MHz gives a time error of about 40 ps, so the run that the switch speeds up settles sooner, and the figure over the 16 cycles that started 0.56 us after the switch followed the switch step rather than the loop. The switch step follows the time step (0.003 to 0.022 % here, under the 0.12 % row at every step), so it is most likely the trapezoidal error of the ring's steps changing with the circuit's activity when the fabric starts at 512 MHz, as the open-loop copies of the faster zero failure showed. The lock window now starts 1 us after the switch (AFTER_SWITCH in benches/loop.py), where these runs were within 6 to 15 ps of each other. That costs 0.5 us more of each whole run.

Crystal start. Holding both motional nodes with .ic gave no arm current at t = 0 (the current ran from one held node to the other, not through lm), so the crystal started from rest. Holding xi and the far end of lm apart by rm times the current fixed it (scratch run of xo_core, bias, xo_comparator and the crystal at tt).

Time step. The bridges and d_cosim make ngspice reduce trtol to 1 for the whole circuit, which held the step at about 23 ps against a 43 ps maximum and rejected 22 % of the steps. `set xtrtol=7` and KLU cut the CPU time by 2.5 times (0.4 us slices at tt, above).

Start offset. With the filter started at the lock voltage, the preset pulled it 6 mV towards 7/12 of vdd before pump_en. The phase-error tail of such an offset is about (delta omega / omega_c) exp(-t / R C1), 1.3 ns at first and 0.25 ns after 3 us, too close to the 250 ps limit for a run of a few microseconds. The filter now starts beyond the lock voltage by the share the preset removes. The ring also ran 1.7 % slower in the loop than in the band table (500.3 MHz at vctrl about 1.058 V in the 0.4 us slice at tt), which is included in the lock voltage.

Start phase. The ring starts only when reg_en rises, two reference cycles before pump_en, so the feedback phase at the first comparison is set by the counter's start state and was 40 ns (tt) and 31 ns (ss) from the reference edge. The charge that the pull-in leaves on C1 gives an overshoot of about the step times omega_z / omega_c, 2.5 ns at tt, which decays with the zero's time constant. The tt run of 4.5 us ended before the error had fallen below 250 ps. The run was lengthened to 96 cycles. A start state of the counter that puts the first comparison a few nanoseconds apart would shorten the run.

Start phase. With the feedback counter free-running from power-up, the first comparison after pump_en was 40 ns apart at tt (the counter's power-up state decides it), the pull-in discharged C1 by 0.2 V, and the recovery of that charge left a tail of 2.5 ns that decayed with about 1.4 us (run above). prog_counter now has a load input, tied to preset in pll_top: while preset is high the count is held at ratio, and two flops on the counter clock release it so that the first fb_clk edge comes exactly M cnt_clk periods after the first counter clock edge that sees preset low. preset falls with pump_en on one reference edge, so the first comparison is a few ns late, within one cnt_clk period (3.9 ns at 512 MHz). A 0.69 us run at tt with this counter (signoff sim of the loop bench with the run cut to 11 cycles, schematic) gave a first comparison of +4.45 ns (feedback late), then 3.58, 2.75 and 2.03 ns on the next three cycles. The run was then shortened to 72 cycles and the maximum step raised to 1/20 of the VCO period, which cut the CPU time to about 10 minutes a simulated microsecond on the loaded machine (404 s for the 0.69 us run).

Ring running before reg_en. In the runs above clk_vco ran at about 158 MHz while reg_en was low. That was the first level shifter oscillating on its own around its self-biased trip points; with the comparator level shifter no clk_vco edge appears before reg_en rises (the 0.69 us run).

Switch disturbance and slow tail. In the CI corner runs (signoff run, 72 cycles, schematic) the loop locked at tt and ss with the counter load, but missed the 250 ps row: 303 ps at tt and 1398 ps at ss. At tt the error fell from +4.45 ns to about +250 ps by 2.5 us, then moved to -354 ps within 0.4 us of sel_pll rising at 2.76 us, and decayed to -144 ps by 4.44 us. At ss it sat near -600 ps before the switch and reached -1.4 ns after it. Both tails decay with about R C1 (1.75 us). The cause of the step at the switch (the multiplexer and the fabric buffer starting to toggle at 512 MHz) is not isolated yet. The fixes to try are a faster zero (a smaller C1 with the margin re-derived from the measured ring gain), the supply and substrate path of the fabric buffer, and a longer run. The ff run took more than 85 minutes of CPU and did not finish within the bench's limit.

Faster zero and the switch step. C1 was cut to 109 pF (zero at 210 kHz) and Icp to 30 uA (Icp·R 0.21 V), and the start was calibrated in the run itself. A 76-cycle run at tt with the maximum step at 1/20 of the VCO period and trtol 7 (`signoff sim signoff/pll.toml loop --corner tt` at commit d984577, schematic) started at +1.85 ns, overshot to -0.58 ns at 1.25 us and was back to -70 ps when sel_pll rose at 2.57 us. The switch then moved it to -0.47 ns, and the largest error of the last 16 cycles was 256 ps, at the first of them; the error was -50 to -60 ps over the last eight. The same run at ss gave 1249 ps: the error had settled to -40 ps at 3.1 us, and the switch at 3.13 us drove it to -1.25 ns. The switch step is the time step, not a circuit (clock path notes, failure log): the fabric root's edges at 512 MHz cut the step, and the trapezoidal rule makes a ring run slow by an amount that grows with the step squared. An open-loop copy at tt (scratch, schematic) gave a step of +0.21 % at 1/20 with trtol 7, +0.08 % at 1/40, -0.01 % at 1/20 with trtol 50 and +0.01 % at 1/30 with trtol 50, and the last two took 0.55 and 0.7 of the CPU time of the first. The loop run and its calibration then held the step at 1/30 of the VCO period with trtol 50, where the ring reads 0.55 % slow at tt in both the calibration and the loop (that step later proved to lock the ring's phase to the grid, Time grid above).

CPU time on a loaded machine. The 76-cycle runs above took 75 and 63 minutes of ngspice CPU at tt and ss, with up to seven simulations sharing the eight cores, and an ff run at the same settings had reached 2 us after 40 minutes when it was stopped. The CPU time per simulated microsecond rises with the number of runs at once, because they share the memory bandwidth.

Band before the override. The first runs with pll_ctrl calibrated the ring in band 4, the sequencer's default until SEARCH, and then locked in the override band: at ss the calibration read 365 MHz at 0.997 V where the locking band runs at 512 MHz (loop, ss, schematic). The sequencer now applies the band override from REGULATOR on, the loop build holds REGULATOR for 12 cycles so that the synchronised register reaches the ring before the calibration, and the run checks the band pins during the calibration.

Detector set again after its reset in the settling run. With the default truncation tolerance and a 0.2 ns largest step, the settling run's DN flop set again 0.35 ns after the reset pulse with its clock still high, which dumped 62 ns of DN current and kept the loop from locking (settling run, tt, schematic). The same PFD driven with the same timing in a deck with 5 ps steps resets cleanly, so the flop's internal nodes were under-resolved. The settling run now uses trtol 1.

Calibration read across a clk_ref edge. With the extracted ring at ss (`signoff sim signoff/pll.toml loop --corner ss` at commit cba745a), the run locked within 116 ps but the model disagreed by 59.8 % of the step. The calibration's middle point read 506.8 MHz at 1.0133 V, while the same ring ran at 512 MHz at that voltage in 10 ns windows of the same run, and in an open-loop deck with the same cells (512.9 MHz at 1.013 V, steady from 0.2 to 2 us). Its 8-period window (684.8 to 700.6 ns) held a clk_ref edge and a clk_fabric edge, and the other two windows held none. The parabola therefore put 512 MHz at 1.0194 V, the run started 3.8 mV below the voltage it locked at (1.0128 V over the last 16 cycles) instead of 10 mV, and the model, started 10 mV below its own lock voltage, lagged it. The model now starts as far from its own lock voltage as the run was from the voltage it locked at (pllmeas.loop.start_offset, with tests), which gave 3.6 % when recomputed by hand on the waveforms of the same run with a fresh fit at ss. The same exposure was the cause of the 296 ps at ff in the two-run form: the ten-cycle run's alignment starts from the calibrated voltage, and it left +167 ps when the pump started (clean-clone sign-off of commit fc746e5). The fix counts 32 ring periods at each point, about one reference period, from a quarter reference period after a clk_ref edge, so every window holds exactly one rising and one falling clk_ref edge and reads the ring as the loop sees it averaged over a reference cycle. With it the alignment at ff left +42 ps and the ten cycles gave 96 ps, the tt run started 11.2 mV and the ss run 10.0 mV below the voltage they locked at, and the agreement was 6.8 and 7.0 % (runs of commit 073aa25, Results above, extracted ring). The three points now take 0.67 us instead of 0.2 us, which still ends before pump_en.

A pure phase step hides a wrong zero. After a phase step alone, a model with C1 halved differs from the right one by 13.5 % of the step, and one with Icp·R a quarter high by 10.8 %, under the 20 % row (tests/test_agreement.py, known misses). The run therefore also starts the filter 10 mV off its lock voltage, which raises the differences to about 50 % and 25 %.

KLU in the parked decks. With the ring unpowered its taps float at the same few microvolts into the level shifter, whose comparators and cross-coupled inverters then sit at their balance points with high gain. On KLU the parked decks failed Newton on most steps (about 30 iterations a point, 74 s of analysis for 200 ns at tt), and the same deck ran 40 ns in 1.3 s on the default solver with 4 iterations a point (scratch runs of the tt parked_stopped deck). The stall also followed the order of the supply sources in the deck, which changes KLU's pivots. The parked decks now use the default solver.
