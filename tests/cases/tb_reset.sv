`timescale 1ns / 1ps

module tb_reset;

    logic        clk_ref = 1'b0, rst_n = 1'b1, div_out, preset_load, reg_we;
    logic [3:0]  tdc_quad, preset_tail;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] tdc_vern, gain_p, gain_i;
    logic [4:0]  preset_coarse, set_count;
    logic [5:0]  preset_fine;
    logic [9:0]  preset_integral, preset_dither_gain;
    logic [7:0]  cal_nq, reg_wdata;
    logic [1:0]  set_quadrant;

    logic [7:0]  reg_rdata;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic [3:0]  tail, status, dither;
    logic        en_bias, en_core, en_lane, en_tdc, en_div, lock;

    bamquad_ctrl dut (.*);

    function automatic int unknown_bits(input logic [36:0] value);
        unknown_bits = 0;
        for (int i = 0; i < 37; i++)
            if ($isunknown(value[i]))
                unknown_bits++;
    endfunction

    // every input but the reset and the read address left unknown, and no clock edge
    initial begin
        #2 $display("before %0d of 37", unknown_bits({coarse, fine, tail, en_bias, en_core, en_lane,
                                                       en_tdc, en_div, dither, lock, status, reg_rdata}));
        #3 rst_n = 1'b0;
        #5 $display("after %0d of 37", unknown_bits({coarse, fine, tail, en_bias, en_core, en_lane,
                                                     en_tdc, en_div, dither, lock, status, reg_rdata}));
        $finish;
    end

endmodule
