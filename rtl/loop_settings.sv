module loop_settings #(
    parameter int SETTLE_CYCLES = 4
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        preset_load,
    input  logic [15:0] gain_p,
    input  logic [15:0] gain_i,
    input  logic [7:0]  cal_nq,
    input  logic [7:0]  cal_seam,
    input  logic [9:0]  phase_set,
    output logic [16:0] gain_total,
    output logic [15:0] gain_integral,
    output logic [7:0]  nq,
    output logic [7:0]  seam,
    output logic [9:0]  set_point,
    output logic        settled
);

    localparam int WAIT_W = $clog2(SETTLE_CYCLES + 1);

    logic [15:0]       gain_p_held;
    logic              changed;
    logic [WAIT_W-1:0] wait_count;

    // The gain tables are combinational from these registers and take up to SETTLE_CYCLES
    // cycles to settle, a multicycle path in the timing constraints. The settings are
    // therefore taken only during a preset, and after any change the loop waits until
    // SETTLE_CYCLES edges have passed, however short the preset.
    assign changed    = {gain_p, gain_i, cal_nq, cal_seam, phase_set}
                     != {gain_p_held, gain_integral, nq, seam, set_point};
    assign gain_total = 17'(gain_p_held) + 17'(gain_integral);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            wait_count    <= WAIT_W'(SETTLE_CYCLES - 1);
            gain_p_held   <= '0;
            gain_integral <= '0;
            nq            <= '0;
            seam          <= '0;
            set_point     <= '0;
        end else if (preset_load && changed) begin
            wait_count    <= WAIT_W'(SETTLE_CYCLES - 1);
            gain_p_held   <= gain_p;
            gain_integral <= gain_i;
            nq            <= cal_nq;
            seam          <= cal_seam;
            set_point     <= phase_set;
        end else if (wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    assign settled = (wait_count == '0);

endmodule
