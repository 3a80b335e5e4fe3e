module lock_detect #(
    parameter int WINDOW = 400,   // 4 us of reference: 400 div_out edges at 3.2 GHz
    parameter int STREAK = 64,    // filter updates under the threshold before lock
    parameter int LOSS   = 16     // updates over it, in a row, before lock is lost
) (
    input  logic               clk_ref,
    input  logic               reset,
    input  logic               enable,
    input  logic               update,
    input  logic signed [9:0]  error,
    input  logic [7:0]         threshold,
    input  logic [11:0]        div_total,
    output logic               lock
);

    // Lock needs the phase error under the threshold (sixteenths of a code) for STREAK
    // updates in a row and the last whole 4 us window of div_out to read 400 +- 1, so
    // that a loop held at N = 31 or 33 by a constant error never locks. Once locked, LOSS
    // updates over the threshold in a row, or a window off the count, drop it. The windows
    // run from the edge the loop is enabled.
    localparam logic [11:0] TARGET = 12'(WINDOW);

    logic [8:0]  timer;
    logic [11:0] base, counted;
    logic [6:0]  under;
    logic [4:0]  over;
    logic        count_ok, quiet, in_range;

    assign counted  = div_total - base;
    assign in_range = counted >= TARGET - 12'd1 && counted <= TARGET + 12'd1;
    assign quiet   = (error < 0 ? -error : error) <= $signed({2'b00, threshold});

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            timer    <= '0;
            base     <= '0;
            under    <= '0;
            over     <= '0;
            count_ok <= 1'b0;
            lock     <= 1'b0;
        end else if (!enable) begin
            timer    <= 9'(WINDOW - 1);
            base     <= div_total;
            under    <= '0;
            over     <= '0;
            count_ok <= 1'b0;
            lock     <= 1'b0;
        end else begin
            if (timer == '0) begin
                timer    <= 9'(WINDOW - 1);
                base     <= div_total;
                count_ok <= in_range;
            end else begin
                timer <= timer - 1'b1;
            end
            if (update) begin
                if (quiet) begin
                    over <= '0;
                    if (under != 7'(STREAK))
                        under <= under + 1'b1;
                end else begin
                    under <= '0;
                    if (over != 5'(LOSS))
                        over <= over + 1'b1;
                end
            end
            if (over == 5'(LOSS) || (timer == '0 && !in_range))
                lock <= 1'b0;
            else if (under == 7'(STREAK) && count_ok)
                lock <= 1'b1;
        end
    end

endmodule
