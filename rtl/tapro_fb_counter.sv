`timescale 1ns / 1fs

// Free-running count of fb edges, carried into the reference domain in Gray code. fb is
// asynchronous to the reference until lock, so the count is kept in Gray code in the fb domain
// and a sample caught on an edge is off by one at most. The sample is taken on the falling edge
// of the reference because at lock the rising edges of fb and the reference coincide.
module tapro_fb_counter #(
    parameter int BITS = 10
) (
    input  logic            fb,
    input  logic            refclk,
    input  logic            rst_n,
    output logic [BITS-1:0] count
);

    logic [BITS-1:0] binary, gray;
    logic [BITS-1:0] gray_sampled, gray_held;

    // fb domain
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // Sampled on the falling reference edge, then held for half a cycle to settle
    always_ff @(negedge refclk or negedge rst_n)
        if (!rst_n) gray_sampled <= '0;
        else gray_sampled <= gray;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) gray_held <= '0;
        else gray_held <= gray_sampled;

    // Gray to binary
    for (genvar k = 0; k < BITS; k++) begin : decode
        assign count[k] = ^(gray_held >> k);
    end

endmodule
