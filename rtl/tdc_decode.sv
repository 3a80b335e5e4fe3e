module tdc_decode #(
    parameter int VERN_N  = 24,
    parameter int COUNT_W = $clog2(VERN_N + 1)
) (
    input  logic [3:0]         quad,
    input  logic [VERN_N-1:0]  vern,
    output logic [3:0]         quadrant_onehot,
    output logic               quad_valid,
    output logic [VERN_N-1:0]  clean,
    output logic [COUNT_W-1:0] count
);

    logic [VERN_N+1:0]           padded;
    logic [VERN_N:0][COUNT_W-1:0] counts;

    // quad is the TDC's quadrant record, bit k for quadrant k; a read with no gate or two is
    // invalid, and the unwrap and the calibration's slope skip it
    assign quadrant_onehot = quad;
    assign quad_valid      = (quad != 4'd0) && ((quad & (quad - 4'd1)) == 4'd0);

    // bubble correction: majority of each code and its two neighbours
    assign padded = {1'b0, vern, 1'b1};

    always_comb begin
        for (int i = 0; i < VERN_N; i++)
            clean[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) | (padded[i] & padded[i+2]);
    end

    // the count itself, by the same bisection as the gain tables' look-up
    for (genvar i = 0; i <= VERN_N; i++) begin : index
        assign counts[i] = COUNT_W'(i);
    end

    count_select #(.VERN_N(VERN_N), .WIDTH(COUNT_W)) bisect (
        .clean, .entry(counts), .value(count)
    );

endmodule
