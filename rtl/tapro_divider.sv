`timescale 1ns / 1fs

// Unsigned division, one quotient bit a clock, with the quotient rounded to nearest.
module tapro_divider #(
    parameter int NUMERATOR_BITS = 17,
    parameter int DENOMINATOR_BITS = 14
) (
    input  logic                        clock,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic                        done,
    output logic [NUMERATOR_BITS-1:0]   quotient
);

    localparam int STEP_BITS = $clog2(NUMERATOR_BITS + 1);

    logic [DENOMINATOR_BITS:0]   remainder, trial;
    logic [NUMERATOR_BITS-1:0]   shifter;
    logic [DENOMINATOR_BITS-1:0] divisor;
    logic [STEP_BITS-1:0]        steps;
    logic                        busy;

    assign trial = {remainder[DENOMINATOR_BITS-1:0], shifter[NUMERATOR_BITS-1]};

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            remainder <= '0;
            shifter <= '0;
            divisor <= '0;
            steps <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
        end else if (start) begin
            remainder <= '0;
            shifter <= numerator;
            divisor <= denominator;
            steps <= STEP_BITS'(NUMERATOR_BITS);
            busy <= 1'b1;
            done <= 1'b0;
        end else if (busy) begin
            if (steps != 0) begin
                if (trial >= {1'b0, divisor}) begin
                    remainder <= trial - {1'b0, divisor};
                    shifter <= {shifter[NUMERATOR_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial;
                    shifter <= {shifter[NUMERATOR_BITS-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
            end else begin
                // round half up
                quotient <= shifter + NUMERATOR_BITS'({remainder, 1'b0} >= {2'b0, divisor} ? 1 : 0);
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else begin
            done <= 1'b0;
        end

endmodule
