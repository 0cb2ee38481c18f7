// PRESC edge counter

`timescale 1ns/1ps

// Three parts, each carried into from a register set one count ahead, so
// that no carry crosses more than one part within a PRESC period
module edge_counter #(
    parameter int WIDTH = 13,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    output logic [WIDTH-1:0] count
);

    localparam int PART_BITS = (WIDTH + 2) / 3;
    localparam int HIGH_BITS = WIDTH - 2 * PART_BITS;
    localparam logic [PART_BITS-1:0] FULL = '1;
    localparam logic [PART_BITS-1:0] BEFORE_FULL = FULL - 1'b1;

    logic [PART_BITS-1:0] low, middle;
    logic [HIGH_BITS-1:0] high;
    logic [PART_BITS-1:0] low_next, middle_next;
    logic [HIGH_BITS-1:0] high_next;
    logic carry_middle, carry_high;
    logic carry_middle_next, carry_high_next;

    assign count = {high, middle, low};

    // Step the parts, and carry on the next count if the low part is about to wrap
    always_comb begin
        low_next = low;
        middle_next = middle;
        high_next = high;
        if (enable) begin
            low_next = low + 1'b1;
            if (carry_middle)
                middle_next = middle + 1'b1;
            if (carry_high)
                high_next = high + 1'b1;
        end
        carry_middle_next = enable && (low == BEFORE_FULL);
        carry_high_next = enable && (low == BEFORE_FULL) && (middle == FULL);
    end

    // Register on the chosen PRESC edge
    if (FALLING) begin : falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n)
                {high, middle, low, carry_middle, carry_high} <= '0;
            else
                {high, middle, low, carry_middle, carry_high}
                    <= {high_next, middle_next, low_next, carry_middle_next, carry_high_next};
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)
                {high, middle, low, carry_middle, carry_high} <= '0;
            else
                {high, middle, low, carry_middle, carry_high}
                    <= {high_next, middle_next, low_next, carry_middle_next, carry_high_next};
    end

endmodule
