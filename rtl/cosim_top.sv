module cosim_top (
    input  logic [31:0] d_in0,
    input  logic [31:0] d_in1,
    input  logic [31:0] d_in2,
    input  logic [31:0] d_in3,
    output logic [31:0] d_out
);

    // d_cosim's Verilator shim sets port bits with (1 << bit) on an int, so no port may
    // be wider than 32 bits; vlnggen orders ports by width class, then as declared here,
    // which the cosim build checks
    localparam int VERN_N = 24;

    logic [4:0] coarse;
    logic [5:0] fine;
    logic [3:0] tail, status, dither;
    logic       en_bias, en_core, en_lane, en_tdc, en_div, lock;
    logic [7:0] reg_rdata;
    logic       standby_request;

    // a deck asks for standby on d_in1[25]: the mode register is written every edge, standby
    // while the bit is high and run while it is low, which is also its reset value
    assign standby_request = d_in1[25];

    bamquad_ctrl #(.VERN_N(VERN_N)) ctrl (
        .clk_ref            (d_in0[0]),
        .rst_n              (d_in0[1]),
        .preset_load        (d_in0[2]),
        .div_out            (d_in0[3]),
        .tdc_quad           (d_in0[7:4]),
        .tdc_vern           (d_in0[8 +: VERN_N]),
        .preset_coarse      (d_in1[4:0]),
        .preset_fine        (d_in1[10:5]),
        .preset_integral    (d_in1[20:11]),
        .preset_tail        (d_in1[24:21]),
        .cal_nq             (d_in2[8:0]),
        .set_quadrant       (d_in2[10:9]),
        .set_count          (d_in2[15:11]),
        .preset_dither_gain (d_in2[25:16]),
        .gain_p             (d_in3[15:0]),
        .gain_i             (d_in3[31:16]),
        .reg_addr           (4'd0),
        .reg_wdata          ({6'd0, standby_request, 1'b0}),
        .reg_we             (1'b1),
        .reg_rdata,
        .coarse, .fine, .tail,
        .en_bias, .en_core, .en_lane, .en_tdc, .en_div,
        .dither, .lock, .status
    );

    // d_cosim holds every output at 0 from t=0 until the logic's first output one delay later,
    // so the enables leave inverted and the decks' enable bridges invert them back; a preset
    // bias then holds from the operating point on
    assign d_out = {3'd0, dither, status, lock, ~en_div, ~en_tdc, ~en_lane, ~en_core, ~en_bias, tail, fine, coarse};

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{d_in1[31:26], d_in2[31:26], reg_rdata};
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
