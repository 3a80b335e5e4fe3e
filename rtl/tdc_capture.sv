module tdc_capture #(
    parameter int VERN_N = 24
) (
    input  logic              clk_ref,
    input  logic [3:0]        quad_in,
    input  logic [VERN_N-1:0] vern_in,
    output logic [3:0]        quad,
    output logic [VERN_N-1:0] vern
);

    // The TDC's outputs change shortly after the rising edge, before a routed clock could
    // capture them there, and are valid 2 ns after it. The latches are open while the
    // reference is high and hold from its falling edge through the next rising edge, so a
    // valid sample flows on into the decode and the gain tables without waiting for the
    // falling edge. The code registers only see it at the next rising edge, so no reset is
    // needed here.
    always_latch begin
        if (clk_ref) begin
            quad = quad_in;
            vern = vern_in;
        end
    end

endmodule
