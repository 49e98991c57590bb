# Loop model

`model/pll_model.sv` is a real-number SystemVerilog model of every analog block of the IP. It runs in Icarus with `timescale 1s/1fs`, so every parameter is in SI units (seconds, hertz, volts, amperes, ohms, farads). The defaults are design values at tt, so a testbench can instantiate it with no parameters. The model bench (`benches/model.py`) replaces them with values fitted at its own corner.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| boost, reg_en, preset, pump_en, band[2:0], ratio[3:0], sel_pll, gate | in | controls from pll_ctrl |
| pump_limit | in | the detector's on-time limit, pll_ctrl's locked |
| crystal_on | in | testbench control, the crystal is present |
| ref_block | in | testbench control, holds the comparator's output low (a missing or extra reference edge) |
| clk_ref | out | comparator output |
| fb_clk | out | ÷M counter output |
| cnt_clk | out | div2 output |
| near | out | the last UP or DN pulse was shorter than the near delay, retimed on the falling edge of clk_ref |
| clk_fabric | out | bypass multiplexer output |
| vctrl | out, real | control voltage on C2 |
| phase_error_s | out, real | last fb_clk rising edge minus its clk_ref rising edge, positive when the feedback is late |

## Blocks

Crystal and comparator. The crystal's swing grows as A(t) = A0·exp(t/τ), with τ = 2Lm/(Rn − Rm) for the boosted and the steady amplifier, and is limited at XO_FULL_V. Boost also pulls the frequency by XO_DETUNE_PPM, the difference of Cm/(2(C0 + CL)) between the boosted and the steady load. The comparator toggles clk_ref at each half period once the peak-to-peak swing reaches COMP_THRESHOLD_V. crystal_on low drops the swing to zero, so clk_ref stops at its last level.

Detector and pump. A rising clk_ref sets UP and a rising fb_clk sets DN while pump_en is high. Both are cleared PFD_RESET_S after both are set, and pump_en low clears them at once. The pump's current into vctrl is ICP_A·(1 + PUMP_MISMATCH/2) with UP, −ICP_A·(1 − PUMP_MISMATCH/2) with DN, and PUMP_LEAK_A always. Each reset adds PUMP_KICK_C, the part of the locked-case charge that neither the mismatch nor the leakage explains. near samples, NEAR_DELAY_S after the rising edge of (UP or DN), whether the pulse has ended. With pump_limit high, a copy of (UP or DN) delayed by PUMP_LIMIT_S stops the pump's current while it is high, as the detector's output gates do, and UP and DN themselves stay set until the reset.

Filter. Between events the pump current I is constant, so the filter is integrated exactly. The total charge rises linearly and the voltage across R decays towards I·R·C1/(C1 + C2) with τ = R·C1·C2/(C1 + C2):

    vctrl(t) = v̄(0) + I·t/(C1 + C2) + C1/(C1 + C2)·d(t)
    d(t) = I·R·C1/(C1 + C2) + (d(0) − I·R·C1/(C1 + C2))·exp(−t/τ)

With preset high both nodes decay towards 7/12 of VDD with PRESET_TAU_S, and the pump is ignored. The controller never enables both.

Regulator and ring. vreg follows vctrl through one pole at REG_POLE_HZ, solved exactly for the waveform above, and falls with the same time constant when reg_en is low. The ring's clk_vco frequency in band b is

    ln f = ln F_MID_b + GAIN_b·x + CURV_b·x²/2,  x = vreg − 7/12·VDD

inside the control window, continued as a straight line in ln f outside it so that a strong curvature cannot fold the curve back. vreg is limited at VDD − REG_DROPOUT_V, and the ring stops below RING_MIN_V. The phase is the integral of f, taken by Simpson's rule on the exact vreg with steps of at most PHASE_STEP_S, and each clk_vco edge is placed by Newton's method on that integral. clk_vco is high for VCO_DUTY of each cycle. Every change of the pump, preset, reg_en or band ends the ring's wait, so an edge is never placed with a stale frequency.

Dividers and multiplexer. div2 toggles cnt_clk on each rising clk_vco edge. The counter is the flop-level copy of spice/prog_counter.spice: it counts down from ratio to zero, fb_clk is high for the counts 0 and ratio, and the load input (preset) holds the count at ratio through two flops, so the first fb_clk edge comes exactly M cnt_clk periods after the first counter clock edge that sees preset low. The multiplexer has two falling-edge synchronisers a side with cross-coupled enables, cleared by gate, as in spice/bypass_mux.spice.

## Parameters

| Parameter | Default | Fitted by the model bench from |
|---|---|---|
| VDD_V | 1.8 | the corner |
| F_MID_b, GAIN_b, CURV_b | model bench at tt, pll_top ring of this tree | the regulated ring with pll_top's loads, open loop at 7/12·VDD, and ±80 mV for the bands that some N can lock in (the others take the shape of the nearest fitted band) |
| ICP_A, PUMP_MISMATCH, PUMP_LEAK_A | 30.1 µA, 0, 0 | DC sweep of the pump over the window, at the lock voltage |
| PUMP_KICK_C | 0 | locked-case charge a cycle at the lock voltage |
| PFD_RESET_S, NEAR_DELAY_S | 303 ps, 1.63 ns | locked case and near case of the detector |
| PUMP_LIMIT_S | 0 (no limit) | UP's width in the limit case of the detector (feedback 8 ns late, limit on) |
| R_OHM, C1_F, C2_F | 6.96 kΩ, 109 pF, 1.46 pF | AC impedance of loop_filter at 1 kHz, 1.3 MHz and 200 MHz |
| REG_POLE_HZ | 120 MHz | phase lag at 10 MHz of the regulator loaded by the running ring's mean current and charge a cycle |
| COMP_THRESHOLD_V, XO_TAU_BOOST_S, XO_TAU_STEADY_S | 70 mV, 28.8 µs, 54.6 µs | a staircase of swings into the comparator (as in the comparator bench) and the amplifier's negative resistance at 16 MHz, steady and boosted (as in xo_rn), with τ = 2Lm/(Rn − Rm) and Lm, Rm from benches/crystal.spice |
| XO_FREQ_HZ, XO_DETUNE_PPM, XO_START_V, XO_FULL_V, COMP_DELAY_S | crystal model at tt | not fitted |
| VCO_DUTY | 0.5 | 0.48 in the controller runs, the bottom of the duty rows |
| PRESET_TAU_S | 122 ns | exponential fit to the r-c1 node's tail (from 50 % to 2 % of the start offset) with preset high, the slower of the two window ends |
| DIV2_DELAY_S, COUNTER_DELAY_S, MUX_DELAY_S | 150, 350, 400 ps | not fitted, since the loop removes a fixed delay |

The crystal's start-up does not enter lock_us, which counts from detune release, and the crystal's own bench (xo_start) judges the release. The threshold and the growth constants are fitted because they set the crystal's swing when the fabric switches to the ring, which sets the reference's share of the jitter there.

## Model bench

`benches/model.py` is the command bench `model`. It builds its decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the model at its corner, runs pll_ctrl around pll_model in Icarus and prints the loop figures. The loop bench imports `fit` and `step_response` from it. Beside the fit, one worker runs the crystal decks (threshold and amplifier) and the noise budget's comparator run. The noise budget's other runs (`simulate` in benches/noise.py) follow the controller runs, once for each N at the band and control voltage that N holds 2 µs after lock, and each budget is combined with the fitted loop at that lock point.

| Deck | What it runs | Fitted |
|---|---|---|
| ring_mid | bias, regulator, ring, level shifter and div2 wired and loaded as in pll_top (its wire capacitors, the two multiplexer flops, the multiplexer's clock inverter pair and the counter's clock inverters on clk_vco and cnt_clk), the regulator's input forced through 10 Ω, every band at 7/12·VDD (15 ns windows after 25 ns for a band change, the loop bench's time step) | F_MID of every band |
| ring_lock | the same for the two bands nearest each N at 7/12·VDD ± 80 mV (10 ns after each voltage step), in two decks | GAIN and CURV of those bands, from a parabola in ln f through the three points |
| pump_dc | one pump with UP held, one with DN held and one with both off, swept over the window, and the loop filter's impedance with 1 A of AC current | UP and DN currents, leakage, R, C1 and C2 |
| pump_locked | detector and pump with the clocks in phase, at the lock voltage of the band nearest each N, three detectors on the clock buffers | reset pulse width, net charge a cycle |
| pump_near | detector with the feedback lagging by 0.5 to 4 ns in 0.25 ns steps | UP pulse width at which near falls |
| pump_limit | detector with the feedback 8 ns late and the on-time limit on, five reference periods | UP's width under the limit (median of five cycles) |
| hold | loop filter with preset low, an idle pump and the regulator's input on one swept source at 125 °C, each behind its own probe | leakage into vctrl over the pump's sweep |
| preset | two loop filters started at the window's bottom and top, preset raised at 10 ns, 1.6 µs | PRESET_TAU_S, the slower of the two r-c1 tails |
| ring_load, regulator | regulator, ring, level shifter and div2 at the N = 32 lock point, then the regulator alone loaded by the ring's mean current and its charge a cycle | equivalent pole from the phase lag at 10 MHz |

The decks start as soon as what they need is known, at most three at a time (FIT_WORKERS). The two ring_mid decks and, in a third worker, pump_dc followed by pump_near, pump_limit, hold and preset start at once. The ring_lock decks follow the scan, and each band's curve is read as soon as its deck ends. The regulator runs start once the band nearest 512 MHz has its curve, and pump_locked once every N has its lock voltage.

`fit` takes the ratios it fits for and the number of bands nearest each ratio that get a curve (`ratios`, `bands_per_ratio`). The model bench fits N = 24, 28 and 32 with two bands each, since the controller's search may lock in either. The loop bench sets its band, so it fits N = 32 alone with one band: the mid-window scan, ring_lock on that band (one deck of 95 ns instead of two of 160 and 95 ns), pump_locked at its one lock voltage and the regulator. Its whole run starts as soon as that band's curve is known.

The controller run (model/model_tb.sv) drives por_n low at 1 ns and high at 2 µs, writes the ratio register on a 1 MHz reg_clk, and lets the crystal start from 1 µV. It reports detune release (the fall of boost), lock, the crystal's swing when sel_pll rises, and the band and control voltage 2 µs after lock. The model's pump parameters are taken at the lock voltage of the band nearest N. With clk_vco at 48 % duty, the run then disturbs the reference twice in lock and records every clk_fabric edge from the switch on. 3 µs after lock the comparator's output is held low from 5 ns before a rising edge to 40 ns after it, so one edge is missing. 9 µs after lock it is pulled low for 3 ns, 3 ns after a rising edge, which adds an edge just after the detector has reset, so UP stays on for almost a reference period, the longest an extra edge can give. The run ends 15 µs after lock.

| Figure | Definition |
|---|---|
| lock_us | worst of N = 24, 28 and 32, detune release to the rise of locked |
| bw_mhz, pm_deg | unity-gain frequency and phase margin of Icp·Z(s)·g·f_ref/s with the half-period sampling delay and the regulator's pole, at the band and control voltage held 2 µs after lock, one each for N = 24, 28 and 32 |
| spur_dbc | reference spur of the locked-case charge at the lock voltage taken as one impulse a cycle, one for each N |
| jitter_ps | the worst over N = 24, 28 and 32 of the noise budget of `benches/noise.py`, each at its own lock point |
| jitter_switch_ps | the worst over N of the same budget with the reference's share scaled by the steady swing over the swing when the fabric switches (no lower than the steady figure) |
| disturbed_pulse_ns | the fabric's shortest high or low pulse, worst over N, from one reference period before the missing edge to the end of the run |
| disturbed_fmax_mhz | the inverse of the fabric's shortest rising-edge period over the same span, worst over N |
| hold_drift_pct_ms | the ring's drift in HOLD at 125 °C, worst over N: the hold leakage at the control voltage held 2 µs after lock, over C1 + C2, times the ring's gain there |

The swing at the switch is the model's: the comparator starts at COMP_THRESHOLD_V, the swing grows with XO_TAU_BOOST_S through the release count and with XO_TAU_STEADY_S from the release to the switch. It leaves out the release's own transient (the boost capacitors drop, which raises the swing at xo, and the bias steps down, which lowers its growth for about 30 µs). doc/notes/noise.md compares it with xo_start's envelope.

The spur estimate counts the whole static charge as an impulse, which overstates the spur of a mismatch whose charge is cancelled within the same reset pulse.

The locked-case charge depends on the edges that drive the detector, not only on the pump. pump_locked drives the detector copies of all three lock voltages from one kit buffer on each clock. Run at tt with one copy per deck, each behind its own pair of buffers (a trial to run the three side by side, `signoff sim signoff/pll.toml model --corner tt`, schematic), the charges were −0.113, −0.107 and −0.043 fC against −0.555, −0.549 and −0.486 fC with the three copies on one pair of buffers, and spur_dbc fell from −50.7 to −64.9 dBc; every other figure stayed within 0.1 %. The pump bench's locked case (two detectors on the clk_ref buffer, one on the feedback buffer) gives −0.548 fC at 7/12 of vdd. The spur row is therefore read with the deck as it stands (three copies on one pair of buffers), and a deck that drives the detector from the IP's own clk_ref fan-out and counter output flop is the next step for this figure. The clock buffers therefore drive three detectors in every pump_locked deck (LOCKED_LOADS): one for each lock voltage with its pump, and a detector without a pump for each voltage short of three (the loop bench's fit). At tt with the three copies at a 10 ps step, one copy with two such detectors gave −0.5300 fC and a 400.80/433.13 ps UP/DN pulse, the same as the first copy of the three (scratch decks, schematic).

The locked case holds the step at 20 ps within 2.05 ns of every clock edge (from 50 ps before the source's edge) through the breakpoints of an unconnected PWL source, and lets the truncation error set the step between the edges, up to 100 ps. Everything the figures need happens there: the UP and DN pulses fall between 73.0 and 74.0 ns for the 72.5 ns edge, and the tail after 74.5 ns adds 0.02 fC. The run also ends 1 ns after the measured reference period (131 ns instead of 135 ns). Step check at tt, three copies in one deck, scratch runs of the working tree of commit 10883fc (schematic, shared machine):

| Deck | Time points | CPU | Charge at 1.046, 1.065, 1.067 V | UP / DN pulse |
|---|---|---|---|---|
| 10 ps throughout (the earlier deck) | 13532 | 96 s | −0.5300, −0.5089, −0.5069 fC | 400.80 / 433.13 ps |
| 5 ps throughout | 27032 | 133 s | −0.5373, −0.5164, −0.5145 fC | 400.90 / 433.28 ps |
| 20 ps at the edges, up to 100 ps between | 2825 | 27 s | −0.5351, −0.5153, −0.5134 fC | 400.89 / 433.08 ps |
| 10 ps at the edges, up to 100 ps between | 4293 | 32 s | −0.5383, −0.5175, −0.5156 fC | 400.86 / 433.28 ps |
| 5 ps at the edges, up to 100 ps between | 7264 | 54 s | −0.5397, −0.5188, −0.5168 fC | 400.89 / 433.30 ps |

The scratch decks ran to 135 ns with 1.3 ns windows at the falling edges; the bench's own deck (131 ns, 2.05 ns at every edge) printed −0.535, −0.515 and −0.513 fC and a 417 ps reset pulse. Halving the earlier deck's step moved its charge by 0.0075 fC (1.4 %), and the deck as it stands lies 0.0065 fC from the earlier figure and within 0.003 fC of every finer rerun. A uniform 25 ps step is not enough: one copy at 1.046 V gave −0.0064 fC against −0.0878 and −0.0917 fC at 10 and 5 ps.

Time points of each deck at tt before and after the changes above (`signoff sim signoff/pll.toml model --corner tt` and `loop --corner tt`, commit 10883fc and its working tree; extracted ring in the ring decks, schematic elsewhere):

| Deck | Model bench before | Model bench after | Loop bench's fit after |
|---|---|---|---|
| ring_mid (two decks) | 2984 + 2984 | 2984 + 2984 | 2984 + 2984 |
| ring_lock | 2524 + 1512 (bands 3 and 4, band 5) | the same | 1512 (band 5) |
| pump_locked | 13532 | 3093 | 3093 |
| pump_near | 11296 | 11296 | 11296 |
| pump_dc, ring_load, regulator | 282, 930, 81 | the same | the same |
| noise: reset | 18794 | 4593 | |
| noise: kicks, scan, tune, swing | 80766, 20050, 22556, 15073 | the same | |

Before, the loop bench's fit ran every deck of the model bench's fit (36125 time points); now it runs 23162. The model bench's figures at tt did not move apart from spur_dbc, which moved with the locked-case charge by 0.11 dB or less (−53.21, −51.91 and −50.43 dBc before, −53.10, −51.80 and −50.35 dBc after; lock_us 8.5, bw_mhz 0.7983, 0.7973 and 0.7921, pm_deg 62.95, 62.95 and 62.94, jitter_ps 9.798 in both). Before, with one other run on the machine, the bench took 345 s of wall time and 675 s of ngspice CPU; after, with three to four other simulations running, 285 s and 621 s, and pump_locked took 40 s against 145 s. With tests/faults/pump_up_mirror.patch applied to a copy of the same tree, the bench at tt printed bw_mhz 1.166 to 1.175 (over 1.1) and spur_dbc −31.51 to −29.11, so the fault is still caught. In the loop bench the whole run started 131 s after the fit began (ring_mid 88 s, ring_lock 43 s, with about four other simulations running); in the model bench before, the same point (both ring_lock decks done) came 157 s after the fit began.

### Hold leakage and drift

In HOLD the pump is idle and preset is low, so vctrl keeps only what leaks into it. The hold deck sweeps one source over the pump's sweep (the window ±50 mV in 25 mV steps) at 125 °C, the hottest temperature of the range, and reads the current into three parts behind their own probes: the loop filter with preset low, a pump with UP and DN low and its own pump_ref, and the regulator's input (bias current from a 10 µA source, a 1 kΩ load on vreg). The deck must show an analysis at 125 °C, and its sweep must equal the pump sweep's voltages, or the bench stops. `Fit.hold_leak(v)` interpolates the sum at a control voltage, and the bench prints hold_drift_pct_ms, the worst over N of 100·g·|I_hold|/(C1 + C2) per millisecond at the band and control voltage held 2 µs after lock. The logic bench takes the same leakage at its lock voltage as PUMP_LEAK_A.

The run `signoff sim signoff/pll.toml model --corner tt -j 2` (working tree of commit c4df18f, extracted ring, schematic elsewhere) gave at 125 °C:

| vctrl | Filter | Pump | Regulator | Sum |
|---|---|---|---|---|
| 0.700 V | −0.0751 nA | +0.0101 nA | 0.0000 nA | −0.0650 nA |
| 1.050 V | −0.1647 nA | +0.0094 nA | 0.0000 nA | −0.1553 nA |
| 1.400 V | −0.3070 nA | +0.0088 nA | 0.0000 nA | −0.2982 nA |

The filter's leakage sets the drift, and it pulls vctrl down, so the ring slows. The regulator's input is a gate, which the kit's models give no leakage. At the lock points the leakage was −0.1595, −0.1600 and −0.1541 nA at N = 24, 28 and 32 (1.0647, 1.0666 and 1.0458 V), which with C1 + C2 = 110.6 pF and gains of 2.371, 2.368 and 2.353 per volt gives 0.3419, 0.3426 and 0.3278 %/ms. hold_drift_pct_ms is 0.3426 %/ms at N = 28 against the row's 1 %/ms. The same figures came from the bench after the limit case got its own deck (below), and the pump bench's own hold section, a separate deck, read the same filter leakage at 1.05 V and 125 °C (−0.1647 nA, doc/notes/pump.md).

At ff (`signoff sim signoff/pll.toml model --corner ff -j 2`, the same tree, vdd 1.89 V) the sum was +0.0127, −0.0474 and −1.3800 nA at 0.738, 1.113 and 1.462 V, the filter's share +0.0026, −0.0568 and −1.3890 nA. At the lock points it was −0.0481, −0.0424 and −0.0429 nA (N = 24, 28, 32), with C1 + C2 = 97.8 pF, so hold_drift_pct_ms was 0.0950 %/ms at N = 24. Note that the leakage doubles about every 50 mV near the window's top at ff: −0.12 nA at 1.338 V, −0.40 nA at 1.413 V (the window's top is 1.4175 V) and −1.38 nA at the sweep's end, 45 mV above it. At the window's top that is 4.1 mV/ms on C1 + C2, about 0.8 %/ms at a gain of 2 per volt. The row is judged at the lock points, which the band search keeps near mid-window. ss was not run.

### Ring decks without the rest of pll_top

The ring decks first ran the whole of pll_top open loop, 888 transistors of which the detector, counter and multiplexer hold 693, at about 40 ms a time point under load (ring_mid 2984 points in 91 and 118 s). They now run the oscillator alone with the cells that load its clocks in pll_top (the multiplexer's two clk_vco flops held in reset, its inverter pair, the counter's two clock inverters and the clock pins' capacitance on ck), about 190 transistors. At tt the two decks gave the same frequencies to 0.02 % (band 5 at 0.97, 1.05 and 1.13 V: 421.30, 517.02 and 611.51 MHz against 421.30, 517.02 and 611.55 MHz with pll_top; bands 3 and 4 within 0.09 MHz), and every figure of the bench stayed (lock_us 8.563, bw_mhz 0.792 to 0.7979 against 0.7921 to 0.7983, pm_deg 62.94, spur_dbc −50.35, jitter_ps 9.786 against 9.798). ring_mid took 24 and 30 s of wall time against 91 and 118 s, and the whole bench 284 s of CPU against 507 s, both with other simulations sharing the machine (`signoff sim signoff/pll.toml model --corner tt`, commit e5626fd and its working tree, extracted ring, schematic elsewhere).

The bands bench found that a band switch's floating bottom plate, left at 0 V by the operating point, takes microseconds to recover and reads band 7 up to 0.17 % slow at 30 ns (doc/notes/ring.md). The ring decks here start from the same kind of operating point and have not been checked for it; their windows open 55 ns in for the first band and 25 ns after each band change, and a bias of that size moves the lock voltage by under 1 mV and the gain, a ratio of two points, by far less.

The noise runs now take the band and control voltage for 512 MHz from these curves, where they ran a scan of every band and a tuning run of their own (20050 and 22556 time points); noise.py run alone still finds them itself.

### Cost of the bench and the pump fault

With the noise budget at three ratios the bench took 465, 445 and 559 s of CPU (ngspice and Icarus) at tt, ss and ff in the clean-clone `.ci/run` of commit ab0f9a3, against 192, 182 and 248 s at N = 32 alone (commit 0bd7081): the three kick runs take about 47 s each at tt, and the disturbed controller runs about 16 s each. In that sign-off the planted pump mirror fault (tests/faults/pump_up_mirror.patch) still ran this bench at every corner and was caught by the bandwidth row: bw_mhz 1.175, 1.173 and 1.166 at tt, 1.345, 1.143 and 0.901 at ss, and 1.028, 1.089 and 1.077 at ff (N = 24, 28, 32). That rerun cost another 21 CPU minutes, so the fault now aims at the pump bench's mismatch row (UP twice DN), whose bench takes under two minutes a corner.

### Where the CPU goes

The decks of the run `signoff sim signoff/pll.toml model --corner tt -j 2` (working tree of commit c4df18f, extracted ring, schematic elsewhere) were rerun one by one from its folder, two at a time, and the controller runs from their compiled images. CPU is user plus system time, with other simulations sharing the machine, which reads up to three times high.

| Part | CPU at tt |
|---|---|
| noise: kicks at N = 24, 28, 32 | 61.7, 53.4, 57.8 s |
| pump_near, the near and limit cases in one deck | 108.7 s |
| Icarus controller runs at N = 24, 28, 32 | 15.9, 12.7, 13.9 s |
| pump_locked | 33.5 s |
| noise: reset at N = 24, 28, 32 | 12.3, 10.4, 10.0 s |
| ring_mid, two decks | 9.5, 11.2 s |
| ring_lock, two decks | 9.0, 5.7 s |
| crystal threshold | 11.9 s |
| noise: swing | 5.7 s |
| pump_dc, ring_load, hold | 2.3, 1.9, 1.6 s |
| the rest (amplifier, preset, regulator and the budget's .noise runs) | 6.8 s |

The controller runs spend 0.5 s before the detune release (a rerun to 320 µs). The rest is the ring after it, up to the end 15 µs after lock, which the disturbed-edge figures need. pump_locked spends its time points at the clock edges (about 490 of its 3093 in each 5 ns after an edge), and a 0.25 or 0.5 ns largest step between them saved nothing (27 and 32 s against 24 s for the deck as it stands, scratch reruns).

pump_near held the near case and the limit case in one transient. Their edges fall at different times, the truncation error (trtol 0.5) cuts the step at each, and the deck took 12485 time points. The limit case now runs in a deck of its own (pump_limit) for five reference periods, which gives the median of five cut pulses where the longer deck gave sixteen, and both decks run in the pump's worker one after the other. The loop and logic benches, which call the same fit, save the same.

| Corner | Deck | Time points | CPU | Near delay | UP under the limit |
|---|---|---|---|---|---|
| tt | one deck (before) | 12485 | 116.3 s | 2.2539 ns | 2.9216 ns |
| tt | pump_near + pump_limit | 6873 + 3884 | 22.9 + 15.1 s | 2.2534 ns | 2.9205 ns |
| ff | one deck (before) | 13300 | 121.9 s | 1.6444 ns | 2.1890 ns |
| ff | pump_near + pump_limit | 7306 + 4084 | 22.3 + 14.6 s | 1.6449 ns | 2.1905 ns |

The tt rows are scratch reruns of the decks of the runs before and after; the tt limit deck of that rerun had four periods (2.9205 ns, and 2.9205 ns with five in the bench's own deck). The ff rows are the bench's own decks at ff, with the one-deck version built by the fit of commit c4df18f, rerun side by side. The cut pulses differ from cycle to cycle by up to 6 ps. The change was held to 5 ps on either figure, and both moved by under 2 ps, so the printed figures moved by at most one in the fourth digit (disturbed_pulse_ns at ff).

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| lock_us | 8.375 | 8.375 | 8.5 | 8.5 |
| bw_mhz, N = 24 to 32 | 0.792 to 0.7979 | 0.792 to 0.7979 | 0.7117 to 0.7518 | 0.7117 to 0.7518 |
| pm_deg | 62.94 to 62.95 | 62.94 to 62.95 | 58.05 to 58.53 | 58.05 to 58.53 |
| spur_dbc | −53.1 to −50.35 | −53.1 to −50.35 | −53.04 to −49.66 | −53.04 to −49.66 |
| hold_drift_pct_ms | 0.3426 | 0.3426 | 0.095 | 0.095 |
| disturbed_pulse_ns | 0.8838 | 0.8838 | 0.8876 | 0.8875 |
| disturbed_fmax_mhz | 542.4 | 542.4 | 540.3 | 540.3 |
| jitter_ps, jitter_switch_ps | 9.842, 9.842 | 9.842, 9.842 | 7.06, 7.06 | 7.06, 7.06 |
| fit and crystal decks (the bench's own count) | 209 s | 143 s | 249 s | 191 s |
| bench in all, user + system | 472.6 s | 410.2 s | 574.5 s | 483.2 s |

The runs are `signoff sim signoff/pll.toml model --corner C -j 2` (before: commit c4df18f; after: its working tree), with the ff run before from a copy of the configuration whose command runs the model script of commit c4df18f. Other simulations shared the machine in every run, so the totals read up to three times high and compare only roughly.

The rest lay in benches/noise.py: the three kick runs (about 170 s at tt) and the reset-pulse runs at each N (about 33 s), which measure the same detector's on-time as pump_locked.

The bench now passes its fit's reset pulse (pump_locked, the mean of UP and DN at the three lock voltages) to the noise budget, which then runs no reset deck, and the kick run takes 30 kicks 3 + 1/30 cycles apart at reltol 3e-4 instead of 40 kicks 6 + 1/40 cycles apart at 1e-4 (doc/notes/noise.md gives the settings compared). Rerun alone at tt from the bench's folder, the kick deck took 17.7, 20.5 and 17.3 s at N = 24, 28 and 32 against 52.3 s (N = 24) and 51.8 s (N = 32) before, and a reset deck 9.1 s.

| Figure | tt before | tt after | tt before, quiet | tt after, quiet | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| jitter_ps | 9.842 | 9.834 | 9.842 | 9.834 | 15.45 | 15.47 | 7.06 | 7.056 |
| jitter_switch_ps | 9.842 | 9.834 | 9.842 | 9.834 | 16.09 | 16.11 | 7.06 | 7.056 |
| bench's ngspice count, in all | 390 s | 215 s | 300 s | 194 s | 319 s | 229 s | 383 s | 302 s |
| of it, fit and crystal decks | 157 s | 119 s | 99 s | 103 s | 112 s | 122 s | 149 s | 187 s |
| of it, the noise budget (the difference) | 233 s | 96 s | 201 s | 91 s | 207 s | 107 s | 234 s | 115 s |
| bench in all, user + system | 432.8 s | 251.6 s | 328.1 s | 222.9 s | 351.1 s | 263.6 s | 416.7 s | 342.5 s |

The runs are `signoff sim signoff/pll.toml model --corner C -j 2` on the working tree of commit 899f7ee (the shared tt runs) or c755a85 (the rest, a commit that changed only the crystal start-up bench), and the runs before use a copy of the configuration whose command runs the model and noise scripts of that commit. Every other figure (lock_us, bw_mhz, pm_deg, spur_dbc, hold_drift_pct_ms, disturbed_pulse_ns, disturbed_fmax_mhz) printed the same in both. Other simulations shared the machine (load about 4.5 on 8 cores) in every run but the two quiet ones, in which the bench ran alone (load about 2), so the fit's own decks took 99 to 187 s for the same work. The saving is best read from the noise budget's part: 110 s at tt on the quiet machine, and 137, 100 and 119 s at tt, ss and ff with the machine shared.

### Missing and extra reference edges

Runs of `signoff sim signoff/pll.toml model --corner C` on commit ee9c07b, with the same figures in the clean-clone `.ci/run` of commit ab0f9a3 (model, fitted at the corner; clk_vco at 48 % duty). The fabric's shortest pulse and period are taken from one reference period before the missing edge to the end of the run, and in lock before it.

| Corner | N = 24 | N = 28 | N = 32 | Detector's limit (UP width) |
|---|---|---|---|---|
| tt | 1.177 ns, 2.453 ns | 1.009 ns, 2.104 ns | 0.884 ns, 1.844 ns | 2.92 ns |
| ss | 1.164 ns, 2.429 ns | 1.009 ns, 2.105 ns | 0.895 ns, 1.865 ns | 3.98 ns |
| ff | 1.188 ns, 2.482 ns | 1.017 ns, 2.115 ns | 0.888 ns, 1.851 ns | 2.19 ns |

In lock before the disturbance the shortest pulse is 48 % of the ring's period (0.937 ns at N = 32). disturbed_pulse_ns reads 0.884, 0.895 and 0.888 ns at tt, ss and ff, and disturbed_fmax_mhz 542, 536 and 540 MHz. The controller stayed in PLL at every corner and N (states 0 to 5 only).

Without the detector's limit (the same runs with pump_limit tied low in model_tb, and the release after 512 pulses), the missing edge took the loop out of lock at every N at tt and ss: near stayed low for the relock count, the controller went to BYPASS and searched again, and the fabric switched back to the crystal and later to the ring a second time. The shortest pulse on the ring was then 0.836 ns at tt and 0.879 ns at ss (N = 32), and the extra edge 9 µs after the first lock fell while the loop was searching again, so it was not seen in lock. The pulse row was met without the limit only because the loop left lock; the limit keeps the fabric on the ring.

## Step response and agreement

`step_response(fit, folder, band, n, v_start, step_s, t_stop, dt)` runs pll_model alone (model/step_tb.sv) with the filter and regulator at v_start. A first run without the pump gives the feedback edges, and the crystal's start is then delayed so that the first comparison after pump_en is step_s. The first UP or DN pulse moves the ring before the later edge of the pair, so the delay is corrected until the measured first comparison equals step_s to 0.1 %. It returns the phase error at each reference edge, with times counted from the first comparison.

`pllmeas.agreement.agree_pct` is the largest difference of two such responses over their common reference edges in a window, in percent of the step. Edges are common when they lie within a tenth of the edge spacing, and a missing edge, an uncovered window or a window shorter than `min_window_s` raises ValueError.

A model with C1 halved, and one with Icp·R raised by 25 %, differ from the design after a pure phase step of 2 ns by only 13.5 % and 10.8 % of the step over 3·R·C1 (step_response with the design values at tt: 30.1 µA, 6.96 kΩ, 109 pF, 1.46 pF, band 6 of a bands bench run at tt). The averaged continuous loop gives 12.1 % and 9.3 %. The 20 % agreement row therefore cannot tell such a model from the right one after a phase step alone, and those two tests stay as known misses (strict xfail in tests/test_model.py and tests/test_agreement.py). With the filter started 10 mV above the lock voltage as well, so that the step holds a frequency step too, the same models differ by 50 % and 26 % of a 2 ns phase step. A transistor comparison that starts off the lock voltage separates them.

## Loop design

The open loop is L(s) = Icp·Z(s)·g·f_ref/s·exp(−s·T_ref/2)/(1 + s/ω_reg), where g = d(ln f)/d(vctrl) of the ring at its lock point, so Kvco/N = g·f_ref for every N. It crosses unity near Icp·R·g·f_ref/2π. The phase margin is the zero's lead less the C2 pole, the half-period sampling delay (11° at 1 MHz) and the regulator's pole.

The ring gains at the lock points, fitted by the model bench in the band nearest each N (schematic):

| Corner | N = 24 | N = 28 | N = 32 | Icp·R | R, C1, C2 | Regulator pole |
|---|---|---|---|---|---|---|
| tt | band 3, 2.66 /V | band 4, 2.51 /V | band 4, 2.28 /V | 0.209 V | 6.96 kΩ, 100 pF, 1.51 pF | 120 MHz |
| ss | band 4, 3.01 /V | band 5, 2.67 /V | band 6, 2.20 /V | 0.199 V | 8.32 kΩ, 112 pF, 1.69 pF | 94 MHz |
| ff | band 0, 2.09 /V | band 1, 2.06 /V | band 2, 2.05 /V | 0.220 V | 5.82 kΩ, 88.5 pF, 1.34 pF | 155 MHz |

These runs had C1 at 55 units (100 pF at tt) and C2 at one unit. The ring gains and pump figures do not depend on the filter, and the table below scales C1 and C2 from them.

Over the corners and N the product Icp·R·g spans 0.438 to 0.599 V/V, a ratio of 1.37. With the pump's mismatch spread of −3 to +7 % on top of the corners, the budget is −7 to +12 %, so the product spans 0.407 to 0.671 V/V, a ratio of 1.65 against the 2.2 of the bandwidth window. Icp·R is set so that this span sits in the middle of the window on a log scale. With the present 30 µA the crossover runs from 1.10 to 1.50 MHz, over the limit at every corner. Scaling the pump to 0.6 of its present current (18 µA at tt, Icp·R 0.125 V) puts the nominal crossover at 0.67 to 0.91 MHz and the budgeted spread at 0.63 to 1.02 MHz.

The zero is then set by the lowest crossover at ff, where R and C1 are both low and R·C1 is 0.52 µs (zero near 310 kHz). C1 of 109 pF keeps 57.6° there at −7 %, and C2 of one 1.46 pF unit puts its pole near 16 MHz, where it costs 2° at the lowest crossover. These are evaluations of the formula above with the fitted values, not simulations:

| Icp at tt | C1 | C2 | Nominal crossover | Spread −7 to +12 % | Least phase margin | 3·R·C1 at tt |
|---|---|---|---|---|---|---|
| 30 µA | 109 pF | 2.92 pF | 1.08 to 1.45 MHz | 1.01 to 1.61 MHz | 49.9° | 2.28 µs |
| 30 µA | 100 pF | 1.46 pF | 1.11 to 1.50 MHz | 1.03 to 1.67 MHz | 56.1° | 2.09 µs |
| 17 µA | 100 pF | 1.46 pF | 0.64 to 0.86 MHz | 0.60 to 0.96 MHz | 55.2° | 2.09 µs |
| 18 µA | 100 pF | 1.46 pF | 0.68 to 0.91 MHz | 0.63 to 1.02 MHz | 55.9° | 2.09 µs |
| 18 µA | 109 pF | 1.46 pF | 0.68 to 0.91 MHz | 0.63 to 1.02 MHz | 57.6° | 2.28 µs |
| 18 µA | 120 pF | 1.46 pF | 0.67 to 0.91 MHz | 0.63 to 1.02 MHz | 59.4° | 2.51 µs |

The filter is 109 pF and 1.46 pF (spice/loop_filter.spice), and the pump needs 18 µA at tt. 3·R·C1 is 2.28 µs at tt and 2.8 µs at ss, a little over the 2 µs aimed at, because a faster zero costs margin at ff. The ring's gain is the larger lever: at the 1.2 to 1.8 per volt of the earlier ring the present 30 µA was right.

## Results

Runs are `signoff sim` of a copy of signoff/pll.toml with the `model` bench added, schematic, with the ring of this tree as it stood in each run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_mhz, N = 24, 28, 32 | 1.400, 1.332, 1.200 | 1.499, 1.338, 1.105 | 1.183, 1.166, 1.161 | 0.5 to 1.1 |
| pm_deg, N = 24, 28, 32 | 59.9, 60.5, 61.6 | 58.3, 60.2, 62.6 | 59.5, 59.6, 59.6 | ≥ 55 |
| spur_dbc, N = 24, 28, 32 | −52.0, −51.2, −52.1 | −51.2, −50.7, −51.1 | −52.6, −51.8, −50.8 | ≤ −35, stretch |
| jitter_ps | 8.30 | 12.2 | 6.02 | ≤ 20 |
| lock_us | 8.81 | none | 8.56 | ≤ 30 |
| band at N = 24, 28, 32 | 3, 4, 4 | 4, 5, 6 | 0, 1, 2 | |

The tt and ff columns are `signoff sim` model --corner tt and ff with the final filter (C1 60 units, C2 one unit) and the shortened ring decks. They took 317 and 520 s of ngspice CPU in the fit decks and 466 and 672 s in all, with four to five other simulations sharing the machine, which reads up to three times high. The bench has not been timed on an idle machine, so whether it keeps to 6 CPU minutes a corner there is not known, and ff is the corner most likely to exceed it. The controller released the crystal 333 µs after power-up and locked 8.63, 8.50 and 8.82 µs later at N = 24, 28 and 32 at tt (8.57, 8.19 and 7.32 µs at ff), in the bands nearest each N.

The ss column is from a run with C1 at 55 units, before the testbench's reset was mended (Design failures), so it has no lock_us, and its bw_mhz and pm_deg are taken in the band nearest each N at its fitted lock voltage (604 s of ngspice CPU in all). An earlier ff run with the longer ring decks reached the bench's 20-minute limit inside the noise budget. A second ss run with the final filter and testbench (build/signoff/model-model-ss2) stopped in its ring_lock deck: the operating point printed "Error: 7.77041e+182, 2 out of range for ^" in the body resistor of pump_ref's divider (res_xhigh_po, the pump_ref of the tree at 18:05 UTC), and the bench fails on any ngspice error even though the transient then ran to its end. The ss column therefore stays from the earlier run.

## Design failures

Controller does not start. model/model_tb.sv first declared por_n with a low initial value, so the asynchronous resets never saw a falling edge. The release counter's boost stayed unknown, the state went X near 30 µs and the reference watchdog set xo_fail at 69.5 µs. por_n now starts unknown and falls at 1 ns, and the controller then releases, searches and locks (N = 32 and 24 in 8.7 and 8.6 µs from release with the tt fit).

Bandwidth over the limit. The ring of this tree has a gain of 2.05 to 3.01 per volt at its lock points, against 1.2 to 1.8 when the pump was set to 30 µA. Recorded attempts on the bandwidth row:

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | none: Icp 30 µA, C1 109 pF, C2 2.92 pF | 1.19 MHz at N = 32 and 1.38 MHz at N = 24, tt (57.5° and 55.3°) | loop figures evaluated on the fit of `signoff sim` model --corner tt, schematic |
| 2 | C1 100 pF, C2 1.46 pF | 1.105 to 1.499 MHz at ss, 1.164 to 1.186 MHz at ff | `signoff sim` model --corner ss and ff, schematic |
| 3 | C1 109 pF, C2 1.46 pF | 1.200 to 1.400 MHz at tt, 1.161 to 1.183 MHz at ff | `signoff sim` model --corner tt and ff, schematic |

None of these moves Icp·R, which sets the crossover. The fix is the pump at 18 µA (Loop design), which belongs to the pump's own netlist, and the row is not out of reach.

ngspice steps. The first near-case deck held the time step at 20 ps and stopped with "timestep too small" on the feedback source at 229 ns (tt). With the default step control and a 0.1 ns print step, as in the pump bench, it runs through.

DC sweep. The first pump deck held every detector of the transient cases during the DC sweep, and each of its 80 points needed gmin stepping (2 minutes at tt). The sweep now runs on the pumps alone in steps of 25 mV.

Overflow in the operating point at ss. In `signoff run` (two runs on a clean clone) the fit's ring deck at ss printed "Error: 1.72793e+219, 2 out of range for ^" in xo_core's xrg2 (res_xhigh_po, the gate filter of the amplifier's load mirror), and the bench fails on any ngspice error. The message comes from the first plain Newton solve of the transient's operating point, before source stepping: that resistor's body term holds (v·Efac)² and its resistance falls to zero near 1 kV, so a diverging iterate runs away; the same deck run by hand at ss did not print it. Without gmin stepping alone (commit 6f1fc5e) it still came.

First fix, skipping the first plain solve (`noopiter`, commit d7bb895): in the clean-clone sign-off of commit 0ed19e6 (stopped before its end, once this was seen) the ss model and loop runs gave all their figures, but at ff the second ring_lock deck, now split in two halves, then found no operating point at all: source stepping stopped on a singular matrix at xo_core's pr and ngspice's transient ramp on "timestep too small". The island pd, pr, pg of xo_core (two 1 MΩ resistors and a gate) has no dc path while the supply is stepped up from zero. Fix (commit 2370890): `rshunt=1e9` (1 GΩ from every node, under 2 nA a node) gives it one; the ring decks go straight to source stepping, with ngspice's own sequence as the fallback (`ngspice_op`, with short tests). Run by hand on the decks that had failed, source stepping completed at ss and ff, and at tt the transient ramp found the point; `signoff sim` model at tt, ss and ff then ran without a fallback (lock 8.88, 8.69 and 8.50 µs).

Transient operating point at ff. With the extracted ring, ring_load at ff failed source stepping under signoff's own .spiceinit (ngbehavior=hsa and its options), and ngspice 45 then went on to its transient operating point, which ran for over ten minutes (13 minutes in the pump fault's run of the clean-clone sign-off of commit fc746e5, 5 minutes in a scratch run of the same deck before it was stopped). Outside signoff's .spiceinit the same deck completed source stepping in 2.6 s. Under it, ngspice's default sequence (without noopiter) also failed source stepping and went on to the transient operating point, while gmin stepping completed in 2.4 s. Fix: each start is an `optran` line in the control section (Newton first, gmin steps, source steps, and a zero transient step, which leaves out the transient operating point): straight to source stepping, then gmin stepping, then ngspice's own sequence. The first fails at ff in 0.6 s and the second runs (scratch runs of that deck under signoff's .spiceinit; `signoff sim` of the model bench at ff with the pump fault applied fell back to gmin stepping and went on).

Locked case in one deck a voltage. Run with one detector and pump a deck, each on its own pair of clock buffers, so that the three lock voltages could run side by side, the charge at 1.046 V fell from −0.530 to −0.088 fC and the UP/DN pulses went from 400.8/433.1 ps to 407.2/415.9 ps (scratch deck at tt, 10 ps step, working tree of commit 10883fc, schematic): the buffers' edges are faster with one load. A deck a voltage with two detectors without pumps as the missing loads reproduced the three-copy figures exactly but cost nearly as much CPU as the three copies (89 s against 96 s), because the detectors' flops, not the pumps, take most of the time. The three copies therefore stay in one deck, which the loop bench's fit fills with detectors without pumps.

Step grid that missed the buffers. The first grid held 20 ps only from 0.4 ns after each rising source edge, while the clock buffers switch from the edge on, and it left the falling edges out. Their edges then ran at the 100 ps maximum, and the charge read −0.7175 fC with a 440.9 ps DN pulse against −0.537 fC and 433.3 ps at a uniform 5 ps (scratch runs of the three-copy deck at tt). The windows now start 50 ps before every rising and falling source edge.
