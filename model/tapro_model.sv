`timescale 1ns / 1fs

// Tapro in real numbers: the control logic around the analog model, with the ports of the IP
module tapro_model (
    input  logic       refin,
    input  logic       enable,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       clkout
);

    logic refclk, fb, en, pump_en, assist_up, assist_dn, sel_lo, sel_mid, sel_hi;
    logic [2:0] band, trim;
    logic [1:0] nsel;

    tapro_ctrl ctrl (
        .refclk, .rst_n, .enable, .fb, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .lock,
        .en, .pump_en, .assist_up, .assist_dn, .band, .trim, .nsel, .sel_lo, .sel_mid, .sel_hi
    );

    tapro_analog analog (
        .refin, .en, .pump_en, .assist_up, .assist_dn, .band, .trim, .nsel,
        .sel_lo, .sel_mid, .sel_hi, .refclk, .fb, .clkout
    );

    int violations = 0;

    // lock against a quarter period of phase error, each side at the edge that closes it
    real reference_ns = -1.0, fb_ns = -1.0, period_ns = 0.0;

    always @(posedge refclk) begin
        real now_ns, lead_ns;
        now_ns = $realtime;
        if (reference_ns >= 0.0) period_ns = now_ns - reference_ns;
        reference_ns = now_ns;
        lead_ns = now_ns - fb_ns;
        if (lock === 1'b1 && fb_ns >= 0.0 && period_ns > 0.0 && lead_ns > period_ns / 4.0 && lead_ns < period_ns / 2.0)
            flag($sformatf("lock is high with fb %.3f ns ahead of the reference", lead_ns));
    end

    always @(posedge fb) begin
        real now_ns, lag_ns;
        now_ns = $realtime;
        fb_ns = now_ns;
        lag_ns = now_ns - reference_ns;
        if (lock === 1'b1 && reference_ns >= 0.0 && period_ns > 0.0 && lag_ns > period_ns / 4.0 && lag_ns <= period_ns / 2.0)
            flag($sformatf("lock is high with fb %.3f ns behind the reference", lag_ns));
    end

    function automatic void flag(string what);
        violations++;
        $error("tapro_model: %s at %.3f ns", what, $realtime);
    endfunction

endmodule
