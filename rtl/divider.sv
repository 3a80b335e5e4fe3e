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
    // few divisions cost one subtractor between them. A quotient too wide for its field,
    // a zero divisor among them, saturates to all ones. done marks the edge after the last
    // bit, QUOTIENT_W + 1 edges after start.
    localparam int WIDE = DIVIDEND_W + QUOTIENT_W;
    localparam int STEP_W = $clog2(QUOTIENT_W + 1);

    logic [DIVIDEND_W-1:0] remainder;
    logic [DIVISOR_W-1:0]  held;
    logic [STEP_W-1:0]     left;
    logic                  busy, overflow;
    logic [WIDE-1:0]       shifted;

    assign shifted = WIDE'(held) << (left - 1'b1);

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            remainder <= '0;
            held      <= '0;
            left      <= '0;
            busy      <= 1'b0;
            overflow  <= 1'b0;
            quotient  <= '0;
            done      <= 1'b0;
        end else if (start) begin
            remainder <= dividend;
            held      <= divisor;
            left      <= STEP_W'(QUOTIENT_W);
            busy      <= 1'b1;
            overflow  <= (WIDE'(dividend) >> QUOTIENT_W) >= WIDE'(divisor);
            quotient  <= '0;
            done      <= 1'b0;
        end else if (busy) begin
            if (WIDE'(remainder) >= shifted) begin
                remainder <= DIVIDEND_W'(WIDE'(remainder) - shifted);
                quotient  <= quotient | (QUOTIENT_W'(1) << (left - 1'b1));
            end
            left <= left - 1'b1;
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
