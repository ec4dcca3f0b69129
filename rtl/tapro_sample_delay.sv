`timescale 1ns / 1fs

// Delayed copy of the reference for the lock detector's phase sample. The chain is made of the
// kit's delay cells, instantiated by name with keep attributes, because synthesis would remove
// any delay written as logic. Seven cells give about 2.5 ns at typical, 1.7 ns at fast and
// 4.0 ns at slow, which the lock check tolerates.
module tapro_sample_delay (
    input  logic clock,
    output logic delayed
);

    localparam int CELLS = 7;

    (* keep *) logic [CELLS:0] tap;

    assign tap[0] = clock;

    for (genvar k = 0; k < CELLS; k++) begin : chain
        (* keep, dont_touch = "true" *)
        sg13g2_dlygate4sd3_1 stage (.A(tap[k]), .X(tap[k + 1]));
    end

    assign delayed = tap[CELLS];

endmodule
