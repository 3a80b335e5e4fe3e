module gain_tables #(
    parameter int VERN_N  = 16,
    parameter int GAIN_W  = 17,
    parameter int COUNT_W = 5,
    parameter int SUM_W   = 28
) (
    input  logic [GAIN_W-1:0]          gain,
    input  logic [7:0]                 nq,
    input  logic [1:0]                 quadrant_set,
    input  logic [COUNT_W-1:0]         count_set,
    output logic [3:0][SUM_W-1:0]      quadrant_term,
    output logic [SUM_W-1:0]           base_term,
    output logic [SUM_W-1:0]           cycle_term,
    output logic [SUM_W-1:0]           limit_term,
    output logic [VERN_N:0][SUM_W-1:0] count_term
);

    // Products of the gain with the parts of the error, all modulo 2^SUM_W: a sum of them is
    // exact whenever the error it stands for lies within the clamp, the only case in which
    // one is used. The error of a sample in quadrant q at count c is
    // (q - qs) nq + 16 (cs - c) + 8 + offset - d g_d. The settings change only in a preset,
    // and the loop waits for these to settle (loop_settings).
    logic [SUM_W-1:0] gain_wide, gain_nq;
    logic [1:0]       turn [4];
    logic             above [4];

    assign gain_wide = SUM_W'(gain);
    assign gain_nq   = SUM_W'(gain * nq);

    always_comb begin
        for (int q = 0; q < 4; q++) begin
            turn[q]  = 2'(q) - quadrant_set;
            above[q] = 2'(q) > quadrant_set;
            case (turn[q])
                2'd0:    quadrant_term[q] = '0;
                2'd1:    quadrant_term[q] = above[q] ? gain_nq : '0 - (gain_nq + (gain_nq << 1));
                2'd2:    quadrant_term[q] = above[q] ? gain_nq << 1 : '0 - (gain_nq << 1);
                default: quadrant_term[q] = above[q] ? gain_nq + (gain_nq << 1) : '0 - gain_nq;
            endcase
        end
    end

    assign base_term  = gain_wide * SUM_W'({count_set, 4'b1000});
    assign cycle_term = gain_nq << 2;
    assign limit_term = gain_wide << 8;

    // 16 c gain, from odd multiples of the gain and shifts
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

    assign count_term[0] = '0;

    for (genvar c = 1; c <= VERN_N; c++) begin : count_entry
        localparam int SHIFT = $clog2(c & -c);
        assign count_term[c] = odd[(c >> SHIFT) >> 1] << (4 + SHIFT);
    end

endmodule
