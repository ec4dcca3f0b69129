`timescale 1ns / 1fs

// Simulation view of the kit's delay cell with its typical delay in a chain, 0.36 ns, read from
// the kit's Liberty table at 30 ps input slew and a few femtofarads of load. The kit's own
// Verilog view has no delay. Each edge has its own assignment so that Verilator keeps both.
module sg13g2_dlygate4sd3_1 (
    input  logic A,
    output logic X
);

    localparam realtime DELAY = 0.36ns;

    initial X = 1'b0;

    always @(posedge A) X <= #DELAY 1'b1;
    always @(negedge A) X <= #DELAY 1'b0;

endmodule
