`timescale 1ns / 1fs

// Control logic of the Tapro PLL, clocked by the buffered reference. A sequencer powers the
// analog up, searches the band, counts the oscillator's gain to pick the pump trim, pulls the
// frequency in with the assist legs, and then hands over to the phase detector and watches for
// lock. fb is counted in its own clock domain, and a watchdog clocked by fb drops lock and the
// pump when the reference stops.
module tapro_ctrl (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fb,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       en,
    output logic       pump_en,
    output logic       assist_up,
    output logic       assist_dn,
    output logic [2:0] band,
    output logic [2:0] trim,
    output logic [1:0] nsel,
    output logic       sel_lo,
    output logic       sel_mid,
    output logic       sel_hi
);

    // Cycle counts of the sequence
    localparam int BIAS_CYCLES = 50;
    localparam int SETTLE_CYCLES = 50;
    localparam int GAP_CYCLES = 2;
    localparam int BAND_WINDOW = 32;
    localparam int TRIM_WINDOW = 128;
    localparam int ASSIST_WINDOW = 64;
    localparam int LOCK_WINDOW = 32;
    localparam int LOCK_WINDOWS = 4;
    localparam int ACQUIRE_LIMIT = 512;
    localparam int RETRY_CYCLES = 1024;
    localparam int ASSIST_MISSES = 8;
    localparam int DRIVE_LIMIT = 63;

    // Band 7 counting 26 or less in 32 cycles needs more than 0.95 V, and band 0 counting 41 or
    // more needs less than 0.25 V, at Kvco/f = 0.6 /V.
    localparam int BAND7_SLOW = 26;
    localparam int BAND0_FAST = 41;

    // One assist cycle moves the 128-cycle count by about (6 + trim) x delta / 213, from the
    // assist legs of 4 Icp into C0 + C2 = 40.6 pF for 20 ns against the taps' 0.6 V span.
    localparam int ASSIST_CYCLES_NOMINAL = 213;

    typedef enum logic [2:0] {
        OFF = 3'd0,
        BIAS = 3'd1,
        BAND = 3'd2,
        TRIM = 3'd3,
        ASSIST = 3'd4,
        ACQUIRE = 3'd5,
        LOCKED = 3'd6,
        RETRY = 3'd7
    } state_t;

    typedef enum logic [2:0] {
        HOLD,
        SETTLE,
        GAP,
        COUNT,
        DECIDE,
        DIVIDE,
        DRIVE
    } step_t;

    // Enable synchroniser, cleared at once by enable low
    logic enable_reset_n, enable_meta, run;

    assign enable_reset_n = rst_n & enable;

    always_ff @(posedge refclk or negedge enable_reset_n)
        if (!enable_reset_n) begin
            enable_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            run <= enable_meta;
        end

    // Reference edges in Gray code, for the watchdog
    logic [2:0] tick_binary, reference_ticks;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            tick_binary <= '0;
            reference_ticks <= '0;
        end else begin
            tick_binary <= tick_binary + 1'b1;
            reference_ticks <= (tick_binary + 1'b1) ^ ((tick_binary + 1'b1) >> 1);
        end

    // fb count in the reference domain
    logic [9:0] fb_count;

    tapro_fb_counter #(.BITS(10)) counter (
        .fb(fb),
        .refclk(refclk),
        .rst_n(rst_n),
        .count(fb_count)
    );

    // Watchdog and its acknowledge
    logic lost, lost_meta, lost_sync, acknowledge_q, lock_q;

    tapro_watchdog watchdog (
        .fb(fb),
        .rst_n(rst_n),
        .reference_ticks(reference_ticks),
        .locked(lock_q),
        .acknowledge(acknowledge_q),
        .lost(lost)
    );

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            lost_meta <= 1'b0;
            lost_sync <= 1'b0;
        end else begin
            lost_meta <= lost;
            lost_sync <= lost_meta;
        end

    // Phase sample 2.5 ns after the reference edge
    logic sample_clock, fb_at_sample, phase_held;

    tapro_sample_delay sample_delay (
        .clock(refclk),
        .delayed(sample_clock)
    );

    always_ff @(posedge sample_clock or negedge rst_n)
        if (!rst_n) fb_at_sample <= 1'b0;
        else fb_at_sample <= fb;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) phase_held <= 1'b0;
        else phase_held <= fb_at_sample;

    // Registers
    logic [1:0] nsel_q;
    logic       band_override_q, trim_override_q;
    logic [2:0] band_value_q, trim_value_q;
    logic       ctrl_written;

    assign ctrl_written = reg_write && reg_addr == 3'd0;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            nsel_q <= 2'd2;
            band_override_q <= 1'b0;
            trim_override_q <= 1'b0;
            band_value_q <= '0;
            trim_value_q <= '0;
        end else if (reg_write) begin
            case (reg_addr)
                3'd0: begin
                    nsel_q <= reg_wdata[1:0] == 2'd3 ? 2'd2 : reg_wdata[1:0];
                    band_override_q <= reg_wdata[2];
                    trim_override_q <= reg_wdata[3];
                end
                3'd1: band_value_q <= reg_wdata[2:0];
                3'd2: trim_value_q <= reg_wdata[2:0];
                default: ;
            endcase
        end

    // Pump trim from the count difference, (6 + code) x delta near 9.5 x 46.08
    function automatic logic [2:0] trim_for(input logic [9:0] difference);
        if (difference <= 10'd35) return 3'd7;
        else if (difference <= 10'd38) return 3'd6;
        else if (difference <= 10'd41) return 3'd5;
        else if (difference <= 10'd46) return 3'd4;
        else if (difference <= 10'd51) return 3'd3;
        else if (difference <= 10'd58) return 3'd2;
        else if (difference <= 10'd67) return 3'd1;
        else return 3'd0;
    endfunction

    // Sequencer state
    state_t     state;
    step_t      step;
    logic [10:0] timer;
    logic [9:0] window_start, window_count;
    logic [2:0] band_q, trim_table_q;
    logic [1:0] band_bit;
    logic       searching, have_kept;
    logic [9:0] kept_count, above_count, count_low, count_high;
    logic       trim_high;
    logic [7:0] kvco_q;
    logic       cal_error_q, ref_lost_q;

    logic signed [11:0] delta, position, error_q;
    logic [7:0]  response_cycles;
    logic [13:0] response_delta;
    logic [5:0]  drive_cycles;
    logic        drive_up;
    logic [3:0]  misses;
    logic [2:0]  good_windows;
    logic [9:0]  acquire_timer;
    logic        phase_ok;
    logic        divider_start, divider_done;
    logic [16:0] divider_quotient;

    logic [2:0] trim_in_use;
    assign trim_in_use = trim_override_q ? trim_value_q : trim_table_q;

    assign window_count = fb_count - window_start;

    // Band search decision
    logic       keep;
    logic [2:0] kept_code, next_trial;
    logic       window_good;

    always_comb begin
        keep = window_count <= 10'(BAND_WINDOW);
        kept_code = keep ? band_q : band_q & ~(3'b001 << band_bit);
        next_trial = kept_code | (3'b001 << (band_bit - 2'd1));
        window_good = window_count == 10'(LOCK_WINDOW) && phase_ok && phase_held;
    end

    // Assist arithmetic
    logic signed [11:0] feed_error, assist_error, step_change;
    logic signed [15:0] feed_scaled, delta_wide;
    logic        beyond_bound;
    logic [8:0]  error_magnitude;
    logic [11:0] change_magnitude;

    // The feed-forward may move vctrl from the 0.9 V tap by +0.05 V to -0.65 V, which is
    // +1/12 to -13/12 of the count difference over the taps' 0.6 V span.
    always_comb begin
        feed_error = 12'sd128 - $signed({2'b0, count_high});
        feed_scaled = 16'sd12 * 16'(feed_error);
        delta_wide = 16'(delta);
        beyond_bound = feed_scaled > delta_wide || feed_scaled < -16'sd13 * delta_wide;
        assist_error = 12'sd128 - $signed({1'b0, window_count, 1'b0});
        step_change = $signed({1'b0, window_count, 1'b0}) - position;
        change_magnitude = step_change < 0 ? 12'(-step_change) : 12'(step_change);
        error_magnitude = error_q < 0 ? 9'(-error_q) : 9'(error_q);
    end

    tapro_divider #(.NUMERATOR_BITS(17), .DENOMINATOR_BITS(14)) divider (
        .clock(refclk),
        .rst_n(rst_n),
        .start(divider_start),
        .numerator(17'(error_magnitude) * 17'(response_cycles)),
        .denominator(response_delta),
        .done(divider_done),
        .quotient(divider_quotient)
    );

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            step <= SETTLE;
            timer <= '0;
            window_start <= '0;
            band_q <= 3'd4;
            band_bit <= 2'd2;
            searching <= 1'b0;
            have_kept <= 1'b0;
            kept_count <= '0;
            above_count <= '0;
            count_low <= '0;
            count_high <= '0;
            trim_high <= 1'b0;
            trim_table_q <= 3'd3;
            kvco_q <= '0;
            cal_error_q <= 1'b0;
            ref_lost_q <= 1'b0;
            delta <= '0;
            position <= '0;
            error_q <= '0;
            response_cycles <= '0;
            response_delta <= '0;
            drive_cycles <= '0;
            drive_up <= 1'b0;
            misses <= '0;
            good_windows <= '0;
            acquire_timer <= '0;
            phase_ok <= 1'b0;
            divider_start <= 1'b0;
        end else begin
            divider_start <= 1'b0;

            if (!run) begin
                state <= OFF;
                step <= SETTLE;
                timer <= '0;
            end else if (lost_sync && state != OFF) begin
                // wait in BAND for the reference, then search again
                state <= BAND;
                step <= HOLD;
                timer <= '0;
                ref_lost_q <= 1'b1;
            end else if (ctrl_written && state >= BAND) begin
                state <= BAND;
                step <= SETTLE;
                timer <= 11'd1;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= 11'd1;
                    end

                    BIAS:
                        if (timer == 11'(BIAS_CYCLES)) begin
                            if (band_override_q) begin
                                state <= TRIM;
                                step <= SETTLE;
                                trim_high <= 1'b0;
                            end else begin
                                state <= BAND;
                                step <= GAP;
                                band_q <= 3'd4;
                                band_bit <= 2'd2;
                                searching <= 1'b1;
                                have_kept <= 1'b0;
                            end
                            timer <= 11'd1;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    BAND:
                        case (step)
                            HOLD: begin
                                step <= SETTLE;
                                timer <= 11'd1;
                            end

                            SETTLE:
                                if (timer == 11'(SETTLE_CYCLES)) begin
                                    if (band_override_q) begin
                                        state <= TRIM;
                                        step <= SETTLE;
                                        trim_high <= 1'b0;
                                    end else begin
                                        state <= BAND;
                                        step <= GAP;
                                        band_q <= 3'd4;
                                        band_bit <= 2'd2;
                                        searching <= 1'b1;
                                        have_kept <= 1'b0;
                                    end
                                    timer <= 11'd1;
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            GAP:
                                if (timer == 11'(GAP_CYCLES)) begin
                                    step <= COUNT;
                                    window_start <= fb_count;
                                    timer <= 11'd1;
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            COUNT:
                                if (timer == 11'(BAND_WINDOW)) begin
                                    if (searching) begin
                                        if (keep) begin
                                            kept_count <= window_count;
                                            have_kept <= 1'b1;
                                        end else begin
                                            above_count <= window_count;
                                        end
                                        if (band_bit != 2'd0) begin
                                            band_q <= next_trial;
                                            band_bit <= band_bit - 1'b1;
                                            step <= GAP;
                                            timer <= 11'd1;
                                        end else begin
                                            band_q <= kept_code;
                                            searching <= 1'b0;
                                            if (have_kept || keep) begin
                                                step <= DECIDE;
                                            end else begin
                                                // no band was slow enough, so band 0 is counted too
                                                step <= GAP;
                                                timer <= 11'd1;
                                            end
                                        end
                                    end else begin
                                        kept_count <= window_count;
                                        have_kept <= 1'b1;
                                        step <= DECIDE;
                                    end
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            DECIDE:
                                if (band_q == 3'd7 && kept_count <= 10'(BAND7_SLOW)) begin
                                    state <= RETRY;
                                    cal_error_q <= 1'b1;
                                    timer <= 11'd1;
                                end else if (kept_count >= 10'(BAND0_FAST)) begin
                                    state <= RETRY;
                                    cal_error_q <= 1'b1;
                                    timer <= 11'd1;
                                end else begin
                                    // neighbour check between the last slow band and the next one
                                    if (band_q != 3'd7 && kept_count <= 10'(BAND_WINDOW)
                                        && above_count - 10'(BAND_WINDOW) < 10'(BAND_WINDOW) - kept_count)
                                        band_q <= band_q + 1'b1;
                                    state <= TRIM;
                                    step <= SETTLE;
                                    trim_high <= 1'b0;
                                    timer <= 11'd1;
                                end

                            default: step <= SETTLE;
                        endcase

                    TRIM:
                        case (step)
                            SETTLE:
                                if (timer == 11'(SETTLE_CYCLES)) begin
                                    step <= COUNT;
                                    window_start <= fb_count;
                                    timer <= 11'd1;
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            COUNT:
                                if (timer == 11'(TRIM_WINDOW)) begin
                                    if (!trim_high) begin
                                        count_low <= window_count;
                                        trim_high <= 1'b1;
                                        step <= SETTLE;
                                        timer <= 11'd1;
                                    end else begin
                                        count_high <= window_count;
                                        delta <= $signed({2'b0, window_count}) - $signed({2'b0, count_low});
                                        step <= DECIDE;
                                    end
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            DECIDE:
                                if (delta <= 0) begin
                                    kvco_q <= '0;
                                    state <= RETRY;
                                    cal_error_q <= 1'b1;
                                    timer <= 11'd1;
                                end else begin
                                    kvco_q <= delta > 12'sd255 ? 8'd255 : delta[7:0];
                                    trim_table_q <= trim_for(delta[9:0]);
                                    state <= ASSIST;
                                    step <= DECIDE;
                                end

                            default: step <= SETTLE;
                        endcase

                    ASSIST:
                        case (step)
                            DECIDE: begin
                                // feed-forward from the high tap's count towards 128
                                error_q <= feed_error;
                                position <= $signed({2'b0, count_high});
                                if (beyond_bound) begin
                                    state <= RETRY;
                                    cal_error_q <= 1'b1;
                                    timer <= 11'd1;
                                end else begin
                                    response_cycles <= 8'(ASSIST_CYCLES_NOMINAL);
                                    response_delta <= 14'(4'd6 + 4'(trim_in_use)) * 14'(delta[9:0]);
                                    misses <= '0;
                                    step <= DIVIDE;
                                    divider_start <= 1'b1;
                                end
                            end

                            DIVIDE:
                                if (divider_done) begin
                                    drive_up <= error_q > 0;
                                    drive_cycles <= divider_quotient > 17'(DRIVE_LIMIT) ? 6'(DRIVE_LIMIT) : divider_quotient[5:0];
                                    if (divider_quotient == 0) begin
                                        step <= GAP;
                                    end else begin
                                        step <= DRIVE;
                                    end
                                    timer <= 11'd1;
                                end

                            DRIVE:
                                if (timer == 11'(drive_cycles)) begin
                                    step <= GAP;
                                    timer <= 11'd1;
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            GAP:
                                if (timer == 11'(GAP_CYCLES)) begin
                                    step <= COUNT;
                                    window_start <= fb_count;
                                    timer <= 11'd1;
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            COUNT:
                                if (timer == 11'(ASSIST_WINDOW)) begin
                                    if (window_count >= 10'(ASSIST_WINDOW - 1) && window_count <= 10'(ASSIST_WINDOW + 1)) begin
                                        state <= ACQUIRE;
                                        step <= COUNT;
                                        window_start <= fb_count;
                                        timer <= 11'd1;
                                        acquire_timer <= 10'd1;
                                        good_windows <= '0;
                                        phase_ok <= 1'b1;
                                    end else if (misses == 4'(ASSIST_MISSES - 1)) begin
                                        state <= RETRY;
                                        cal_error_q <= 1'b1;
                                        timer <= 11'd1;
                                    end else begin
                                        // Corrections use the response that the last drive produced, when
                                        // it moved the count the right way by at least two counts of 64.
                                        misses <= misses + 1'b1;
                                        if (drive_cycles != 0 && change_magnitude >= 12'd4
                                            && (drive_up ? step_change > 0 : step_change < 0)) begin
                                            response_cycles <= 8'(drive_cycles);
                                            response_delta <= 14'(change_magnitude);
                                        end
                                        position <= $signed({1'b0, window_count, 1'b0});
                                        error_q <= assist_error;
                                        step <= DIVIDE;
                                        divider_start <= 1'b1;
                                    end
                                end else begin
                                    timer <= timer + 1'b1;
                                end

                            default: step <= DECIDE;
                        endcase

                    ACQUIRE, LOCKED: begin
                        if (timer == 11'(LOCK_WINDOW)) begin
                            window_start <= fb_count;
                            timer <= 11'd1;
                            phase_ok <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                            phase_ok <= phase_ok & phase_held;
                        end

                        if (state == ACQUIRE) begin
                            acquire_timer <= acquire_timer + 1'b1;
                            if (timer == 11'(LOCK_WINDOW) && window_good && good_windows == 3'(LOCK_WINDOWS - 1)) begin
                                state <= LOCKED;
                                cal_error_q <= 1'b0;
                                ref_lost_q <= 1'b0;
                            end else if (acquire_timer == 10'(ACQUIRE_LIMIT)) begin
                                state <= BAND;
                                step <= SETTLE;
                                timer <= 11'd1;
                            end else if (timer == 11'(LOCK_WINDOW)) begin
                                good_windows <= window_good ? good_windows + 1'b1 : 3'd0;
                            end
                        end else if (timer == 11'(LOCK_WINDOW) && !window_good) begin
                            state <= BAND;
                            step <= SETTLE;
                            timer <= 11'd1;
                        end
                    end

                    RETRY:
                        if (timer == 11'(RETRY_CYCLES)) begin
                            state <= BAND;
                            step <= SETTLE;
                            timer <= 11'd1;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    default: state <= OFF;
                endcase
            end
        end

    // Outputs, registered from the state. A tap turns on only a cycle after the other taps, the
    // pump and the assist legs are off, so that no two of them ever drive vctrl together.
    logic en_q, pump_q, assist_up_q, assist_dn_q;
    logic sel_lo_q, sel_mid_q, sel_hi_q;
    logic want_lo, want_mid, want_hi, quiet_drive;

    assign quiet_drive = !pump_q && !assist_up_q && !assist_dn_q;

    always_comb begin
        want_mid = state == BIAS || state == BAND || state == RETRY;
        want_lo = state == TRIM && !trim_high && (step == SETTLE || step == COUNT);
        want_hi = state == TRIM && trim_high && (step == SETTLE || step == COUNT);
    end

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            en_q <= 1'b0;
            pump_q <= 1'b0;
            lock_q <= 1'b0;
            assist_up_q <= 1'b0;
            assist_dn_q <= 1'b0;
            sel_lo_q <= 1'b0;
            sel_mid_q <= 1'b0;
            sel_hi_q <= 1'b0;
            acknowledge_q <= 1'b0;
        end else begin
            en_q <= state != OFF;
            pump_q <= state == ACQUIRE || state == LOCKED;
            lock_q <= state == LOCKED;
            assist_up_q <= state == ASSIST && step == DRIVE && drive_up;
            assist_dn_q <= state == ASSIST && step == DRIVE && !drive_up;
            sel_lo_q <= want_lo && !sel_mid_q && !sel_hi_q && quiet_drive;
            sel_mid_q <= want_mid && !sel_lo_q && !sel_hi_q && quiet_drive;
            sel_hi_q <= want_hi && !sel_lo_q && !sel_mid_q && quiet_drive;
            acknowledge_q <= lost_sync && state == BAND && step == HOLD;
        end

    // Enable low and a lost reference act without the reference clock
    assign en = en_q & run;
    assign pump_en = pump_q & run & ~lost;
    assign assist_up = assist_up_q & run & ~lost;
    assign assist_dn = assist_dn_q & run & ~lost;
    assign lock = lock_q & run & ~lost;
    assign sel_lo = sel_lo_q & run;
    assign sel_mid = sel_mid_q & run;
    assign sel_hi = sel_hi_q & run;
    assign band = band_override_q ? band_value_q : band_q;
    assign trim = trim_in_use;
    assign nsel = nsel_q;

    // Read port, registered
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else
            case (reg_addr)
                3'd0: reg_rdata <= {4'd0, trim_override_q, band_override_q, nsel_q};
                3'd1: reg_rdata <= {5'd0, band};
                3'd2: reg_rdata <= {5'd0, trim};
                3'd3: reg_rdata <= {1'b0, state, 1'b0, ref_lost_q, cal_error_q, lock_q};
                3'd4: reg_rdata <= kvco_q;
                default: reg_rdata <= '0;
            endcase

endmodule
