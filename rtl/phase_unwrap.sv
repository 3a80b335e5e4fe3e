module phase_unwrap #(
    parameter int VERN_N      = 16,
    parameter int COUNT_W     = $clog2(VERN_N + 1),
    parameter int ERROR_LIMIT = 16
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               restart,
    input  logic               update,
    input  logic [3:0]         quadrant_onehot,
    input  logic [VERN_N-1:0]  clean,
    input  logic [COUNT_W-1:0] count,
    input  logic [7:0]         nq,
    input  logic [7:0]         seam,
    input  logic [9:0]         set_point,
    output logic [4:0]         choose,
    output logic               limited,
    output logic [2:0][3:0]    cycle_select,
    output logic [2:0]         cycle_negative
);

    // Phases are in vernier codes with four fraction bits. A sample reads
    // phase = (q+1) nq - seam - 16 c. The unwrapped phase is phase + offset, where offset is
    // a whole number of cycles (cycles * 4 nq) and moves by one cycle when the phase steps
    // by half a cycle or more from the last sample. The error is the unwrapped phase less
    // the set point, clamped at +-ERROR_LIMIT codes.
    localparam int PHASE_W  = 14;
    localparam int OFFSET_W = 18;
    localparam int BOUND_W  = 16;
    localparam int NEAR     = 2 ** 13;
    localparam int CYCLES_W = 16;
    localparam logic signed [OFFSET_W-1:0] OFFSET_MAX = OFFSET_W'(2 ** 16 - 1);
    localparam logic signed [OFFSET_W-1:0] OFFSET_MIN = -OFFSET_W'(2 ** 16);
    localparam int LIMIT    = ERROR_LIMIT * 16;
    localparam int BOUNDS   = 32;
    localparam logic [11:0] RESTART_SELECT   = 12'b0010_0001_0010;
    localparam logic [2:0]  RESTART_NEGATIVE = 3'b001;

    logic signed [PHASE_W-1:0]  last_phase, phase, quadrant_value, vernier, cycle, half;
    logic signed [PHASE_W-1:0]  quadrant_phase [4];
    logic signed [BOUND_W-1:0]  bound [BOUNDS];
    logic [VERN_N:0][BOUNDS-1:0] at_most;
    logic [BOUNDS-1:0]          reached;
    logic                       step_down, step_up, take_down, take_up, stay;
    logic signed [OFFSET_W-1:0] offset, offset_down, offset_up, offset_next;
    logic signed [BOUND_W-1:0]  offset_near [3];
    logic signed [BOUND_W-1:0]  high_base [4], low_base [4];
    logic [2:0]                 high, low, step;
    logic                       limit_high, limit_low;
    logic signed [CYCLES_W-1:0] cycles, cycles_next;
    logic signed [3:0]          cycles_near;
    logic [4:0][3:0]            near_select;
    logic [4:0]                 near_negative;
    logic [2:0][3:0]            select_next;
    logic [2:0]                 negative_next;

    assign cycle   = $signed({4'b0000, nq, 2'b00});
    assign half    = $signed({5'b00000, nq, 1'b0});
    assign vernier = $signed({{(PHASE_W-COUNT_W-4){1'b0}}, count, 4'b0000});

    always_comb begin
        for (int q = 0; q < 4; q++)
            quadrant_phase[q] = PHASE_W'(q + 1) * $signed({6'b000000, nq}) - PHASE_W'($signed(seam));
    end

    always_comb begin
        quadrant_value = '0;
        for (int q = 0; q < 4; q++)
            quadrant_value = quadrant_value | ({PHASE_W{quadrant_onehot[q]}} & quadrant_phase[q]);
    end

    assign phase = quadrant_value - vernier;

    // Every decision on the sample is a bound on its count, one for each quadrant, set by
    // the state and the settings. The bounds are met by every count from 0 to VERN_N ahead
    // of the sample, and the sample's count picks its row with the same bisection as the
    // gain tables' look-up.
    //   step down (short way round):  16 c <= (q+1) nq - seam - 2 nq - last phase
    //   step up:                       16 c >  (q+1) nq - seam + 2 nq - last phase
    //   error above +limit:            16 c <  (q+1) nq - seam + offset - set - limit
    //   error below -limit:            16 c >  (q+1) nq - seam + offset - set + limit
    // for the offset after each of the three steps. The offset is seen within +-2^13,
    // beyond which every bound lies outside the count's range on the same side.
    assign offset_down = offset - OFFSET_W'(cycle);
    assign offset_up   = offset + OFFSET_W'(cycle);

    always_comb begin
        if (offset > OFFSET_W'(NEAR))
            offset_near[1] = BOUND_W'(NEAR);
        else if (offset < -OFFSET_W'(NEAR))
            offset_near[1] = -BOUND_W'(NEAR);
        else
            offset_near[1] = BOUND_W'(offset);
        offset_near[0] = offset_near[1] - BOUND_W'(cycle);
        offset_near[2] = offset_near[1] + BOUND_W'(cycle);
    end

    always_comb begin
        for (int q = 0; q < 4; q++) begin
            high_base[q] = BOUND_W'(quadrant_phase[q]) - $signed({6'b0, set_point}) - BOUND_W'(LIMIT) - 1;
            low_base[q]  = BOUND_W'(quadrant_phase[q]) - $signed({6'b0, set_point}) + BOUND_W'(LIMIT);
        end
    end

    always_comb begin
        for (int q = 0; q < 4; q++) begin
            bound[q]     = (BOUND_W'(quadrant_phase[q]) - BOUND_W'(half) - BOUND_W'(last_phase)) >>> 4;
            bound[4 + q] = (BOUND_W'(quadrant_phase[q]) + BOUND_W'(half) - BOUND_W'(last_phase)) >>> 4;
            for (int w = 0; w < 3; w++) begin
                bound[8 + 4 * w + q]  = (offset_near[w] + high_base[q]) >>> 4;
                bound[20 + 4 * w + q] = (offset_near[w] + low_base[q]) >>> 4;
            end
        end
    end

    for (genvar i = 0; i <= VERN_N; i++) begin : count_value
        for (genvar k = 0; k < BOUNDS; k++) begin : against
            assign at_most[i][k] = bound[k] >= BOUND_W'(i);
        end
    end

    count_select #(.VERN_N(VERN_N), .WIDTH(BOUNDS)) decide (
        .clean, .entry(at_most), .value(reached)
    );

    assign step_down = |(quadrant_onehot & reached[3:0]);
    assign step_up   = !step_down && |(quadrant_onehot & ~reached[7:4]);
    assign step      = {step_up, !step_down && !step_up, step_down};

    always_comb begin
        for (int w = 0; w < 3; w++) begin
            high[w] = |(quadrant_onehot & reached[8 + 4 * w +: 4]);
            low[w]  = |(quadrant_onehot & ~reached[20 + 4 * w +: 4]);
        end
    end

    assign limit_high = |(step & high);
    assign limit_low  = |(step & low);
    assign limited    = limit_high || limit_low;
    assign choose     = {step & {3{!limited}}, limit_low && !limit_high, limit_high};

    // Offset kept within +-2^16 so that it stays a whole number of cycles; the error is far
    // outside the clamp long before.
    assign take_down = step_down && offset_down >= OFFSET_MIN;
    assign take_up   = step_up && offset_up <= OFFSET_MAX;
    assign stay      = !take_down && !take_up;

    assign offset_next = ({OFFSET_W{take_down}} & offset_down) | ({OFFSET_W{take_up}} & offset_up)
                       | ({OFFSET_W{stay}} & offset);
    assign cycles_next = ({CYCLES_W{take_down}} & (cycles - 1'b1)) | ({CYCLES_W{take_up}} & (cycles + 1'b1))
                       | ({CYCLES_W{stay}} & cycles);

    // Whole cycles for the gain tables, which hold 0 to 3 and a sign: an error within the
    // clamp needs no more (Nq of 3.1 codes or more, set point within a cycle), so a larger
    // count only ever meets a clamped error. The selects for cycles - 1, cycles and
    // cycles + 1 are registered, for each possible step of the coming sample.
    always_comb begin
        if (cycles > 5)
            cycles_near = 4'sd5;
        else if (cycles < -5)
            cycles_near = -4'sd5;
        else
            cycles_near = cycles[3:0];
    end

    for (genvar k = 0; k < 5; k++) begin : near
        logic signed [3:0] value;
        logic [3:0]        size;

        assign value            = cycles_near + 4'(k) - 4'sd2;
        assign near_negative[k] = value < 0;
        assign size             = value < 0 ? -value : value;
        assign near_select[k]   = {size >= 4'd3, size == 4'd2, size == 4'd1, size == 4'd0};
    end

    for (genvar j = 0; j < 3; j++) begin : next
        assign select_next[j]   = ({4{take_down}} & near_select[j]) | ({4{stay}} & near_select[j + 1])
                                | ({4{take_up}} & near_select[j + 2]);
        assign negative_next[j] = (take_down & near_negative[j]) | (stay & near_negative[j + 1])
                                | (take_up & near_negative[j + 2]);
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last_phase     <= '0;
            offset         <= '0;
            cycles         <= '0;
            cycle_select   <= RESTART_SELECT;
            cycle_negative <= RESTART_NEGATIVE;
        end else if (restart) begin
            // the first sample after a restart is taken within half a cycle of the set point
            last_phase     <= $signed({4'b0000, set_point});
            offset         <= '0;
            cycles         <= '0;
            cycle_select   <= RESTART_SELECT;
            cycle_negative <= RESTART_NEGATIVE;
        end else if (update) begin
            last_phase     <= phase;
            offset         <= offset_next;
            cycles         <= cycles_next;
            cycle_select   <= select_next;
            cycle_negative <= negative_next;
        end
    end

endmodule
