module sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       reset,
    input  logic       preset_load,
    input  logic [3:0] preset_tail,
    output logic       preset_active,
    output logic       running,
    output logic [3:0] tail,
    output logic       en_bias,
    output logic       en_core,
    output logic       en_lane,
    output logic       en_tdc,
    output logic       en_div
);

    logic       pending, enabled;
    logic [3:0] tail_held;

    // A preset is a running state: the enables and codes follow the preset inputs while
    // preset_load is high, before any clock edge. The registers take the presets at every
    // edge of the preset and at the first edge after it, so that the outputs hand over from
    // the inputs to registers that already hold the same values. rst_n gates the preset
    // directly, so that a reset wins at once; the registers leave reset two edges after it.
    assign preset_active = rst_n && (preset_load || pending);

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            pending   <= 1'b0;
            enabled   <= 1'b0;
            running   <= 1'b0;
            tail_held <= 4'd8;
        end else begin
            pending <= preset_load;
            if (preset_active) begin
                enabled   <= 1'b1;
                running   <= 1'b1;
                tail_held <= preset_tail;
            end
        end
    end

    assign tail    = preset_active ? preset_tail : tail_held;
    assign en_bias = preset_active || enabled;
    assign en_core = preset_active || enabled;
    assign en_lane = preset_active || enabled;
    assign en_tdc  = preset_active || enabled;
    assign en_div  = preset_active || enabled;

endmodule
