`timescale 1ns / 1ps

module tb_tdc_decode;

    logic [3:0]  quad;
    logic [23:0] vern;
    logic [3:0]  quadrant_onehot;
    logic        quad_valid;
    logic [23:0] clean;
    logic [4:0]  count;

    tdc_decode dut (.*);

    integer file, count_read, quad_in, vern_in;

    initial begin
        file = $fopen(`STIMULUS, "r");
        if (file == 0)
            $fatal(1, "no stimulus file");
        forever begin
            count_read = $fscanf(file, "%d %d\n", quad_in, vern_in);
            if (count_read != 2)
                break;
            quad = quad_in[3:0];
            vern = vern_in[23:0];
            #1 $display("%0d %0d %0d %0d", quadrant_onehot, quad_valid, clean, count);
        end
        $finish;
    end

endmodule
