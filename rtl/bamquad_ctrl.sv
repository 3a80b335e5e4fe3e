module bamquad_ctrl #(
    parameter int VERN_N      = 16,
    parameter int ERROR_LIMIT = 16
) (
    input  logic              clk_ref,
    input  logic              rst_n,

    // tdc and divider
    input  logic [3:0]        tdc_quad,
    input  logic [VERN_N-1:0] tdc_vern,
    input  logic              div_out,

    // presets and calibration
    input  logic              preset_load,
    input  logic [4:0]        preset_coarse,
    input  logic [5:0]        preset_fine,
    input  logic [9:0]        preset_integral,
    input  logic [3:0]        preset_tail,
    input  logic [7:0]        cal_nq,
    input  logic [7:0]        cal_seam,
    input  logic [9:0]        phase_set,
    input  logic [15:0]       gain_p,
    input  logic [15:0]       gain_i,

    // register bus
    input  logic [3:0]        reg_addr,
    input  logic [7:0]        reg_wdata,
    input  logic              reg_we,
    output logic [7:0]        reg_rdata,

    // oscillator, bias and buffers
    output logic [4:0]        coarse,
    output logic [5:0]        fine,
    output logic [3:0]        tail,
    output logic              en_bias,
    output logic              en_core,
    output logic              en_lane,
    output logic              en_tdc,
    output logic              en_div,
    output logic              lock,
    output logic [3:0]        status
);

    localparam int COUNT_W        = $clog2(VERN_N + 1);
    localparam int FINE_SUM_W     = 27;
    localparam int INTEGRAL_SUM_W = 26;
    localparam int INTEGRAL_W     = 24;

    logic [3:0]                         quad;
    logic [VERN_N-1:0]                  vern;
    logic [3:0]                         quadrant_onehot;
    logic [COUNT_W-1:0]                 count;
    logic [VERN_N-1:0]                  clean;
    logic                               quad_valid, quad_fault;
    logic                               running, settled, restart, update, clamped, at_rail;
    logic [16:0]                        gain_total;
    logic [15:0]                        gain_integral;
    logic [7:0]                         nq, seam;
    logic [9:0]                         set_point;
    logic [4:0]                         choose;
    logic                               limited;
    logic [2:0][3:0]                    cycle_select;
    logic [2:0]                         cycle_negative;
    logic [INTEGRAL_W-1:0]              integral;
    logic [4:0][FINE_SUM_W-1:0]         fine_candidate;
    logic [4:0][INTEGRAL_SUM_W-1:0]     integral_candidate;

    logic [3:0][FINE_SUM_W-1:0]         fine_quadrant;
    logic [VERN_N:0][FINE_SUM_W-1:0]    fine_vernier;
    logic [3:0][FINE_SUM_W-1:0]         fine_cycle;
    logic [FINE_SUM_W-1:0]              fine_high, fine_low;
    logic [3:0][INTEGRAL_SUM_W-1:0]     integral_quadrant;
    logic [VERN_N:0][INTEGRAL_SUM_W-1:0] integral_vernier;
    logic [3:0][INTEGRAL_SUM_W-1:0]     integral_cycle;
    logic [INTEGRAL_SUM_W-1:0]          integral_high, integral_low;

    // tdc
    tdc_capture #(.VERN_N(VERN_N)) capture (
        .clk_ref, .quad_in(tdc_quad), .vern_in(tdc_vern),
        .quad, .vern
    );

    tdc_decode #(.VERN_N(VERN_N)) decode (
        .quad, .vern,
        .quadrant_onehot, .quad_valid, .clean, .count
    );

    // settings and gain tables
    loop_settings settings (
        .clk_ref, .rst_n, .preset_load,
        .gain_p, .gain_i, .cal_nq, .cal_seam, .phase_set,
        .gain_total, .gain_integral, .nq, .seam, .set_point, .settled
    );

    gain_tables #(.VERN_N(VERN_N), .GAIN_W(17), .SUM_W(FINE_SUM_W), .ROUND(2 ** 17),
                  .ERROR_LIMIT(ERROR_LIMIT)) fine_tables (
        .gain(gain_total), .nq, .seam, .set_point,
        .quadrant_term(fine_quadrant), .vernier_term(fine_vernier), .cycle_term(fine_cycle),
        .high_term(fine_high), .low_term(fine_low)
    );

    gain_tables #(.VERN_N(VERN_N), .GAIN_W(16), .SUM_W(INTEGRAL_SUM_W), .ROUND(0),
                  .ERROR_LIMIT(ERROR_LIMIT)) integral_tables (
        .gain(gain_integral), .nq, .seam, .set_point,
        .quadrant_term(integral_quadrant), .vernier_term(integral_vernier), .cycle_term(integral_cycle),
        .high_term(integral_high), .low_term(integral_low)
    );

    // loop
    assign update  = running && settled && !preset_load;
    assign restart = preset_load || !settled;

    phase_unwrap #(.VERN_N(VERN_N), .ERROR_LIMIT(ERROR_LIMIT)) unwrap (
        .clk_ref, .rst_n, .restart, .update,
        .quadrant_onehot, .clean, .count, .nq, .seam, .set_point,
        .choose, .limited, .cycle_select, .cycle_negative
    );

    gain_path #(.VERN_N(VERN_N), .SUM_W(FINE_SUM_W), .INTEGRAL_W(INTEGRAL_W)) fine_path (
        .integral, .quadrant_onehot, .clean, .cycle_select, .cycle_negative,
        .quadrant_term(fine_quadrant), .vernier_term(fine_vernier), .cycle_term(fine_cycle),
        .high_term(fine_high), .low_term(fine_low),
        .candidate(fine_candidate)
    );

    gain_path #(.VERN_N(VERN_N), .SUM_W(INTEGRAL_SUM_W), .INTEGRAL_W(INTEGRAL_W)) integral_path (
        .integral, .quadrant_onehot, .clean, .cycle_select, .cycle_negative,
        .quadrant_term(integral_quadrant), .vernier_term(integral_vernier), .cycle_term(integral_cycle),
        .high_term(integral_high), .low_term(integral_low),
        .candidate(integral_candidate)
    );

    pi_filter #(.FINE_SUM_W(FINE_SUM_W), .INTEGRAL_SUM_W(INTEGRAL_SUM_W), .INTEGRAL_W(INTEGRAL_W)) filter (
        .clk_ref, .rst_n,
        .preset(preset_load), .update,
        .preset_coarse, .preset_fine, .preset_integral,
        .fine_candidate, .integral_candidate, .choose, .limited,
        .integral, .coarse, .fine, .clamped, .at_rail
    );

    // sequencing and enables
    sequencer control (
        .clk_ref, .rst_n,
        .preset_load, .preset_tail,
        .running, .tail,
        .en_bias, .en_core, .en_lane, .en_tdc, .en_div
    );

    // status, with a sticky flag for quadrant samples that are not a valid pattern
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            quad_fault <= 1'b0;
        else if (preset_load)
            quad_fault <= 1'b0;
        else if (update && !quad_valid)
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
    assign reserved = ^{div_out, reg_wdata, reg_we};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
