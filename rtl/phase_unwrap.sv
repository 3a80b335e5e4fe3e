module phase_unwrap #(
    parameter int COUNT_W  = 5,
    parameter int OFFSET_W = 18
) (
    input  logic                       clk_ref,
    input  logic                       rst_n,
    input  logic                       restart,
    input  logic                       update,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [3:0]                 quadrant_onehot,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [COUNT_W-1:0]         count,
    input  logic [7:0]                 nq,
    input  logic [1:0]                 quadrant_set,
    input  logic [COUNT_W-1:0]         count_set,
    output logic [1:0]                 quadrant,
    output logic [COUNT_W-1:0]         sample_count,
    output logic signed [OFFSET_W-1:0] offset
);

    // Phases are in vernier codes with four fraction bits, (q+1) nq - 16 c - seam for a
    // sample in quadrant q at count c. The unwrapped phase adds an offset of whole cycles,
    // which moves when the quadrant passes 3 to 0 either way. A move of two quadrants takes
    // the short way round, forward when the count has risen, which is the shorter way for
    // equal quadrant widths. The first sample after a restart is unwrapped against the set
    // point, so it lands within half a cycle of it.
    localparam logic signed [OFFSET_W-1:0] OFFSET_MAX = OFFSET_W'(2 ** 16 - 1);
    localparam logic signed [OFFSET_W-1:0] OFFSET_MIN = -OFFSET_W'(2 ** 16);

    logic [1:0]                 sample_quadrant, turn;
    logic                       forward, backward, step_up, step_down;
    logic signed [OFFSET_W-1:0] cycle, offset_up, offset_down;

    assign sample_quadrant = {quadrant_onehot[3] | quadrant_onehot[2], quadrant_onehot[3] | quadrant_onehot[1]};
    assign turn            = sample_quadrant - quadrant;
    assign forward         = (turn == 2'd1) || (turn == 2'd2 && count > sample_count);
    assign backward        = (turn == 2'd3) || (turn == 2'd2 && count <= sample_count);
    assign step_up         = forward && sample_quadrant < quadrant;
    assign step_down       = backward && sample_quadrant > quadrant;

    assign cycle       = $signed({{(OFFSET_W-10){1'b0}}, nq, 2'b00});
    assign offset_up   = offset + cycle;
    assign offset_down = offset - cycle;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            quadrant     <= '0;
            sample_count <= '0;
            offset       <= '0;
        end else if (restart) begin
            quadrant     <= quadrant_set;
            sample_count <= count_set;
            offset       <= '0;
        end else if (update) begin
            quadrant     <= sample_quadrant;
            sample_count <= count;
            if (step_up && offset_up <= OFFSET_MAX)
                offset <= offset_up;
            else if (step_down && offset_down >= OFFSET_MIN)
                offset <= offset_down;
        end
    end

endmodule
