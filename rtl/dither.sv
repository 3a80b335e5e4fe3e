module dither #(
    parameter int GAIN_W = 10
) (
    input  logic                     clk_ref,
    input  logic                     reset,
    input  logic                     preset_active,
    input  logic signed [GAIN_W-1:0] preset_gain,
    input  logic                     track,
    input  logic                     error_positive,
    input  logic                     error_negative,
    output logic [3:0]               code,
    output logic signed [GAIN_W-1:0] gain,
    output logic signed [GAIN_W+1:0] delay_ahead
);

    // Two LFSRs, each stepped three times a cycle, give two fresh 3-bit codes whose sum
    // d (0 to 14) is triangular. d leaves on the edge before the TDC edge it delays, so a
    // sample carries the code registered one edge earlier. g_d holds the delay of one dither
    // step in vernier codes with seven fraction bits, and d g_d is rounded to sixteenths of
    // a code for the phase; delay_ahead is that of the next sample to be unwrapped. The LMS
    // decision is registered and moves g_d one edge after the filter, off the filter's path.
    localparam logic [14:0] SEED_A = 15'h2b5d;
    localparam logic [16:0] SEED_B = 17'h1c3a7;
    localparam logic [14:0] TAPS_A = 15'h6000;
    localparam logic [16:0] TAPS_B = 17'h12000;
    localparam logic signed [GAIN_W-1:0] GAIN_MAX = {1'b0, {(GAIN_W-1){1'b1}}};
    localparam logic signed [GAIN_W-1:0] GAIN_MIN = {1'b1, {(GAIN_W-1){1'b0}}};

    logic [14:0]               lfsr_a, next_a;
    logic [16:0]               lfsr_b, next_b;
    logic [3:0]                code_next, code_sampled, sample_code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [GAIN_W+4:0]  product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [GAIN_W+1:0]  delay_next;
    logic                      code_high, code_low, raise, lower;

    always_comb begin
        next_a = lfsr_a;
        next_b = lfsr_b;
        for (int i = 0; i < 3; i++) begin
            next_a = (next_a >> 1) ^ (next_a[0] ? TAPS_A : '0);
            next_b = (next_b >> 1) ^ (next_b[0] ? TAPS_B : '0);
        end
    end

    assign code_next  = 4'(next_a[2:0]) + 4'(next_b[2:0]);
    assign product    = $signed({1'b0, code_next}) * gain + (GAIN_W+5)'(4);
    assign delay_next = product[GAIN_W+4:3];

    // sign-sign LMS: the error's sign against the sign of d less its mean of 7
    assign code_high = sample_code > 4'd7;
    assign code_low  = sample_code < 4'd7;

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            lfsr_a       <= SEED_A;
            lfsr_b       <= SEED_B;
            code          <= '0;
            code_sampled  <= '0;
            sample_code   <= '0;
            delay_ahead   <= '0;
            raise         <= 1'b0;
            lower         <= 1'b0;
            gain          <= '0;
        end else begin
            raise <= track && ((error_positive && code_high) || (error_negative && code_low));
            lower <= track && ((error_positive && code_low) || (error_negative && code_high));
            if (preset_active) begin
                lfsr_a <= SEED_A;
                lfsr_b <= SEED_B;
                gain   <= preset_gain;
            end else begin
                lfsr_a <= next_a;
                lfsr_b <= next_b;
                if (raise && gain != GAIN_MAX)
                    gain <= gain + 1'b1;
                else if (lower && gain != GAIN_MIN)
                    gain <= gain - 1'b1;
            end
            code          <= code_next;
            code_sampled  <= code;
            sample_code   <= code_sampled;
            delay_ahead   <= delay_next;
        end
    end

endmodule
