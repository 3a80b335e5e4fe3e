module gain_tables #(
    parameter int VERN_N      = 16,
    parameter int GAIN_W      = 17,
    parameter int SUM_W       = 27,
    parameter int ROUND       = 0,
    parameter int ERROR_LIMIT = 16
) (
    input  logic [GAIN_W-1:0]          gain,
    input  logic [7:0]                 nq,
    input  logic [7:0]                 seam,
    input  logic [9:0]                 set_point,
    output logic [3:0][SUM_W-1:0]      quadrant_term,
    output logic [VERN_N:0][SUM_W-1:0] vernier_term,
    output logic [3:0][SUM_W-1:0]      cycle_term,
    output logic [SUM_W-1:0]           high_term,
    output logic [SUM_W-1:0]           low_term
);

    // Products of the gain with the parts of the phase error, all modulo 2^SUM_W: a sum of
    // them is exact whenever the error it stands for lies within the clamp, the only case in
    // which one is used. The error of a sample in quadrant q at vernier count c with an
    // offset of m whole cycles is (q+1) nq - seam - set - 16 c + 4 nq m. The settings change
    // only in a preset, and the loop waits for these to settle (loop_settings).

    localparam logic [SUM_W-1:0] ROUND_TERM = SUM_W'(ROUND);
    localparam logic [SUM_W-1:0] LIMIT_CODES = SUM_W'(16 * ERROR_LIMIT);

    logic [SUM_W-1:0]   gain_wide, gain_nq, gain_offset;
    logic signed [11:0] offset_codes;

    assign gain_wide    = SUM_W'(gain);
    assign gain_nq      = SUM_W'(gain * nq);
    assign offset_codes = 12'($signed(seam)) + $signed({2'b00, set_point});
    assign gain_offset  = SUM_W'($signed({1'b0, gain}) * offset_codes);

    // by quadrant, with the set point, the seam and the rounding
    assign quadrant_term[0] = gain_nq - gain_offset + ROUND_TERM;
    assign quadrant_term[1] = quadrant_term[0] + gain_nq;
    assign quadrant_term[2] = quadrant_term[0] + (gain_nq << 1);
    assign quadrant_term[3] = quadrant_term[1] + (gain_nq << 1);

    // by vernier count: 16 c gain, from odd multiples of the gain and shifts
    localparam int ODD_N = (VERN_N + 1) / 2;

    logic [SUM_W-1:0] odd [ODD_N];

    always_comb begin
        for (int k = 0; k < ODD_N; k++) begin
            case (k)
                0:       odd[k] = gain_wide;
                1:       odd[k] = gain_wide + (gain_wide << 1);
                2:       odd[k] = gain_wide + (gain_wide << 2);
                3:       odd[k] = (gain_wide << 3) - gain_wide;
                4, 5, 6, 7:
                         odd[k] = (gain_wide << 3) + odd[k - 4];
                default: odd[k] = (gain_wide << 4) + odd[k - 8];
            endcase
        end
    end

    assign vernier_term[0] = '0;

    for (genvar c = 1; c <= VERN_N; c++) begin : vernier_entry
        localparam int SHIFT = $clog2(c & -c);
        assign vernier_term[c] = odd[(c >> SHIFT) >> 1] << (4 + SHIFT);
    end

    // by whole cycles, 4 nq gain times 0 to 3; the path negates them for negative counts
    assign cycle_term[0] = '0;
    assign cycle_term[1] = gain_nq << 2;
    assign cycle_term[2] = gain_nq << 3;
    assign cycle_term[3] = (gain_nq << 2) + (gain_nq << 3);

    // an error clamped at +-ERROR_LIMIT codes
    assign high_term = LIMIT_CODES * gain_wide + ROUND_TERM;
    assign low_term  = ROUND_TERM - LIMIT_CODES * gain_wide;

endmodule
