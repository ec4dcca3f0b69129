`timescale 1ns / 1fs

// Real-number stand-in for tapro_pll with its output load. Every block follows its measured
// transfer, and near lock the detector and pump move the charge per cycle that the transistors
// move at that phase, read from a measured table. The values come from the file named by
// +tapro_params=PATH, one "name value" a line in SI units, or else from the typical set below.
module tapro_analog (
    input  logic       refin,
    input  logic       en, pump_en, assist_up, assist_dn,
    input  logic [2:0] band, trim,
    input  logic [1:0] nsel,
    input  logic       sel_lo, sel_mid, sel_hi,
    output logic       refclk,
    output logic       fb,
    output logic       clkout
);

    localparam int POINTS = 7;
    localparam int DETECTOR_POINTS = 32;
    localparam int DETECTOR_TRIM = 3;

    // state a bench may read
    real vctrl = 0.0;
    real zero = 0.0;
    real frequency_hz = 0.0;

    // knobs a bench may write
    real frequency_scale = 1.0;
    real tuning_scale = 1.0;
    real assist_scale = 1.0;

    int violations = 0;

    // Typical values at tt (1.2 V, 27 C) on the schematic, from the model bench at tt
    // (signoff sim signoff/tapro.toml model --corner tt) on commit 3276e6c, with the pump's bleed at
    // Icp/125. The detector table holds the pump's charge per reference cycle at
    // trim code 3, with the bleed's share added back, against fb minus the reference.
    real avdd_v = 1.2;
    real refbuf_rise_s = 4.80302e-11;
    real refbuf_fall_s = 1.28966e-10;
    real up_set_s = 3.87762e-11;
    real up_clear_s = 8.84039e-11;
    real dn_set_s = 6.22337e-11;
    real dn_clear_s = 5.07352e-11;
    real pulse_min_s = 7.28255e-11;
    real icp_a [8] = '{8.877e-6, 10.308e-6, 11.734e-6, 13.156e-6, 14.575e-6, 15.990e-6, 17.403e-6, 18.813e-6};
    real up_slope = 1.12579;
    real dn_slope = 1.0451;
    real up_q0_c = -2.35497e-16;
    real dn_q0_c = -8.0202e-17;
    real detector_phase_s [DETECTOR_POINTS] = '{
        -395.51e-12, -295.51e-12, -195.50e-12, -94.69e-12, -57.53e-12, -35.47e-12, -14.32e-12, 4.49e-12,
        11.05e-12, 23.20e-12, 32.50e-12, 44.07e-12, 54.77e-12, 64.65e-12, 74.26e-12, 85.16e-12,
        96.18e-12, 104.47e-12, 113.65e-12, 123.76e-12, 133.76e-12, 144.48e-12, 154.48e-12, 164.48e-12,
        174.38e-12, 184.48e-12, 204.48e-12, 234.38e-12, 264.48e-12, 304.48e-12, 404.48e-12, 504.48e-12
    };
    real detector_charge_c [DETECTOR_POINTS] = '{
        -5.0731e-15, -3.8276e-15, -2.6612e-15, -1.4129e-15, -0.1159e-15, -0.0419e-15, -0.0318e-15, 0.0522e-15,
        0.2905e-15, 0.7290e-15, 1.0085e-15, 1.2834e-15, 1.4892e-15, 1.6103e-15, 1.7229e-15, 1.8878e-15,
        2.0569e-15, 2.1743e-15, 2.2857e-15, 2.4331e-15, 2.5595e-15, 2.7282e-15, 2.8506e-15, 2.9745e-15,
        3.0817e-15, 3.2100e-15, 3.4932e-15, 3.8936e-15, 4.2841e-15, 4.8048e-15, 6.1060e-15, 7.4070e-15
    };
    real bleed_ratio = 0.00760937;
    real assist_ratio = 3.41875;
    real r1_ohm = 19998.2;
    real c0_f = 3.96991e-11;
    real c2_f = 1.03809e-12;
    real tap_v [3] = '{0.3019, 0.5992, 0.8964};
    real tap_vctrl_tau_s = 1.18128e-07;
    real tap_zero_tau_s = 1.20734e-07;
    real ring_start_s = 4.51133e-08;
    real ring_v [POINTS] = '{0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2};
    // band curves, band by band, each over the vctrl grid ring_v
    real ring_hz [8 * POINTS] = '{
        307.9e6, 333.7e6, 370.8e6, 409.9e6, 449.6e6, 487.1e6, 520.9e6,
        366.2e6, 389.6e6, 432.5e6, 478.2e6, 523.5e6, 566.3e6, 605.1e6,
        422.1e6, 444.2e6, 492.5e6, 543.7e6, 594.2e6, 642.2e6, 685.1e6,
        470.0e6, 496.7e6, 550.2e6, 606.3e6, 662.3e6, 714.7e6, 761.7e6,
        506.6e6, 547.6e6, 605.9e6, 666.9e6, 727.4e6, 784.1e6, 834.6e6,
        568.8e6, 596.9e6, 659.5e6, 725.5e6, 789.7e6, 850.3e6, 904.2e6,
        613.2e6, 644.8e6, 711.5e6, 781.7e6, 850.2e6, 914.1e6, 970.7e6,
        658.6e6, 690.7e6, 761.5e6, 835.8e6, 908.0e6, 975.0e6, 1034.1e6
    };
    real clkout_delay_s = 2.27004e-10;
    real fb_rise_s = 6.58524e-10;
    real fb_fall_s = 7.06882e-10;
    real fb_duty [3] = '{0.5023, 0.5024, 0.5024};
    // The ring follows vctrl through a first-order lag of this time constant, as the band legs'
    // V-to-I and the tune node delay it on transistors. The model bench does not measure it yet,
    // so the typical set leaves the lag out.
    real tuning_tau_s = 0.0;
    // vctrl as the ring sees it, lagged from the vctrl at the start of each interval
    real tuned_v = 0.0;

    // parameter file, and a preset of vctrl and C0 for benches that start near lock
    initial begin : read_parameters
        string path, name;
        real value, preset;
        int file, fields;
        bit known;
        if ($value$plusargs("tapro_vctrl=%f", preset)) begin
            vctrl = preset;
            zero = preset;
            tuned_v = preset;
        end
        if ($value$plusargs("tapro_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "tapro_analog: cannot open %s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields == 2) begin
                    known = set_parameter(name, value);
                    if (!known) $fatal(1, "tapro_analog: unknown parameter %s in %s", name, path);
                end else if (fields > 0) begin
                    $fatal(1, "tapro_analog: unreadable line in %s", path);
                end
            end
            $fclose(file);
        end
    end

    // Icarus 13 compares a string in a case statement by width, and stops with a segmentation
    // fault on a return from inside a loop, so the names are matched with == and a flag.
    function automatic bit set_parameter(string name, real value);
        string wanted;
        bit found;
        found = 1'b1;
        if (name == "avdd_v") avdd_v = value;
        else if (name == "refbuf_rise_s") refbuf_rise_s = value;
        else if (name == "refbuf_fall_s") refbuf_fall_s = value;
        else if (name == "up_set_s") up_set_s = value;
        else if (name == "up_clear_s") up_clear_s = value;
        else if (name == "dn_set_s") dn_set_s = value;
        else if (name == "dn_clear_s") dn_clear_s = value;
        else if (name == "pulse_min_s") pulse_min_s = value;
        else if (name == "up_slope") up_slope = value;
        else if (name == "dn_slope") dn_slope = value;
        else if (name == "up_q0_c") up_q0_c = value;
        else if (name == "dn_q0_c") dn_q0_c = value;
        else if (name == "bleed_ratio") bleed_ratio = value;
        else if (name == "assist_ratio") assist_ratio = value;
        else if (name == "r1_ohm") r1_ohm = value;
        else if (name == "c0_f") c0_f = value;
        else if (name == "c2_f") c2_f = value;
        else if (name == "tap_vctrl_tau_s") tap_vctrl_tau_s = value;
        else if (name == "tap_zero_tau_s") tap_zero_tau_s = value;
        else if (name == "ring_start_s") ring_start_s = value;
        else if (name == "clkout_delay_s") clkout_delay_s = value;
        else if (name == "fb_rise_s") fb_rise_s = value;
        else if (name == "fb_fall_s") fb_fall_s = value;
        else if (name == "tuning_tau_s") tuning_tau_s = value;
        else begin
            found = 1'b0;
            for (int code = 0; code < 8; code++) begin
                wanted = $sformatf("icp_a_%0d", code);
                if (name == wanted) begin icp_a[code] = value; found = 1'b1; end
            end
            for (int k = 0; k < 3; k++) begin
                wanted = $sformatf("tap_v_%0d", k);
                if (name == wanted) begin tap_v[k] = value; found = 1'b1; end
                wanted = $sformatf("fb_duty_%0d", k);
                if (name == wanted) begin fb_duty[k] = value; found = 1'b1; end
            end
            for (int k = 0; k < POINTS; k++) begin
                wanted = $sformatf("ring_v_%0d", k);
                if (name == wanted) begin ring_v[k] = value; found = 1'b1; end
            end
            for (int k = 0; k < DETECTOR_POINTS; k++) begin
                wanted = $sformatf("detector_phase_s_%0d", k);
                if (name == wanted) begin detector_phase_s[k] = value; found = 1'b1; end
                wanted = $sformatf("detector_charge_c_%0d", k);
                if (name == wanted) begin detector_charge_c[k] = value; found = 1'b1; end
            end
            for (int k = 0; k < 8 * POINTS; k++) begin
                wanted = $sformatf("ring_hz_%0d_%0d", k / POINTS, k % POINTS);
                if (name == wanted) begin ring_hz[k] = value; found = 1'b1; end
            end
        end
        return found;
    endfunction

    // Under Verilator 5.046, $realtime inside an arithmetic expression counts whole time units,
    // so the time is copied into a real before it is scaled.
    function automatic real now_s();
        real time_ns;
        time_ns = $realtime;
        return time_ns * 1.0e-9;
    endfunction

    function automatic void violation(string what);
        violations++;
        $error("tapro_analog: %s at %.3f ns", what, $realtime);
    endfunction

    // Filter: R1 in series with C0, C2 across. Between events the currents into vctrl and zero
    // are constant, so the total charge grows linearly and the difference v - z relaxes with
    // tau = R1 C0 C2 / (C0 + C2). While a tap forces, both nodes relax towards the tap instead.
    real vctrl_current = 0.0;
    real zero_current = 0.0;
    int forcing = -1;
    real updated_s = 0.0;

    function automatic void advance();
        real dt, sum, charge, difference, settled, tau;
        dt = now_s() - updated_s;
        updated_s = now_s();
        if (dt <= 0.0) return;
        tuned_v = tuning_tau_s > 0.0 ? vctrl + (tuned_v - vctrl) * $exp(-dt / tuning_tau_s) : vctrl;
        if (forcing >= 0) begin
            vctrl = tap_v[forcing] + (vctrl - tap_v[forcing]) * $exp(-dt / tap_vctrl_tau_s);
            zero = tap_v[forcing] + (zero - tap_v[forcing]) * $exp(-dt / tap_zero_tau_s);
        end else begin
            sum = c0_f + c2_f;
            charge = c2_f * vctrl + c0_f * zero + (vctrl_current + zero_current) * dt;
            settled = r1_ohm * (vctrl_current * c0_f - zero_current * c2_f) / sum;
            tau = r1_ohm * c0_f * c2_f / sum;
            difference = settled + (vctrl - zero - settled) * $exp(-dt / tau);
            vctrl = (charge + c0_f * difference) / sum;
            zero = (charge - c2_f * difference) / sum;
        end
        if (vctrl < 0.0 || vctrl > avdd_v) violation($sformatf("vctrl = %.4f V lies outside 0 to AVDD", vctrl));
    endfunction

    // Currents that hold until the next change of an input
    function automatic void drive();
        real icp;
        int selected;
        icp = icp_a[trim];
        vctrl_current = (en && pump_en) ? -bleed_ratio * icp : 0.0;
        zero_current = 0.0;
        if (en && assist_up) zero_current += assist_scale * assist_ratio * icp;
        if (en && assist_dn) zero_current -= assist_scale * assist_ratio * icp;
        selected = int'(sel_lo) + int'(sel_mid) + int'(sel_hi);
        if (selected > 1) violation("two taps force vctrl at once");
        forcing = sel_lo ? 0 : sel_mid ? 1 : sel_hi ? 2 : -1;
    endfunction

    always @(en or pump_en or assist_up or assist_dn or trim or sel_lo or sel_mid or sel_hi) begin
        advance();
        drive();
    end

    // logic inputs must be known once time runs
    always @(en or pump_en or assist_up or assist_dn or band or trim or nsel or sel_lo or sel_mid or sel_hi)
        if ($realtime > 0 && (^{en, pump_en, assist_up, assist_dn, band, trim, nsel, sel_lo, sel_mid, sel_hi}) === 1'bx)
            violation("a logic input is unknown");

    always @(nsel)
        if ($realtime > 0 && nsel == 2'd3) violation("nsel = 3 selects no modulus");

    // reference buffer
    initial refclk = 1'b0;
    always @(posedge refin) refclk <= #(refbuf_rise_s * 1.0e9) 1'b1;
    always @(negedge refin) refclk <= #(refbuf_fall_s * 1.0e9) 1'b0;

    // Detector: UP is set at a reference edge only while fb is low and released once fb is
    // high; DN is set at an fb edge only while the reference is low and released once the
    // reference is high. Each rule acts on copies of ref and fb delayed by its own measured delay.
    logic ref_for_up = 1'b0, fb_for_up = 1'b0, fb_for_dn = 1'b0, ref_for_dn = 1'b0;
    logic up = 1'b0, dn = 1'b0;
    real up_since = 0.0, dn_since = 0.0, pump_since = 0.0;
    real reference_edge_s = -1.0, fb_edge_s = -1.0, charged_reference_s = -1.0;

    always @(posedge refclk) reference_edge_s = now_s();
    always @(posedge fb) fb_edge_s = now_s();

    always @(posedge refclk) ref_for_up <= #(up_set_s * 1.0e9) 1'b1;
    always @(negedge refclk) ref_for_up <= #(up_set_s * 1.0e9) 1'b0;
    always @(posedge fb) fb_for_up <= #(up_clear_s * 1.0e9) 1'b1;
    always @(negedge fb) fb_for_up <= #(up_clear_s * 1.0e9) 1'b0;
    always @(posedge fb) fb_for_dn <= #(dn_set_s * 1.0e9) 1'b1;
    always @(negedge fb) fb_for_dn <= #(dn_set_s * 1.0e9) 1'b0;
    always @(posedge refclk) ref_for_dn <= #(dn_clear_s * 1.0e9) 1'b1;
    always @(negedge refclk) ref_for_dn <= #(dn_clear_s * 1.0e9) 1'b0;

    always @(posedge ref_for_up)
        if (!fb_for_up && !up) begin
            up = 1'b1;
            up_since = now_s();
        end

    always @(posedge fb_for_up)
        if (up) begin
            up = 1'b0;
            pump_pulse(1.0, up_slope, up_q0_c, up_since);
        end

    always @(posedge fb_for_dn)
        if (!ref_for_dn && !dn) begin
            dn = 1'b1;
            dn_since = now_s();
        end

    always @(posedge ref_for_dn)
        if (dn) begin
            dn = 1'b0;
            pump_pulse(-1.0, dn_slope, dn_q0_c, dn_since);
        end

    always @(posedge pump_en) pump_since = now_s();

    function automatic real detector_charge(real phase);
        int k;
        k = 0;
        while (phase > detector_phase_s[k + 1]) k++;
        return detector_charge_c[k] + (detector_charge_c[k + 1] - detector_charge_c[k]) *
               (phase - detector_phase_s[k]) / (detector_phase_s[k + 1] - detector_phase_s[k]);
    endfunction

    // Pump: a pulse that belongs to a cycle within the table, fb minus the reference, moves the
    // cycle's charge from the table, scaled from trim code 3 by Icp. The cycle's first pulse to
    // end moves it, since both sides fire in one cycle when fb leads by a few tens of ps. Any
    // other pulse of width w moves slope x Icp x w + Q0 of its side, and nothing below the
    // narrowest width. The switches conduct only while pump_en is high.
    function automatic void pump_pulse(real sign, real slope, real q0, real since);
        real phase, width, charge;
        if (!(en && pump_en)) return;
        phase = fb_edge_s - reference_edge_s;
        if (since >= pump_since && since >= (fb_edge_s < reference_edge_s ? fb_edge_s : reference_edge_s) &&
            phase >= detector_phase_s[0] && phase <= detector_phase_s[DETECTOR_POINTS - 1]) begin
            if (charged_reference_s == reference_edge_s) return;
            charged_reference_s = reference_edge_s;
            charge = detector_charge(phase) * icp_a[trim] / icp_a[DETECTOR_TRIM];
        end else begin
            width = now_s() - (since > pump_since ? since : pump_since);
            if (width < pulse_min_s) return;
            charge = sign * (slope * icp_a[trim] * width + q0);
        end
        advance();
        vctrl += charge / c2_f;
        if (vctrl < 0.0 || vctrl > avdd_v) violation($sformatf("vctrl = %.4f V lies outside 0 to AVDD", vctrl));
    endfunction

    // Ring: each band's frequency is interpolated in its measured curve. tuning_scale scales the
    // curve's departure from its value at AVDD/2, so 0 leaves each band at its mid-tap frequency.
    function automatic real band_hz(int code, real volts);
        int k;
        int first;
        first = code * POINTS;
        if (volts <= ring_v[0]) return ring_hz[first];
        if (volts >= ring_v[POINTS - 1]) return ring_hz[first + POINTS - 1];
        k = 0;
        while (volts > ring_v[k + 1]) k++;
        return ring_hz[first + k] + (ring_hz[first + k + 1] - ring_hz[first + k]) * (volts - ring_v[k]) / (ring_v[k + 1] - ring_v[k]);
    endfunction

    function automatic real ring_frequency();
        real middle, tuned;
        middle = band_hz(int'(band), avdd_v / 2.0);
        tuned = tuning_tau_s > 0.0 ? tuned_v : vctrl;
        return frequency_scale * (middle + tuning_scale * (band_hz(int'(band), tuned) - middle));
    endfunction

    logic ring = 1'b0;
    bit running = 1'b0;

    always begin
        wait (en === 1'b1);
        #(ring_start_s * 1.0e9);
        running = 1'b1;
        while (en === 1'b1) begin
            advance();
            frequency_hz = ring_frequency();
            if (frequency_hz <= 0.0) $fatal(1, "tapro_analog: the ring frequency is not positive");
            #(0.5e9 / frequency_hz);
            if (en === 1'b1) ring = ~ring;
        end
        running = 1'b0;
        frequency_hz = 0.0;
        ring = 1'b0;
    end

    // output buffer
    initial clkout = 1'b0;
    always @(posedge ring) clkout <= #(clkout_delay_s * 1.0e9) 1'b1;
    always @(negedge ring) clkout <= #(clkout_delay_s * 1.0e9) 1'b0;

    // Dividers: fb rises at the terminal count, where a new modulus is taken, and falls after
    // the measured share of the period, counted in ring half cycles.
    int halves = 0;
    int modulus = 12;
    int high_halves = 12;
    logic divided = 1'b0;

    always @(ring or negedge en) begin
        if (en !== 1'b1 || !running) begin
            halves = 0;
            divided = 1'b0;
        end else begin
            if (halves == 0) begin
                modulus = nsel == 2'd0 ? 8 : nsel == 2'd1 ? 10 : 12;
                high_halves = int'($rtoi(fb_duty[nsel == 2'd3 ? 2 : nsel] * 2.0 * modulus + 0.5));
                divided = 1'b1;
            end else if (halves == high_halves) begin
                divided = 1'b0;
            end
            halves = (halves + 1) % (2 * modulus);
        end
    end

    initial fb = 1'b0;
    always @(posedge divided) fb <= #(fb_rise_s * 1.0e9) 1'b1;
    always @(negedge divided) fb <= #(fb_fall_s * 1.0e9) 1'b0;

endmodule
