`timescale 1ns/1ps

module pll_sequencer #(
    parameter int RELEASE_CYCLES      = 16,
    parameter int REGULATOR_CYCLES    = 16,
    parameter int SEARCH_COUNT_CYCLES = 8,
    parameter int LOCK_COUNT          = 32,
    parameter int CLOSE_TIMEOUT       = 256,
    parameter int RELOCK_MISSES       = 8,
    parameter int HOLD_CYCLES         = 16,
    parameter int ESCAPE_CYCLES       = 2,
    parameter int BYPASS_CYCLES       = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       near,
    input  logic       lost,
    input  logic [3:0] ratio_value,
    input  logic       ratio_toggle,
    input  logic       hold_bypass,
    input  logic       override_en,
    input  logic [2:0] override_band,
    input  logic [8:0] count,
    input  logic       ref_ping,
    input  logic       ring_pong,
    output logic       ref_pong,
    output logic [3:0] ref_phase,
    output logic       ring_ping,
    output logic [3:0] spacing,
    output logic [4:0] first_limit,
    output logic       monitor_clear,
    output logic       monitor_restart,
    output logic       ring_wake,
    output logic       ramp,
    output logic       arm,
    output logic       window,
    output logic       count_run,
    output logic [2:0] state,
    output logic       reg_en,
    output logic       gate,
    output logic       preset,
    output logic       pump_en,
    output logic       sel_pll,
    output logic       locked,
    output logic       cal_fail,
    output logic [2:0] band,
    output logic [3:0] ratio
);

    typedef enum logic [2:0] {
        DETUNE    = 3'd0,
        RELEASE   = 3'd1,
        REGULATOR = 3'd2,
        SEARCH    = 3'd3,
        CLOSE     = 3'd4,
        PLL       = 3'd5,
        HOLD      = 3'd6,
        BYPASS    = 3'd7
    } state_t;

    // each band trial: settle after the band change, count, let the counter's synchroniser drain
    localparam int SETTLE_CYCLES = 2;
    localparam int FLUSH_CYCLES  = 2;
    localparam int TRIAL_CYCLES  = SETTLE_CYCLES + SEARCH_COUNT_CYCLES + FLUSH_CYCLES;

    localparam int TIMER_WIDTH = $clog2(RELEASE_CYCLES + REGULATOR_CYCLES + TRIAL_CYCLES + CLOSE_TIMEOUT
                                        + HOLD_CYCLES + ESCAPE_CYCLES + BYPASS_CYCLES + 1);
    localparam int LOCK_WIDTH  = $clog2(LOCK_COUNT + 1);
    localparam int MISS_WIDTH  = $clog2(RELOCK_MISSES + 1);

    state_t                  current;
    state_t                  next;
    logic [TIMER_WIDTH-1:0]  timer;
    logic [LOCK_WIDTH-1:0]   lock_run;
    logic [MISS_WIDTH-1:0]   miss_run;
    logic [1:0]              trial;
    logic [2:0]              last_band;
    logic [8:0]              last_count;
    logic                    overridden;
    logic                    retry;
    logic                    escape;
    logic                    waking;
    logic [3:0]              quiet;

    logic                    lost_sync;
    logic                    toggle_sync;
    logic                    toggle_seen;
    logic                    hold_sync;
    logic                    override_sync;
    logic [2:0]              override_band_sync;
    logic [3:0]              ratio_sync;
    logic                    ping_sync;
    logic                    ring_pong_sync;
    logic [3:0]              ref_edges;

    logic                    ratio_written;
    logic                    restart;
    logic [8:0]              target;
    logic                    trial_end;
    logic                    search_done;
    logic                    below;
    logic [2:0]              neighbour;
    logic                    has_neighbour;
    logic [9:0]              error_now;
    logic [9:0]              error_last;
    logic [8:0]              chosen_count;
    logic                    out_of_reach;
    logic                    lock_now;
    logic                    close_expired;
    logic                    give_up;
    logic                    relock_now;
    logic                    ring_alive;
    logic                    escape_next;
    logic                    fail_next;
    logic [2:0]              band_next;

    // synchronisers
    // lost sets its synchroniser at once and leaves it on two reference edges: with the reference
    // stopped, a plain synchroniser would keep its low value until the reference is back, and HOLD
    // could then end on the stale low of a monitor that flagged again while the reference was away
    logic lost_meta;

    // (the monitor holds lost low while rst_n is low, so the pair clears on the reference's edges)
    always_ff @(posedge clk_ref or posedge lost) begin
        if (lost) begin
            lost_meta <= 1'b1;
            lost_sync <= 1'b1;
        end else begin
            lost_meta <= 1'b0;
            lost_sync <= lost_meta;
        end
    end

    sync_bit toggle_s (.clk(clk_ref), .rst_n(rst_n), .d(ratio_toggle), .q(toggle_sync));
    sync_bit hold_s (.clk(clk_ref), .rst_n(rst_n), .d(hold_bypass), .q(hold_sync));
    sync_bit override_s (.clk(clk_ref), .rst_n(rst_n), .d(override_en), .q(override_sync));
    sync_bit ping_s (.clk(clk_ref), .rst_n(rst_n), .d(ref_ping), .q(ping_sync));
    sync_bit ring_s (.clk(clk_ref), .rst_n(rst_n), .d(ring_pong), .q(ring_pong_sync));

    for (genvar i = 0; i < 3; i++) begin : band_bits
        sync_bit band_s (.clk(clk_ref), .rst_n(rst_n), .d(override_band[i]), .q(override_band_sync[i]));
    end

    for (genvar i = 0; i < 4; i++) begin : ratio_bits
        sync_bit #(.RESET(1'b1)) ratio_s (.clk(clk_ref), .rst_n(rst_n), .d(ratio_value[i]), .q(ratio_sync[i]));
    end

    always_comb begin
        ratio_written = toggle_sync != toggle_seen;
        restart       = ratio_written && (current == SEARCH || current == CLOSE || current == PLL || current == BYPASS);
    end

    // band search arithmetic; 8 reference cycles at N = 2M give 8M counts of cnt_clk
    always_comb begin
        target        = {ratio + 5'd1, 3'b000} & 9'h1ff;
        trial_end     = current == SEARCH && !overridden && timer == TIMER_WIDTH'(TRIAL_CYCLES - 1);
        below         = count < target;
        has_neighbour = !(below && band == 3'd7);
        neighbour     = below ? band + 3'd1 : band - 3'd1;
        error_now     = below ? 10'(target) - 10'(count) : 10'(count) - 10'(target);
        error_last    = last_count < target ? 10'(target) - 10'(last_count) : 10'(last_count) - 10'(target);
        search_done   = trial_end && (trial == 2'd3 || (trial == 2'd2 && !has_neighbour));

        // a band more than a factor of two off the target at mid-window cannot lock inside the window
        chosen_count  = (trial == 2'd3 && error_last <= error_now) ? last_count : count;
        out_of_reach  = 10'(chosen_count) > {target, 1'b0} || {chosen_count, 1'b0} < 10'(target);
    end

    // lock, relock and failure
    always_comb begin
        lock_now      = current == CLOSE && near && lock_run == LOCK_WIDTH'(LOCK_COUNT - 1);
        close_expired = current == CLOSE && timer == TIMER_WIDTH'(CLOSE_TIMEOUT - 1);
        give_up       = ((close_expired && !lock_now) || (search_done && out_of_reach)) && !restart && !lost_sync;
        relock_now    = current == PLL && !near && miss_run == MISS_WIDTH'(RELOCK_MISSES - 1);
        fail_next     = (cal_fail && !ratio_written) || (give_up && retry);
    end

    // next state
    always_comb begin
        next = current;
        case (current)
            DETUNE:    next = RELEASE;
            RELEASE:   if (timer == TIMER_WIDTH'(RELEASE_CYCLES - 1)) next = REGULATOR;
            REGULATOR: if (timer == TIMER_WIDTH'(REGULATOR_CYCLES - 1)) next = SEARCH;
            SEARCH: begin
                if (overridden) begin
                    next = CLOSE;
                end else if (search_done && !out_of_reach) begin
                    next = CLOSE;
                end else if (search_done && retry) begin
                    next = BYPASS;
                end
            end
            CLOSE: begin
                if (lock_now) begin
                    next = PLL;
                end else if (close_expired && retry) begin
                    next = BYPASS;
                end else if (close_expired) begin
                    next = SEARCH;
                end
            end
            PLL:    if (relock_now) next = BYPASS;
            HOLD: begin
                if (!lost_sync && timer >= TIMER_WIDTH'(HOLD_CYCLES - 1 + (escape ? ESCAPE_CYCLES - 1 : 0))) begin
                    next = BYPASS;
                end
            end
            BYPASS: begin
                if (!cal_fail && timer >= TIMER_WIDTH'((waking ? REGULATOR_CYCLES : BYPASS_CYCLES) - 1)) begin
                    next = SEARCH;
                end
            end
            default: next = DETUNE;
        endcase

        if (lost_sync && current != DETUNE && current != HOLD) begin
            next = HOLD;
        end else if (restart) begin
            next = BYPASS;
        end

        // the escape drops the gate for ESCAPE_CYCLES once HOLD has seen the ring stopped
        escape_next = escape;
        if (current == HOLD && timer == TIMER_WIDTH'(HOLD_CYCLES - 2)) begin
            escape_next = sel_pll && !ring_alive;
        end
        if (next != HOLD) begin
            escape_next = 1'b0;
        end
    end

    // state, timers and search
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            current     <= DETUNE;
            timer       <= '0;
            lock_run    <= '0;
            miss_run    <= '0;
            trial       <= '0;
            last_band   <= '0;
            last_count  <= '0;
            overridden  <= 1'b0;
            retry       <= 1'b0;
            escape      <= 1'b0;
            waking      <= 1'b0;
            cal_fail    <= 1'b0;
            toggle_seen <= 1'b0;
            band        <= 3'd4;
            ratio       <= 4'd15;
        end else begin
            current     <= next;
            toggle_seen <= toggle_sync;
            escape      <= escape_next;
            cal_fail    <= fail_next;

            if (next != current || restart) begin
                timer <= '0;
            end else if (timer != '1) begin
                timer <= timer + 1'b1;
            end

            if (ratio_written) begin
                retry <= 1'b0;
            end

            // a parked ring needs the regulator's start-up time before the next search
            if (ratio_written && cal_fail) begin
                waking <= 1'b1;
            end
            if (current == HOLD && next == BYPASS && !sel_pll) begin
                waking <= 1'b1;
            end
            if (next == SEARCH) begin
                waking <= 1'b0;
            end

            band <= band_next;

            // search entry loads the shadow ratio
            if (next == SEARCH && current != SEARCH) begin
                ratio      <= ratio_sync;
                overridden <= override_sync;
                trial      <= '0;
            end

            if (trial_end) begin
                timer <= '0;
                if (trial != 2'd3) begin
                    last_band  <= band;
                    last_count <= count;
                end
                trial <= trial + 2'd1;
                if (search_done && out_of_reach && !retry && !restart && !lost_sync) begin
                    trial <= '0;
                end
            end

            if (next == PLL || next == HOLD) begin
                retry <= 1'b0;
            end

            if (give_up) begin
                retry <= 1'b1;
            end

            if (current == CLOSE && near) begin
                lock_run <= lock_run + 1'b1;
            end else begin
                lock_run <= '0;
            end

            if (current == PLL && !near) begin
                miss_run <= miss_run + 1'b1;
            end else begin
                miss_run <= '0;
            end
        end
    end

    // the monitor's tick, spacing + 1 cycles of cnt_clk (half of clk_vco): from the fitted bands at
    // mid-window, 6.7 to 11.6 ticks a reference period at tt, 5.2 to 8.8 at ss and 9.5 to 16.5 at ff
    function automatic logic [3:0] band_spacing(input logic [2:0] b);
        case (b)
            3'd0, 3'd1, 3'd2, 3'd3: return 4'd0;
            3'd4, 3'd5, 3'd6:       return 4'd1;
            default:                return 4'd2;
        endcase
    endfunction

    // unchanged ticks that flag a lost reference before the monitor has measured a period, which
    // happens only in REGULATOR after a power-up: 1.6 reference periods of the band at mid-window at
    // ff, so that a running reference is never flagged, and 2.8 to 3.3 periods at ss. The ticks a
    // period differ by up to 3.2 times between bands and corners, more than one limit can span
    function automatic logic [4:0] band_first_limit(input logic [2:0] b);
        case (b)
            3'd0:    return 5'd19;
            3'd1:    return 5'd21;
            3'd2:    return 5'd24;
            3'd3:    return 5'd27;
            3'd4:    return 5'd16;
            3'd5:    return 5'd18;
            3'd6:    return 5'd21;
            default: return 5'd17;
        endcase
    endfunction

    // with the band override set, the ring runs in its band while the regulator starts; a search
    // that ends out of reach runs once more from the middle band
    always_comb begin
        band_next = band;
        if (current == REGULATOR && override_sync) band_next = override_band_sync;
        if (next == SEARCH && current != SEARCH) band_next = override_sync ? override_band_sync : 3'd4;
        if (trial_end) begin
            case (trial)
                2'd0: band_next = below ? 3'd6 : 3'd2;
                2'd1: band_next = below ? band + 3'd1 : band - 3'd1;
                2'd2: if (has_neighbour) band_next = neighbour;
                default: band_next = error_now < error_last ? band : last_band;
            endcase
            if (search_done && out_of_reach && !retry && !restart && !lost_sync) band_next = 3'd4;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            spacing     <= band_spacing(3'd4);
            first_limit <= band_first_limit(3'd4);
        end else begin
            spacing     <= band_spacing(band_next);
            first_limit <= band_first_limit(band_next);
        end
    end


    // is the ring running: a ping into the cnt_clk domain that its echo answers
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ring_ping <= 1'b0;
            quiet     <= '0;
        end else if (ring_pong_sync == ring_ping) begin
            ring_ping <= !ring_ping;
            quiet     <= '0;
        end else if (quiet != '1) begin
            quiet <= quiet + 1'b1;
        end
    end

    assign ring_alive = quiet < 4'd8;

    // outputs registered from the next state; cal_fail parks the regulator, the preset divider and
    // the monitor
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reg_en        <= 1'b0;
            gate          <= 1'b0;
            preset        <= 1'b0;
            pump_en       <= 1'b0;
            sel_pll       <= 1'b0;
            locked        <= 1'b0;
            arm             <= 1'b0;
            monitor_clear   <= 1'b0;
            monitor_restart <= 1'b0;
            ring_wake       <= 1'b0;
            ramp            <= 1'b0;
            window        <= 1'b0;
            count_run     <= 1'b0;
        end else begin
            reg_en  <= next != DETUNE && next != RELEASE && !fail_next;
            gate    <= next != DETUNE && next != RELEASE && !escape_next;
            // the preset starts in RELEASE, with the regulator still off, so that the control stands
            // at the window's middle when the regulator starts: the ring then starts at its band's
            // preset speed, neither from rest nor at full speed from a filter left charged, which is
            // the monitor's only time base before it has measured a reference period
            preset  <= (next == RELEASE || next == REGULATOR || next == SEARCH || next == BYPASS) && !fail_next;
            pump_en <= next == CLOSE || next == PLL;
            locked  <= next == PLL;
            arm     <= next != DETUNE;

            // HOLD's last cycles wake a ring parked on the flag, then ask the monitor to start again,
            // which it does on its own clock; lost then reaches lost_sync low before the exit. The
            // request is a pulse every other cycle while lost_sync stands, so that a flag raised again
            // by a reference that stops in these cycles gets a request of its own once it is back. A
            // ring that is not running there (the control leaked to a rail: at once with the fabric
            // on it, from the cycle before the exit for a ring that was woken) gets the monitor
            // cleared without cnt_clk, as does a ring parked by cal_fail.
            ring_wake       <= current == HOLD && next == HOLD && timer >= TIMER_WIDTH'(HOLD_CYCLES - 8);
            monitor_restart <= current == HOLD && next == HOLD && timer >= TIMER_WIDTH'(HOLD_CYCLES - 5) && lost_sync
                               && !monitor_restart;
            monitor_clear   <= (current == HOLD && next == HOLD && timer >= TIMER_WIDTH'(HOLD_CYCLES - 5) && !ring_alive
                                && (sel_pll || timer >= TIMER_WIDTH'(HOLD_CYCLES - 2)))
                               || fail_next;

            // the ring starts from rest with the regulator in REGULATOR, and in a BYPASS that wakes it,
            // where the preset also brings back a control that leaked while it was parked
            ramp <= current == REGULATOR || (current == BYPASS && waking);

            // the multiplexer stays where it is while the reference is missing
            if (next == PLL) begin
                sel_pll <= !hold_sync;
            end else if (next != HOLD || escape_next) begin
                sel_pll <= 1'b0;
            end

            // both are set one edge ahead, from the timer's next value
            if (current == SEARCH && next == SEARCH && !trial_end) begin
                count_run <= timer >= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                window    <= timer >= TIMER_WIDTH'(SETTLE_CYCLES - 1)
                             && timer < TIMER_WIDTH'(SETTLE_CYCLES + SEARCH_COUNT_CYCLES - 1);
            end else begin
                count_run <= 1'b0;
                window    <= 1'b0;
            end
        end
    end

    // reference edge count in Gray code for the monitor, handshake for the register clock
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_edges <= '0;
            ref_phase <= '0;
            ref_pong  <= 1'b0;
        end else begin
            ref_edges <= ref_edges + 4'd1;
            ref_phase <= (ref_edges + 4'd1) ^ ((ref_edges + 4'd1) >> 1);
            ref_pong  <= ping_sync;
        end
    end

    assign state = current;

endmodule
