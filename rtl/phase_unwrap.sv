module phase_unwrap #(
    parameter int COUNT_W  = 5,
    parameter int OFFSET_W = 18,
    parameter int DELAY_W  = 12,
    parameter int VERN_N   = 24,
    parameter int LIMIT    = 256
) (
    input  logic                       clk_ref,
    input  logic                       reset,
    input  logic                       restart,
    input  logic                       update,
    input  logic                       valid,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [3:0]                 quadrant_onehot,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [VERN_N-1:0]          clean,
    input  logic [COUNT_W-1:0]         count,
    input  logic [8:0]                 nq,
    input  logic [1:0]                 quadrant_set,
    input  logic [COUNT_W-1:0]         count_set,
    input  logic signed [DELAY_W-1:0]  delay_ahead,
    output logic signed [9:0]          error,
    output logic                       limited,
    output logic [4:0]                 negative,
    output logic [4:0]                 single,
    output logic [4:0]                 double
);

    // Phases are in vernier codes with four fraction bits, (q+1) nq - 16 c - seam for a
    // sample in quadrant q at count c. The unwrapped phase adds an offset of whole cycles,
    // which moves when the quadrant passes 3 to 0 either way. A move of two quadrants takes
    // the short way round, forward when the count has risen. The first sample after a
    // restart is unwrapped against the set point, so it lands within half a cycle of it.
    //
    // The error against the set point leaves here clamped and in Booth digits, for the
    // filter's next cycle. Both candidates, with and without a step of the offset, are formed
    // from registers before the sample arrives and saturated to eleven bits, outside which no
    // count can bring them back inside the clamp. The count then comes off each in a short
    // adder, and the step decision picks one.
    localparam int ERROR_W = OFFSET_W + 2;
    localparam logic signed [OFFSET_W-1:0] OFFSET_MAX = OFFSET_W'(2 ** 16 - 1);
    localparam logic signed [OFFSET_W-1:0] OFFSET_MIN = -OFFSET_W'(2 ** 16);
    localparam int RELATIVE_W = 13;

    logic [1:0]                 quadrant, sample_quadrant, turn;
    logic [COUNT_W-1:0]         sample_count;
    logic signed [OFFSET_W-1:0] offset, cycle, offset_up, offset_down;
    logic                       up_allowed, down_allowed, rose, forward, backward, step;
    logic [VERN_N:0]            above;
    logic signed [11:0]         base [4];
    logic signed [12:0]         base_up [4];
    logic signed [12:0]         base_down [4];
    logic signed [ERROR_W-1:0]    relative_stay, relative_up, relative_down;
    logic signed [RELATIVE_W-1:0] relative, near_relative_stay, near_relative_up, near_relative_down;
    logic signed [13:0]         ahead [4];
    logic signed [13:0]         moved_up [4];
    logic signed [13:0]         moved_down [4];
    logic signed [10:0]         near_stay [4];
    logic signed [10:0]         near_up [4];
    logic signed [10:0]         near_down [4];
    logic signed [10:0]         near_step [4];
    logic signed [11:0]         error_stay, error_step;
    logic signed [9:0]          clamp_stay, clamp_step, error_next;
    logic                       limited_stay, limited_step;
    logic [4:0]                 negative_next, single_next, double_next;

    localparam logic signed [ERROR_W-1:0] RELATIVE_MAX = ERROR_W'(2 ** (RELATIVE_W - 1) - 1);
    localparam logic signed [ERROR_W-1:0] RELATIVE_MIN = ~RELATIVE_MAX;

    function automatic logic [RELATIVE_W-1:0] saturate(input logic [ERROR_W-1:0] value);
        if ($signed(value) > RELATIVE_MAX)
            saturate = RELATIVE_MAX[RELATIVE_W-1:0];
        else if ($signed(value) < RELATIVE_MIN)
            saturate = RELATIVE_MIN[RELATIVE_W-1:0];
        else
            saturate = value[RELATIVE_W-1:0];
    endfunction

    function automatic logic [10:0] near(input logic [13:0] value);
        near = (value[13:10] == '0 || value[13:10] == '1) ? value[10:0] : {value[13], {10{!value[13]}}};
    endfunction

    // early: each quadrant's error before the count, with and without a step of the
    // offset, which goes up for a quadrant below the last one and down for one above it.
    // relative holds the offset less the sample's dither delay, formed a cycle ahead for
    // each outcome of the step so that it leaves a register, and saturated to thirteen bits,
    // beyond which no quadrant's base brings the sum back within reach of the clamp. At Nq
    // 511 sixteenths the bases that can be picked span -1533 to 2037 without a step, 511 to
    // 3570 stepped up (only below the last quadrant) and -3066 to -7 stepped down (only
    // above it): 4095 - 3066 leaves 1029 and -4096 + 3570 leaves -526, beyond the clamp
    // of 256 with the count's 16 VERN_N on top, and the sums stay within fourteen bits.
    assign cycle        = $signed({{(OFFSET_W-11){1'b0}}, nq, 2'b00});
    assign offset_up    = offset + cycle;
    assign offset_down  = offset - cycle;
    assign up_allowed   = offset_up <= OFFSET_MAX;
    assign down_allowed = offset_down >= OFFSET_MIN;
    assign relative_stay = ERROR_W'(offset) - ERROR_W'(delay_ahead);
    assign relative_up   = ERROR_W'(offset) + ERROR_W'(cycle) - ERROR_W'(delay_ahead);
    assign relative_down = ERROR_W'(offset) - ERROR_W'(cycle) - ERROR_W'(delay_ahead);

    assign near_relative_stay = saturate(relative_stay);
    assign near_relative_up   = saturate(relative_up);
    assign near_relative_down = saturate(relative_down);

    always_comb begin
        for (int q = 0; q < 4; q++) begin
            // at Nq 511: base -1533 to 1533 + 16 * 31 + 8 = 2037 in twelve bits, and the
            // moved bases -3577 to 4081 in thirteen; the sums with relative in fourteen
            base[q]       = (12'(q) - 12'(quadrant_set)) * $signed({3'd0, nq}) + $signed(12'({count_set, 4'd8}));
            base_up[q]    = 13'(base[q]) + $signed({2'd0, nq, 2'b00});
            base_down[q]  = 13'(base[q]) - $signed({2'd0, nq, 2'b00});
            ahead[q]      = 14'(base[q]) + 14'(relative);
            moved_up[q]   = 14'(base_up[q]) + 14'(relative);
            moved_down[q] = 14'(base_down[q]) + 14'(relative);
        end
    end

    for (genvar q = 0; q < 4; q++) begin : window
        assign near_stay[q] = near(ahead[q]);
        assign near_up[q]   = near(moved_up[q]);
        assign near_down[q] = near(moved_down[q]);
        /* verilator lint_off CMPCONST */
        assign near_step[q] = (2'(q) < quadrant) ? near_up[q] : near_down[q];
        /* verilator lint_on CMPCONST */
    end

    // late: the sample's quadrant, its count and whether the count rose
    assign sample_quadrant = {quadrant_onehot[3] | quadrant_onehot[2], quadrant_onehot[3] | quadrant_onehot[1]};
    assign turn            = sample_quadrant - quadrant;

    assign above[0] = 1'b0;

    for (genvar i = 1; i <= VERN_N; i++) begin : compare
        assign above[i] = COUNT_W'(i) > sample_count;
    end

    count_select #(.VERN_N(VERN_N), .WIDTH(1)) rise (
        .clean, .entry(above), .value(rose)
    );

    assign forward  = (turn == 2'd1) || (turn == 2'd2 && rose);
    assign backward = (turn == 2'd3) || (turn == 2'd2 && !rose);
    assign step     = (forward && sample_quadrant < quadrant && up_allowed)
                   || (backward && sample_quadrant > quadrant && down_allowed);

    assign error_stay = 12'(near_stay[sample_quadrant]) - 12'({count, 4'd0});
    assign error_step = 12'(near_step[sample_quadrant]) - 12'({count, 4'd0});

    assign limited_stay = error_stay > 12'(LIMIT) || error_stay < -12'(LIMIT);
    assign limited_step = error_step > 12'(LIMIT) || error_step < -12'(LIMIT);
    assign clamp_stay   = error_stay > 12'(LIMIT) ? 10'(LIMIT) : error_stay < -12'(LIMIT) ? -10'(LIMIT)
                        : error_stay[9:0];
    assign clamp_step   = error_step > 12'(LIMIT) ? 10'(LIMIT) : error_step < -12'(LIMIT) ? -10'(LIMIT)
                        : error_step[9:0];
    assign error_next   = step ? clamp_step : clamp_stay;

    booth_encode #(.MULT_W(10)) digits (
        .multiplier(error_next), .negative(negative_next), .single(single_next), .double(double_next)
    );

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            quadrant     <= '0;
            sample_count <= '0;
            offset       <= '0;
            relative     <= '0;
            error        <= '0;
            limited      <= 1'b0;
            negative     <= '0;
            single       <= '0;
            double       <= '0;
        end else if (restart) begin
            // no error to repeat yet, so an invalid first read leaves the codes where they are
            quadrant     <= quadrant_set;
            sample_count <= count_set;
            offset       <= '0;
            relative     <= saturate(ERROR_W'(0) - ERROR_W'(delay_ahead));
            error        <= '0;
            limited      <= 1'b0;
            negative     <= '0;
            single       <= '0;
            double       <= '0;
        end else if (update && valid) begin
            quadrant     <= sample_quadrant;
            sample_count <= count;
            if (step && sample_quadrant < quadrant) begin
                offset   <= offset_up;
                relative <= near_relative_up;
            end else if (step) begin
                offset   <= offset_down;
                relative <= near_relative_down;
            end else begin
                relative <= near_relative_stay;
            end
            error        <= error_next;
            limited      <= step ? limited_step : limited_stay;
            negative     <= negative_next;
            single       <= single_next;
            double       <= double_next;
        end else begin
            // an invalid read keeps the last sample and its error, so the filter's next
            // update repeats the last error
            relative <= near_relative_stay;
        end
    end

endmodule
