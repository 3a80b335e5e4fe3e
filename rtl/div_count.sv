module div_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk_ref,
    input  logic             reset,
    input  logic             div_out,
    output logic [WIDTH-1:0] total
);

    // div_out runs at the reference rate in lock with a fixed phase to it, so it cannot be
    // sampled as data: it clocks its own counter. The count crosses into the reference
    // domain in Gray code, through two flops, so that a sample taken while it changes is
    // off by at most one edge; 12 bits hold a 4 us window up to 10 GHz of oscillator.
    logic [WIDTH-1:0] count, gray, near, far;

    always_ff @(posedge div_out or posedge reset) begin
        if (reset) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 1'b1;
            gray  <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
        end
    end

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            near <= '0;
            far  <= '0;
        end else begin
            near <= gray;
            far  <= near;
        end
    end

    // back to binary: each bit is the parity of the Gray bits from it up
    always_comb begin
        total[WIDTH-1] = far[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            total[i] = total[i+1] ^ far[i];
    end

endmodule
