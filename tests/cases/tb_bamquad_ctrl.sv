`timescale 1ns / 1ps

module tb_bamquad_ctrl;

    logic        clk_ref = 1'b0, rst_n = 1'b0, div_out = 1'b0, preset_load = 1'b0, reg_we = 1'b0;
    logic [3:0]  tdc_quad = '0, preset_tail = '0, reg_addr = '0;
    logic [23:0] tdc_vern = '0;
    logic [15:0] gain_p = '0, gain_i = '0;
    logic [4:0]  preset_coarse = '0, set_count = '0;
    logic [5:0]  preset_fine = '0;
    logic [9:0]  preset_integral = '0, preset_dither_gain = '0;
    logic [8:0]  cal_nq = '0;
    logic [7:0]  reg_wdata = '0;
    logic [1:0]  set_quadrant = '0;

    logic [7:0]  reg_rdata;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic [3:0]  tail, status, dither;
    logic        en_bias, en_core, en_lane, en_tdc, en_div, lock;

    bamquad_ctrl dut (.*);

    integer file, count;
    integer reset_in, preset_in, quad_in, vern_in, coarse_in, fine_in, integral_in, tail_in, dither_in;
    integer nq_in, quadrant_in, count_in, gain_p_in, gain_i_in, addr_in, div_in, we_in, wdata_in;

    // one line a cycle: controls for the coming rising edge and the TDC sample taken at it
    initial begin
        file = $fopen(`STIMULUS, "r");
        if (file == 0)
            $fatal(1, "no stimulus file");
        forever begin
            count = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                            reset_in, preset_in, quad_in, vern_in, coarse_in, fine_in, integral_in,
                            tail_in, dither_in, nq_in, quadrant_in, count_in, gain_p_in, gain_i_in, addr_in,
                            div_in, we_in, wdata_in);
            if (count != 18)
                break;

            // div_out's rising edges of this cycle, all before the coming edge
            repeat (div_in) begin
                #0.2 div_out = 1'b1;
                #0.2 div_out = 1'b0;
            end
            #(3 - 0.4 * div_in);
            rst_n              = reset_in[0];
            preset_load        = preset_in[0];
            preset_coarse      = coarse_in[4:0];
            preset_fine        = fine_in[5:0];
            preset_integral    = integral_in[9:0];
            preset_tail        = tail_in[3:0];
            preset_dither_gain = dither_in[9:0];
            cal_nq             = nq_in[8:0];
            set_quadrant       = quadrant_in[1:0];
            set_count          = count_in[4:0];
            gain_p             = gain_p_in[15:0];
            gain_i             = gain_i_in[15:0];
            reg_addr           = addr_in[3:0];
            reg_we             = we_in[0];
            reg_wdata          = wdata_in[7:0];

            #2 clk_ref = 1'b1;
            #2;
            tdc_quad = quad_in[3:0];
            tdc_vern = vern_in[23:0];

            #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", coarse, fine, tail,
                        en_bias, en_core, en_lane, en_tdc, en_div, dither, lock, status, reg_rdata,
                        $signed(dut.dithering.gain));
            #2 clk_ref = 1'b0;
        end
        $finish;
    end

endmodule
