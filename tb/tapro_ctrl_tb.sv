`timescale 1ns / 1fs

// Self-checking bench of tapro_ctrl, closed around the real-number model tapro_analog.
module tapro_ctrl_tb;

    localparam realtime NOMINAL_PERIOD = 20.0;
    localparam int CYCLE_LIMIT = 1024;

    // Reference source, which a case may stop (low) or retime
    logic    refin = 1'b0;
    realtime reference_period = NOMINAL_PERIOD;
    bit      reference_on = 1'b1;

    always begin
        if (!reference_on) wait (reference_on);
        refin = 1'b1;
        #(reference_period / 2.0);
        refin = 1'b0;
        #(reference_period / 2.0);
    end

    // Logic inputs
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [2:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;

    // Logic outputs
    logic [7:0] reg_rdata;
    logic       lock, en, pump_en, assist_up, assist_dn;
    logic [2:0] band, trim;
    logic [1:0] nsel;
    logic       sel_lo, sel_mid, sel_hi;

    // Model, and the multiplexer that lets a case drive fb itself
    logic refclk, model_fb, clkout, fb;
    logic bench_fb = 1'b0;
    bit   bench_drives_fb = 1'b0;

    tapro_analog analog (
        .refin(refin),
        .en(en),
        .pump_en(pump_en),
        .assist_up(assist_up),
        .assist_dn(assist_dn),
        .band(band),
        .trim(trim),
        .nsel(nsel),
        .sel_lo(sel_lo),
        .sel_mid(sel_mid),
        .sel_hi(sel_hi),
        .refclk(refclk),
        .fb(model_fb),
        .clkout(clkout)
    );

    assign fb = bench_drives_fb ? bench_fb : model_fb;

    tapro_ctrl dut (
        .refclk(refclk),
        .rst_n(rst_n),
        .enable(enable),
        .fb(fb),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .en(en),
        .pump_en(pump_en),
        .assist_up(assist_up),
        .assist_dn(assist_dn),
        .band(band),
        .trim(trim),
        .nsel(nsel),
        .sel_lo(sel_lo),
        .sel_mid(sel_mid),
        .sel_hi(sel_hi)
    );

    // Sequencer states, as STATUS reports them
    localparam int STEP_SETTLE = 1;
    localparam int OFF = 0, BIAS = 1, BAND = 2, TRIM = 3, ASSIST = 4, ACQUIRE = 5, LOCKED = 6, RETRY = 7;

    function automatic int state_now();
        return int'(dut.state);
    endfunction

    // Edge records
    realtime last_refclk_rise = 0.0, last_refclk_fall = 0.0;
    realtime last_fb_rise = 0.0, fb_period_seen = 0.0;
    realtime last_lock_fall = 0.0;
    int      clkout_edges = 0, fb_edges = 0, lock_rises = 0, lock_falls = 0;

    always @(posedge refclk) last_refclk_rise = $realtime;
    always @(negedge refclk) last_refclk_fall = $realtime;
    always @(posedge clkout) clkout_edges++;
    always @(posedge lock) lock_rises++;

    int assist_drives = 0;
    always @(posedge assist_up or posedge assist_dn) assist_drives++;

    always @(negedge lock) begin
        lock_falls++;
        last_lock_fall = $realtime;
    end

    always @(posedge fb) begin
        fb_edges++;
        fb_period_seen = $realtime - last_fb_rise;
        last_fb_rise = $realtime;
    end

    // Checks
    string case_name = "";
    int    failures = 0, case_failures = 0, case_checks = 0, cases_run = 0;
    int    violations_before = 0, lock_rises_before = 0;
    bit    monitoring = 1'b0;

    function automatic void check(input bit ok, input string what);
        case_checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
        end
    endfunction

    // What must hold at every moment of every case
    always @(sel_lo or sel_mid or sel_hi or pump_en or assist_up or assist_dn)
        if (monitoring) begin
            check(int'(sel_lo) + int'(sel_mid) + int'(sel_hi) <= 1, "two taps force vctrl together");
            check(!(pump_en && (sel_lo || sel_mid || sel_hi)), "the pump runs while a tap forces vctrl");
            check(!(assist_up && assist_dn), "both assist legs drive");
            check(!((assist_up || assist_dn) && (sel_lo || sel_mid || sel_hi)), "an assist leg drives while a tap forces vctrl");
        end

    always @(posedge assist_up or posedge assist_dn)
        if (monitoring) check(last_refclk_rise == $realtime, "an assist drive starts off a reference edge");

    always @(negedge assist_up or negedge assist_dn)
        if (monitoring) check(last_refclk_rise == $realtime || dut.lost || !enable, "an assist drive ends off a reference edge");

    always @(posedge lock)
        if (monitoring) check(pump_en && en, "lock rises without the pump or the analog enabled");

    // ACQUIRE lasts at most 512 reference cycles
    int acquire_cycles = 0, acquire_timeouts = 0, previous_state = 0, state_before_retry = 0;

    always @(posedge refclk) begin
        if (state_now() == ACQUIRE) acquire_cycles++;
        else acquire_cycles = 0;
        if (monitoring) check(acquire_cycles <= 513, "ACQUIRE outlasts 512 reference cycles");
    end

    always @(dut.state) begin
        if (previous_state == ACQUIRE && state_now() == BAND) acquire_timeouts++;
        if (state_now() == RETRY) state_before_retry = previous_state;
        previous_state = state_now();
    end

    // Bench fb: a free-running rate, edges laid out by a case, or a copy of the reference
    bit      bench_rate_on = 1'b0;
    realtime bench_period = NOMINAL_PERIOD;
    bit      bench_follows_reference = 1'b0;
    int      random_state = 32'h1d2c3b4a;

    always begin
        if (!bench_rate_on) wait (bench_rate_on);
        #(bench_period / 2.0);
        if (bench_rate_on) bench_fb = ~bench_fb;
    end

    // Linear congruential numbers, the same in every simulator
    function automatic int next_random();
        random_state = random_state * 1103515245 + 12345;
        return (random_state >>> 8) & 32'hffff;
    endfunction

    // fb rises one period after each reference edge, moved by up to 50 ps either way
    always @(posedge refclk)
        if (bench_follows_reference) begin
            realtime offset;
            offset = (next_random() % 101 - 50) * 0.001;
            bench_fb <= #(reference_period + offset) 1'b1;
            bench_fb <= #(reference_period * 1.5 + offset) 1'b0;
        end

    // A train of edges that ends at a given time
    event    lay_out_edges;
    realtime planned_last = 0.0, planned_period = NOMINAL_PERIOD;
    int      planned_edges = 0;

    always @(lay_out_edges)
        for (int k = 0; k < planned_edges; k++) begin
            bench_fb <= #(planned_last - (planned_edges - 1 - k) * planned_period - $realtime) 1'b1;
            bench_fb <= #(planned_last - (planned_edges - 1 - k) * planned_period + planned_period / 2.0 - $realtime) 1'b0;
        end

    // Register port, synchronous to the reference
    task automatic write_register(input int address, input int value);
        @(negedge refclk);
        reg_addr = 3'(address);
        reg_wdata = 8'(value);
        reg_write = 1'b1;
        @(negedge refclk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input int address, output int value);
        @(negedge refclk);
        reg_addr = 3'(address);
        @(posedge refclk);
        @(negedge refclk);
        value = int'(reg_rdata);
    endtask

    // Case framing
    task automatic begin_case(input string name);
        monitoring = 1'b0;
        enable = 1'b0;
        rst_n = 1'b0;
        reg_write = 1'b0;
        reference_on = 1'b1;
        reference_period = NOMINAL_PERIOD;
        bench_rate_on = 1'b0;
        bench_follows_reference = 1'b0;
        bench_drives_fb = 1'b0;
        bench_fb = 1'b0;
        analog.frequency_scale = 1.0;
        analog.tuning_scale = 1.0;
        analog.assist_scale = 1.0;
        #300;
        rst_n = 1'b1;
        #100;
        case_name = name;
        case_failures = 0;
        case_checks = 0;
        cases_run++;
        violations_before = analog.violations;
        lock_rises_before = lock_rises;
        monitoring = 1'b1;
        $display("CASE %s begins at %0.1f ns", name, $realtime);
    endtask

    task automatic end_case();
        check(analog.violations == violations_before, "the model reported a violation");
        monitoring = 1'b0;
        $display("CASE %s ends checks=%0d failures=%0d", case_name, case_checks, case_failures);
    endtask

    // Waits, polled every 10 ns
    task automatic wait_lock(input realtime limit, output bit locked, output realtime took);
        realtime start;
        start = $realtime;
        while (!lock && $realtime - start < limit) #10;
        locked = lock;
        took = $realtime - start;
    endtask

    task automatic wait_state(input int code, input realtime limit, output bit reached);
        realtime start;
        start = $realtime;
        while (state_now() != code && $realtime - start < limit) #10;
        reached = state_now() == code;
    endtask

    task automatic wait_cal_error(input realtime limit, output bit seen);
        realtime start;
        start = $realtime;
        while (!dut.cal_error_q && $realtime - start < limit) #10;
        seen = dut.cal_error_q;
    endtask

    // Trim rule of the first loop, 9.5 units of I0 at a count difference of 46.08
    function automatic int expected_trim(input int difference);
        int code;
        code = $rtoi(9.5 * 46.08 / real'(difference) + 0.5) - 6;
        return code < 0 ? 0 : code > 7 ? 7 : code;
    endfunction

    function automatic int ctrl_value(input int n, input bit band_override, input bit trim_override);
        int code;
        code = n == 8 ? 0 : n == 10 ? 1 : 2;
        return code | (int'(band_override) << 2) | (int'(trim_override) << 3);
    endfunction

    // Enable and wait for lock from the start of the sequence
    task automatic enable_and_lock(input int n, input realtime limit, output bit locked);
        realtime took;
        enable = 1'b1;
        wait_lock(limit, locked, took);
        check(locked, $sformatf("no lock at N = %0d within %0.1f us of enable", n, limit / 1000.0));
        if (locked) begin
            check(took <= 20000.0, $sformatf("lock at N = %0d took %0.2f us, over 20 us", n, took / 1000.0));
            $display("INFO %s lock_time_us = %0.2f", case_name, took / 1000.0);
        end
    endtask

    // Frequency, lock held, STATUS, KVCO and TRIM once locked
    task automatic check_locked(input int n, input bit trim_forced, input int forced_code);
        int edges, falls, status, kvco, trim_read;
        @(posedge refclk);
        edges = clkout_edges;
        repeat (100) @(posedge refclk);
        edges = clkout_edges - edges;
        check(edges >= 100 * n - 1 && edges <= 100 * n + 1,
              $sformatf("%0d output edges in 100 reference cycles at N = %0d", edges, n));

        falls = lock_falls;
        #4000;
        check(lock && lock_falls == falls, "lock does not hold for 4 us");

        read_register(3, status);
        check((status & 1) == 1 && ((status >> 4) & 7) == LOCKED, $sformatf("STATUS reads 0x%02x while locked", status));
        check((status & 2) == 0, "cal_error is set at lock");

        read_register(4, kvco);
        read_register(2, trim_read);
        check(kvco > 0, "KVCO reads 0 at lock");
        if (trim_forced)
            check(trim_read == forced_code && trim == 3'(forced_code), $sformatf("TRIM reads %0d under override %0d", trim_read, forced_code));
        else if (kvco > 0)
            check(trim_read == expected_trim(kvco), $sformatf("TRIM reads %0d for KVCO %0d, the rule gives %0d", trim_read, kvco, expected_trim(kvco)));
    endtask

    // Cases

    task automatic lock_at(input int n);
        bit locked;
        begin_case($sformatf("lock_n%0d", n));
        write_register(0, ctrl_value(n, 0, 0));
        enable_and_lock(n, 40000.0, locked);
        if (locked) check_locked(n, 0, 0);
        end_case();
    endtask

    task automatic calibration_fails(input string name, input int n, input real frequency_scale, input real tuning_scale,
                                     input real assist_scale, input int failing_state);
        bit seen, retried;
        realtime failed_at;
        int status;
        begin_case(name);
        analog.frequency_scale = frequency_scale;
        analog.tuning_scale = tuning_scale;
        analog.assist_scale = assist_scale;
        write_register(0, ctrl_value(n, 0, 0));
        enable = 1'b1;
        wait_cal_error(40000.0, seen);
        check(seen, "cal_error does not rise");
        if (seen) begin
            failed_at = $realtime;
            check(state_now() == RETRY, "the sequencer is not waiting to retry");
            check(state_before_retry == failing_state,
                  $sformatf("the failure came from state %0d, not %0d", state_before_retry, failing_state));
            read_register(3, status);
            check((status & 2) != 0 && (status & 1) == 0, $sformatf("STATUS reads 0x%02x after the failure", status));
            wait_state(BAND, 25000.0, retried);
            check(retried, "no retry after the failure");
            if (retried) begin
                check($realtime - failed_at >= (CYCLE_LIMIT - 2) * NOMINAL_PERIOD && $realtime - failed_at <= (CYCLE_LIMIT + 4) * NOMINAL_PERIOD,
                      $sformatf("the retry came %0.2f us after the failure", ($realtime - failed_at) / 1000.0));
                check(dut.cal_error_q, "cal_error clears on the retry");
            end
        end
        check(lock_rises == lock_rises_before, "lock rose although calibration failed");
        end_case();
    endtask

    task automatic reference_stops(input string name, input int stop_state);
        bit locked, reached;
        realtime took;
        int status, edges_before;
        begin_case(name);
        write_register(0, ctrl_value(12, 0, 0));
        enable = 1'b1;
        if (stop_state == LOCKED) begin
            wait_lock(40000.0, locked, took);
            check(locked, "no first lock");
        end else begin
            wait_state(stop_state, 40000.0, reached);
            check(reached, $sformatf("state %0d is never reached", stop_state));
            repeat (20) @(posedge refclk);
            check(state_now() == stop_state, "the state is left too soon to stop the reference in it");
        end

        reference_on = 1'b0;
        #100;
        edges_before = fb_edges;
        repeat (200) begin
            #10;
            check(en, "en falls while the reference is away");
            check(!pump_en && !assist_up && !assist_dn && !lock, "the pump, an assist leg or lock stays on while the reference is away");
        end
        check(fb_edges - edges_before > 50, "fb stops while the reference is away");
        check(dut.lost, "the watchdog does not see the reference stop");

        reference_on = 1'b1;
        #600;
        read_register(3, status);
        check((status & 4) != 0, $sformatf("STATUS reads 0x%02x after the reference returns", status));
        check(state_now() == BAND, "the sequencer is not in BAND after the reference returns");
        wait_lock(40000.0, locked, took);
        check(locked, "no lock after the reference returns");
        if (locked) check_locked(12, 0, 0);
        end_case();
    endtask

    task automatic lock_falls_fast();
        bit locked;
        realtime took, period, gone;
        begin_case("lock_drop_time");
        write_register(0, ctrl_value(12, 0, 0));
        enable_and_lock(12, 40000.0, locked);
        if (locked) begin
            #2000;
            period = fb_period_seen;
            @(posedge refin);
            #1;
            reference_on = 1'b0;
            #1000;
            check(!lock && !pump_en, "lock or the pump stays on after the reference stops");
            gone = last_lock_fall - last_refclk_rise;
            $display("INFO %s lock fell %0.2f ns after the last reference edge, %0.2f fb cycles", case_name, gone, gone / period);
            check(last_lock_fall > last_refclk_rise && gone <= 3.0 * period,
                  $sformatf("lock fell %0.2f fb cycles after the last reference edge", gone / period));
            check(en, "en falls with the reference");
            reference_on = 1'b1;
        end
        end_case();
    endtask

    task automatic fb_near_reference();
        bit locked;
        int falls;
        begin_case("fb_within_50ps");
        write_register(0, ctrl_value(12, 0, 0));
        enable_and_lock(12, 40000.0, locked);
        if (locked) begin
            #2000;
            // The copy runs a cycle before it takes over, with both fb low at the switch
            @(posedge refclk);
            bench_follows_reference = 1'b1;
            @(posedge refclk);
            #12;
            bench_drives_fb = 1'b1;
            falls = lock_falls;
            repeat (10000) @(posedge refclk);
            check(lock && lock_falls == falls, $sformatf("lock dropped %0d times in 10,000 cycles", lock_falls - falls));
            check(state_now() == LOCKED, "the sequencer left LOCKED");
            @(posedge refclk);
            #12;
            bench_drives_fb = 1'b0;
            bench_follows_reference = 1'b0;
        end
        end_case();
    endtask

    // The high tap's window ends with its 144th fb edge on the sampling edge of the reference
    task automatic count_on_carry();
        bit reached;
        realtime window_start, capture, high_time;
        int kvco, captured;
        begin_case("count_on_carry");
        write_register(0, ctrl_value(12, 0, 0));
        bench_drives_fb = 1'b1;
        enable = 1'b1;

        // band search and the low tap at a free rate, 100.5 edges in 128 cycles at the low tap
        bench_period = NOMINAL_PERIOD;
        bench_rate_on = 1'b1;
        wait_state(TRIM, 20000.0, reached);
        check(reached, "TRIM is never reached");
        bench_period = NOMINAL_PERIOD * 128.0 / 100.5;

        // one cycle into the high tap's settle the window's edges are laid out
        while (!(state_now() == TRIM && dut.trim_high && int'(dut.step) == STEP_SETTLE && dut.timer == 11'd48)) begin
            @(posedge refclk);
            #1;
        end
        high_time = last_refclk_fall - (last_refclk_rise - NOMINAL_PERIOD);
        bench_rate_on = 1'b0;
        bench_fb = 1'b0;
        window_start = last_refclk_rise + 3.0 * NOMINAL_PERIOD;
        capture = window_start + 126.0 * NOMINAL_PERIOD + high_time;
        planned_last = capture;
        planned_period = NOMINAL_PERIOD * 128.0 / 143.5;
        planned_edges = 144;
        ->lay_out_edges;

        wait_state(ASSIST, 5000.0, reached);
        check(reached, "ASSIST is never reached");
        check(last_fb_rise == capture, "the last edge of the window missed its place");
        captured = int'(dut.count_high);
        read_register(4, kvco);
        $display("INFO %s high tap count %0d, low tap count %0d, KVCO %0d, trim %0d", case_name, captured,
                 int'(dut.count_low), kvco, int'(trim));
        check(captured == 143 || captured == 144, $sformatf("the high tap count reads %0d on the carry", captured));
        check(kvco == captured - int'(dut.count_low), "KVCO is not the count difference");
        check(int'(trim) == expected_trim(kvco), $sformatf("trim %0d for a count difference of %0d", trim, kvco));
        bench_drives_fb = 1'b0;
        enable = 1'b0;
        end_case();
    endtask

    task automatic reference_retimed();
        bit reached, locked;
        realtime took;
        int edges, timeouts;
        begin_case("reference_frequency_change");
        write_register(0, ctrl_value(12, 0, 0));
        enable = 1'b1;
        wait_state(ACQUIRE, 40000.0, reached);
        check(reached, "ACQUIRE is never reached");
        timeouts = acquire_timeouts;
        reference_period = NOMINAL_PERIOD / 1.15;
        wait_lock(60000.0, locked, took);
        check(locked, "no lock after the reference moved to 57.5 MHz");
        $display("INFO %s ACQUIRE timed out %0d times before lock", case_name, acquire_timeouts - timeouts);
        if (locked) begin
            repeat (10) @(posedge refclk);
            edges = clkout_edges;
            repeat (100) @(posedge refclk);
            edges = clkout_edges - edges;
            check(edges >= 1199 && edges <= 1201 && nsel == 2'd2, $sformatf("%0d output edges in 100 cycles of the new reference", edges));
        end
        end_case();
    endtask

    // fb held off frequency in ACQUIRE, so that lock can never rise
    task automatic acquire_times_out();
        bit reached, locked;
        realtime entered, took;
        begin_case("acquire_timeout");
        write_register(0, ctrl_value(12, 0, 0));
        enable = 1'b1;
        wait_state(ACQUIRE, 40000.0, reached);
        check(reached, "ACQUIRE is never reached");
        if (reached) begin
            entered = last_refclk_rise;
            bench_period = NOMINAL_PERIOD * 1.06;
            bench_fb = model_fb;
            bench_rate_on = 1'b1;
            bench_drives_fb = 1'b1;
            wait_state(BAND, 12000.0, reached);
            check(reached, "ACQUIRE does not time out");
            took = last_refclk_rise - entered;
            $display("INFO %s ACQUIRE left after %0.1f reference cycles", case_name, took / NOMINAL_PERIOD);
            check(took >= 511 * NOMINAL_PERIOD && took <= 513 * NOMINAL_PERIOD,
                  $sformatf("ACQUIRE left after %0.1f reference cycles", took / NOMINAL_PERIOD));
            check(lock_rises == lock_rises_before, "lock rose with fb off frequency");
            bench_drives_fb = 1'b0;
            bench_rate_on = 1'b0;
            wait_lock(40000.0, locked, took);
            check(locked, "no lock once fb is back");
        end
        end_case();
    endtask

    task automatic band_zero_fast();
        bit locked;
        int band_read;
        realtime start;
        real band0_hz;
        begin_case("band0_fast_n8");

        // band 0 at the mid tap, read at the end of BIAS with the band forced
        write_register(1, 0);
        write_register(0, ctrl_value(8, 1, 0));
        enable = 1'b1;
        start = $realtime;
        while (state_now() != TRIM && $realtime - start < 5000.0) #1;
        band0_hz = analog.frequency_hz;
        enable = 1'b0;
        repeat (4) @(posedge refclk);

        // then 17.5% above 400 MHz
        analog.frequency_scale = 470.0e6 / band0_hz;
        $display("INFO %s band 0 runs at %0.1f MHz at the mid tap, scaled by %0.4f", case_name, band0_hz / 1.0e6, analog.frequency_scale);
        write_register(0, ctrl_value(8, 0, 0));
        enable_and_lock(8, 40000.0, locked);
        if (locked) begin
            read_register(1, band_read);
            check(band_read == 0, $sformatf("band %0d in use", band_read));
            check_locked(8, 0, 0);
        end
        end_case();
    endtask

    // Assist legs at half their current, so the feed-forward falls short and a correction follows
    task automatic assist_corrects();
        bit locked;
        int drives;
        begin_case("assist_correction");
        analog.assist_scale = 0.5;
        write_register(0, ctrl_value(12, 0, 0));
        drives = assist_drives;
        enable_and_lock(12, 40000.0, locked);
        check(assist_drives - drives >= 2, $sformatf("ASSIST drove %0d times, with no correction", assist_drives - drives));
        if (locked) check_locked(12, 0, 0);
        end_case();
    endtask

    task automatic trim_forced(input int code);
        bit locked;
        begin_case($sformatf("trim_override_%0d", code));
        write_register(2, code);
        write_register(0, ctrl_value(12, 0, 1));
        enable_and_lock(12, 40000.0, locked);
        if (locked) check_locked(12, 1, code);
        end_case();
    endtask

    task automatic band_forced();
        bit locked;
        int band_read;
        begin_case("band_override");
        write_register(1, 3);
        write_register(0, ctrl_value(12, 1, 0));
        enable_and_lock(12, 40000.0, locked);
        if (locked) begin
            read_register(1, band_read);
            check(band_read == 3 && band == 3'd3, $sformatf("band %0d under override 3", band_read));
            check_locked(12, 0, 0);
        end
        end_case();
    endtask

    task automatic n_written_while_locked();
        bit locked;
        realtime took;
        begin_case("n_written_while_locked");
        write_register(0, ctrl_value(12, 0, 0));
        enable_and_lock(12, 40000.0, locked);
        if (locked) begin
            #2000;
            write_register(0, ctrl_value(8, 0, 0));
            repeat (2) @(posedge refclk);
            #1;
            check(!lock && state_now() == BAND, "the write of N does not restart at BAND");
            check(nsel == 2'd0, "nsel does not follow the write");
            wait_lock(40000.0, locked, took);
            check(locked, "no lock at N = 8 after the write");
            if (locked) check_locked(8, 0, 0);
        end
        end_case();
    endtask

    task automatic enable_toggled(input int toggle_state);
        bit reached, locked;
        realtime took;
        string names[8] = '{"off", "bias", "band", "trim", "assist", "acquire", "locked", "retry"};
        begin_case({"enable_toggle_", names[toggle_state]});
        if (toggle_state == RETRY) analog.frequency_scale = 0.5;
        write_register(0, ctrl_value(12, 0, 0));
        if (toggle_state == OFF) begin
            enable = 1'b1;
            #5;
            enable = 1'b0;
            #5;
            check(!en, "en rises on a 5 ns enable pulse");
        end else begin
            enable = 1'b1;
            wait_state(toggle_state, 45000.0, reached);
            check(reached, $sformatf("state %0d is never reached", toggle_state));
            @(posedge refclk);
            #3;
            enable = 1'b0;
            #0.5;
            check(!en && !pump_en && !assist_up && !assist_dn && !lock, "enable low leaves an output on");
        end
        repeat (3) @(posedge refclk);
        #1;
        check(state_now() == OFF && !sel_lo && !sel_mid && !sel_hi, "enable low does not lead to OFF");
        #1000;
        check(state_now() == OFF && !en, "the sequence starts with enable low");

        analog.frequency_scale = 1.0;
        enable = 1'b1;
        repeat (4) @(posedge refclk);
        #1;
        check(state_now() == BIAS && en, "enable high does not start BIAS");
        if (toggle_state == LOCKED) begin
            wait_lock(40000.0, locked, took);
            check(locked, "no lock after enable returns");
        end
        end_case();
    endtask

    // Case list
    string only = "";

    initial begin
        void'($value$plusargs("case=%s", only));
        rst_n = 1'b0;
        #1;

        if (only == "" || only == "lock") begin
            lock_at(8);
            lock_at(10);
            lock_at(12);
        end
        if (only == "" || only == "calibration") begin
            calibration_fails("cal_band7_slow", 12, 0.5, 1.0, 1.0, BAND);
            calibration_fails("cal_band0_fast", 12, 2.0, 1.0, 1.0, BAND);
            calibration_fails("cal_difference_not_positive", 12, 1.0, -0.5, 1.0, TRIM);
            calibration_fails("cal_assist_runs_out", 12, 1.0, 1.0, 0.0, ASSIST);
        end
        if (only == "" || only == "reference") begin
            reference_stops("reference_stop_locked", LOCKED);
            reference_stops("reference_stop_band", BAND);
            reference_stops("reference_stop_trim", TRIM);
            lock_falls_fast();
        end
        if (only == "" || only == "crossing") begin
            fb_near_reference();
            count_on_carry();
        end
        if (only == "" || only == "retime") begin
            reference_retimed();
            acquire_times_out();
            band_zero_fast();
            assist_corrects();
        end
        if (only == "" || only == "override") begin
            for (int code = 0; code < 8; code++) trim_forced(code);
            band_forced();
        end
        if (only == "" || only == "register") begin
            n_written_while_locked();
            for (int code = OFF; code <= RETRY; code++) enable_toggled(code);
        end

        $display("bench cases = %0d", cases_run);
        $display("bench failures = %0d", failures);
        $finish;
    end

endmodule
