`timescale 1ns / 1fs

// Loop of tapro_analog with band, trim and N held and no sequencer, started from a preset
// vctrl with the reference's first edge a chosen time ahead of an fb edge. It writes every
// reference and fb rising edge, in ns, to the file named by +edges.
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
    int n = 12, code = 0, cycles = 250;
    real lead_ps = 500.0, pump_lead_ps = 1000.0, settle_ns = 100.0;

    always @(posedge refin) $fdisplay(edges_file, "ref %.6f", $realtime);
    always @(posedge fb) $fdisplay(edges_file, "fb %.6f", $realtime);

    initial begin
        real first_fb, second_fb, first_reference, now_ns;
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "tapro_forced_bench: +edges=PATH is missing");
        edges_file = $fopen(path, "w");
        if (edges_file == 0) $fatal(1, "tapro_forced_bench: cannot write %s", path);
        if ($value$plusargs("n=%d", n)) nsel = n == 8 ? 2'd0 : n == 10 ? 2'd1 : n == 12 ? 2'd2 : 2'd3;
        if (nsel == 2'd3) $fatal(1, "tapro_forced_bench: N must be 8, 10 or 12");
        if ($value$plusargs("band=%d", code)) band = 3'(code);
        if ($value$plusargs("trim=%d", code)) trim = 3'(code);
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("lead_ps=%f", lead_ps));
        void'($value$plusargs("pump_lead_ps=%f", pump_lead_ps));
        if ($value$plusargs("modulation=%s", path)) source.open_modulation(path);
        en = 1'b1;

        // fb phase with the pump off, where vctrl stays at its preset
        #(settle_ns);
        @(posedge fb) first_fb = $realtime;
        @(posedge fb) second_fb = $realtime;
        first_reference = 2.0 * second_fb - first_fb - lead_ps * 1.0e-3;
        now_ns = $realtime;
        if (first_reference - pump_lead_ps * 1.0e-3 <= now_ns)
            $fatal(1, "tapro_forced_bench: the lead is longer than an fb period");

        #(first_reference - pump_lead_ps * 1.0e-3 - now_ns) pump_en = 1'b1;
        source.run(first_reference, cycles);
        $fdisplay(edges_file, "end %.6f violations %0d", $realtime, dut.violations);
        $fclose(edges_file);
        $finish;
    end

endmodule
