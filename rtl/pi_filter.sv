module pi_filter #(
    parameter int FINE_SUM_W     = 27,
    parameter int INTEGRAL_SUM_W = 26,
    parameter int INTEGRAL_W     = 24
) (
    input  logic                                clk_ref,
    input  logic                                rst_n,
    input  logic                                preset,
    input  logic                                update,
    input  logic [4:0]                          preset_coarse,
    input  logic [5:0]                          preset_fine,
    input  logic [9:0]                          preset_integral,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [4:0][FINE_SUM_W-1:0]          fine_candidate,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [4:0][INTEGRAL_SUM_W-1:0]      integral_candidate,
    input  logic [4:0]                          choose,
    input  logic                                limited,
    output logic [INTEGRAL_W-1:0]               integral,
    output logic [4:0]                          coarse,
    output logic [5:0]                          fine,
    output logic                                clamped,
    output logic                                at_rail
);

    // Sums carry eighteen fraction bits of a fine code. A fine candidate is
    // integral + (gain_p + gain_i) * error + half a code, taken before the integral's own
    // clamp: with the integral inside its rails this rounds to the same code as
    // gain_p * error + the clamped new integral. Each candidate is saturated before the
    // one chosen by the sample is taken.
    localparam int FRAC = 18;
    localparam logic [INTEGRAL_W-1:0] INTEGRAL_MAX = INTEGRAL_W'(63) << FRAC;
    localparam logic [4:0]            COARSE_MID   = 5'd16;
    localparam logic [5:0]            FINE_MID     = 6'd32;

    logic [4:0][5:0]            fine_each;
    logic [4:0]                 rail_each;
    logic [4:0][INTEGRAL_W-1:0] integral_each;
    logic [5:0]                 fine_next;
    logic                       rail_next;
    logic [INTEGRAL_W-1:0]      integral_next, preset_held;

    // rounded codes below 0 or above 63, and integrals below 0 or above 63 codes
    for (genvar k = 0; k < 5; k++) begin : saturate
        logic [FINE_SUM_W-1:0]     fine_sum;
        logic [INTEGRAL_SUM_W-1:0] integral_sum;

        assign fine_sum     = fine_candidate[k];
        assign integral_sum = integral_candidate[k];

        assign fine_each[k] = fine_sum[FINE_SUM_W-1] ? 6'd0
                            : (|fine_sum[FINE_SUM_W-2:FRAC+6]) ? 6'd63 : fine_sum[FRAC+5:FRAC];
        assign rail_each[k] = (fine_each[k] == 6'd0) || (fine_each[k] == 6'd63);

        // with the whole part at 63 the integral is 63 codes or more, so it takes the rail
        // whatever its fraction, and the fraction needs no look
        assign integral_each[k] = integral_sum[INTEGRAL_SUM_W-1] ? '0
                                : (|integral_sum[INTEGRAL_SUM_W-2:INTEGRAL_W] || &integral_sum[INTEGRAL_W-1:FRAC])
                                  ? INTEGRAL_MAX : integral_sum[INTEGRAL_W-1:0];
    end

    always_comb begin
        fine_next     = '0;
        rail_next     = 1'b0;
        integral_next = '0;
        for (int k = 0; k < 5; k++) begin
            fine_next     = fine_next | ({6{choose[k]}} & fine_each[k]);
            rail_next     = rail_next | (choose[k] & rail_each[k]);
            integral_next = integral_next | ({INTEGRAL_W{choose[k]}} & integral_each[k]);
        end
    end

    // A preset above 63 codes is held at 63, so that the integral is always within its clamp
    // and the single rounding of the fine candidates stays exact.
    assign preset_held = (preset_integral > 10'(63 * 16)) ? INTEGRAL_MAX
                       : INTEGRAL_W'(preset_integral) << (FRAC - 4);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse   <= COARSE_MID;
            fine     <= FINE_MID;
            integral <= INTEGRAL_W'(FINE_MID) << FRAC;
            clamped  <= 1'b0;
            at_rail  <= 1'b0;
        end else if (preset) begin
            coarse   <= preset_coarse;
            fine     <= preset_fine;
            integral <= preset_held;
            clamped  <= 1'b0;
            at_rail  <= 1'b0;
        end else if (update) begin
            fine     <= fine_next;
            integral <= integral_next;
            clamped  <= limited;
            at_rail  <= rail_next;
        end
    end

endmodule
