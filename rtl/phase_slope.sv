module phase_slope #(
    parameter int COUNT_W = 5
) (
    input  logic                clk_ref,
    input  logic                reset,
    input  logic                clear,
    input  logic                enable,
    input  logic                valid,
    input  logic [1:0]          quadrant,
    input  logic [COUNT_W-1:0]  count,
    output logic [COUNT_W-1:0]  sample_count,
    output logic                moved,
    output logic signed [10:0]  turns,
    output logic signed [9:0]   codes
);

    // The calibration's frequency meter. The TDC phase reads (q + 1) Nq - 16 c sixteenths of
    // a code, so its sum of steps since clear is turns Nq + codes, where turns counts the
    // quadrants passed (each step the short way round, which holds within half a reference
    // of 3.2 GHz; two quadrants go forward when the count rose, as the loop's unwrap takes
    // them) and codes is 16 times the first count less the last. Kept apart, the sum needs
    // no Nq until the calibration has measured it. A clear takes its edge's sample as the
    // start; samples that are not a valid quadrant pattern are left out. moved marks a
    // valid sample on a new code, which the code density counts, so that a phase that
    // stands still adds nothing and each pass of a sweep adds each code once. The TDC's
    // sample is registered first, off the decode's path; the windows run an edge behind.
    logic [1:0]         sample_quadrant, last_quadrant, turn;
    logic               sample_valid;
    logic [COUNT_W-1:0] first, last_count;
    logic               primed;
    logic signed [2:0]  passed;

    assign turn   = sample_quadrant - last_quadrant;
    assign passed = turn == 2'd1 ? 3'sd1 : turn == 2'd3 ? -3'sd1
                  : turn == 2'd2 ? (sample_count > last_count ? 3'sd2 : -3'sd2) : 3'sd0;
    assign moved  = enable && sample_valid && primed && (turn != 2'd0 || sample_count != last_count);
    assign codes  = $signed({1'b0, first, 4'd0}) - $signed({1'b0, last_count, 4'd0});

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            sample_quadrant <= '0;
            sample_count    <= '0;
            sample_valid    <= 1'b0;
            last_quadrant   <= '0;
            last_count      <= '0;
            first           <= '0;
            primed          <= 1'b0;
            turns           <= '0;
        end else begin
            sample_quadrant <= quadrant;
            sample_count    <= count;
            sample_valid    <= valid;
            if (clear) begin
                last_quadrant <= sample_quadrant;
                last_count    <= sample_count;
                first         <= sample_count;
                primed        <= sample_valid;
                turns         <= '0;
            end else if (enable && sample_valid) begin
                last_quadrant <= sample_quadrant;
                last_count    <= sample_count;
                if (!primed)
                    first <= sample_count;
                primed <= 1'b1;
                if (primed)
                    turns <= turns + 11'(passed);
            end
        end
    end

endmodule
