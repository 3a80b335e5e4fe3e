module gain_path #(
    parameter int VERN_N     = 16,
    parameter int SUM_W      = 27,
    parameter int INTEGRAL_W = 24
) (
    input  logic [INTEGRAL_W-1:0]      integral,
    input  logic [3:0]                 quadrant_onehot,
    input  logic [VERN_N-1:0]          clean,
    input  logic [2:0][3:0]            cycle_select,
    input  logic [2:0]                 cycle_negative,
    input  logic [3:0][SUM_W-1:0]      quadrant_term,
    input  logic [VERN_N:0][SUM_W-1:0] vernier_term,
    input  logic [3:0][SUM_W-1:0]      cycle_term,
    input  logic [SUM_W-1:0]           high_term,
    input  logic [SUM_W-1:0]           low_term,
    output logic [4:0][SUM_W-1:0]      candidate
);

    // integral + gain * error, with the product taken from the tables, for an error clamped
    // high, clamped low, and within the clamp after a step down, no step and a step up. The
    // vernier term arrives last, so it enters the final carry-save level, and one adder
    // follows it for each of the three steps.

    logic [SUM_W-1:0] integral_wide, quadrant_value, vernier_value;

    assign integral_wide = SUM_W'(integral);

    always_comb begin
        quadrant_value = '0;
        for (int q = 0; q < 4; q++)
            quadrant_value = quadrant_value | ({SUM_W{quadrant_onehot[q]}} & quadrant_term[q]);
    end

    count_select #(.VERN_N(VERN_N), .WIDTH(SUM_W)) vernier (
        .clean, .entry(vernier_term), .value(vernier_value)
    );

    // For each step, the integral and the cycles term are reduced first, the quadrant term
    // joins next and the vernier term last. A negative count of cycles takes the
    // complement, and the one that completes it goes in the free bit of the first carry.
    for (genvar j = 0; j < 3; j++) begin : step
        logic [SUM_W-1:0] cycle_value, first_sum, first_carry;

        assign cycle_value  = (({SUM_W{cycle_select[j][0]}} & cycle_term[0])
                            | ({SUM_W{cycle_select[j][1]}} & cycle_term[1])
                            | ({SUM_W{cycle_select[j][2]}} & cycle_term[2])
                            | ({SUM_W{cycle_select[j][3]}} & cycle_term[3])) ^ {SUM_W{cycle_negative[j]}};

        quadrant_level #(.WIDTH(SUM_W)) level (
            .half_sum(integral_wide ^ cycle_value), .half_carry(integral_wide & cycle_value),
            .operand(quadrant_value), .carry_in(cycle_negative[j]),
            .next_sum(first_sum), .next_carry(first_carry)
        );

        late_sum #(.WIDTH(SUM_W)) adder (
            .half_sum(first_sum), .half_carry(first_carry),
            .late(vernier_value), .sum(candidate[j + 2])
        );
    end

    assign candidate[0] = integral_wide + high_term;
    assign candidate[1] = integral_wide + low_term;

endmodule
