Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner. A second reading of the plan and the
specification added cases R2-1 to R2-4. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. A test marked pending
is not built yet and stands in ``signoff/pending``. Findings 1, 2, 6, 7, 9,
12 and R2-1 to R2-4 are covered by the benches named below, and 5 and L9 by
the same benches on the drawn ring, which every bench of signoff/pll.toml
simulates extracted. M1 to M6, M8 and M9 are covered by the runs named in
their rows (M8 with two rows pending at ff), and M7 is pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With R 7.5 kOhm, C1 140 pF, C2 5.5 pF and a 10 MHz regulator the
       margin is 54 deg at nominal gain and 50 deg at +30 % gain.
     - blocks phase_margin
     - C2 about 3 pF, C1 about 250 pF, R about 7 kOhm, regulator
       bandwidth of 20 MHz or more.
     - ``regulator`` bench (row regulator_bandwidth); ``model`` bench
       (pm_deg, bw_mhz at every corner and N).
   * - 2
     - A constant-gm pump current makes Icp·R follow absolute
       temperature, a 1.8:1 spread against a 2.2:1 bandwidth window.
     - blocks bandwidth
     - Pump current from a fixed fraction of VDD across a res_high_po
       resistor, the filter resistor's type.
     - ``pump`` bench (rows pump_icpr, pump_icpr_mismatch); ``model``
       bandwidth rows; the pump mirror fault (tests/faults/pump_up_mirror.patch),
       caught by the pump's mismatch row and shown once to move the model's
       bandwidth (doc/notes/model.md).
   * - 3
     - A standard PMOS ring sits near threshold at mid-window, so its gain
       is 8 to 17 per volt and bandwidth, margin and jitter fail.
     - blocks bandwidth, jitter
     - Low-Vt ring devices.
     - ``bands`` bench (rows ring_gain_low, ring_gain_high, the high one
       unmet); ``model`` bench rows.
   * - 4
     - Standard NMOS input pairs in the OTA and the pump's buffer need
       0.77 to 0.80 V at the cold corners, above the window's bottom.
     - degrades margin
     - Low-Vt NMOS input pairs.
     - ``regulator`` bench tracking error and ``pump`` bench mismatch at
       the window bottom; crossing runs partly done (doc/notes/crossings.md).
   * - 5
     - Bands judged at the window's ends let the lock point sit 34 % above
       mid-window at ss, and extraction narrows the span.
     - blocks bandwidth
     - Bands specified at mid-window: some band at 465 MHz or more and
       some at 427 MHz or less at every corner, span of 2.5 or more with
       steps of 21 % or less at tt. Out of reach is decided by a failed
       lock after a second search.
     - ``bands`` bench (rows band_mid_fast, band_mid_slow, band_mid_span,
       band_mid_step, band_tuning) on the extracted ring (layout/ring.py);
       ``logic`` bench unreachable-ratio case.
   * - 6
     - A stopped crystal never reaches HOLD, since the sequencer runs on
       clk_ref, and the last DN pulse drains vctrl.
     - blocks loss_of_reference
     - Monitor on fb_clk that samples a toggle of clk_ref and clears
       pump_en and resets the PFD directly.
     - ``logic`` bench missing-crystal cases (row loss_of_reference) and
       the loss-of-reference fault (tests/faults/lor_sample_count.patch).
   * - 7
     - A ratio write during SEARCH or CLOSE left the sequencer in CLOSE
       for good.
     - blocks logic_bench
     - Shadow ratio loaded on entry to SEARCH, writes return through
       bypass, CLOSE times out to one more search and then cal_fail.
     - ``logic`` bench: a ratio write in every state and the unreachable
       ratio.
   * - 8
     - A tenfold step of the crystal amplifier's bias at release collapses
       the drain and gives clk_ref runts and dropouts.
     - corrupts logic
     - Bias steps down gradually. The fabric gate opens 16 cycles after
       release.
     - ``xo_start`` bench (rows xo_clk_ref_period, xo_clk_ref_pulse).
   * - 9
     - A crystal missing from power-up hangs with the boost on and no
       status.
     - degrades margin
     - Registers on reg_clk, DETUNE timeout sets xo_fail.
     - ``logic`` bench case with no crystal from reset (xo_fail).
   * - 10
     - At 530 MHz AND, OR and buffer cells and the enable flops' delay
       shorten fabric pulses below 0.80 ns at ss.
     - blocks bypass_switch
     - NAND2 and inverter pairs, a 48 to 52 % level shifter, a 30 ps skew
       budget.
     - ``mux`` bench at every corner and with mismatch (rows mux_pulse,
       mux_pulse_mismatch, fabric_skew), ``bands`` duty rows, ``loop``
       run (row bypass_switch).
   * - 11
     - ratio[3:0] could not carry M = 16.
     - blocks loop_lock
     - ratio[3:0] carries M - 1.
     - ``counter`` bench at M = 4, 12, 14 and 16; ``loop`` run at N = 32.
   * - 12
     - Benches, mismatch and faults add to about 190 CPU-minutes.
     - degrades margin
     - Short benches for faults, mismatch at band edges only, loop bench
       time measured first; every bench simulates only what its rows read,
       with each coarser step checked against a finer rerun in the block's
       notes.
     - ``.ci/run`` prints each configuration's wall time and CPU minutes.
       Clean-clone runs of commit b49c1a8 on eight cores (29.1 min,
       154 CPU min) and of da20586 pinned to two cores (76.5 min, 149 CPU
       min), recorded in doc/notes/loop.md and the README.
   * - R2-1
     - The comparator toggles on a few millivolts, so the boost can end
       before the swing is useful and amplified noise can hide a missing
       crystal.
     - degrades margin
     - Comparator threshold between 50 and 100 mV peak to peak.
     - ``comparator`` bench at every corner and with mismatch (rows
       comparator_threshold, comparator_threshold_mismatch).
   * - R2-2
     - A crystal that stops before lock or in bypass is never flagged, and
       in CLOSE the pump drains vctrl.
     - blocks loss_of_reference
     - Loss detection armed in every state after DETUNE, timed from
       cnt_clk or reg_clk outside lock.
     - ``logic`` bench removes the crystal in each state.
   * - R2-3
     - Leaving HOLD for SEARCH keeps the fabric on the ring, which then
       sees trial bands up to 650 MHz.
     - blocks bypass_switch
     - On leaving HOLD, wait for good reference cycles, clear sel_pll and
       see the multiplexer on the crystal before any band change.
     - ``logic`` bench asserts that order.
   * - R2-4
     - Lock lost with the reference present is ignored, and temperature
       drift can push the control out of its window.
     - degrades margin
     - Clear locked after a run of cycles without near, return to bypass
       and search again. A row that a band chosen at one temperature
       extreme still reaches its frequency at the other.
     - ``logic`` bench relock case and the ``bands`` row band_drift.

Review of the first loop
------------------------

The first transistor loop was reviewed as it landed, from its netlists,
benches, notes and the waveforms of a whole sign-off run on an otherwise idle
machine. Findings L1 to L16 follow the same form. A fix marked pending is not
built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The loop run ends on the R·C1 tail of 1.75 us: 303 ps at tt,
       1398 ps at ss and 235 ps at ff against 250 ps.
     - blocks loop_lock_typical, loop_lock
     - Zero at 210 kHz (C1 109 pF), a start calibrated in the run's own
       deck, and a run that lasts 1.5 us and 16 reference cycles past the
       switch to the PLL.
     - ``loop`` bench at tt, ss and ff (rows loop_lock_typical, loop_lock).
   * - L2
     - The whole transistor loop took 17, 16 and 24.5 CPU minutes at tt,
       ss and ff, so the two-run form does not apply.
     - blocks loop_lock (wrong run form)
     - The whole transistor run is the sign-off run at tt and ss. At ff it
       took over 30 CPU minutes (doc/notes/loop.md), so ff uses the two-run
       form. ``make loop-long`` runs the whole deck for 10 us at any corner.
     - ``loop`` bench prints cpu_min, its ngspice CPU time.
   * - L3
     - With Icp·R of 0.278 V the crossover reaches 1.17 to 1.18 MHz at
       N = 24.
     - blocks bandwidth
     - The ring of the band plan has a gain of 2.0 to 3.1 per volt at its
       lock points, so Icp·R is vdd/14 (0.129 V at tt), with the zero at
       210 kHz and C2 of 1.46 pF.
     - ``model`` bench bw_mhz and pm_deg at every corner and N.
   * - L4
     - Mismatch adds −3 to +7 % to the Icp·R spread of the corners.
     - degrades margin
     - Larger pump mirrors (−1.4 to +2.75 % in a DC copy of the pump
       bench); the budget in doc/notes/model.md.
     - ``pump`` bench rows pump_icpr and pump_icpr_mismatch (8 samples);
       ``model`` bench.
   * - L5
     - The loop run's start came from tt constants and a stale band table,
       16 mV off at ss.
     - blocks loop_lock
     - The model fit at the corner chooses the band, and the run itself
       steps the ring through three control voltages with the pump held
       off and solves for 512 MHz. No figure is typed in.
     - ``loop`` bench at ss; ``tests/test_calibration.py``.
   * - L6
     - Switching the fabric to the PLL moved the ring by 0.39, 0.54 and
       0.36 % at tt, ss and ff.
     - blocks loop_lock
     - The loop run holds its step at 1/30 of the VCO period with trtol
       50. The run measures the ring's frequency at a given control
       voltage across the switch.
     - ``loop`` bench row switch_step (0.12 % at most) at every corner.
   * - L7
     - A model compared over ten cycles cannot see a wrong zero.
     - blocks model_agreement
     - The comparison covers the whole settling (3·R·C1 or more). A pure
       phase step still hides a wrong C1 (13.5 %), so the run starts 10 mV
       from its lock voltage as well (10 mV below it).
     - ``loop`` bench agree_pct; ``tests/test_agreement.py`` (C1 halved and
       Icp·R raised by a quarter exceed 20 % after the frequency step; the
       pure phase step cases stay as known misses).
   * - L8
     - Kit cells without junction areas understate the PFD's reset pulse
       (860 ps at ss with the cells' own layout capacitance).
     - blocks a project row
     - Every kit cell inside a block is a leaf simulated from its layout's
       capacitance, and the PFD reset is one a21boi gate with a trim.
     - ``pump`` bench rows pfd_reset and pfd_near_delay at every corner.
   * - L9
     - No extraction margin in the ring (479 MHz at mid-window at ss).
     - blocks band rows once drawn
     - Wire loads from a floorplan sketch (doc/notes/ring.md), an expected
       extracted-to-schematic ratio of 0.93 and rows at ss with that ratio
       plus 10 %.
     - ``bands`` bench rows band_high_margin and band_mid_fast_margin, now
       on the extracted ring; ``ring_fast`` row of signoff/ring.toml. The
       drawn ring runs at 0.94 of the schematic with the estimated loads at
       tt (doc/notes/ring.md); band_mid_fast_margin reads 549 MHz at ss
       against 550 and stands in signoff/pending.
   * - L10
     - The preset follows VDD while the band rows use an absolute window.
     - blocks lock at ss through the search
     - The window is 5/12 to 9/12 of VDD and the preset 7/12, in every
       bench and the model.
     - ``bands`` bench at every corner; ``logic`` bench search.
   * - L11
     - A clock that stops after its last edge passes the period
       measurement.
     - hides a failure
     - The longest period counts the open interval to the end of the data.
     - ``tests/test_edges.py``, ``tests/test_post_xo_start.py``; ``loop``
       row fabric_period; ``tests/test_post_mux.py`` and the ``mux`` row
       mux_fabric_period.
   * - L12
     - The crystal amplifier's load mirror runs 13.4:1 and 8.9:1, not 8:1.
     - degrades margin
     - Mirror devices 2 um long; xo_rn prints the amplifier's currents.
     - ``xo_rn`` rows xo_current_steady and xo_current_boost.
   * - L13
     - The pump's dummy buffer tail of 20 uA is half of Icp.
     - degrades margin
     - Two-stage dummy buffer with a tail of three times Icp.
     - ``pump`` bench row pump_dummy (long UP and DN pulses).
   * - L14
     - Multiplied kit devices without mult draw one unit's mismatch.
     - mismatch rows read pessimistic
     - mult with every m on kit devices in every block.
     - Mismatch rows.
   * - L15
     - Benches that do not load a block with its next stage or run the
       dividers at 1.2 times the corner's top frequency.
     - degrades margin
     - The comparator and xo_start benches drive clk_ref's fan-out, the
       regulator's load follows the corner, and the counter and div2 run
       at 1.2 times the corner's top band.
     - ``comparator``, ``xo_start``, ``regulator``, ``counter`` and
       ``bands`` benches.
   * - L16
     - Pending rows written for a timed-out ff run fail the sign-off on an
       idle machine.
     - breaks CI
     - Pending rows set from runs that finish, with time limits that hold
       on an idle machine.
     - ``.ci/run`` on a clean clone.

Review of the second landing
----------------------------

The second landing, main after the drawn ring (commit 10883fc), was taken
through a clean clone's ``.ci/run`` on an otherwise idle machine (50.9
minutes, 59 of 63 items with the four open ones in ``signoff/pending``). The
waveforms of its loop runs were measured cycle by cycle, the tt loop deck was
run again at two other time steps, and a leakage run was made of the filter
and the idle pump. The netlists, logic, model and benches were read as well,
and M9 came from the README's main command on a fresh clone. Findings M1 to
M9 follow the same form. A row marked pending names the work that will cover
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The loop run's largest step of 65.104 ps is exactly a thirtieth of
       the ring's period at 512 MHz, and trtol 50 holds every step there,
       so each step falls at the same ring phase. At tt the phase error
       stands on plateaus of 309, 163, 102 and 63 ps for 5 to 9 reference
       cycles each, and the row reads 130.3 ps. The same deck at a 64.0 ps
       step ends within 46 ps, and at 41 ps with trtol 7 within 30 ps.
     - loop rows read the time grid
     - A largest step that keeps the ring's period in lock and the
       reference period at least 0.2 of a step from a whole or half number
       of steps (45.2096 steps a ring period at 512 MHz, 312.27 a reference
       period in the ff settling run), and the tt loop repeated at a second
       step outside CI.
     - Covered by the ``loop`` bench, which checks its steps before any
       deck runs (pllmeas.loop.grid_distance, tests/test_loop_measure.py),
       and by ``make loop-steps`` (scripts/loop_steps.py). That target runs
       the tt loop at the sign-off step and at about two thirds of it
       (68.2096 steps a ring period), both with trtol 50, and fails unless
       the two lock figures agree within 20 ps. Its figures and CPU time go
       in doc/notes/loop.md.
   * - M2
     - The loss-of-reference monitor samples every M cycles of cnt_clk in
       every state, so a ring above 64·M MHz puts two samples in one
       reference period and sets ref_lost. The first search trial trips it
       for M of 6 or less at tt and 9 or less at ff, HOLD ignores ratio
       writes, and only por_n recovers. The ratios this ring cannot reach
       (M of 2 or less at tt, 4 or less at ff) end in this trap, while the
       logic bench shows cal_fail on a typed-in plant of 80 to 211 MHz.
     - blocks logic_bench
     - Monitor spacing independent of M outside lock, timed from the
       search's count of the ring. Ratio writes leave HOLD, and the
       register table states the accepted ratio range.
     - ``logic`` bench on the plant fitted at tt: every_ratio writes every
       ratio register value 0 to 15 (M = 1 to 3 end in cal_fail, 4 to 16
       lock), override_m12 and override_m16 every band override, and
       unreachable M = 2; every case asserts that ref_lost never rises
       within 1.5 reference periods of a reference edge (lor_periods 2.232,
       commit 946f6a3). The spacing comes from the band while the control
       is preset and from the ring's count in CLOSE and PLL
       (tests/rtl/tb_ref_monitor.sv). The planted monitor fault
       (tests/faults/lor_sample_count.patch) still fails the bench. The
       datasheet's register table gives the accepted range. The plant is
       not fitted at ff. The present monitor times itself by the ring's
       measured period; its sweep of stops is in doc/notes/logic.md.
   * - M2a
     - Swept stops: ref_lost 5.2 periods late in REGULATOR, a false flag
       after HOLD, none in HOLD's last cycles.
     - misses loss_of_reference
     - Measured-period limit, priming, restart on cnt_clk, preset from
       RELEASE, first limit per band.
     - ``logic`` bench sweep, 3.01 periods at ss.
   * - M2b
     - At ss, -40 C, 1.71 V the preset leaves the control below the
       window's middle, so stops in REGULATOR's first edges are flagged
       after more than 4 periods.
     - misses a crossing
     - Not mended.
     - Listed as crossing_logic_cold.
   * - M3
     - The logic bench's plant is typed in and stale (Icp 30.1 uA against
       the pump's 18.5 uA, a band table from before extraction, no
       leakage), so its hold check cannot fail. The filter and idle pump
       leak 0.14 nA at ss and 125 C, about 1.3 mV a millisecond on C1.
       After about a second the ring stops, and HOLD's exit and the
       multiplexer's return to the crystal both need the ring.
     - degrades hold, hides a failure
     - The plant fitted in the logic bench's own run, with the leakage
       fitted from transistors at 125 C. HOLD's exit and the multiplexer's
       escape do not depend on the ring, and a case removes the crystal
       until the ring stops and then brings it back.
     - ``logic`` bench: the plant is fitted in its own run from transistor
       decks, with the hold leakage at 125 C (-0.154 nA at tt and
       1.046 V). long_loss scales that leakage until the ring stops, then
       brings the crystal back: HOLD ends on the crystal's edges, the gate
       drops for two reference periods and the fabric returns to the
       crystal, without por_n. The ``mux`` bench's mux_escape row (escape
       from clk_vco stopped high and low, 312.5 ns) and the ``model``
       bench's hold_drift row (1 %/ms at 125 C) with the ``pump`` bench's
       hold leakage at its corner and 125 C.
   * - M4
     - The jitter row is computed at N = 32 only, where the lock band's
       gain is lowest at ss (1.91 per volt against about 3.1 for N = 24),
       and at the crystal's steady swing. At N = 24 the wider loop passes
       an estimated 15 ps at ss. At the switch, 9 us after release, the
       crystal is only a little past the comparator's 60 to 90 mV
       threshold, and the comparator's edge jitter is several times its
       budget.
     - jitter row judged at its best case
     - jitter_ps is the worst over N. The budget is also taken at the
       crystal's swing at the switch, from the comparator's threshold and
       the growth constants of the same run. Above 20 ps the boost is held
       longer.
     - ``model`` bench: jitter_ps is the worst over N = 24, 28 and 32,
       each from noise runs at its own lock point, and jitter_switch_ps
       (row jitter_switch, 20 ps) scales the reference's share to the
       crystal's swing at the switch. With the release after 512 pulses it
       read 29.4 ps at ss; the release count now resets to 1024 pulses.
       The swing estimate was checked against xo_start's envelope at tt
       and ss (doc/notes/noise.md).
   * - M5
     - A long UP pulse can raise the ring to about 690 MHz (a factor of
       e^0.30), a half period of 0.72 ns. One missing reference edge gives
       a next pulse of about 0.79 ns and one extra edge about 0.70 ns, and
       the fabric stays on the ring through 8 missed near cycles.
     - may break the fabric's 0.80 ns pulse
     - A model case with one missing and one extra reference edge in lock
       that prints the fabric's shortest pulse and highest frequency. If it
       misses, the pump's on-time in lock is limited.
     - ``model`` bench figures disturbed_pulse_ns (row disturbed_pulse,
       0.80 ns) and disturbed_fmax_mhz. Without a limit the missing edge
       threw the loop out of lock at every corner and N, and the fabric
       went back to the crystal. The detector now cuts a pulse at about
       the near delay while locked (doc/notes/pump.md), and the loop holds
       lock through both edges.
   * - M6
     - The ff loop row uses the two-run form because the whole ff deck
       took 44.7 CPU minutes on a shared machine, and the only idle figure
       was 24.5 minutes (L2). The present whole ff deck, with one other
       bench running, took 44.1 CPU minutes and locked to 17.3 ps with
       6.1 % agreement.
     - none
     - The idle timing of the whole ff deck and its figures recorded in
       doc/notes/loop.md. The two-run form stands at ff.
     - ``make loop-whole CORNER=ff``, the whole transistor deck at ff
       stopped where the sign-off run stops, on an otherwise idle machine
       at the present step: 47.7 CPU minutes, 23.42 ps and 7.41 %
       agreement (commit 296ddd8, doc/notes/loop.md).
   * - M7
     - The documents carry figures from several commits and designs.
       doc/notes/model.md and noise.md describe the 30 uA pump, logic.md
       gives LOCK_COUNT 32 where the Makefile sets 16, the datasheet's open
       items list the drawn ring, and the README mixes three sign-offs.
     - misleads
     - Every figure from one clean-clone sign-off, which the document
       names.
     - Pending, waits for the datasheet of the present design, read with
       the README against the last ``.ci/run``.
   * - M8
     - After cal_fail the controller parks in BYPASS with the preset
       divider, the regulator and the ring running (several milliwatts,
       not measured), and a crystal that stops before lock leaves them
       running too.
     - degrades power
     - The ring, regulator and divider parked in a failed state, with the
       power there printed.
     - ``loop`` bench: two parked decks of pll_top on transistors, after
       cal_fail with the crystal running and with the crystal stopped,
       rows parked_power and parked_stopped_power (1 mW): 0.941 and
       0.915 mW at tt, 0.701 and 0.672 mW at ss, 1.206 and 1.191 mW at
       ff (doc/notes/loop.md). The ff misses stand in signoff/pending:
       the level shifter and the pump's steered sources have no enable.
       The logic bench's unreachable case checks that the ring, regulator
       and preset are off after cal_fail.
   * - M9
     - In a fresh clone with an empty HOME, ``make tt`` ran xo_rn,
       xo_start, comparator and bands (22 minutes) and stopped on make's
       Error 1, because ``signoff sim`` exits non-zero on ring_gain_high,
       a row listed in ``signoff/pending``. Eight benches never ran and no
       table was printed.
     - breaks make tt
     - ``make tt`` runs every bench, prints the whole table with its misses
       marked, and fails only on a bench that could not run or a miss not
       in ``signoff/pending``, naming it.
     - Covered by ``make tt`` (scripts/tt_run.py, tests/test_tt_run.py),
       run on a fresh clone with an empty HOME (40.7 minutes, the whole
       table, exit 0; README).
