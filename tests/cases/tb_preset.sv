`timescale 1ns / 1ps

module tb_preset;

    logic        clk_ref = 1'b0, rst_n = 1'b1, div_out = 1'b0, preset_load = 1'b1, reg_we = 1'b0;
    logic [3:0]  tdc_quad = 4'b0010, preset_tail = 4'd11, reg_addr = 4'd0;
    logic [23:0] tdc_vern = 24'b111;
    logic [15:0] gain_p = 16'd16384, gain_i = 16'd4096;
    logic [4:0]  preset_coarse = 5'd21, set_count = 5'd2;
    logic [5:0]  preset_fine = 6'd42;
    logic [9:0]  preset_integral = 10'd672, preset_dither_gain = 10'd0;
    logic [8:0]  cal_nq = 9'd128;
    logic [7:0]  reg_wdata = 8'd0;
    logic [1:0]  set_quadrant = 2'd1;

    logic [7:0]  reg_rdata;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic [3:0]  tail, status, dither;
    logic        en_bias, en_core, en_lane, en_tdc, en_div, lock;
    logic [4:0]  enables;

    bamquad_ctrl dut (.*);

    assign enables = {en_bias, en_core, en_lane, en_tdc, en_div};

    // the reset is never pulled; edges every 10 ns from 5 ns, the preset released at 67 ns
    always #5 clk_ref = !clk_ref;

    initial begin
        #67 preset_load = 1'b0;
        #80 $finish;
    end

    initial begin
        #0.5 $display("start %0.3f %0d %0d %0d %0d", $realtime, enables, coarse, fine, tail);
    end

    always @(enables, coarse, fine, tail)
        if ($realtime > 0.5)
            $display("change %0.3f %0d %0d %0d %0d", $realtime, enables, coarse, fine, tail);

    always @(posedge clk_ref)
        $display("edge %0.3f", $realtime);

endmodule
