`timescale 1ns / 1fs

// tapro_analog in a loop with band, trim and N held and no sequencer
module tapro_forced_bench;

    logic refin, refclk, fb, clkout;
    logic en = 1'b0, pump_en = 1'b0;
    logic [2:0] band = 3'd0, trim = 3'd0;
    logic [1:0] nsel = 2'd2;

    tapro_analog dut (
        .refin, .en, .pump_en, .assist_up(1'b0), .assist_dn(1'b0), .band, .trim, .nsel,
        .sel_lo(1'b0), .sel_mid(1'b0), .sel_hi(1'b0), .refclk, .fb, .clkout
    );

    tapro_reference source (.refin);

    int edges_file;
    string path;
    int n = 12, code = 0, cycles = 0;
    real first_ns = -1.0, pump_ns = -1.0, stop_ns = 0.0;

    always @(posedge refin) $fdisplay(edges_file, "ref %.6f", $realtime);
    always @(posedge fb) $fdisplay(edges_file, "fb %.6f", $realtime);

    initial begin
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "tapro_forced_bench: +edges=PATH is missing");
        edges_file = $fopen(path, "w");
        if (edges_file == 0) $fatal(1, "tapro_forced_bench: cannot write %s", path);
        if ($value$plusargs("n=%d", n)) nsel = n == 8 ? 2'd0 : n == 10 ? 2'd1 : n == 12 ? 2'd2 : 2'd3;
        if (nsel == 2'd3) $fatal(1, "tapro_forced_bench: N must be 8, 10 or 12");
        if ($value$plusargs("band=%d", code)) band = 3'(code);
        if ($value$plusargs("trim=%d", code)) trim = 3'(code);
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("first_ns=%f", first_ns));
        void'($value$plusargs("pump_ns=%f", pump_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        if ($value$plusargs("modulation=%s", path)) source.open_modulation(path);
        if ($value$plusargs("steps=%s", path)) source.open_steps(path);
        en = 1'b1;
    end

    // reference
    initial begin
        #0;
        if (first_ns >= 0.0) source.run(first_ns, cycles);
    end

    initial begin
        #0;
        if (pump_ns >= 0.0) #(pump_ns) pump_en = 1'b1;
    end

    // end of the run, after the last reference edge or at +stop_ns
    initial begin
        real last_ns;
        #0;
        last_ns = first_ns >= 0.0 ? first_ns + cycles * source.period_ns : 0.0;
        #(last_ns > stop_ns ? last_ns : stop_ns);
        $fdisplay(edges_file, "end %.6f violations %0d", $realtime, dut.violations);
        $fclose(edges_file);
        $finish;
    end

endmodule
