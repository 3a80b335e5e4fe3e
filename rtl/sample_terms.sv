module sample_terms #(
    parameter int VERN_N  = 16,
    parameter int DELAY_W = 12,
    parameter int BASE_W  = 14,
    parameter int SUM_W   = 28
) (
    input  logic                       clk_ref,
    input  logic                       restart,
    input  logic                       update,
    input  logic [3:0]                 quadrant_onehot,
    input  logic [VERN_N-1:0]          clean,
    input  logic                       take_up,
    input  logic                       take_down,
    input  logic [7:0]                 nq,
    input  logic [1:0]                 quadrant_set,
    input  logic [4:0]                 count_set,
    input  logic signed [DELAY_W-1:0]  delay_ahead,
    input  logic [3:0][SUM_W-1:0]      quadrant_term,
    input  logic [SUM_W-1:0]           base_term,
    input  logic [SUM_W-1:0]           cycle_term,
    input  logic [VERN_N:0][SUM_W-1:0] count_term,
    input  logic [16:0]                gain,
    output logic signed [BASE_W-1:0]   error_base,
    output logic [SUM_W-1:0]           product_base,
    output logic [SUM_W-1:0]           product_offset,
    output logic [SUM_W-1:0]           product_count
);

    // The gain's share of each part of the error, formed while the sample is unwrapped:
    // the quadrant, the set point and the dither delay, the whole cycles of the offset, and
    // the count. d g_d is known an edge before its TDC edge, so its product takes a cycle of
    // its own. The filter then only adds these to the integral and the residue.
    logic signed [DELAY_W-1:0] delay_sampled;
    logic [SUM_W-1:0]          product_delay, quadrant_value, count_value;
    (* keep *) logic [SUM_W-1:0] offset_up, offset_down;
    logic signed [BASE_W-1:0]  quadrant_error [4];

    always_comb begin
        for (int q = 0; q < 4; q++)
            quadrant_error[q] = (BASE_W'(q) - BASE_W'(quadrant_set)) * $signed({6'd0, nq})
                              + $signed(BASE_W'({count_set, 4'd0})) + BASE_W'(8);
    end

    always_comb begin
        quadrant_value = '0;
        for (int q = 0; q < 4; q++)
            quadrant_value = quadrant_value | ({SUM_W{quadrant_onehot[q]}} & quadrant_term[q]);
    end

    count_select #(.VERN_N(VERN_N), .WIDTH(SUM_W)) vernier (
        .clean, .entry(count_term), .value(count_value)
    );

    // Both offset candidates are formed ahead of the step decision, which arrives late.
    assign offset_up   = product_offset + cycle_term;
    assign offset_down = product_offset - cycle_term;

    // datapath registers with no reset: the loop takes none of them before a restart and a
    // sample have loaded them
    always_ff @(posedge clk_ref) begin
        delay_sampled <= delay_ahead;
        product_delay <= SUM_W'($signed({1'b0, gain}) * delay_ahead);
        if (restart) begin
            product_offset <= '0;
        end else if (update) begin
            error_base    <= quadrant_error[{quadrant_onehot[3] | quadrant_onehot[2],
                                             quadrant_onehot[3] | quadrant_onehot[1]}]
                           - BASE_W'(delay_sampled);
            product_base  <= quadrant_value + base_term - product_delay;
            product_count <= count_value;
            if (take_up)
                product_offset <= offset_up;
            else if (take_down)
                product_offset <= offset_down;
        end
    end

endmodule
