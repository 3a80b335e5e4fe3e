module pi_filter #(
    parameter int COUNT_W     = 5,
    parameter int OFFSET_W    = 18,
    parameter int DELAY_W     = 12,
    parameter int ERROR_LIMIT = 16
) (
    input  logic                       clk_ref,
    input  logic                       rst_n,
    input  logic                       preset_active,
    input  logic                       update,
    input  logic [4:0]                 preset_coarse,
    input  logic [5:0]                 preset_fine,
    input  logic [9:0]                 preset_integral,
    input  logic [16:0]                gain_total,
    input  logic [15:0]                gain_integral,
    input  logic [7:0]                 nq,
    input  logic [1:0]                 quadrant_set,
    input  logic [COUNT_W-1:0]         count_set,
    input  logic [1:0]                 quadrant,
    input  logic [COUNT_W-1:0]         sample_count,
    input  logic signed [OFFSET_W-1:0] offset,
    input  logic signed [DELAY_W-1:0]  sample_delay,
    output logic [4:0]                 coarse,
    output logic [5:0]                 fine,
    output logic                       clamped,
    output logic                       limited,
    output logic                       at_rail,
    output logic                       error_positive,
    output logic                       error_negative
);

    // Sums carry eighteen fraction bits of a fine code. F = alpha e + rho sum(e) is formed
    // as (gain_p + gain_i) e + the last integral, which equals gain_p e + the new integral
    // whenever that stays within its rails and rounds to the same code otherwise, since both
    // terms then share the sign of e. F keeps its fraction: a first-order sigma-delta adds
    // the last residue and passes the integer part on as the code.
    localparam int FRAC       = 18;
    localparam int INTEGRAL_W = FRAC + 6;
    localparam int ERROR_W    = OFFSET_W + 2;
    localparam int SUM_W      = FRAC + 10;
    localparam int LIMIT      = 16 * ERROR_LIMIT;
    localparam logic [INTEGRAL_W-1:0] INTEGRAL_MAX = INTEGRAL_W'(63) << FRAC;
    localparam logic [4:0]            COARSE_MID   = 5'd16;
    localparam logic [5:0]            FINE_MID     = 6'd32;

    logic signed [11:0]          quadrant_base [4];
    logic signed [ERROR_W-1:0]   error_full;
    logic signed [10:0]          error;
    logic signed [SUM_W-1:0]     code_sum, integral_sum;
    logic [4:0]                  coarse_held;
    logic [5:0]                  fine_held, fine_next;
    logic [INTEGRAL_W-1:0]       integral, integral_next, preset_held;
    logic [FRAC-1:0]             residue;

    // error in sixteenths of a code against the set point, which sits 8 below the phase
    // read at its own quadrant and count
    always_comb begin
        for (int q = 0; q < 4; q++)
            quadrant_base[q] = (12'(q) - 12'(quadrant_set)) * $signed({4'd0, nq})
                             + $signed(12'({count_set, 4'd0})) + 12'sd8;
    end

    assign error_full = ERROR_W'(quadrant_base[quadrant]) - ERROR_W'($signed({1'b0, sample_count, 4'd0}))
                      + ERROR_W'(offset) - ERROR_W'(sample_delay);
    assign limited    = error_full > ERROR_W'(LIMIT) || error_full < -ERROR_W'(LIMIT);
    assign error      = error_full > ERROR_W'(LIMIT) ? 11'(LIMIT)
                      : error_full < -ERROR_W'(LIMIT) ? -11'(LIMIT) : error_full[10:0];

    assign error_positive = error > 0;
    assign error_negative = error < 0;

    assign code_sum     = $signed({1'b0, gain_total}) * error + $signed({4'd0, integral})
                        + $signed({10'd0, residue});
    assign integral_sum = $signed({1'b0, gain_integral}) * error + $signed({4'd0, integral});

    assign fine_next     = code_sum < 0 ? 6'd0 : code_sum >= (SUM_W'(64) << FRAC) ? 6'd63 : code_sum[FRAC+5:FRAC];
    assign integral_next = integral_sum < 0 ? '0 : integral_sum > $signed({4'd0, INTEGRAL_MAX}) ? INTEGRAL_MAX
                         : integral_sum[INTEGRAL_W-1:0];

    // a preset above 63 codes is held at 63
    assign preset_held = (preset_integral > 10'(63 * 16)) ? INTEGRAL_MAX
                       : INTEGRAL_W'(preset_integral) << (FRAC - 4);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse_held <= COARSE_MID;
            fine_held   <= FINE_MID;
            integral    <= INTEGRAL_W'(FINE_MID) << FRAC;
            residue     <= '0;
            clamped     <= 1'b0;
            at_rail     <= 1'b0;
        end else if (preset_active) begin
            coarse_held <= preset_coarse;
            fine_held   <= preset_fine;
            integral    <= preset_held;
            residue     <= '0;
            clamped     <= 1'b0;
            at_rail     <= 1'b0;
        end else if (update) begin
            fine_held <= fine_next;
            integral  <= integral_next;
            residue   <= code_sum[FRAC-1:0];
            clamped   <= limited;
            at_rail   <= fine_next == 6'd0 || fine_next == 6'd63;
        end
    end

    assign coarse = preset_active ? preset_coarse : coarse_held;
    assign fine   = preset_active ? preset_fine : fine_held;

endmodule
