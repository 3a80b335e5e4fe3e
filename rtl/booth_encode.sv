module booth_encode #(
    parameter int MULT_W = 10,
    parameter int DIGITS = (MULT_W + 1) / 2
) (
    input  logic signed [MULT_W-1:0] multiplier,
    output logic [DIGITS-1:0]        negative,
    output logic [DIGITS-1:0]        single,
    output logic [DIGITS-1:0]        double
);

    // radix-4 digits -2 to 2 of the multiplier, sign-extended to whole digits, with a zero
    // below its lowest bit
    logic [2*DIGITS:0] padded;

    assign padded = {{(2 * DIGITS - MULT_W){multiplier[MULT_W-1]}}, multiplier, 1'b0};

    always_comb begin
        for (int i = 0; i < DIGITS; i++) begin
            negative[i] = padded[2*i+2] & ~(padded[2*i+1] & padded[2*i]);
            single[i]   = padded[2*i+1] ^ padded[2*i];
            double[i]   = (padded[2*i+2] & ~padded[2*i+1] & ~padded[2*i])
                        | (~padded[2*i+2] & padded[2*i+1] & padded[2*i]);
        end
    end

endmodule
