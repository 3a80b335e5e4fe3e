`timescale 1ns / 1ps

module tb_reset;

    localparam int OUTPUT_W = 29;

    logic        clk_ref = 1'b0, rst_n = 1'b1, div_out, preset_load, reg_we;
    logic [3:0]  tdc_quad, preset_tail;
    logic [3:0]  reg_addr = 4'd0;
    logic [23:0] tdc_vern;
    logic [15:0] gain_p, gain_i;
    logic [4:0]  preset_coarse, set_count;
    logic [5:0]  preset_fine;
    logic [9:0]  preset_integral, preset_dither_gain;
    logic [8:0]  cal_nq;
    logic [7:0]  reg_wdata;
    logic [1:0]  set_quadrant;

    logic [7:0]  reg_rdata;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic [3:0]  tail, status, dither;
    logic        en_bias, en_core, en_lane, en_tdc, en_div, lock;
    logic [OUTPUT_W-1:0] outputs;

    bamquad_ctrl dut (.*);

    assign outputs = {coarse, fine, tail, en_bias, en_core, en_lane, en_tdc, en_div, dither, lock, status};

    int unknown_first, unknown, checked;

    function automatic int unknown_bits(input logic [OUTPUT_W-1:0] value, input int width);
        unknown_bits = 0;
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i]))
                unknown_bits++;
    endfunction

    // every input but the reset and the read address left unknown, and no clock edge; the
    // outputs, then the read bus at every address
    initial begin
        #2 unknown_first = unknown_bits(outputs, OUTPUT_W);
        #3 rst_n = 1'b0;
        #5;
        unknown = unknown_bits(outputs, OUTPUT_W);
        checked = OUTPUT_W;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            unknown += unknown_bits(OUTPUT_W'(reg_rdata), 8);
            checked += 8;
        end
        $display("unknown_before_reset = %0d", unknown_first);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_checked_bits = %0d", checked);
        $finish;
    end

endmodule
