// Kept whole, so that synthesis maps the adder for its own depth: inside a larger block the
// mapper sees it off the longest path, not knowing that its inputs arrive late, and trades
// it for area.
(* keep_hierarchy *)
module late_sum #(
    parameter int WIDTH = 27
) (
    input  logic [WIDTH-1:0] half_sum,
    input  logic [WIDTH-1:0] half_carry,
    input  logic [WIDTH-1:0] late,
    output logic [WIDTH-1:0] sum
);

    logic [WIDTH-1:0] bits, carries;

    // sum + carry - late: the late operand meets a pair already reduced to its half sum and
    // half carry, so it passes one gate before the adder; its complement here, and the one
    // that completes it in the carry's free bit
    assign bits    = half_sum ^ ~late;
    assign carries = ((half_carry | (half_sum & ~late)) << 1) | WIDTH'(1);
    assign sum     = bits + carries;

endmodule
