`timescale 1ns / 1fs

// tapro_model from reset through lock, with tones on the reference once it has locked
module tapro_model_bench;

    logic refin, enable = 1'b0, rst_n, reg_write = 1'b0, lock, clkout;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0, reg_rdata;

    tapro_model dut (.refin, .enable, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .lock, .clkout);

    tapro_reference source (.refin);

    localparam real FIRST_NS = 10.0;

    int edges_file;
    string path;
    int n = 12, cycles = 2000;

    always @(posedge refin) $fdisplay(edges_file, "ref %.6f", $realtime);
    always @(posedge dut.fb) $fdisplay(edges_file, "fb %.6f", $realtime);
    always @(posedge lock) $fdisplay(edges_file, "lock %.6f", $realtime);
    always @(negedge lock) if ($realtime > 0) $fdisplay(edges_file, "unlock %.6f", $realtime);
    always @(posedge enable) $fdisplay(edges_file, "enable %.6f", $realtime);

    initial begin
        real now_ns;
        // an assignment, not an initialiser, so that the reset has an edge
        rst_n = 1'b0;
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "tapro_model_bench: +edges=PATH is missing");
        edges_file = $fopen(path, "w");
        if (edges_file == 0) $fatal(1, "tapro_model_bench: cannot write %s", path);
        void'($value$plusargs("n=%d", n));
        if (n != 8 && n != 10 && n != 12) $fatal(1, "tapro_model_bench: N must be 8, 10 or 12");
        void'($value$plusargs("cycles=%d", cycles));
        if ($value$plusargs("modulation=%s", path)) source.open_modulation(path);
        fork
            source.run(FIRST_NS, cycles);
        join_none

        // reset, N into CTRL, then enable, each on a falling edge of the reference
        #100 rst_n = 1'b1;
        @(negedge dut.refclk);
        reg_addr = 3'd0;
        reg_wdata = n == 8 ? 8'd0 : n == 10 ? 8'd1 : 8'd2;
        reg_write = 1'b1;
        @(negedge dut.refclk);
        reg_write = 1'b0;
        @(negedge dut.refclk);
        enable = 1'b1;

        now_ns = $realtime;
        #(FIRST_NS + (cycles - 0.5) * source.period_ns - now_ns);
        $fdisplay(edges_file, "end %.6f violations %0d band %0d trim %0d", $realtime,
                  dut.violations + dut.analog.violations, dut.band, dut.trim);
        $fclose(edges_file);
        $finish;
    end

endmodule
