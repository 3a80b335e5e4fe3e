module sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       preset_load,
    input  logic [3:0] preset_tail,
    output logic       running,
    output logic [3:0] tail,
    output logic       en_bias,
    output logic       en_core,
    output logic       en_lane,
    output logic       en_tdc,
    output logic       en_div
);

    logic enabled;

    // the loop closes on the first edge after a preset
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enabled <= 1'b0;
            running <= 1'b0;
            tail    <= 4'd8;
        end else if (preset_load) begin
            enabled <= 1'b1;
            running <= 1'b1;
            tail    <= preset_tail;
        end
    end

    assign en_bias = enabled;
    assign en_core = enabled;
    assign en_lane = enabled;
    assign en_tdc  = enabled;
    assign en_div  = enabled;

endmodule
