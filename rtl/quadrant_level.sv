// Kept whole, so that synthesis does not rebuild the level as full adders with the late
// operand on their slowest pin.
(* keep_hierarchy *)
module quadrant_level #(
    parameter int WIDTH = 27
) (
    input  logic [WIDTH-1:0] half_sum,
    input  logic [WIDTH-1:0] half_carry,
    input  logic [WIDTH-1:0] operand,
    input  logic             carry_in,
    output logic [WIDTH-1:0] next_sum,
    output logic [WIDTH-1:0] next_carry
);

    logic [WIDTH-1:0] bits, carries;

    // One carry-save level for an operand that arrives after the other two, which come in
    // reduced to their half sum and half carry: the operand passes one gate, and the result
    // leaves reduced the same way.
    assign bits       = half_sum ^ operand;
    assign carries    = ((half_carry | (half_sum & operand)) << 1) | WIDTH'(carry_in);
    assign next_sum   = bits ^ carries;
    assign next_carry = bits & carries;

endmodule
