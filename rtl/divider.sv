module divider #(
    parameter int DIVIDEND_W = 28,
    parameter int DIVISOR_W  = 22,
    parameter int QUOTIENT_W = 16
) (
    input  logic                  clk_ref,
    input  logic                  reset,
    input  logic                  start,
    input  logic [DIVIDEND_W-1:0] dividend,
    input  logic [DIVISOR_W-1:0]  divisor,
    output logic [QUOTIENT_W-1:0] quotient,
    output logic                  done
);

    // Restoring division, one quotient bit an edge from the top, so that the calibration's
    // few divisions share one subtractor. The divisor stands at a fixed place, QUOTIENT_W - 1
    // bits up, and the remainder moves up a bit an edge, so no shifter is needed. A quotient
    // too wide for its field, a zero divisor among them, saturates to all ones; that check
    // takes the first edge after start, from the registered operands. done marks the edge
    // after the last bit, QUOTIENT_W + 2 edges after start.
    localparam int WIDE   = DIVISOR_W + QUOTIENT_W;
    localparam int STEP_W = $clog2(QUOTIENT_W + 1);

    logic [WIDE-1:0]      remainder, aligned;
    logic [DIVISOR_W-1:0] held;
    logic [STEP_W-1:0]    left;
    logic                 busy, overflow, check, fits;

    assign aligned = WIDE'(held) << (QUOTIENT_W - 1);
    assign fits    = remainder >= aligned;

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            remainder <= '0;
            held      <= '0;
            left      <= '0;
            busy      <= 1'b0;
            overflow  <= 1'b0;
            check     <= 1'b0;
            quotient  <= '0;
            done      <= 1'b0;
        end else if (start) begin
            remainder <= WIDE'(dividend);
            held      <= divisor;
            left      <= STEP_W'(QUOTIENT_W);
            busy      <= 1'b1;
            check     <= 1'b1;
            quotient  <= '0;
            done      <= 1'b0;
        end else if (check) begin
            overflow <= (remainder >> QUOTIENT_W) >= WIDE'(held);
            check    <= 1'b0;
        end else if (busy) begin
            // once the quotient fits its field the remainder stays under twice the divisor's place
            remainder <= (fits ? remainder - aligned : remainder) << 1;
            quotient  <= {quotient[QUOTIENT_W-2:0], fits};
            left      <= left - 1'b1;
            if (left == STEP_W'(1)) begin
                busy <= 1'b0;
                done <= 1'b1;
                if (overflow)
                    quotient <= '1;
            end
        end else begin
            done <= 1'b0;
        end
    end

endmodule
