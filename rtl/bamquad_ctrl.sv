module bamquad_ctrl #(
    parameter int VERN_N      = 16,
    parameter int ERROR_LIMIT = 16,
    parameter int COUNT_W     = $clog2(VERN_N + 1)
) (
    input  logic               clk_ref,
    input  logic               rst_n,

    // tdc and divider
    input  logic [3:0]         tdc_quad,
    input  logic [VERN_N-1:0]  tdc_vern,
    input  logic               div_out,

    // presets and calibration
    input  logic               preset_load,
    input  logic [4:0]         preset_coarse,
    input  logic [5:0]         preset_fine,
    input  logic [9:0]         preset_integral,
    input  logic [3:0]         preset_tail,
    input  logic [9:0]         preset_dither_gain,
    input  logic [7:0]         cal_nq,
    input  logic [1:0]         set_quadrant,
    input  logic [COUNT_W-1:0] set_count,
    input  logic [15:0]        gain_p,
    input  logic [15:0]        gain_i,

    // register bus
    input  logic [3:0]         reg_addr,
    input  logic [7:0]         reg_wdata,
    input  logic               reg_we,
    output logic [7:0]         reg_rdata,

    // oscillator, bias, buffers and dither
    output logic [4:0]         coarse,
    output logic [5:0]         fine,
    output logic [3:0]         tail,
    output logic               en_bias,
    output logic               en_core,
    output logic               en_lane,
    output logic               en_tdc,
    output logic               en_div,
    output logic [3:0]         dither,
    output logic               lock,
    output logic [3:0]         status
);

    localparam int OFFSET_W = 18;
    localparam int DELAY_W  = 12;
    localparam int BASE_W   = 14;
    localparam int SUM_W    = 28;

    logic [3:0]                 quad;
    logic [VERN_N-1:0]          vern;
    logic [3:0]                 quadrant_onehot;
    logic [COUNT_W-1:0]         count, sample_count, count_set;
    logic [VERN_N-1:0]          clean;
    logic                       quad_valid, sample_valid, quad_fault;
    logic                       preset_active, running, settled, restart, take, filter_update;
    logic                       clamped, limited, at_rail, error_positive, error_negative;
    logic [16:0]                gain_total;
    logic [15:0]                gain_integral;
    logic [7:0]                 nq;
    logic [1:0]                 quadrant_set, quadrant;
    logic signed [OFFSET_W-1:0] offset;
    logic signed [9:0]          dither_gain;
    logic signed [DELAY_W-1:0]  delay_ahead;
    logic                       sampled, take_up, take_down;
    logic signed [BASE_W-1:0]   error_base;
    logic [3:0][SUM_W-1:0]      total_quadrant, integral_quadrant;
    logic [VERN_N:0][SUM_W-1:0] total_count_term, integral_count_term;
    logic [SUM_W-1:0]           total_base_term, total_cycle, total_limit, total_base, total_offset, total_count;
    logic [SUM_W-1:0]           integral_base_term, integral_cycle, integral_limit;
    logic [SUM_W-1:0]           integral_base, integral_offset, integral_count;

    // tdc
    tdc_capture #(.VERN_N(VERN_N)) capture (
        .clk_ref, .quad_in(tdc_quad), .vern_in(tdc_vern),
        .quad, .vern
    );

    tdc_decode #(.VERN_N(VERN_N)) decode (
        .quad, .vern,
        .quadrant_onehot, .quad_valid, .clean, .count
    );

    // sequencing, enables and settings
    sequencer control (
        .clk_ref, .rst_n,
        .preset_load, .preset_tail,
        .preset_active, .running, .tail,
        .en_bias, .en_core, .en_lane, .en_tdc, .en_div
    );

    loop_settings #(.COUNT_W(COUNT_W)) settings (
        .clk_ref, .rst_n, .preset_active,
        .gain_p, .gain_i, .cal_nq, .set_quadrant, .set_count,
        .gain_total, .gain_integral, .nq, .quadrant_set, .count_set, .settled
    );

    // The TDC edge's sample is unwrapped at the next rising edge and filtered over the
    // cycle after it, so its code leaves two edges after the TDC edge.
    assign restart       = preset_active || !settled;
    assign take          = running && !restart;
    assign filter_update = sampled && !restart;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sampled      <= 1'b0;
            sample_valid <= 1'b0;
        end else begin
            sampled      <= take;
            sample_valid <= quad_valid;
        end
    end

    phase_unwrap #(.COUNT_W(COUNT_W), .OFFSET_W(OFFSET_W)) unwrap (
        .clk_ref, .rst_n, .restart, .update(take),
        .quadrant_onehot, .count, .nq, .quadrant_set, .count_set,
        .quadrant, .sample_count, .offset, .take_up, .take_down
    );

    // gain products
    gain_tables #(.VERN_N(VERN_N), .GAIN_W(17), .COUNT_W(COUNT_W), .SUM_W(SUM_W)) total_tables (
        .gain(gain_total), .nq, .quadrant_set, .count_set,
        .quadrant_term(total_quadrant), .base_term(total_base_term), .cycle_term(total_cycle),
        .limit_term(total_limit), .count_term(total_count_term)
    );

    gain_tables #(.VERN_N(VERN_N), .GAIN_W(16), .COUNT_W(COUNT_W), .SUM_W(SUM_W)) integral_tables (
        .gain(gain_integral), .nq, .quadrant_set, .count_set,
        .quadrant_term(integral_quadrant), .base_term(integral_base_term), .cycle_term(integral_cycle),
        .limit_term(integral_limit), .count_term(integral_count_term)
    );

    sample_terms #(.VERN_N(VERN_N), .DELAY_W(DELAY_W), .BASE_W(BASE_W), .SUM_W(SUM_W)) total_terms (
        .clk_ref, .restart, .update(take),
        .quadrant_onehot, .clean, .take_up, .take_down, .nq, .quadrant_set, .count_set, .delay_ahead,
        .quadrant_term(total_quadrant), .base_term(total_base_term), .cycle_term(total_cycle),
        .count_term(total_count_term), .gain(gain_total),
        .error_base, .product_base(total_base), .product_offset(total_offset), .product_count(total_count)
    );

    /* verilator lint_off PINCONNECTEMPTY */
    sample_terms #(.VERN_N(VERN_N), .DELAY_W(DELAY_W), .BASE_W(BASE_W), .SUM_W(SUM_W)) integral_terms (
        .clk_ref, .restart, .update(take),
        .quadrant_onehot, .clean, .take_up, .take_down, .nq, .quadrant_set, .count_set, .delay_ahead,
        .quadrant_term(integral_quadrant), .base_term(integral_base_term), .cycle_term(integral_cycle),
        .count_term(integral_count_term), .gain({1'b0, gain_integral}),
        .error_base(), .product_base(integral_base), .product_offset(integral_offset),
        .product_count(integral_count)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    dither #(.GAIN_W(10)) dithering (
        .clk_ref, .rst_n, .preset_active, .preset_gain(preset_dither_gain),
        .track(filter_update && !limited), .error_positive, .error_negative,
        .code(dither), .gain(dither_gain), .delay_ahead
    );

    pi_filter #(.COUNT_W(COUNT_W), .OFFSET_W(OFFSET_W), .BASE_W(BASE_W), .SUM_W(SUM_W),
                .ERROR_LIMIT(ERROR_LIMIT)) filter (
        .clk_ref, .rst_n, .preset_active, .update(filter_update),
        .preset_coarse, .preset_fine, .preset_integral,
        .sample_count, .offset, .error_base,
        .total_base, .total_offset, .total_count, .total_limit,
        .integral_base, .integral_offset, .integral_count, .integral_limit,
        .coarse, .fine, .clamped, .limited, .at_rail, .error_positive, .error_negative
    );

    // status, with a sticky flag for quadrant samples that are not a valid pattern
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            quad_fault <= 1'b0;
        else if (preset_active)
            quad_fault <= 1'b0;
        else if (filter_update && !sample_valid)
            quad_fault <= 1'b1;
    end

    assign status = {quad_fault, clamped, at_rail, running};

    // lock detection and the register block are not in this version: lock stays low,
    // and the bus reads back status and codes and ignores writes
    assign lock = 1'b0;

    always_comb begin
        case (reg_addr)
            4'd0:    reg_rdata = {4'd0, status};
            4'd1:    reg_rdata = {3'd0, coarse};
            4'd2:    reg_rdata = {2'd0, fine};
            4'd3:    reg_rdata = {4'd0, tail};
            default: reg_rdata = 8'd0;
        endcase
    end

    /* verilator lint_off UNUSEDSIGNAL */
    logic reserved;
    assign reserved = ^{div_out, reg_wdata, reg_we, dither_gain, quadrant};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
