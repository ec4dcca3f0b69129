`timescale 1ns / 1fs

// Reset test: every input is unknown until rst_n falls, and every output must then be 0 or 1.
module tapro_ctrl_reset_tb;

    logic       refclk = 1'bx;
    logic       rst_n = 1'bx;
    logic       enable = 1'bx;
    logic       fb = 1'bx;
    logic [2:0] reg_addr = 'x;
    logic [7:0] reg_wdata = 'x;
    logic       reg_write = 1'bx;

    logic [7:0] reg_rdata;
    logic       lock, en, pump_en, assist_up, assist_dn;
    logic [2:0] band, trim;
    logic [1:0] nsel;
    logic       sel_lo, sel_mid, sel_hi;

    tapro_ctrl dut (.*);

    localparam int OUTPUT_BITS = 24;

    logic [OUTPUT_BITS-1:0] outputs, ever_unknown = '0;
    bit watching = 0;
    bit clocks_on = 0;

    assign outputs = {reg_rdata, lock, en, pump_en, assist_up, assist_dn, band, trim, nsel, sel_lo, sel_mid, sel_hi};

    // unknown or floating output bits, once each
    always @(outputs or watching)
        if (watching)
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) ever_unknown[k] = 1'b1;

    // clocks once reset has taken hold
    always begin
        wait (clocks_on);
        refclk = 1'b1;
        #10;
        refclk = 1'b0;
        #10;
    end

    always begin
        wait (clocks_on);
        fb = 1'b1;
        #8.3;
        fb = 1'b0;
        #8.3;
    end

    initial begin
        #100;
        rst_n = 1'b0;
        #0.001;
        watching = 1;
        #200;

        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        enable = 1'b1;
        clocks_on = 1;
        #95;
        rst_n = 1'b1;

        // the sequence runs on, and every register is read
        for (int cycle = 0; cycle < 1500; cycle++) begin
            @(negedge refclk);
            reg_addr = 3'(cycle);
        end

        // enable low, then a second reset
        enable = 1'b0;
        #200;
        enable = 1'b1;
        #2000;
        rst_n = 1'b0;
        #200;
        rst_n = 1'b1;
        #2000;

        $display("unknown output bits: %b", ever_unknown);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
