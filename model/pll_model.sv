`timescale 1s/1fs

module pll_model #(
    // supply
    parameter real VDD_V = 1.8,

    // crystal and comparator
    parameter real XO_FREQ_HZ       = 16.0e6,
    parameter real XO_DETUNE_PPM    = -220.0,
    parameter real XO_TAU_BOOST_S   = 28.8e-6,
    parameter real XO_TAU_STEADY_S  = 54.6e-6,
    parameter real XO_START_V       = 1.0e-6,
    parameter real XO_FULL_V        = 0.6,
    parameter real XO_DELAY_S       = 0.0,
    parameter real COMP_THRESHOLD_V = 0.070,
    parameter real COMP_DELAY_S     = 1.0e-9,

    // detector and pump
    parameter real PFD_RESET_S   = 303.0e-12,
    parameter real NEAR_DELAY_S  = 1.63e-9,
    parameter real ICP_A         = 30.1e-6,
    parameter real PUMP_MISMATCH = 0.0,
    parameter real PUMP_KICK_C   = 0.0,
    parameter real PUMP_LEAK_A   = 0.0,
    // longest UP or DN pulse with pump_limit high (0: no limit)
    parameter real PUMP_LIMIT_S  = 0.0,

    // filter
    parameter real R_OHM         = 6.96e3,
    parameter real C1_F          = 109.0e-12,
    parameter real C2_F          = 1.46e-12,
    parameter real PRESET_TAU_S  = 122.0e-9,
    parameter real INIT_VCTRL_V  = 0.0,

    // regulator
    parameter real REG_POLE_HZ   = 120.0e6,
    parameter real REG_DROPOUT_V = 0.236,
    parameter real RING_MIN_V    = 0.3,

    // ring, clk_vco frequency at mid-window and d(ln f)/dv, d2(ln f)/dv2 there
    parameter real F_MID_0 = 272.7e6, parameter real GAIN_0 = 2.360, parameter real CURV_0 = -2.92,
    parameter real F_MID_1 = 307.3e6, parameter real GAIN_1 = 2.439, parameter real CURV_1 = -2.78,
    parameter real F_MID_2 = 350.2e6, parameter real GAIN_2 = 2.502, parameter real CURV_2 = -2.82,
    parameter real F_MID_3 = 409.7e6, parameter real GAIN_3 = 2.578, parameter real CURV_3 = -3.23,
    parameter real F_MID_4 = 469.6e6, parameter real GAIN_4 = 2.434, parameter real CURV_4 = -4.14,
    parameter real F_MID_5 = 564.4e6, parameter real GAIN_5 = 2.265, parameter real CURV_5 = -5.16,
    parameter real F_MID_6 = 664.7e6, parameter real GAIN_6 = 1.897, parameter real CURV_6 = -5.03,
    parameter real F_MID_7 = 778.1e6, parameter real GAIN_7 = 1.479, parameter real CURV_7 = -4.02,

    // dividers and fabric path
    parameter real DIV2_DELAY_S    = 150.0e-12,
    parameter real COUNTER_DELAY_S = 350.0e-12,
    parameter real MUX_DELAY_S     = 400.0e-12,

    // clk_vco's high time as a fraction of its period
    parameter real VCO_DUTY = 0.5,

    // largest step of the ring's phase integral
    parameter real PHASE_STEP_S = 100.0e-12
) (
    input  logic       boost,
    input  logic       reg_en,
    input  logic       preset,
    input  logic       pump_en,
    input  logic       pump_limit,
    input  logic [2:0] band,
    input  logic [3:0] ratio,
    input  logic       sel_pll,
    input  logic       gate,
    input  logic       crystal_on,
    // holds the comparator's output low while high: a disturbed reference in a testbench
    input  logic       ref_block,
    output logic       clk_ref,
    output logic       fb_clk,
    output logic       cnt_clk,
    output logic       near,
    output logic       clk_fabric,
    output real        vctrl,
    output real        phase_error_s
);

    localparam real PI = 3.14159265358979;

    // control window as a fraction of vdd
    localparam real V_BOTTOM = VDD_V * 5.0 / 12.0;
    localparam real V_MID    = VDD_V * 7.0 / 12.0;
    localparam real V_TOP    = VDD_V * 9.0 / 12.0;

    localparam real T_REF       = 1.0 / XO_FREQ_HZ;
    localparam real C_SUM       = C1_F + C2_F;
    localparam real SHARE_C1    = C1_F / C_SUM;
    localparam real TAU_FILTER  = R_OHM * C1_F * C2_F / C_SUM;
    localparam real TAU_REG     = 1.0 / (2.0 * PI * REG_POLE_HZ);
    localparam real EDGE_TOL    = 1.0e-5;
    localparam real POLL_S      = 10.0e-9;

    // ring tuning curve

    function automatic real ring_freq(input real v, input logic [2:0] code);
        real f_mid, gain, curv, x, x_edge, slope, log_ratio;
        case (code)
            3'd0: begin f_mid = F_MID_0; gain = GAIN_0; curv = CURV_0; end
            3'd1: begin f_mid = F_MID_1; gain = GAIN_1; curv = CURV_1; end
            3'd2: begin f_mid = F_MID_2; gain = GAIN_2; curv = CURV_2; end
            3'd3: begin f_mid = F_MID_3; gain = GAIN_3; curv = CURV_3; end
            3'd4: begin f_mid = F_MID_4; gain = GAIN_4; curv = CURV_4; end
            3'd5: begin f_mid = F_MID_5; gain = GAIN_5; curv = CURV_5; end
            3'd6: begin f_mid = F_MID_6; gain = GAIN_6; curv = CURV_6; end
            default: begin f_mid = F_MID_7; gain = GAIN_7; curv = CURV_7; end
        endcase
        if (v < RING_MIN_V) return 0.0;
        if (v > VDD_V - REG_DROPOUT_V) v = VDD_V - REG_DROPOUT_V;
        x = v - V_MID;

        // outside the window the curve goes on straight, so a strong curvature cannot fold it back
        if (x > V_TOP - V_MID) x_edge = V_TOP - V_MID;
        else if (x < V_BOTTOM - V_MID) x_edge = V_BOTTOM - V_MID;
        else x_edge = x;
        slope = gain + curv * x_edge;
        if (slope < 0.1 * gain) slope = 0.1 * gain;
        log_ratio = gain * x_edge + 0.5 * curv * x_edge * x_edge + slope * (x - x_edge);
        return f_mid * $exp(log_ratio);
    endfunction

    // loop state at t_state
    real t_state;
    real v_zero;
    real v_ctrl;
    real v_reg;
    real phase;
    real i_pump;

    // leakage into the control in use; a testbench may scale it to shorten a long hold
    real leak_a = PUMP_LEAK_A;

    // vctrl(dt) = a + b dt + c exp(-dt / tau) until the next event
    real coef_a, coef_b, coef_c, coef_tau;
    real v_mean, diff_start, diff_final;
    real reg_c, reg_k;
    logic preset_on, reg_on;
    logic [2:0] band_on;

    function automatic real ctrl_at(input real dt);
        return coef_a + coef_b * dt + coef_c * $exp(-dt / coef_tau);
    endfunction

    function automatic real zero_at(input real dt);
        if (preset_on) return V_MID + (v_zero - V_MID) * $exp(-dt / PRESET_TAU_S);
        return v_mean + coef_b * dt
             - (1.0 - SHARE_C1) * (diff_final + (diff_start - diff_final) * $exp(-dt / TAU_FILTER));
    endfunction

    function automatic real reg_at(input real dt);
        if (!reg_on) return v_reg * $exp(-dt / TAU_REG);
        return coef_a + coef_b * (dt - TAU_REG) + reg_c * $exp(-dt / coef_tau) + reg_k * $exp(-dt / TAU_REG);
    endfunction

    function automatic real freq_at(input real dt);
        return ring_freq(reg_at(dt), band_on);
    endfunction

    // cycles of clk_vco over [0, dt], simpson on the exact control voltage
    function automatic real phase_over(input real dt);
        int steps;
        real h, sum;
        if (dt <= 0.0) return 0.0;
        if (!reg_on && v_reg < RING_MIN_V) return 0.0;
        steps = 2 * $rtoi($ceil(dt / (2.0 * PHASE_STEP_S)));
        if (steps < 2) steps = 2;
        if (steps > 4000) steps = 4000;
        h = dt / steps;
        sum = freq_at(0.0) + freq_at(dt);
        for (int k = 1; k < steps; k++)
            sum += ((k % 2) ? 4.0 : 2.0) * freq_at(k * h);
        return sum * h / 3.0;
    endfunction

    // coefficients from the state and the present inputs
    function automatic void plan();
        real tau_reg;
        preset_on = (preset === 1'b1);
        reg_on    = (reg_en === 1'b1);
        band_on   = ($isunknown(band)) ? 3'd0 : band;
        if (preset_on) begin
            coef_a   = V_MID;
            coef_b   = 0.0;
            coef_c   = v_ctrl - V_MID;
            coef_tau = PRESET_TAU_S;
        end else begin
            v_mean     = SHARE_C1 * v_zero + (1.0 - SHARE_C1) * v_ctrl;
            diff_start = v_ctrl - v_zero;
            diff_final = i_pump * R_OHM * SHARE_C1;
            coef_a     = v_mean + SHARE_C1 * diff_final;
            coef_b     = i_pump / C_SUM;
            coef_c     = SHARE_C1 * (diff_start - diff_final);
            coef_tau   = TAU_FILTER;
        end

        // first-order lag of the regulator on that waveform
        tau_reg = TAU_REG;
        if (coef_tau - tau_reg < 1.0e-6 * tau_reg && tau_reg - coef_tau < 1.0e-6 * tau_reg) coef_tau = coef_tau * (1.0 + 1.0e-5);
        reg_c = coef_c * coef_tau / (coef_tau - tau_reg);
        reg_k = v_reg - (coef_a - coef_b * tau_reg + reg_c);
    endfunction

    function automatic void advance(input real t);
        real dt, zero_next, ctrl_next, reg_next;
        dt = t - t_state;
        if (dt <= 0.0) return;
        phase     = phase + phase_over(dt);
        zero_next = zero_at(dt);
        ctrl_next = ctrl_at(dt);
        reg_next  = reg_at(dt);
        v_zero  = zero_next;
        v_ctrl  = ctrl_next;
        v_reg   = reg_next;
        t_state = t;
        vctrl   = v_ctrl;
        plan();
    endfunction

    initial begin
        t_state = 0.0;
        v_zero  = INIT_VCTRL_V;
        v_ctrl  = INIT_VCTRL_V;
        v_reg   = INIT_VCTRL_V;
        phase   = 0.0;
        i_pump  = 0.0;
        vctrl   = INIT_VCTRL_V;
        #0;
        plan();
    end

    // ring and level shifter

    logic clk_vco = 1'b0;
    real  edge_target = 0.5;
    real  wait_s;

    function automatic real time_to_edge();
        real dt, f;
        f = freq_at(0.0);
        if (f <= 0.0) return -1.0;
        dt = (edge_target - phase) / f;
        for (int k = 0; k < 4; k++) begin
            f = freq_at(dt);
            if (f <= 0.0) return -1.0;
            dt = dt + (edge_target - phase - phase_over(dt)) / f;
        end
        return dt;
    endfunction

    always begin : ring
        #0;
        advance($realtime);
        if (phase >= edge_target - EDGE_TOL) begin
            clk_vco = ~clk_vco;
            edge_target = edge_target + (clk_vco ? VCO_DUTY : 1.0 - VCO_DUTY);

            // a ring that starts at full speed within one poll runs ahead of its edges, and would
            // then toggle once a poll for ever; it starts afresh from its present phase instead
            if (edge_target < phase) edge_target = phase + (clk_vco ? VCO_DUTY : 1.0 - VCO_DUTY);
        end
        wait_s = time_to_edge();
        begin : ring_wait
            if (wait_s < 0.0 || wait_s > POLL_S) #(POLL_S);
            else #(wait_s);
        end
    end

    // a change of the filter's mode or current rebases the state, then the ring predicts again
    function automatic void rebase();
        advance($realtime);
        plan();
    endfunction

    always @(preset or reg_en or band) begin
        rebase();
        disable ring.ring_wait;
    end

    // crystal and comparator

    real  amplitude;
    logic xo_level = 1'b0;
    logic comp_out = 1'b0;

    assign clk_ref = comp_out && (ref_block !== 1'b1);

    always begin : crystal
        real half, tau;
        amplitude = XO_START_V;
        if (XO_DELAY_S > 0.0) #(XO_DELAY_S);
        while (1) begin
            if (crystal_on !== 1'b1) begin
                amplitude = 0.0;
                wait (crystal_on === 1'b1);
                amplitude = XO_START_V;
            end
            half = 0.5 / (XO_FREQ_HZ * (1.0 + ((boost === 1'b1) ? XO_DETUNE_PPM * 1.0e-6 : 0.0)));
            #(half);
            if (crystal_on === 1'b1) begin
                tau = (boost === 1'b1) ? XO_TAU_BOOST_S : XO_TAU_STEADY_S;
                amplitude = amplitude * $exp(half / tau);
                if (amplitude > XO_FULL_V) amplitude = XO_FULL_V;
                xo_level = ~xo_level;
                if (2.0 * amplitude >= COMP_THRESHOLD_V) comp_out <= #(COMP_DELAY_S) xo_level;
            end
        end
    end

    // phase-frequency detector and pump

    logic up = 1'b0;
    logic dn = 1'b0;
    wire  pulse = up | dn;
    logic near_sample = 1'b0;

    // on-time limit: with pump_limit high, a pulse still on PUMP_LIMIT_S after it began resets the
    // detector, which ignores both clocks until that delayed copy of the pulse has cleared
    logic busy_d = 1'b0;
    wire  cut = (PUMP_LIMIT_S > 0.0) && (pump_limit === 1'b1) && busy_d;

    function automatic void pump_update();
        advance($realtime);
        i_pump = leak_a;
        if (up) i_pump = i_pump + ICP_A * (1.0 + 0.5 * PUMP_MISMATCH);
        if (dn) i_pump = i_pump - ICP_A * (1.0 - 0.5 * PUMP_MISMATCH);
        plan();
    endfunction

    always @(pulse) busy_d <= #(PUMP_LIMIT_S) pulse;

    always @(posedge cut) begin
        if (up || dn) begin
            up = 1'b0;
            dn = 1'b0;
            pump_update();
            disable ring.ring_wait;
        end
    end

    initial near = 1'b0;

    always @(posedge clk_ref) begin
        if (pump_en === 1'b1 && !cut && !up) begin
            up = 1'b1;
            pump_update();
            disable ring.ring_wait;
        end
    end

    always @(posedge fb_clk) begin
        if (pump_en === 1'b1 && !cut && !dn) begin
            dn = 1'b1;
            pump_update();
            disable ring.ring_wait;
        end
    end

    always begin : pfd_reset
        wait (up && dn);
        #(PFD_RESET_S);
        if (up && dn) begin
            advance($realtime);
            v_ctrl = v_ctrl + PUMP_KICK_C / C2_F;
            up = 1'b0;
            dn = 1'b0;
            pump_update();
            disable ring.ring_wait;
        end
    end

    always @(pump_en) begin
        if (pump_en !== 1'b1) begin
            up = 1'b0;
            dn = 1'b0;
            near_sample = 1'b0;
            near = 1'b0;
            pump_update();
            disable ring.ring_wait;
        end
    end

    // near: the pulse has ended within the near delay, retimed on the falling reference edge
    always @(posedge pulse) begin
        #(NEAR_DELAY_S);
        near_sample = (pump_en === 1'b1) && !(up || dn);
    end

    always @(negedge clk_ref) near <= (pump_en === 1'b1) && near_sample;

    // phase error at the detector

    real t_ref_edge = -1.0;
    real t_fb_edge  = -1.0;
    logic ref_paired = 1'b1;

    initial phase_error_s = 0.0;

    always @(posedge clk_ref) begin
        t_ref_edge = $realtime;
        ref_paired = 1'b0;
        if (t_fb_edge >= 0.0 && t_ref_edge - t_fb_edge < 0.5 * T_REF) begin
            phase_error_s = t_fb_edge - t_ref_edge;
            ref_paired = 1'b1;
        end
    end

    always @(posedge fb_clk) begin
        t_fb_edge = $realtime;
        if (!ref_paired && t_ref_edge >= 0.0 && t_fb_edge - t_ref_edge < 0.5 * T_REF) begin
            phase_error_s = t_fb_edge - t_ref_edge;
            ref_paired = 1'b1;
        end
    end

    // div2

    initial cnt_clk = 1'b0;

    always @(posedge clk_vco) cnt_clk <= #(DIV2_DELAY_S) ~cnt_clk;

    // counter, down from ratio to zero, load held by preset

    logic [3:0] count = 4'd0;
    logic       load1 = 1'b0;
    logic       load2 = 1'b0;
    logic       zero  = 1'b0;

    initial fb_clk = 1'b0;

    always @(posedge cnt_clk) begin
        load1  <= (preset === 1'b1);
        load2  <= load1;
        count  <= (zero || load2) ? ratio : count - 4'd1;
        zero   <= (count == 4'd1);
        fb_clk <= #(COUNTER_DELAY_S) (count <= 4'd1);
    end

    // bypass multiplexer, synchronisers on falling edges, cleared by gate

    logic qv1 = 1'b0, en_vco = 1'b0;
    logic qr1 = 1'b0, en_ref = 1'b0;

    always @(negedge clk_vco or negedge gate) begin
        if (gate !== 1'b1) begin
            qv1    <= 1'b0;
            en_vco <= 1'b0;
        end else begin
            qv1    <= (sel_pll === 1'b1) && !en_ref;
            en_vco <= qv1;
        end
    end

    always @(negedge clk_ref or negedge gate) begin
        if (gate !== 1'b1) begin
            qr1    <= 1'b0;
            en_ref <= 1'b0;
        end else begin
            qr1    <= !((sel_pll === 1'b1) || en_vco);
            en_ref <= qr1;
        end
    end

    assign #(MUX_DELAY_S) clk_fabric = (clk_vco & en_vco) | (clk_ref & en_ref);

endmodule
