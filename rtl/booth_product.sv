module booth_product #(
    parameter int WIDTH  = 17,
    parameter int DIGITS = 5,
    parameter int OUT_W  = 28
) (
    input  logic [WIDTH-1:0]             multiplicand,
    input  logic [DIGITS-1:0]            negative,
    input  logic [DIGITS-1:0]            single,
    input  logic [DIGITS-1:0]            double,
    output logic [DIGITS-1:0][OUT_W-1:0] rows,
    output logic [OUT_W-1:0]             ones
);

    // Rows of the multiplicand times radix-4 Booth digits, whose sum with the ones is the
    // product modulo 2^OUT_W. A negative digit inverts its row, and the one that completes
    // the negation goes in the row of ones.
    localparam int ROW_W = WIDTH + 2;

    logic [DIGITS-1:0][ROW_W-1:0] magnitude;

    always_comb begin
        ones = '0;
        for (int i = 0; i < DIGITS; i++) begin
            magnitude[i] = single[i] ? ROW_W'(multiplicand) : double[i] ? ROW_W'(multiplicand) << 1 : '0;
            rows[i]      = OUT_W'($signed(magnitude[i] ^ {ROW_W{negative[i]}})) << (2 * i);
            ones[2*i]    = negative[i];
        end
    end

endmodule
