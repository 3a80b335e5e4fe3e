module bamquad_ctrl #(
    parameter int VERN_N      = 24,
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
    logic [15:0]                gain_proportional, gain_integral;
    logic [8:0]                 nq;
    logic [1:0]                 quadrant_set;
    logic signed [9:0]          error;
    logic [4:0]                 negative, single, double;
    logic [5:0]                 fine_held;
    logic signed [9:0]          dither_gain;
    logic signed [DELAY_W-1:0]  delay_ahead;
    logic                       sampled;

    // calibration, lock and registers
    logic [2:0]                 state;
    logic [1:0]                 mode, sample_quadrant;
    logic                       cal_start, cal_active, cal_done, cal_failed, tail_write, settings_load;
    logic [7:0]                 threshold, wake_wait;
    logic [11:0]                div_total, step, norm_step;
    logic signed [10:0]         turns;
    logic signed [9:0]          codes;
    logic [3:0][10:0]           window_turns;
    logic [3:0][9:0]            window_codes;
    logic signed [21:0]         slope;
    logic                       moved, histogram, slope_clear, slope_enable, norm_clear, norm_start;
    logic                       use_high, has_high, norm_done, norm_failed;
    logic [8:0]                 norm_nq;
    logic [9:0]                 norm_fine, code_integral;
    logic [15:0]                norm_gain_p, norm_gain_i;
    logic                       code_load, filter_load;
    logic [4:0]                 code_coarse, band;
    logic [5:0]                 code_fine;
    logic [3:0]                 dither_code;
    logic [COUNT_W-1:0]         slope_count;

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
        .preset_load, .preset_tail, .mode, .tail_write, .tail_data(reg_wdata[3:0]), .wake_wait,
        .cal_done, .cal_failed,
        .preset_active, .cal_start, .running, .state, .tail,
        .en_bias, .en_core, .en_lane, .en_tdc, .en_div
    );

    // a preset takes the ports' settings; a calibration its own Nq and gains
    assign settings_load = preset_active || cal_done;

    loop_settings #(.COUNT_W(COUNT_W)) settings (
        .clk_ref, .reset, .load(settings_load), .own(!preset_active),
        .gain_p, .gain_i, .cal_nq, .own_gain_p(norm_gain_p), .own_gain_i(norm_gain_i), .own_nq(norm_nq),
        .set_quadrant, .set_count,
        .gain_total, .gain_proportional, .gain_integral, .nq, .quadrant_set, .count_set, .settled
    );

    // band search and normalisation
    div_count counting (.clk_ref, .reset, .div_out, .total(div_total));

    assign sample_quadrant = {quadrant_onehot[3] | quadrant_onehot[2], quadrant_onehot[3] | quadrant_onehot[1]};

    phase_slope #(.COUNT_W(COUNT_W)) slope_meter (
        .clk_ref, .reset, .clear(slope_clear), .enable(slope_enable), .valid(quad_valid),
        .quadrant(sample_quadrant), .count, .sample_count(slope_count), .moved, .turns, .codes
    );

    band_search search (
        .clk_ref, .reset, .start(cal_start), .abort(preset_active), .div_total, .turns, .codes,
        .norm_done, .norm_failed, .use_high, .norm_fine,
        .active(cal_active), .histogram, .slope_clear, .slope_enable, .norm_clear, .norm_start,
        .has_high, .window_turns, .window_codes,
        .code_load, .code_coarse, .code_fine, .code_integral, .band,
        .done(cal_done), .failed(cal_failed)
    );

    tdc_norm #(.COUNT_W(COUNT_W)) norm (
        .clk_ref, .reset, .clear(norm_clear), .histogram, .moved, .count(slope_count),
        .count_set(set_count), .start(norm_start), .has_high, .turns(window_turns), .codes(window_codes),
        .done(norm_done), .failed(norm_failed), .use_high, .nq(norm_nq), .fine16(norm_fine), .step16(norm_step),
        .gain_p(norm_gain_p), .gain_i(norm_gain_i), .slope
    );

    // The TDC edge's sample is unwrapped at the next rising edge and filtered over the
    // cycle after it, so its code leaves two edges after the TDC edge. The loop restarts
    // outside its running state, so that its first sample after a hold, a wake or a
    // calibration is unwrapped against the set point.
    assign restart       = preset_active || !settled || !running;
    assign take          = !restart;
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
        .clk_ref, .reset, .restart, .update(take), .valid(quad_valid),
        .quadrant_onehot, .clean, .count, .nq, .quadrant_set, .count_set, .delay_ahead,
        .error, .limited, .negative, .single, .double
    );

    assign error_positive = error > 0;
    assign error_negative = error < 0;

    dither #(.GAIN_W(10)) dithering (
        .clk_ref, .reset, .preset_active(settings_load), .preset_gain(preset_dither_gain),
        .track(filter_update && !limited), .error_positive, .error_negative,
        .code(dither_code), .gain(dither_gain), .delay_ahead
    );

    // no dither while the calibration reads the TDC, whose windows and code density want
    // the phase alone; the loop's settling edges after it cover the dither's pipeline
    assign dither = cal_active ? 4'd0 : dither_code;

    assign filter_load = preset_active || code_load;

    pi_filter filter (
        .clk_ref, .reset, .preset_active, .update(filter_update),
        .preset_coarse, .preset_fine,
        .load(filter_load),
        .load_coarse(preset_active ? preset_coarse : code_coarse),
        .load_fine(preset_active ? preset_fine : code_fine),
        .load_integral(preset_active ? preset_integral : code_integral),
        .step_load(cal_done), .step_value(norm_step),
        .gain_total, .gain_integral, .negative, .single, .double, .limited,
        .coarse, .fine, .fine_held, .clamped, .step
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

    lock_detect locking (
        .clk_ref, .reset, .enable(running && !preset_active), .update(filter_update), .error, .threshold,
        .div_total, .lock
    );

    regs registers (
        .clk_ref, .reset, .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
        .status, .lock, .failed(state == 3'd7), .state, .coarse, .fine, .tail, .nq,
        .slope(slope), .gain_p(gain_proportional), .gain_i(gain_integral),
        .dither_gain(dither_gain), .step16(step), .band,
        .mode, .tail_write, .threshold, .wake_wait, .rdata(reg_rdata)
    );


endmodule
