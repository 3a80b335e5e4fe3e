module pi_filter #(
    parameter int COUNT_W     = 5,
    parameter int OFFSET_W    = 18,
    parameter int BASE_W      = 14,
    parameter int SUM_W       = 28,
    parameter int ERROR_LIMIT = 16
) (
    input  logic                       clk_ref,
    input  logic                       rst_n,
    input  logic                       preset_active,
    input  logic                       update,
    input  logic [4:0]                 preset_coarse,
    input  logic [5:0]                 preset_fine,
    input  logic [9:0]                 preset_integral,
    input  logic [COUNT_W-1:0]         sample_count,
    input  logic signed [OFFSET_W-1:0] offset,
    input  logic signed [BASE_W-1:0]   error_base,
    input  logic [SUM_W-1:0]           total_base,
    input  logic [SUM_W-1:0]           total_offset,
    input  logic [SUM_W-1:0]           total_count,
    input  logic [SUM_W-1:0]           total_limit,
    input  logic [SUM_W-1:0]           integral_base,
    input  logic [SUM_W-1:0]           integral_offset,
    input  logic [SUM_W-1:0]           integral_count,
    input  logic [SUM_W-1:0]           integral_limit,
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
    // the last residue and passes the integer part on as the code. The products of the
    // gains with e come in as parts (sample_terms) and are exact modulo 2^SUM_W while e is
    // within the clamp; a clamped e takes the product of the limit instead.
    localparam int FRAC       = 18;
    localparam int INTEGRAL_W = FRAC + 6;
    localparam int ERROR_W    = OFFSET_W + 2;
    localparam int LIMIT      = 16 * ERROR_LIMIT;
    localparam logic [INTEGRAL_W-1:0] INTEGRAL_MAX = INTEGRAL_W'(63) << FRAC;
    localparam logic [4:0]            COARSE_MID   = 5'd16;
    localparam logic [5:0]            FINE_MID     = 6'd32;

    logic signed [ERROR_W-1:0]   error;
    logic                        high, low;
    logic [SUM_W-1:0]            total_product, integral_product;
    logic signed [SUM_W-1:0]     code_sum, integral_sum;
    logic [4:0]                  coarse_held;
    logic [5:0]                  fine_held, fine_next;
    logic [INTEGRAL_W-1:0]       integral, integral_next, preset_held;
    logic [FRAC-1:0]             residue;

    // error in sixteenths of a code against the set point
    assign error = ERROR_W'(error_base) + ERROR_W'(offset) - ERROR_W'($signed({1'b0, sample_count, 4'd0}));
    assign high  = error > ERROR_W'(LIMIT);
    assign low   = error < -ERROR_W'(LIMIT);

    assign limited        = high || low;
    assign error_positive = error > 0;
    assign error_negative = error < 0;

    assign total_product    = high ? total_limit : low ? '0 - total_limit
                            : total_base + total_offset - total_count;
    assign integral_product = high ? integral_limit : low ? '0 - integral_limit
                            : integral_base + integral_offset - integral_count;

    assign code_sum     = $signed(total_product + SUM_W'(integral) + SUM_W'(residue));
    assign integral_sum = $signed(integral_product + SUM_W'(integral));

    assign fine_next     = code_sum < 0 ? 6'd0 : code_sum >= (SUM_W'(64) << FRAC) ? 6'd63 : code_sum[FRAC+5:FRAC];
    assign integral_next = integral_sum < 0 ? '0 : integral_sum > $signed(SUM_W'(INTEGRAL_MAX)) ? INTEGRAL_MAX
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
