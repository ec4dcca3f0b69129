`timescale 1ns / 1fs

// Reference watchdog, clocked by fb so that it keeps running when the reference stops. On each
// falling fb edge it samples a 3-bit Gray count of reference edges and counts the fb cycles in
// which the count did not move. Two such cycles while locked, or eight otherwise, set lost,
// which the top level uses to clear lock, the pump enable and the assist drive at once.
// lost stays set until the reference domain has seen it and acknowledged.
module tapro_watchdog (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [2:0] reference_ticks,
    input  logic       locked,
    input  logic       acknowledge,
    output logic       lost
);

    localparam int LOCKED_LIMIT = 2;
    localparam int OPEN_LIMIT = 8;

    logic [2:0] ticks_seen;
    logic [3:0] quiet, quiet_next;
    logic       locked_meta, locked_sync;
    logic       acknowledge_meta, acknowledge_sync;
    logic       expired;

    // The ticks feed the quiet counter on the same edge that samples them, with no second flop,
    // because a second flop would delay a loss by a whole fb cycle. Only one tick bit moves at a
    // time, so an edge that lands on the sample can only reset the counter or advance it by one.
    always_comb begin
        if (reference_ticks != ticks_seen) quiet_next = '0;
        else if (quiet == 4'hf) quiet_next = quiet;
        else quiet_next = quiet + 1'b1;
        expired = quiet_next >= (locked_sync ? 4'(LOCKED_LIMIT) : 4'(OPEN_LIMIT));
    end

    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            ticks_seen <= '0;
            quiet <= '0;
            locked_meta <= 1'b0;
            locked_sync <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
            lost <= 1'b0;
        end else begin
            ticks_seen <= reference_ticks;
            quiet <= quiet_next;
            locked_meta <= locked;
            locked_sync <= locked_meta;
            acknowledge_meta <= acknowledge;
            acknowledge_sync <= acknowledge_meta;
            if (expired) lost <= 1'b1;
            else if (acknowledge_sync) lost <= 1'b0;
        end

endmodule
