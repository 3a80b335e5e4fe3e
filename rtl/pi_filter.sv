module pi_filter #(
    parameter int FRAC = 18
) (
    input  logic              clk_ref,
    input  logic              reset,
    input  logic              preset_active,
    input  logic              update,
    input  logic [4:0]        preset_coarse,
    input  logic [5:0]        preset_fine,
    input  logic              load,
    input  logic [4:0]        load_coarse,
    input  logic [5:0]        load_fine,
    input  logic [9:0]        load_integral,
    input  logic              step_load,
    input  logic [11:0]       step_value,
    input  logic [16:0]       gain_total,
    input  logic [15:0]       gain_integral,
    input  logic [4:0]        negative,
    input  logic [4:0]        single,
    input  logic [4:0]        double,
    input  logic              limited,
    output logic [4:0]        coarse,
    output logic [5:0]        fine,
    output logic [5:0]        fine_held,
    output logic              clamped,
    output logic [11:0]       step
);

    // Sums carry FRAC fraction bits of a fine code. F = alpha e + rho sum(e) is formed as
    // (gain_p + gain_i) e + the last integral, which equals gain_p e + the new integral
    // whenever that stays within its rails and rounds to the same code otherwise, since both
    // terms then share the sign of e. F keeps its fraction: a first-order sigma-delta adds
    // the last residue and passes the integer part on as the code.
    localparam int INTEGRAL_W = FRAC + 6;
    localparam int SUM_W      = FRAC + 10;
    localparam logic [INTEGRAL_W-1:0] INTEGRAL_MAX = '1;
    localparam logic [4:0]            COARSE_MID   = 5'd16;
    localparam logic [5:0]            FINE_MID     = 6'd32;

    logic [4:0]              coarse_held;
    logic [INTEGRAL_W-1:0]   integral, integral_next, preset_held;
    logic [FRAC-1:0]         residue;
    logic [5:0]              fine_next;
    logic [4:0][SUM_W-1:0]   total_rows, integral_rows;
    logic [SUM_W-1:0]        total_ones, integral_ones, code_save, code_carry, integral_save, integral_carry;
    logic [FRAC:0]           code_low, integral_low;
    logic [1:0][9:0]         code_high, integral_high;
    logic [1:0][5:0]         fine_choice;
    logic [1:0]              under, over;
    logic [5:0]              integral_whole;
    logic [1:0]              hopped;
    logic                    hop_up, hop_down, up_row, down_row, step_on;
    logic [SUM_W-1:0]        shift;
    logic signed [12:0]      step_negative;

    // A coarse hop, one band up when the integrator reaches 56 codes and down when it falls
    // under 8, before either rail, shifts the integrator and this cycle's code by the
    // measured coarse step (fine codes with four fraction bits) in the same cycle as the
    // band moves, so the frequency does not jump. The shift row comes from registers alone,
    // the step and its negative held since the calibration, and enters both sums as one more
    // row, where it adds no adder level; the update gates only the registers. Hops stay
    // within one band of the searched one; with no measured step there are none.
    localparam logic [1:0] STAY = 2'b00, UP = 2'b01, DOWN = 2'b11;

    assign up_row   = integral[INTEGRAL_W-1:INTEGRAL_W-3] == 3'b111 && hopped != UP && coarse_held != 5'd31 && step_on;
    assign down_row = integral[INTEGRAL_W-1:INTEGRAL_W-3] == 3'b000 && hopped != DOWN && coarse_held != 5'd0 && step_on;
    assign hop_up   = update && up_row;
    assign hop_down = update && down_row;
    assign shift    = up_row ? SUM_W'(step_negative) << (FRAC - 4) : down_row ? SUM_W'(step) << (FRAC - 4) : '0;

    // radix-4 Booth rows of the error from the unwrap, and one tree of full adders a sum
    booth_product #(.WIDTH(17), .OUT_W(SUM_W)) total_product (
        .multiplicand(gain_total), .negative, .single, .double, .rows(total_rows), .ones(total_ones)
    );

    booth_product #(.WIDTH(16), .OUT_W(SUM_W)) integral_product (
        .multiplicand(gain_integral), .negative, .single, .double, .rows(integral_rows), .ones(integral_ones)
    );

    carry_save #(.ROWS(9), .WIDTH(SUM_W)) code_tree (
        .rows({total_rows, total_ones, SUM_W'(integral), SUM_W'(residue), shift}), .sum(code_save), .carry(code_carry)
    );

    carry_save #(.ROWS(8), .WIDTH(SUM_W)) integral_tree (
        .rows({integral_rows, integral_ones, SUM_W'(integral), shift}), .sum(integral_save), .carry(integral_carry)
    );

    // Carry select at the binary point: the integer parts and their rails are formed for
    // both carries out of the fraction, which then picks one.
    assign code_low         = {1'b0, code_save[FRAC-1:0]} + {1'b0, code_carry[FRAC-1:0]};
    assign integral_low     = {1'b0, integral_save[FRAC-1:0]} + {1'b0, integral_carry[FRAC-1:0]};
    assign code_high[0]     = code_save[SUM_W-1:FRAC] + code_carry[SUM_W-1:FRAC];
    assign code_high[1]     = code_save[SUM_W-1:FRAC] + code_carry[SUM_W-1:FRAC] + 10'd1;
    assign integral_high[0] = integral_save[SUM_W-1:FRAC] + integral_carry[SUM_W-1:FRAC];
    assign integral_high[1] = integral_save[SUM_W-1:FRAC] + integral_carry[SUM_W-1:FRAC] + 10'd1;

    // the integral rails just short of 64 codes, where only the bits above it need a look
    for (genvar c = 0; c < 2; c++) begin : rails
        assign fine_choice[c] = code_high[c][9] ? 6'd0 : code_high[c][8:6] != '0 ? 6'd63 : code_high[c][5:0];
        assign under[c]       = integral_high[c][9];
        assign over[c]        = integral_high[c][8:6] != '0;
    end

    assign fine_next      = fine_choice[code_low[FRAC]];
    assign integral_whole = integral_low[FRAC] ? integral_high[1][5:0] : integral_high[0][5:0];
    assign integral_next  = under[integral_low[FRAC]] ? '0 : over[integral_low[FRAC]] ? INTEGRAL_MAX
                          : {integral_whole[5:0], integral_low[FRAC-1:0]};

    assign preset_held = INTEGRAL_W'(load_integral) << (FRAC - 4);

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            coarse_held <= COARSE_MID;
            fine_held   <= FINE_MID;
            integral    <= INTEGRAL_W'(FINE_MID) << FRAC;
            residue     <= '0;
            clamped     <= 1'b0;
            hopped        <= STAY;
            step          <= '0;
            step_negative <= '0;
            step_on       <= 1'b0;
        end else begin
            if (step_load) begin
                step          <= step_value;
                step_negative <= -$signed({1'b0, step_value});
                step_on       <= step_value != '0;
            end
            if (load) begin
                coarse_held <= load_coarse;
                fine_held   <= load_fine;
                integral    <= preset_held;
                residue     <= '0;
                clamped     <= 1'b0;
                hopped      <= STAY;
            end else if (update) begin
                fine_held <= fine_next;
                integral  <= integral_next;
                residue   <= code_low[FRAC-1:0];
                clamped   <= limited;
                if (hop_up) begin
                    coarse_held <= coarse_held + 1'b1;
                    hopped      <= hopped == DOWN ? STAY : UP;
                end else if (hop_down) begin
                    coarse_held <= coarse_held - 1'b1;
                    hopped      <= hopped == UP ? STAY : DOWN;
                end
            end
        end
    end

    assign coarse = preset_active ? preset_coarse : coarse_held;
    assign fine   = preset_active ? preset_fine : fine_held;

endmodule
