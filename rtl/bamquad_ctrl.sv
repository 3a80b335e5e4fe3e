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
    input  logic [8:0]         cal_nq,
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

    logic                       reset;
    logic [3:0]                 quad;
    logic [VERN_N-1:0]          vern;
    logic [3:0]                 quadrant_onehot;
    logic [COUNT_W-1:0]         count, count_set;
    logic [VERN_N-1:0]          clean;
    logic                       quad_valid, sample_valid, quad_fault;
    logic                       preset_active, running, settled, restart, take, filter_update;
    logic                       clamped, limited, at_rail, error_positive, error_negative;
    logic [16:0]                gain_total;
    logic [15:0]                gain_integral;
    logic [8:0]                 nq;
    logic [1:0]                 quadrant_set;
    logic signed [9:0]          error;
    logic [4:0]                 negative, single, double;
    logic [5:0]                 fine_held;
    logic signed [9:0]          dither_gain;
    logic signed [DELAY_W-1:0]  delay_ahead;
    logic                       sampled;

    reset_sync releasing (.clk_ref, .rst_n, .reset);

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
        .clk_ref, .rst_n, .reset,
        .preset_load, .preset_tail,
        .preset_active, .running, .tail,
        .en_bias, .en_core, .en_lane, .en_tdc, .en_div
    );

    loop_settings #(.COUNT_W(COUNT_W)) settings (
        .clk_ref, .reset, .preset_active,
        .gain_p, .gain_i, .cal_nq, .set_quadrant, .set_count,
        .gain_total, .gain_integral, .nq, .quadrant_set, .count_set, .settled
    );

    // The TDC edge's sample is unwrapped at the next rising edge and filtered over the
    // cycle after it, so its code leaves two edges after the TDC edge.
    assign restart       = preset_active || !settled;
    assign take          = running && !restart;
    assign filter_update = sampled && !restart;

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            sampled      <= 1'b0;
            sample_valid <= 1'b0;
        end else begin
            sampled      <= take;
            sample_valid <= quad_valid;
        end
    end

    phase_unwrap #(.COUNT_W(COUNT_W), .OFFSET_W(OFFSET_W), .DELAY_W(DELAY_W), .VERN_N(VERN_N),
                   .LIMIT(16 * ERROR_LIMIT)) unwrap (
        .clk_ref, .reset, .restart, .update(take),
        .quadrant_onehot, .clean, .count, .nq, .quadrant_set, .count_set, .delay_ahead,
        .error, .limited, .negative, .single, .double
    );

    assign error_positive = error > 0;
    assign error_negative = error < 0;

    dither #(.GAIN_W(10)) dithering (
        .clk_ref, .reset, .preset_active, .preset_gain(preset_dither_gain),
        .track(filter_update && !limited), .error_positive, .error_negative,
        .code(dither), .gain(dither_gain), .delay_ahead
    );

    pi_filter filter (
        .clk_ref, .reset, .preset_active, .update(filter_update),
        .preset_coarse, .preset_fine, .preset_integral,
        .gain_total, .gain_integral, .negative, .single, .double, .limited,
        .coarse, .fine, .fine_held, .clamped
    );

    assign at_rail = fine_held == 6'd0 || fine_held == 6'd63;

    // status, with a sticky flag for quadrant samples that are not a valid pattern
    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset)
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
    assign reserved = ^{div_out, reg_wdata, reg_we, dither_gain};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
