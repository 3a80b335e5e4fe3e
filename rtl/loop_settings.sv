module loop_settings #(
    parameter int SETTLE_CYCLES = 4,
    parameter int COUNT_W       = 5
) (
    input  logic               clk_ref,
    input  logic               reset,
    input  logic               load,
    input  logic               own,
    input  logic [15:0]        gain_p,
    input  logic [15:0]        gain_i,
    input  logic [8:0]         cal_nq,
    input  logic [15:0]        own_gain_p,
    input  logic [15:0]        own_gain_i,
    input  logic [8:0]         own_nq,
    input  logic [1:0]         set_quadrant,
    input  logic [COUNT_W-1:0] set_count,
    output logic [16:0]        gain_total,
    output logic [15:0]        gain_proportional,
    output logic [15:0]        gain_integral,
    output logic [8:0]         nq,
    output logic [1:0]         quadrant_set,
    output logic [COUNT_W-1:0] count_set,
    output logic               settled
);

    localparam int WAIT_W = $clog2(SETTLE_CYCLES + 1);

    logic [WAIT_W-1:0] wait_count;
    logic [15:0]       gain_p_held;

    // Logic fed only by these registers is timed as a multicycle path. The settings are
    // therefore taken only on a load, a preset's from the ports or a calibration's own Nq
    // and gains (own), and the loop waits SETTLE_CYCLES edges after it, however short the
    // preset. Every preset edge loads them, so that a preset with no reset before it still
    // starts from known values.
    assign gain_proportional = gain_p_held;
    assign gain_total        = 17'(gain_p_held) + 17'(gain_integral);

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            wait_count        <= WAIT_W'(SETTLE_CYCLES - 1);
            gain_p_held       <= '0;
            gain_integral     <= '0;
            nq                <= '0;
            quadrant_set      <= '0;
            count_set         <= '0;
        end else if (load) begin
            wait_count        <= WAIT_W'(SETTLE_CYCLES - 1);
            gain_p_held       <= own ? own_gain_p : gain_p;
            gain_integral     <= own ? own_gain_i : gain_i;
            nq                <= own ? own_nq : cal_nq;
            quadrant_set      <= set_quadrant;
            count_set         <= set_count;
        end else if (wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    assign settled = (wait_count == '0);

endmodule
