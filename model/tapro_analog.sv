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
    localparam int STATIC_POINTS = 15;

    // state a bench may read
    real vctrl = 0.0;
    real zero = 0.0;
    real frequency_hz = 0.0;

    // knobs a bench may write
    real frequency_scale = 1.0;
    real tuning_scale = 1.0;
    real assist_scale = 1.0;

    int violations = 0;

    // Typical values at tt (1.2 V, 27 C) from the model bench at tt (signoff sim
    // signoff/tapro.toml model --corner tt). The detector and pump's values, from the detector
    // delays to the static tables, come from its run on commit 4654d0d, and the others from its
    // run on commit 3276e6c, both with the pump on the schematic. The detector table holds the
    // pump's charge per reference cycle at trim code 3, against fb minus the reference, with the
    // open pump's static current at the detector run's held vctrl taken out, since the model
    // carries that current apart from the pulses.
    real avdd_v = 1.2;
    real refbuf_rise_s = 4.80302e-11;
    real refbuf_fall_s = 1.28966e-10;
    real up_set_s = 3.87754e-11;
    real up_clear_s = 8.84007e-11;
    real dn_set_s = 6.22338e-11;
    real dn_clear_s = 5.07353e-11;
    real pulse_min_s = 7.28231e-11;
    real icp_a [8] = '{8.85126e-06, 1.0291e-05, 1.17258e-05, 1.31564e-05, 1.45833e-05, 1.60068e-05, 1.74272e-05, 1.88449e-05};
    real up_slope = 1.13317;
    real dn_slope = 1.05797;
    real up_q0_c = -2.42885e-16;
    real dn_q0_c = -7.34822e-17;
    real detector_phase_s [DETECTOR_POINTS] = '{
        -3.95505e-10, -2.95506e-10, -1.955e-10, -9.46858e-11, -5.75261e-11, -3.54714e-11, -1.43205e-11, 4.4867e-12,
        1.10504e-11, 2.31978e-11, 3.24973e-11, 4.40708e-11, 5.47711e-11, 6.46483e-11, 7.4263e-11, 8.516e-11,
        9.61839e-11, 1.04472e-10, 1.13649e-10, 1.23759e-10, 1.3376e-10, 1.44479e-10, 1.54479e-10, 1.6448e-10,
        1.74382e-10, 1.84481e-10, 2.04481e-10, 2.34383e-10, 2.64481e-10, 3.04481e-10, 4.04481e-10, 5.04481e-10
    };
    real detector_charge_c [DETECTOR_POINTS] = '{
        -5.14312e-15, -3.88117e-15, -2.70338e-15, -1.44185e-15, -1.20941e-16, -4.48794e-17, -3.40393e-17, 5.06569e-17,
        2.87637e-16, 7.26914e-16, 1.00775e-15, 1.28471e-15, 1.49209e-15, 1.61449e-15, 1.728e-15, 1.8941e-15,
        2.06427e-15, 2.18239e-15, 2.29464e-15, 2.44296e-15, 2.57045e-15, 2.74007e-15, 2.86345e-15, 2.98816e-15,
        3.09615e-15, 3.22541e-15, 3.51033e-15, 3.91337e-15, 4.30653e-15, 4.83071e-15, 6.14064e-15, 7.45041e-15
    };
    // The open pump's static currents into vctrl and into zero, both switches open and the
    // assists off, with pump_en high (on) and low (off), code by code over the vctrl grid static_v.
    real static_v [STATIC_POINTS] = '{
        0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6,
        0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95
    };
    real static_vctrl_on_a [8 * STATIC_POINTS] = '{
        -4.659e-08, -6.848e-08, -7.24e-08, -7.328e-08, -7.366e-08, -7.394e-08, -7.419e-08, -7.442e-08, -7.464e-08, -7.484e-08, -7.504e-08, -7.524e-08, -7.548e-08, -7.609e-08, -7.909e-08,
        -3.902e-08, -7.425e-08, -8.059e-08, -8.188e-08, -8.234e-08, -8.266e-08, -8.293e-08, -8.318e-08, -8.341e-08, -8.364e-08, -8.385e-08, -8.407e-08, -8.435e-08, -8.514e-08, -8.923e-08,
        -2.462e-08, -7.839e-08, -8.834e-08, -9.024e-08, -9.082e-08, -9.117e-08, -9.146e-08, -9.173e-08, -9.198e-08, -9.222e-08, -9.245e-08, -9.268e-08, -9.301e-08, -9.402e-08, -9.947e-08,
        -2.151e-09, -8.043e-08, -9.56e-08, -9.838e-08, -9.912e-08, -9.951e-08, -9.982e-08, -1.001e-07, -1.004e-07, -1.006e-07, -1.009e-07, -1.011e-07, -1.015e-07, -1.028e-07, -1.099e-07,
        2.94e-08, -7.977e-08, -1.023e-07, -1.063e-07, -1.073e-07, -1.077e-07, -1.081e-07, -1.084e-07, -1.086e-07, -1.089e-07, -1.092e-07, -1.094e-07, -1.099e-07, -1.115e-07, -1.207e-07,
        7.069e-08, -7.571e-08, -1.082e-07, -1.14e-07, -1.153e-07, -1.158e-07, -1.162e-07, -1.165e-07, -1.168e-07, -1.171e-07, -1.173e-07, -1.176e-07, -1.182e-07, -1.201e-07, -1.319e-07,
        1.22e-07, -6.746e-08, -1.132e-07, -1.215e-07, -1.232e-07, -1.238e-07, -1.242e-07, -1.245e-07, -1.248e-07, -1.251e-07, -1.254e-07, -1.257e-07, -1.263e-07, -1.288e-07, -1.436e-07,
        1.832e-07, -5.419e-08, -1.171e-07, -1.288e-07, -1.31e-07, -1.317e-07, -1.321e-07, -1.325e-07, -1.328e-07, -1.331e-07, -1.334e-07, -1.338e-07, -1.344e-07, -1.375e-07, -1.56e-07
    };
    real static_zero_on_a [8 * STATIC_POINTS] = '{
        9.839e-08, 1.626e-08, 2.518e-09, 3.188e-10, -3.44e-11, -9.512e-11, -1.075e-10, -1.119e-10, -1.154e-10, -1.196e-10, -1.296e-10, -1.756e-10, -4.506e-10, -2.204e-09, -1.357e-08,
        1.6e-07, 2.72e-08, 4.285e-09, 6.051e-10, 1.782e-11, -8.016e-11, -9.873e-11, -1.04e-10, -1.075e-10, -1.121e-10, -1.245e-10, -1.863e-10, -5.624e-10, -2.977e-09, -1.866e-08,
        2.469e-07, 4.358e-08, 6.948e-09, 1.034e-09, 9.131e-11, -6.26e-11, -9.042e-11, -9.711e-11, -1.008e-10, -1.059e-10, -1.213e-10, -2.026e-10, -7.049e-10, -3.945e-09, -2.503e-08,
        3.64e-07, 6.735e-08, 1.087e-08, 1.662e-09, 1.955e-10, -4.082e-11, -8.208e-11, -9.096e-11, -9.499e-11, -1.007e-10, -1.198e-10, -2.251e-10, -8.835e-10, -5.145e-09, -3.294e-08,
        5.151e-07, 1.009e-07, 1.653e-08, 2.568e-09, 3.429e-10, -1.281e-11, -7.322e-11, -8.53e-11, -8.986e-11, -9.63e-11, -1.199e-10, -2.545e-10, -1.104e-09, -6.619e-09, -4.266e-08,
        7.028e-07, 1.47e-07, 2.454e-08, 3.853e-09, 5.5e-10, 2.406e-11, -6.332e-11, -7.993e-11, -8.529e-11, -9.265e-11, -1.218e-10, -2.919e-10, -1.374e-09, -8.415e-09, -5.452e-08,
        9.278e-07, 2.088e-07, 3.571e-08, 5.651e-09, 8.383e-10, 7.319e-11, -5.18e-11, -7.465e-11, -8.117e-11, -8.966e-11, -1.255e-10, -3.384e-10, -1.702e-09, -1.059e-08, -6.89e-08,
        1.19e-06, 2.894e-07, 5.102e-08, 8.136e-09, 1.236e-09, 1.391e-10, -3.791e-11, -6.929e-11, -7.739e-11, -8.73e-11, -1.311e-10, -3.955e-10, -2.097e-09, -1.321e-08, -8.625e-08
    };
    real static_vctrl_off_a [8 * STATIC_POINTS] = '{
        2.462e-08, 4.072e-09, 6.335e-10, 8.214e-11, -6.909e-12, -2.257e-11, -2.606e-11, -2.753e-11, -2.881e-11, -3.045e-11, -3.369e-11, -4.599e-11, -1.155e-10, -5.544e-10, -3.396e-09,
        4.004e-08, 6.808e-09, 1.075e-09, 1.536e-10, 6.035e-12, -1.895e-11, -2.4e-11, -2.569e-11, -2.699e-11, -2.873e-11, -3.258e-11, -4.883e-11, -1.436e-10, -7.477e-10, -4.669e-09,
        6.182e-08, 1.09e-08, 1.74e-09, 2.606e-10, 2.431e-11, -1.467e-11, -2.204e-11, -2.41e-11, -2.545e-11, -2.731e-11, -3.191e-11, -5.306e-11, -1.794e-10, -9.9e-10, -6.263e-09,
        9.12e-08, 1.685e-08, 2.721e-09, 4.177e-10, 5.028e-11, -9.332e-12, -2.007e-11, -2.268e-11, -2.412e-11, -2.613e-11, -3.167e-11, -5.883e-11, -2.242e-10, -1.29e-09, -8.24e-09,
        1.292e-07, 2.525e-08, 4.136e-09, 6.442e-10, 8.707e-11, -2.42e-12, -1.796e-11, -2.138e-11, -2.296e-11, -2.517e-11, -3.185e-11, -6.633e-11, -2.795e-10, -1.659e-09, -1.067e-08,
        1.765e-07, 3.681e-08, 6.14e-09, 9.655e-10, 1.388e-10, 6.712e-12, -1.559e-11, -2.015e-11, -2.193e-11, -2.438e-11, -3.245e-11, -7.582e-11, -3.472e-10, -2.108e-09, -1.364e-08,
        2.334e-07, 5.23e-08, 8.934e-09, 1.415e-09, 2.108e-10, 1.892e-11, -1.281e-11, -1.894e-11, -2.102e-11, -2.375e-11, -3.35e-11, -8.759e-11, -4.293e-10, -2.652e-09, -1.723e-08,
        2.999e-07, 7.255e-08, 1.276e-08, 2.036e-09, 3.101e-10, 3.532e-11, -9.426e-12, -1.77e-11, -2.019e-11, -2.328e-11, -3.503e-11, -1.02e-10, -5.282e-10, -3.307e-09, -2.157e-08
    };
    real static_zero_off_a [8 * STATIC_POINTS] = '{
        9.84e-08, 1.626e-08, 2.519e-09, 3.189e-10, -3.44e-11, -9.512e-11, -1.075e-10, -1.119e-10, -1.154e-10, -1.196e-10, -1.296e-10, -1.756e-10, -4.506e-10, -2.204e-09, -1.357e-08,
        1.6e-07, 2.72e-08, 4.285e-09, 6.051e-10, 1.783e-11, -8.016e-11, -9.873e-11, -1.04e-10, -1.075e-10, -1.121e-10, -1.245e-10, -1.863e-10, -5.624e-10, -2.977e-09, -1.866e-08,
        2.469e-07, 4.358e-08, 6.948e-09, 1.034e-09, 9.131e-11, -6.259e-11, -9.042e-11, -9.711e-11, -1.008e-10, -1.059e-10, -1.213e-10, -2.026e-10, -7.049e-10, -3.945e-09, -2.503e-08,
        3.64e-07, 6.735e-08, 1.087e-08, 1.662e-09, 1.955e-10, -4.082e-11, -8.207e-11, -9.096e-11, -9.499e-11, -1.007e-10, -1.198e-10, -2.251e-10, -8.835e-10, -5.145e-09, -3.294e-08,
        5.151e-07, 1.009e-07, 1.653e-08, 2.568e-09, 3.429e-10, -1.281e-11, -7.322e-11, -8.53e-11, -8.986e-11, -9.63e-11, -1.199e-10, -2.545e-10, -1.104e-09, -6.619e-09, -4.266e-08,
        7.028e-07, 1.47e-07, 2.454e-08, 3.853e-09, 5.5e-10, 2.406e-11, -6.332e-11, -7.993e-11, -8.529e-11, -9.265e-11, -1.218e-10, -2.919e-10, -1.374e-09, -8.416e-09, -5.452e-08,
        9.278e-07, 2.088e-07, 3.571e-08, 5.651e-09, 8.383e-10, 7.32e-11, -5.18e-11, -7.465e-11, -8.116e-11, -8.966e-11, -1.255e-10, -3.384e-10, -1.702e-09, -1.059e-08, -6.891e-08,
        1.19e-06, 2.894e-07, 5.102e-08, 8.136e-09, 1.236e-09, 1.391e-10, -3.791e-11, -6.929e-11, -7.739e-11, -8.73e-11, -1.311e-10, -3.955e-10, -2.097e-09, -1.321e-08, -8.625e-08
    };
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
            for (int k = 0; k < STATIC_POINTS; k++) begin
                wanted = $sformatf("static_v_%0d", k);
                if (name == wanted) begin static_v[k] = value; found = 1'b1; end
            end
            if (!found) found = set_static(name, value);
        end
        return found;
    endfunction

    // The static tables hold 480 values, too many to match against every name, so the code
    // and point are read from the name and checked by writing the name again.
    function automatic int static_index(string name, string stem);
        string rest;
        int code, k, index;
        index = -1;
        if (name.len() > stem.len() + 3) begin
            rest = name.substr(0, stem.len() - 1);
            if (rest == stem) begin
                rest = name.substr(stem.len() + 1, stem.len() + 1);
                code = rest.atoi();
                rest = name.substr(stem.len() + 3, name.len() - 1);
                k = rest.atoi();
                if (code >= 0 && code < 8 && k >= 0 && k < STATIC_POINTS &&
                    name == $sformatf("%s_%0d_%0d", stem, code, k))
                    index = code * STATIC_POINTS + k;
            end
        end
        return index;
    endfunction

    function automatic bit set_static(string name, real value);
        int index;
        bit found;
        found = 1'b1;
        index = static_index(name, "static_vctrl_on_a");
        if (index >= 0) static_vctrl_on_a[index] = value;
        else begin
            index = static_index(name, "static_zero_on_a");
            if (index >= 0) static_zero_on_a[index] = value;
            else begin
                index = static_index(name, "static_vctrl_off_a");
                if (index >= 0) static_vctrl_off_a[index] = value;
                else begin
                    index = static_index(name, "static_zero_off_a");
                    if (index >= 0) static_zero_off_a[index] = value;
                    else found = 1'b0;
                end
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
    // The pump's static currents follow vctrl, so they are looked up again after every update,
    // at least once a ring half period while the ring runs.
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
        currents();
    endfunction

    // Static currents of the open pump at vctrl, held at the table's end values beyond its grid
    function automatic void currents();
        real icp, share;
        int k, first;
        vctrl_current = 0.0;
        zero_current = 0.0;
        if (en !== 1'b1) return;
        if (vctrl <= static_v[0]) begin
            k = 0;
            share = 0.0;
        end else if (vctrl >= static_v[STATIC_POINTS - 1]) begin
            k = STATIC_POINTS - 2;
            share = 1.0;
        end else begin
            k = 0;
            while (vctrl > static_v[k + 1]) k++;
            share = (vctrl - static_v[k]) / (static_v[k + 1] - static_v[k]);
        end
        first = int'(trim) * STATIC_POINTS + k;
        if (pump_en) begin
            vctrl_current = static_vctrl_on_a[first] + share * (static_vctrl_on_a[first + 1] - static_vctrl_on_a[first]);
            zero_current = static_zero_on_a[first] + share * (static_zero_on_a[first + 1] - static_zero_on_a[first]);
        end else begin
            vctrl_current = static_vctrl_off_a[first] + share * (static_vctrl_off_a[first + 1] - static_vctrl_off_a[first]);
            zero_current = static_zero_off_a[first] + share * (static_zero_off_a[first + 1] - static_zero_off_a[first]);
        end
        icp = icp_a[trim];
        if (assist_up) zero_current += assist_scale * assist_ratio * icp;
        if (assist_dn) zero_current -= assist_scale * assist_ratio * icp;
    endfunction

    // taps, and the currents that hold until the next change of an input
    function automatic void drive();
        int selected;
        selected = int'(sel_lo) + int'(sel_mid) + int'(sel_hi);
        if (selected > 1) violation("two taps force vctrl at once");
        forcing = sel_lo ? 0 : sel_mid ? 1 : sel_hi ? 2 : -1;
        currents();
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
    // narrowest width. The switches conduct only while pump_en is high. The static currents,
    // the bleed among them, flow apart from the pulses (see currents above).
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
        currents();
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
