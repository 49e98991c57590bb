`timescale 1ns/1ps

module tb_logic;

    parameter int RELOCK_MISSES = 8;

    // step of the ring's phase integral; against 100 ps, 1 ns gives the same checks and moves lor_periods
    // by under 0.002 periods at a third of the run time
    parameter real PHASE_STEP_S = 1.0e-9;
    // the long hold's leakage, as a multiple of the fitted one: about a second to a rail becomes
    // tens of microseconds, and what is judged is the recovery once the ring has stopped
    parameter real LONG_LEAK_SCALE = 3.0e4;
    // the loss-of-reference sweep stops the crystal 20 ns after each of the first SWEEP_LAST + 1
    // reference edges of a state (the edge that entered it first), which spans more than one of the
    // monitor's sample spacings and every phase of it
    parameter int SWEEP_LAST = 3;

    localparam real TREF       = 62.5;
    localparam real REG_PERIOD = 243.9;

    localparam logic [2:0] DETUNE    = 3'd0;
    localparam logic [2:0] RELEASE   = 3'd1;
    localparam logic [2:0] REGULATOR = 3'd2;
    localparam logic [2:0] SEARCH    = 3'd3;
    localparam logic [2:0] CLOSE     = 3'd4;
    localparam logic [2:0] PLL       = 3'd5;
    localparam logic [2:0] HOLD      = 3'd6;
    localparam logic [2:0] BYPASS    = 3'd7;

    // stimulus
    logic       por_n;
    logic       reg_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       crystal_on = 1'b1;
    logic       near_cut = 1'b0;

    // controller outputs
    logic [7:0] reg_rdata;
    logic       boost, reg_en, preset, pump_en, sel_pll, gate, locked, ref_lost, cal_fail, xo_fail;
    logic [2:0] band, state;
    logic [3:0] ratio;

    // plant outputs
    wire       clk_ref, fb_clk, cnt_clk, plant_near, clk_fabric;
    wire real  vctrl, phase_error_s;

    always #(REG_PERIOD / 2.0) reg_clk = !reg_clk;

    pll_ctrl dut (
        .por_n    (por_n),
        .reg_clk  (reg_clk),
        .reg_write(reg_write),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .clk_ref  (clk_ref),
        .fb_clk   (fb_clk),
        .cnt_clk  (cnt_clk),
        .near     (plant_near && !near_cut),
        .reg_rdata(reg_rdata),
        .boost    (boost),
        .reg_en   (reg_en),
        .preset   (preset),
        .pump_en  (pump_en),
        .band     (band),
        .ratio    (ratio),
        .sel_pll  (sel_pll),
        .gate     (gate),
        .locked   (locked),
        .ref_lost (ref_lost),
        .cal_fail (cal_fail),
        .xo_fail  (xo_fail),
        .state    (state)
    );

    // the plant's values come from the bench's own fit, as defparams of a second top module
    pll_model #(.PHASE_STEP_S(PHASE_STEP_S)) plant (
        .boost(boost), .reg_en(reg_en), .preset(preset), .pump_en(pump_en), .pump_limit(locked), .band(band),
        .ratio(ratio), .sel_pll(sel_pll), .gate(gate), .crystal_on(crystal_on), .ref_block(1'b0),
        .clk_ref(clk_ref), .fb_clk(fb_clk), .cnt_clk(cnt_clk), .near(plant_near),
        .clk_fabric(clk_fabric), .vctrl(vctrl), .phase_error_s(phase_error_s)
    );

    // results
    string case_name;
    int    failures = 0;
    real   lor_worst = -1.0;
    real   droop_worst = 0.0;
    real   fabric_min = 1.0e9;

    function automatic string state_name(input logic [2:0] s);
        case (s)
            DETUNE:    return "DETUNE";
            RELEASE:   return "RELEASE";
            REGULATOR: return "REGULATOR";
            SEARCH:    return "SEARCH";
            CLOSE:     return "CLOSE";
            PLL:       return "PLL";
            HOLD:      return "HOLD";
            BYPASS:    return "BYPASS";
            default:   return "unknown";
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s: %s at %0.1f ns", case_name, message, $realtime);
    endtask

    task automatic check(input bit ok, input string message);
        if (!ok) fail(message);
    endtask

    // reference edges and release pulses
    real last_ref = -1.0e9;
    int  ref_pulses = 0;
    int  release_pulses = -1;

    always @(posedge clk_ref) begin
        last_ref = $realtime;
        if (por_n === 1'b1 && boost === 1'b1) ref_pulses++;
    end

    // the monitor's rule, read at its ticks: on the second change of the synchronised edge count after
    // priming it measures the period P in ticks and sets its limit to twice P plus one (three times
    // while the ring starts from rest), at most 31; lost comes on that unchanged tick after a change;
    // before any period is measured the limit is the sequencer's first_limit for the band. A restart
    // or a clear primes it again and keeps the limit; a reset or disarming drops it.
    int         tick_unchanged = 0;
    bit         tick_seen = 1'b0;
    bit         tick_measured = 1'b0;
    int         tick_limit = 0;
    logic [3:0] tick_previous = '0;

    always @(posedge cnt_clk) begin
        if (dut.monitor.rst_n !== 1'b1) begin
            tick_seen = 1'b0;
            tick_measured = 1'b0;
            tick_unchanged = 0;
        end else if (dut.monitor.reset_n !== 1'b1 || dut.monitor.fresh === 1'b1) begin
            tick_seen = 1'b0;
            tick_unchanged = 0;
        end else if (dut.monitor.tick === 1'b1) begin
            if (dut.monitor.armed !== 1'b1) begin
                tick_seen = 1'b0;
                tick_measured = 1'b0;
                tick_unchanged = 0;
            end else if (dut.monitor.primed !== 1'b1) begin
                tick_seen = 1'b0;
                tick_unchanged = 0;
            end else if (dut.monitor.phase_sync !== tick_previous) begin
                if (tick_seen) begin
                    tick_limit = (dut.monitor.ramp_sync === 1'b1 ? 3 : 2) * (tick_unchanged + 1 > 31 ? 31 : tick_unchanged + 1) + 1;
                    if (tick_limit > 31) tick_limit = 31;
                    tick_measured = 1'b1;
                end
                tick_seen = 1'b1;
                tick_unchanged = 0;
            end else begin
                if (tick_unchanged < 31) tick_unchanged++;
            end
            tick_previous = dut.monitor.phase_sync;
        end
    end

    function automatic int expected_ticks();
        return tick_measured ? tick_limit : int'(dut.first_limit);
    endfunction

    always @(negedge boost) if (por_n === 1'b1 && xo_fail !== 1'b1) release_pulses = ref_pulses;

    // reference edges since the state (or the sequencer's own state, which HOLD enters only once the
    // reference is back) last changed; the edge that changes it counts as 0
    int state_edges = 0;
    int sequence_edges = 0;
    always @(posedge clk_ref) begin
        state_edges++;
        sequence_edges++;
    end
    always @(state) state_edges = 0;
    always @(dut.sequence_state) sequence_edges = 0;

    // state log
    logic [2:0] history[$];
    real        entered[$];

    initial begin
        history.push_back(DETUNE);
        entered.push_back(0.0);
    end

    function automatic bit legal(input logic [2:0] from, input logic [2:0] to);
        if (to == HOLD) return from != DETUNE;
        case (from)
            DETUNE:    return to == RELEASE;
            RELEASE:   return to == REGULATOR;
            REGULATOR: return to == SEARCH;
            SEARCH:    return to == CLOSE || to == BYPASS;
            CLOSE:     return to == PLL || to == SEARCH || to == BYPASS;
            PLL:       return to == BYPASS;
            HOLD:      return to == BYPASS;
            BYPASS:    return to == SEARCH;
            default:   return 1'b0;
        endcase
    endfunction

    always @(state) begin
        if ($isunknown(state)) begin
            if (por_n === 1'b1) fail("state unknown");
        end else if (state != history[$]) begin
            if (!legal(history[$], state)) begin
                fail($sformatf("illegal step %s to %s", state_name(history[$]), state_name(state)));
            end
            history.push_back(state);
            entered.push_back($realtime);
        end
    end

    function automatic real time_in(input logic [2:0] s);
        for (int k = history.size() - 1; k >= 0; k--) begin
            if (history[k] == s) return entered[k];
        end
        return -1.0;
    endfunction

    function automatic int visits(input logic [2:0] s);
        int n = 0;
        foreach (history[k]) if (history[k] == s) n++;
        return n;
    endfunction

    // sequencing rules, sampled every 5 ns
    real gate_low_since = 0.0;
    always @(negedge gate) gate_low_since = $realtime;

    initial begin
        #1;
        forever begin
            #5;
            if (por_n === 1'b1) begin
                if (boost === 1'b1 && state != DETUNE) fail("boost outside DETUNE");
                if ((state == DETUNE || state == RELEASE) && (gate || reg_en || pump_en || sel_pll)) begin
                    fail("gate, regulator, pump or multiplexer active before REGULATOR");
                end
                if (preset && (state == DETUNE || (state == RELEASE && xo_fail === 1'b1))) begin
                    fail("preset in DETUNE, or in RELEASE after xo_fail");
                end
                if (preset && pump_en) fail("preset and pump together");
                if (pump_en && state != CLOSE && state != PLL) fail("pump outside CLOSE and PLL");
                if (locked && state != PLL) fail("locked outside PLL");
                if (sel_pll && state != PLL && state != HOLD) fail("fabric on the ring outside PLL and HOLD");
                if (ref_lost && (pump_en || locked || state != HOLD)) fail("pump, lock or state wrong with ref_lost");
                if (!gate && $realtime - gate_low_since > 2.0 && clk_fabric !== 1'b0) fail("fabric clock with the gate low");
            end
        end
    end

    // the monitor never flags a reference that is still running
    always @(posedge ref_lost) begin
        if (por_n === 1'b1 && $realtime - last_ref < 1.5 * TREF) fail("ref_lost with the reference running");
    end

    real gate_fall = -1.0;
    real gate_rise = -1.0;
    always @(negedge gate) gate_fall = $realtime;
    always @(posedge gate) gate_rise = $realtime;

    // multiplexer and fabric pulses
    real last_sel = 0.0;
    real last_fabric = -1.0;
    real last_cnt = -1.0;
    real cnt_period = 1.0e9;

    real recent[4] = '{1.0e9, 1.0e9, 1.0e9, 1.0e9};

    always @(posedge cnt_clk) begin
        if (last_cnt > 0.0) begin
            recent = '{recent[1], recent[2], recent[3], $realtime - last_cnt};
            cnt_period = recent[0];
            foreach (recent[k]) if (recent[k] < cnt_period) cnt_period = recent[k];
        end
        last_cnt = $realtime;
    end

    // the ring's own half periods, the last two: a fabric pulse from the ring is one of them,
    // passed through the multiplexer, so a runt is a pulse shorter than both
    real last_vco = -1.0;
    real vco_half[2] = '{1.0e9, 1.0e9};

    always @(plant.clk_vco) begin
        if (last_vco >= 0.0) vco_half = '{vco_half[1], $realtime - last_vco};
        last_vco = $realtime;
    end

    always @(posedge sel_pll) begin
        last_sel = $realtime;
        if (locked !== 1'b1) fail("fabric switched to the ring without lock");
    end

    logic sel_was = 1'b0;

    always @(sel_pll) begin
        if (sel_was === 1'b1 && sel_pll === 1'b0) begin
            last_sel = $realtime;
            if ($realtime - last_ref > TREF) fail("fabric switched to a stopped crystal");
        end
        sel_was = sel_pll;
    end

    always @(clk_fabric) begin
        real width, least;
        if (last_fabric >= 0.0 && gate === 1'b1) begin
            width = $realtime - last_fabric;
            // steady bypass follows the crystal; elsewhere no runt, judged against the ring's
            // last two half periods, since the ring moves by tens of percent within a few
            // periods when the pump stops after holding DN through a lost reference
            if (!sel_pll && $realtime - last_sel > 4.0 * TREF) least = 0.4 * TREF;
            else least = 0.8 * (vco_half[0] < vco_half[1] ? vco_half[0] : vco_half[1]);
            if (least < 0.8) least = 0.8;
            if (width < least) fail($sformatf("fabric pulse of %0.3f ns against %0.3f ns", width, least));
            if (width < fabric_min) fabric_min = width;
        end
        last_fabric = $realtime;
    end

    // register port
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge reg_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge reg_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge reg_clk);
        reg_addr = address;
        @(negedge reg_clk);
        data = reg_rdata;
    endtask

    // waits
    task automatic wait_state(input logic [2:0] s, input real limit_us, output bit reached);
        real start = $realtime;
        while (state !== s && $realtime - start < limit_us * 1000.0) #5;
        reached = state === s;
        if (!reached) fail($sformatf("no %s within %0.1f us", state_name(s), limit_us));
    endtask

    task automatic wait_us(input real duration);
        #(duration * 1000.0);
    endtask

    // expected band: the design's nearest at mid-window
    function automatic real band_freq(input int b);
        case (b)
            0: return plant.F_MID_0;
            1: return plant.F_MID_1;
            2: return plant.F_MID_2;
            3: return plant.F_MID_3;
            4: return plant.F_MID_4;
            5: return plant.F_MID_5;
            6: return plant.F_MID_6;
            default: return plant.F_MID_7;
        endcase
    endfunction

    function automatic int nearest_band(input int m);
        real target = 2.0 * m * 1.0e9 / TREF;
        real error, best_error = 1.0e30;
        int best = 0;
        for (int b = 0; b < 8; b++) begin
            error = band_freq(b) - target;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = b;
            end
        end
        return best;
    endfunction

    // start-up
    task automatic power_up(input int release_sel);
        por_n = 1'b0;
        #200;
        por_n = 1'b1;

        // the register block leaves reset two reg_clk edges after por_n
        repeat (3) @(posedge reg_clk);
        if (release_sel >= 0) write_register(3'd1, 8'(release_sel));
    endtask

    task automatic expect_lock(input int m, input real limit_us);
        bit reached;
        logic [7:0] status;
        wait_state(PLL, limit_us, reached);
        if (!reached) return;
        check(ratio == 4'(m - 1), $sformatf("ratio %0d, expected %0d", ratio, m - 1));
        if (band != 3'(nearest_band(m))) begin
            $display("%s: band %0d, design nearest %0d for M = %0d", case_name, band, nearest_band(m), m);
        end
        check(locked === 1'b1 && cal_fail === 1'b0, "locked or cal_fail wrong in PLL");
        #(2.0 * TREF);
        check(sel_pll === 1'b1, "fabric not on the ring in PLL");
        read_register(3'd4, status);
        read_register(3'd4, status);
        check(status[2:0] == PLL && status[3] && !status[4] && !status[5], $sformatf("status 0x%02h in PLL", status));
    endtask

    // loss of reference
    task automatic remove_crystal();
        @(posedge clk_ref);
        #20;
        crystal_on = 1'b0;
    endtask

    task automatic expect_ref_lost(input bit fabric_was_ring);
        real start = $realtime;
        real periods, v_edge, v_flag, v_held, droop;
        int seen, expected;
        v_edge = vctrl;
        while (ref_lost !== 1'b1 && $realtime - start < 40.0 * TREF) #0.1;
        if (ref_lost !== 1'b1) begin
            fail("ref_lost not set");
            return;
        end
        periods = ($realtime - (last_ref + TREF)) / TREF;
        seen = tick_unchanged;
        expected = expected_ticks();
        if (periods > lor_worst) lor_worst = periods;
        check(seen == expected, $sformatf("ref_lost after %0d unchanged ticks, expected %0d", seen, expected));
        #0.1;
        check(pump_en === 1'b0 && locked === 1'b0 && state == HOLD, "pump, lock or state not cleared by ref_lost");
        if (fabric_was_ring) check(reg_en === 1'b1, "ring parked while the fabric runs from it");
        else check(reg_en === 1'b0 && preset === 1'b0, "ring or preset divider not parked with the fabric on a lost crystal");
        // the filter's own charge sharing settles within a few R C2 before the hold is judged
        #300;
        v_flag = vctrl;
        wait_us(2.0);
        v_held = vctrl;
        droop = 1000.0 * (v_held - v_edge);
        if ((droop < 0.0 ? -droop : droop) > (droop_worst < 0.0 ? -droop_worst : droop_worst)) droop_worst = droop;
        check((v_held - v_flag) < 0.001 && (v_flag - v_held) < 0.001, "control not held after ref_lost");
        check(sel_pll === fabric_was_ring, "multiplexer moved while the reference was missing");
        check(pump_en === 1'b0 && ref_lost === 1'b1, "ref_lost or pump changed while the reference was missing");
        $display("%s: ref_lost after %0.2f periods, %0d unchanged ticks, control %0.2f mV 0.3 us after the flag and %0.2f mV 2 us later",
                 case_name, periods, seen, 1000.0 * (v_flag - v_edge), droop);
    endtask

    task automatic restore_and_relock(input int m);
        bit reached;
        crystal_on = 1'b1;
        wait_state(BYPASS, 200.0, reached);
        check(ref_lost === 1'b0, "ref_lost still set when HOLD ends");
        expect_lock(m, 40.0);
    endtask

    // cases
    task automatic case_start_m16();
        bit reached;
        real t_release, t_regulator, t_search, t_close;
        power_up(-1);
        wait_state(PLL, 300.0, reached);
        check(release_pulses == 1024, $sformatf("release after %0d pulses, expected 1024", release_pulses));
        t_release   = time_in(RELEASE);
        t_regulator = time_in(REGULATOR);
        t_search    = time_in(SEARCH);
        t_close     = time_in(CLOSE);
        check(history.size() == 6, $sformatf("%0d states visited, expected 6", history.size()));
        check($rtoi((t_regulator - t_release) / TREF + 0.5) == 16, "RELEASE not 16 cycles");
        check($rtoi((t_search - t_regulator) / TREF + 0.5) == 16, "REGULATOR not 16 cycles");
        check($rtoi((t_close - t_search) / TREF + 0.5) == 48, $sformatf("SEARCH took %0.1f cycles, expected 48", (t_close - t_search) / TREF));
        expect_lock(16, 1.0);
        $display("%s: locked %0.2f us after release in band %0d", case_name, (time_in(PLL) - t_release) / 1000.0, band);
        wait_us(3.0);
        check(state == PLL && sel_pll && locked, "lock not held");
    endtask

    task automatic case_ratio(input int release_sel, input int release_count, input int m);
        power_up(release_sel);
        write_register(3'd0, 8'(m - 1));
        expect_lock(m, 300.0);
        check(release_pulses == release_count, $sformatf("release after %0d pulses, expected %0d", release_pulses, release_count));
        check(visits(BYPASS) == 0, "write before SEARCH restarted the search");
    endtask

    task automatic case_write_early(input logic [2:0] s, input int m);
        bit reached;
        power_up(0);
        wait_state(s, 300.0, reached);
        write_register(3'd0, 8'(m - 1));
        expect_lock(m, 60.0);
        check(visits(BYPASS) == 0, "write before SEARCH restarted the search");
    endtask

    task automatic case_write_late(input logic [2:0] s, input int m);
        bit reached;
        power_up(0);
        if (s == PLL) begin
            expect_lock(16, 300.0);
            wait_us(2.0);
        end else begin
            wait_state(s, 300.0, reached);
            #(4.0 * TREF);
        end
        check(state == s, $sformatf("left %s before the write", state_name(s)));
        write_register(3'd0, 8'(m - 1));
        wait_state(BYPASS, 2.0, reached);
        check(sel_pll === 1'b0, "fabric not back on the crystal in BYPASS");
        expect_lock(m, 60.0);
    endtask

    task automatic case_write_hold(input int m);
        power_up(0);
        expect_lock(16, 300.0);
        wait_us(2.0);
        remove_crystal();
        expect_ref_lost(1'b1);
        write_register(3'd0, 8'(m - 1));
        restore_and_relock(m);
    endtask

    // fabric edges over 16 reference periods, counted from a fabric edge so that none sits on the
    // window's ends
    task automatic count_fabric_edges(output int edges);
        edges = 0;
        @(posedge clk_fabric);
        fork
            begin
                repeat (64) begin
                    @(posedge clk_fabric);
                    edges++;
                end
            end
            #(16.5 * TREF);
        join_any
        disable fork;
    endtask

    task automatic case_unreachable();
        bit reached;
        real t_search, t_write;
        int edges, vco_edges;
        power_up(0);
        write_register(3'd0, 8'd1);
        wait_state(SEARCH, 300.0, reached);
        t_search = $realtime;
        while (cal_fail !== 1'b1 && $realtime - t_search < 20000.0) #5;
        check(cal_fail === 1'b1, "no cal_fail at M = 2");
        $display("%s: cal_fail %0.2f us after SEARCH, band %0d", case_name, ($realtime - t_search) / 1000.0, band);
        check(visits(CLOSE) == 0 && visits(PLL) == 0, "CLOSE or PLL with a ratio out of reach");
        wait_us(2.0);
        check(state == BYPASS && !sel_pll && gate && !pump_en, "not on the crystal after cal_fail");
        check(!reg_en && !preset, "regulator or preset divider not parked after cal_fail");
        vco_edges = 0;
        fork
            forever @(plant.clk_vco) vco_edges++;
            #1000;
        join_any
        disable fork;
        check(vco_edges == 0, $sformatf("ring ran after cal_fail (%0d edges in 1 us)", vco_edges));
        count_fabric_edges(edges);
        check(edges == 16, $sformatf("%0d fabric edges in 16 reference periods after cal_fail", edges));

        // a reachable ratio written in BYPASS wakes the ring and starts again
        t_write = $realtime;
        write_register(3'd0, 8'd15);
        wait_state(SEARCH, 3.0, reached);
        check($realtime - t_write > 16.0 * TREF, $sformatf("SEARCH %0.2f us after the write, before the regulator's 16 cycles",
                                                         ($realtime - t_write) / 1000.0));
        #(TREF);
        check(cal_fail === 1'b0, "cal_fail not cleared by the ratio write");
        expect_lock(16, 60.0);
    endtask

    // every accepted ratio, written in turn, ends in lock or cal_fail, with ref_lost low
    task automatic case_every_ratio();
        bit reached;
        real start;
        int failed = 0;
        string outcome;
        power_up(0);
        expect_lock(16, 300.0);
        for (int m = 1; m <= 16; m++) begin
            write_register(3'd0, 8'(m - 1));
            #(4.0 * TREF);
            start = $realtime;
            while (!(state == PLL && locked === 1'b1 && sel_pll === 1'b1) && !(state == BYPASS && cal_fail === 1'b1)
                   && $realtime - start < 80000.0) #5;
            if (state == PLL && locked === 1'b1) begin
                check(ratio == 4'(m - 1), $sformatf("M = %0d: ratio %0d in lock", m, ratio));
                outcome = $sformatf("locked in band %0d at %0.3f V", band, vctrl);
            end else if (cal_fail === 1'b1) begin
                failed++;
                check(!reg_en && !preset && !sel_pll && gate, $sformatf("M = %0d: not parked after cal_fail", m));
                outcome = "cal_fail";
            end else begin
                fail($sformatf("M = %0d: neither lock nor cal_fail within 80 us (state %s)", m, state_name(state)));
                outcome = "stuck";
            end
            if ((m == 12 || m == 14 || m == 16) && outcome == "cal_fail") fail($sformatf("cal_fail at M = %0d", m));
            $display("%s: M = %0d: %s after %0.2f us", case_name, m, outcome, ($realtime - start) / 1000.0);
            #(4.0 * TREF);
        end
        check(failed > 0, "no accepted ratio out of reach of the fitted ring");
    endtask

    // every band override at one ratio ends in lock or cal_fail, in its own band
    task automatic case_every_override(input int m);
        bit reached;
        real start;
        string outcome;
        power_up(0);
        write_register(3'd0, 8'(m - 1));
        expect_lock(m, 300.0);
        for (int b = 0; b < 8; b++) begin
            write_register(3'd3, 8'(b));
            write_register(3'd2, 8'h02);
            write_register(3'd0, 8'(m - 1));
            #(4.0 * TREF);
            start = $realtime;
            while (!(state == PLL && locked === 1'b1 && sel_pll === 1'b1) && !(state == BYPASS && cal_fail === 1'b1)
                   && $realtime - start < 80000.0) #5;
            if (state == PLL && locked === 1'b1) outcome = $sformatf("locked at %0.3f V", vctrl);
            else if (cal_fail === 1'b1) outcome = "cal_fail";
            else begin
                fail($sformatf("band %0d at M = %0d: neither lock nor cal_fail within 80 us (state %s)", b, m, state_name(state)));
                outcome = "stuck";
            end
            check(band == 3'(b), $sformatf("band %0d with override %0d", band, b));
            $display("%s: band %0d at M = %0d: %s after %0.2f us", case_name, b, m, outcome, ($realtime - start) / 1000.0);
            #(4.0 * TREF);
        end
        write_register(3'd2, 8'h00);
    endtask

    // the crystal away until the held control has leaked to a rail and the ring has stopped
    task automatic case_long_loss();
        bit reached;
        real start, t_back;
        int edges;
        power_up(0);
        expect_lock(16, 300.0);
        wait_us(2.0);
        remove_crystal();
        expect_ref_lost(1'b1);
        if (plant.PUMP_LEAK_A == 0.0) fail("the plant has no leakage");
        plant.leak_a = LONG_LEAK_SCALE * plant.PUMP_LEAK_A;
        plant.pump_update();
        start = $realtime;
        while ($realtime - last_vco < 1000.0 && $realtime - start < 500000.0) #100;
        check($realtime - last_vco >= 1000.0, "the ring did not stop");
        $display("%s: ring stopped %0.1f us after the leakage was scaled, control at %0.3f V", case_name,
                 (last_vco - start) / 1000.0, vctrl);
        wait_us(2.0);
        plant.leak_a = plant.PUMP_LEAK_A;
        plant.pump_update();
        check(sel_pll === 1'b1 && ref_lost === 1'b1, "fabric left the stopped ring while the crystal was away");

        // HOLD ends on the crystal's own edges, the gate drops, and the fabric follows the crystal
        crystal_on = 1'b1;
        t_back = $realtime;
        wait_state(BYPASS, 300.0, reached);
        check(gate_fall > t_back && gate_rise > gate_fall, "no escape through the gate");
        check(gate_rise - gate_fall > 1.9 * TREF && gate_rise - gate_fall < 2.1 * TREF,
              $sformatf("gate low for %0.1f ns", gate_rise - gate_fall));
        check(sel_pll === 1'b0 && ref_lost === 1'b0, "fabric or ref_lost wrong after the escape");
        #(4.0 * TREF);
        count_fabric_edges(edges);
        check(edges == 16, $sformatf("%0d fabric edges in 16 reference periods after the escape", edges));
        expect_lock(16, 60.0);
    endtask

    task automatic case_override();
        bit reached;
        power_up(0);
        write_register(3'd3, 8'd5);
        write_register(3'd2, 8'h02);
        wait_state(SEARCH, 300.0, reached);
        wait_state(CLOSE, 1.0, reached);
        check(band == 3'd5, $sformatf("band %0d with override 5", band));
        check($rtoi((time_in(CLOSE) - time_in(SEARCH)) / TREF + 0.5) == 1, "SEARCH not skipped with the override");
        wait_state(PLL, 40.0, reached);
        check(band == 3'd5 && sel_pll && locked, "override band not kept in lock");
    endtask

    task automatic case_hold_bypass();
        bit reached;
        power_up(0);
        write_register(3'd2, 8'h01);
        wait_state(PLL, 300.0, reached);
        wait_us(2.0);
        check(locked === 1'b1 && sel_pll === 1'b0, "hold-in-bypass did not keep the crystal");
        write_register(3'd2, 8'h00);
        #(6.0 * TREF + REG_PERIOD);
        check(sel_pll === 1'b1, "fabric not switched after hold-in-bypass was cleared");
        wait_us(2.0);
        check(state == PLL && locked, "lock lost after the switch");
    endtask

    task automatic case_relock();
        bit reached;
        expect_lock(16, 300.0);
        wait_us(2.0);
        @(negedge clk_ref) near_cut = 1'b1;
        repeat (RELOCK_MISSES - 1) @(posedge clk_ref);
        @(negedge clk_ref) near_cut = 1'b0;
        #(2.0 * TREF);
        check(state == PLL && locked, "lock dropped before the miss run was complete");
        wait_us(1.0);
        @(negedge clk_ref) near_cut = 1'b1;
        repeat (RELOCK_MISSES) @(posedge clk_ref);
        #1;
        check(locked === 1'b0 && state == BYPASS, $sformatf("no relock after %0d misses", RELOCK_MISSES));
        @(negedge clk_ref) near_cut = 1'b0;
        expect_lock(16, 60.0);
        check(visits(SEARCH) == 2, "relock did not search again");
    endtask

    task automatic case_missing_from_reset();
        logic [7:0] status;
        crystal_on = 1'b0;
        power_up(-1);
        while (xo_fail !== 1'b1 && $realtime < 3.0e6) #100;
        check(xo_fail === 1'b1, "xo_fail not set with no crystal");
        $display("%s: xo_fail after %0.3f ms", case_name, $realtime / 1.0e6);
        check($realtime > 1.5e6 && $realtime < 2.5e6, "DETUNE timeout not about 2 ms");
        #(REG_PERIOD * 4);
        check(boost === 1'b0 && gate === 1'b0 && state == DETUNE && !pump_en && !reg_en, "outputs wrong after xo_fail");
        read_register(3'd4, status);
        check(status[6] && status[2:0] == DETUNE, $sformatf("status 0x%02h after xo_fail", status));
    endtask

    task automatic case_lost_detune();
        crystal_on = 1'b1;
        power_up(-1);
        wait (ref_pulses == 100);
        #20;
        crystal_on = 1'b0;
        while (xo_fail !== 1'b1 && $realtime < 3.0e6) #100;
        check(xo_fail === 1'b1 && boost === 1'b0 && state == DETUNE, "no xo_fail or boost left on with the crystal removed in DETUNE");
    endtask

    task automatic case_lost_release();
        bit reached;
        real start;
        power_up(0);
        wait_state(RELEASE, 300.0, reached);
        remove_crystal();
        start = $realtime;
        while (xo_fail !== 1'b1 && $realtime - start < 40.0 * 1000.0) #10;
        check(xo_fail === 1'b1, "no xo_fail with the crystal removed in RELEASE");
        $display("%s: xo_fail %0.2f us after the crystal stopped", case_name, ($realtime - start) / 1000.0);
        check(!pump_en && !gate && !reg_en && !preset && state == RELEASE, "outputs wrong with the crystal removed in RELEASE");
        crystal_on = 1'b1;
        expect_lock(16, 300.0);
    endtask


    // loss-of-reference sweep

    task automatic stop_after(input int k);
        wait (state_edges >= k);
        #(last_ref + 20.0 - $realtime);
        crystal_on = 1'b0;
    endtask

    // the flag after a stop of the sweep: the same delay figure as expect_ref_lost, without the
    // held-control run
    task automatic sweep_flag(input string where, input bit fabric_was_ring);
        real start = $realtime;
        real periods;
        while (ref_lost !== 1'b1 && $realtime - start < 40.0 * TREF) #0.1;
        if (ref_lost !== 1'b1) begin
            fail($sformatf("%s: ref_lost not set", where));
            return;
        end
        periods = ($realtime - (last_ref + TREF)) / TREF;
        if (periods > lor_worst) lor_worst = periods;
        check(tick_unchanged == expected_ticks(),
              $sformatf("%s: ref_lost after %0d unchanged ticks, expected %0d", where, tick_unchanged, expected_ticks()));
        #0.1;
        check(pump_en === 1'b0 && locked === 1'b0 && state == HOLD, $sformatf("%s: pump, lock or state not cleared by ref_lost", where));
        check(sel_pll === fabric_was_ring, $sformatf("%s: multiplexer moved while the reference was missing", where));
        $display("%s: %s: ref_lost after %0.2f periods", case_name, where, periods);
    endtask

    // the crystal back at once; HOLD counts it and ends
    task automatic sweep_return(input string where);
        bit reached;
        #(2.0 * TREF);
        crystal_on = 1'b1;
        wait_state(BYPASS, 200.0, reached);
        check(ref_lost === 1'b0, $sformatf("%s: ref_lost still set when HOLD ends", where));
    endtask

    // one stop k edges into state s, entered afresh, then the way back through HOLD
    task automatic sweep_point(input logic [2:0] s, input int k);
        bit reached;
        string where = $sformatf("%s + %0d", state_name(s), k);
        wait_state(s, 300.0, reached);
        if (!reached) return;
        stop_after(k);
        if (state != s) fail($sformatf("%s: left %s before the crystal stopped", where, state_name(s)));
        sweep_flag(where, s == PLL);
        sweep_return(where);
    endtask

    // REGULATOR is entered once from power-up, so each of its stops is a case of its own
    task automatic case_lost_regulator_at(input int k);
        bit reached;
        power_up(0);
        sweep_point(REGULATOR, k);
        wait_state(SEARCH, 10.0, reached);
        #(16.0 * TREF);
    endtask

    // the same with the band override on band 3, the fastest band in the monitor's ticks at every
    // corner, written in DETUNE, so that the ring runs in it from REGULATOR's edge 1 on (stops 1 to 3)
    task automatic case_lost_override_at(input int k);
        bit reached;
        power_up(0);
        write_register(3'd3, 8'd3);
        write_register(3'd2, 8'h02);
        sweep_point(REGULATOR, k);
        wait_state(CLOSE, 10.0, reached);
        check(band == 3'd3, $sformatf("band %0d in CLOSE with override 3", band));
        #(16.0 * TREF);
    endtask

    task automatic case_lost_in(input logic [2:0] s);
        bit reached;
        power_up(0);
        if (s != REGULATOR) for (int k = 0; k <= SWEEP_LAST; k++) sweep_point(s, k);
        if (s == PLL) begin
            expect_lock(16, 300.0);
            wait_us(2.0);
        end else begin
            wait_state(s, 300.0, reached);
            #(8.0 * TREF);
        end
        check(state == s, $sformatf("left %s before the crystal was removed", state_name(s)));
        remove_crystal();
        expect_ref_lost(s == PLL);
        restore_and_relock(16);
    endtask

    task automatic case_lost_bypass();
        bit reached;
        string where;
        power_up(0);
        for (int k = 0; k <= SWEEP_LAST; k++) begin
            where = $sformatf("BYPASS + %0d", k);
            wait_state(SEARCH, 300.0, reached);
            write_register(3'd0, 8'd15);
            wait_state(BYPASS, 2.0, reached);
            if (!reached) break;
            stop_after(k);
            if (state != BYPASS) fail($sformatf("%s: left BYPASS before the crystal stopped", where));
            sweep_flag(where, 1'b0);
            sweep_return(where);
        end
        expect_lock(16, 300.0);
        wait_us(2.0);
        write_register(3'd0, 8'd13);
        wait_state(BYPASS, 2.0, reached);
        #1;
        crystal_on = 1'b0;
        expect_ref_lost(1'b0);
        restore_and_relock(14);
    endtask

    // HOLD is entered afresh by a loss in lock each time; the crystal comes back, and stops again
    // k edges into the sequencer's HOLD, over its first cycles and over its last ones, where the
    // monitor is cleared
    task automatic hold_point(input int k);
        bit reached;
        real start, periods;
        string where = $sformatf("HOLD + %0d", k);
        expect_lock(16, 300.0);
        #(4.0 * TREF);
        remove_crystal();
        sweep_flag({where, ", first loss"}, 1'b1);
        #(2.0 * TREF);
        crystal_on = 1'b1;
        start = $realtime;
        while (dut.sequence_state != HOLD && $realtime - start < 60000.0) #5;
        if (dut.sequence_state != HOLD) begin
            fail($sformatf("%s: no HOLD after the crystal came back", where));
            return;
        end
        wait (sequence_edges >= k);
        #(last_ref + 20.0 - $realtime);
        if (dut.sequence_state != HOLD) fail($sformatf("%s: left HOLD before the crystal stopped", where));
        crystal_on = 1'b0;
        start = $realtime;
        while (ref_lost !== 1'b1 && $realtime - start < 40.0 * TREF) #0.1;
        if (ref_lost !== 1'b1) begin
            fail($sformatf("%s: ref_lost not set", where));
        end else begin
            periods = ($realtime - (last_ref + TREF)) / TREF;
            if (periods > lor_worst) lor_worst = periods;
            $display("%s: %s: ref_lost %0.2f periods after the first missing edge", case_name, where, periods);
        end
        #(8.0 * TREF);
        check(ref_lost === 1'b1 && sel_pll === 1'b1 && state == HOLD, $sformatf("%s: HOLD not kept when the crystal stopped again", where));
        sweep_return(where);
    endtask

    task automatic case_lost_hold();
        bit reached;
        power_up(0);
        for (int k = 0; k <= SWEEP_LAST; k++) hold_point(k);
        for (int k = 10; k <= 15; k++) hold_point(k);
        expect_lock(16, 300.0);
        wait_us(2.0);
        remove_crystal();
        expect_ref_lost(1'b1);

        // the crystal comes back for a few cycles of HOLD and stops again
        crystal_on = 1'b1;
        while (dut.sequence_state != HOLD && $realtime < 5.0e6) #5;
        repeat (4) @(posedge clk_ref);
        check(ref_lost === 1'b1 && dut.sequence_state == HOLD, "ref_lost cleared before HOLD had counted the crystal");
        remove_crystal();
        #(20.0 * TREF);
        check(ref_lost === 1'b1 && sel_pll === 1'b1 && state == HOLD, "HOLD not kept when the crystal stopped again");
        restore_and_relock(16);
    endtask

    // band search, judged on the ring frequency that the bench measures in each trial; one count
    // of the controller's window is 4 MHz of clk_vco, so two counts are allowed between bands
    localparam real COUNT_MHZ = 4.0;

    real measured_mhz[8];
    real target_mhz;

    function automatic real distance(input real f);
        return f > target_mhz ? f - target_mhz : target_mhz - f;
    endfunction

    always @(state) begin
        if (state == SEARCH) begin
            foreach (measured_mhz[b]) measured_mhz[b] = -1.0;
        end
    end

    always @(posedge clk_ref) begin
        real f;
        logic [2:0] tried;
        logic [1:0] trial;
        if (dut.sequencer.trial_end === 1'b1) begin
            f = 2000.0 / cnt_period;
            target_mhz = 2.0 * (ratio + 1) * 1000.0 / TREF;
            tried = band;
            trial = dut.sequencer.trial;
            measured_mhz[tried] = f;
            $display("%s: trial %0d band %0d count %0d target %0d, ring %0.1f MHz against %0.1f", case_name,
                     trial, tried, dut.sequencer.count, dut.sequencer.target, f, target_mhz);
            #1;
            if (trial != 2'd3 && state == SEARCH && dut.sequencer.trial != 2'd0) begin
                if (f < target_mhz - 2.0 * COUNT_MHZ && band <= tried) fail("search did not step up from a slow band");
                if (f > target_mhz + 2.0 * COUNT_MHZ && band >= tried) fail("search did not step down from a fast band");
            end
        end
    end

    always @(state) begin
        real best;
        if (state == CLOSE && history.size() > 1 && history[$] == SEARCH && !dut.sequencer.overridden) begin
            best = 1.0e9;
            foreach (measured_mhz[b]) if (measured_mhz[b] >= 0.0 && distance(measured_mhz[b]) < best) best = distance(measured_mhz[b]);
            if (measured_mhz[band] < 0.0) fail($sformatf("band %0d chosen without a trial", band));
            else if (distance(measured_mhz[band]) > best + 2.0 * COUNT_MHZ)
                fail($sformatf("band %0d chosen, %0.1f MHz off, against %0.1f MHz for the nearest", band, distance(measured_mhz[band]), best));
        end
    end

    // run one case, named by +case=
    string path;

    initial begin
        por_n = 1'bx;
        #1;
        por_n = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("FAIL: no case given");
            $finish;
        end
        // an if chain, because Icarus mis-compiles a case statement on a string
        if (case_name == "start_m16") case_start_m16();
        else if (case_name == "ratio_m12") case_ratio(1, 256, 12);
        else if (case_name == "ratio_m14") case_ratio(2, 512, 14);
        else if (case_name == "write_release") case_write_early(RELEASE, 12);
        else if (case_name == "write_regulator") case_write_early(REGULATOR, 14);
        else if (case_name == "write_search") case_write_late(SEARCH, 14);
        else if (case_name == "write_close") case_write_late(CLOSE, 12);
        else if (case_name == "write_pll") case_write_late(PLL, 14);
        else if (case_name == "write_hold") case_write_hold(12);
        else if (case_name == "unreachable") case_unreachable();
        else if (case_name == "every_ratio") case_every_ratio();
        else if (case_name == "override_m12") case_every_override(12);
        else if (case_name == "override_m16") case_every_override(16);
        else if (case_name == "long_loss") case_long_loss();
        else if (case_name == "override") case_override();
        else if (case_name == "hold_bypass") case_hold_bypass();
        else if (case_name == "relock") begin power_up(0); case_relock(); end
        else if (case_name == "missing_from_reset") case_missing_from_reset();
        else if (case_name == "lost_detune") case_lost_detune();
        else if (case_name == "lost_release") case_lost_release();
        else if (case_name == "lost_regulator") case_lost_in(REGULATOR);
        else if (case_name == "lost_regulator_0") case_lost_regulator_at(0);
        else if (case_name == "lost_regulator_1") case_lost_regulator_at(1);
        else if (case_name == "lost_regulator_2") case_lost_regulator_at(2);
        else if (case_name == "lost_regulator_3") case_lost_regulator_at(3);
        else if (case_name == "lost_override_1") case_lost_override_at(1);
        else if (case_name == "lost_override_2") case_lost_override_at(2);
        else if (case_name == "lost_override_3") case_lost_override_at(3);
        else if (case_name == "lost_search") case_lost_in(SEARCH);
        else if (case_name == "lost_close") case_lost_in(CLOSE);
        else if (case_name == "lost_pll") case_lost_in(PLL);
        else if (case_name == "lost_bypass") case_lost_bypass();
        else if (case_name == "lost_hold") case_lost_hold();
        else fail("unknown case");
        path = "";
        foreach (history[k]) path = {path, " ", state_name(history[k])};
        $display("%s: states%s", case_name, path);
        $display("case = %s", case_name);
        $display("failures = %0d", failures);
        if (lor_worst >= 0.0) $display("lor_periods = %0.3f", lor_worst);
        $display("droop_mv = %0.3f", droop_worst);
        $display("fabric_min_pulse_ns = %0.3f", fabric_min);
        $display("end = %0.1f", $realtime);
        $finish;
    end

endmodule
