module reset_sync (
    input  logic clk_ref,
    input  logic rst_n,
    output logic reset
);

    // The reset asserts at once and releases on the second edge after rst_n rises. The flag
    // is active high, so registers that power up at zero, as Verilator's do, start out of reset.
    logic [1:0] hold;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            hold <= 2'b11;
        else
            hold <= {hold[0], 1'b0};
    end

    assign reset = hold[1];

endmodule
