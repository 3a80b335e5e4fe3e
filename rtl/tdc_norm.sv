module tdc_norm #(
    parameter int COUNT_W = 5,
    // Numerators of the loop gains that a measured K_v scales. A TDC window sums the phase
    // steps of 198 edges (its first edge primes the sum and its last is not read), so the
    // slope difference of fine codes 16 apart, in sixteenths of a code, is 50688 K_v 4 Nq /
    // f_ref, and a gain of numerator / slope (fine codes a code, 14 fraction bits) makes the
    // design's loop gain: alpha 20.5 and rho 0.35 at K_v 0.38 MHz (the z-domain loop's
    // 1.91 MHz and 1.3 dB), 0.0779 and 0.00133 of a fine code a cycle, times 2^14 and 50688
    parameter int GAIN_P_NUM = 64694109,
    parameter int GAIN_I_NUM = 1104535
) (
    input  logic                 clk_ref,
    input  logic                 reset,
    input  logic                 clear,
    input  logic                 histogram,
    input  logic                 moved,
    input  logic [COUNT_W-1:0]   count,
    input  logic [COUNT_W-1:0]   count_set,
    input  logic                 start,
    input  logic                 has_high,
    input  logic [3:0][10:0]     turns,
    input  logic [3:0][9:0]      codes,
    output logic                 done,
    output logic                 failed,
    output logic                 use_high,
    output logic [8:0]           nq,
    output logic [9:0]           fine16,
    output logic [11:0]          step16,
    output logic [15:0]          gain_p,
    output logic [15:0]          gain_i,
    output logic signed [21:0]   slope
);

    // Nq from a code density: over the band's four TDC windows, S counts the samples that
    // land on a new code and H those of them on one of the four codes from count_set - 2 to
    // count_set + 1, which lie inside every quadrant around the set point. Counting entries
    // rather than samples weighs each window by the codes it swept, so a window whose phase
    // stands still, or nearly, cannot bias it. The four codes hold 16 of the cycle's 4 Nq,
    // so Nq = 4 S / H, with four fraction bits 64 S / H. A sample that is no valid quadrant
    // pattern is an outlier and counts in neither.
    //
    // Each window's phase is then turns Nq + codes, in sixteenths: T(low) and T(high) at fine
    // mid-scale in bands c and c + 1, T(24) and T(40) at fine codes 24 and 40 in band c.
    // slope = T(24) - T(40) is 50688 K_v 4 Nq / f_ref. The nearer band has the smaller |T|
    // and needs 256 T / slope fine codes (four fraction bits) more than mid-scale; the
    // coarse step is 256 (T(low) - T(high)) / slope; each gain is its numerator over slope.
    // One divider and one shift-and-add multiplier serve them in turn.
    typedef enum logic [2:0] {IDLE, NQ, MULTIPLY, CHECK, FINE, STEP, GAIN_P, GAIN_I} stage_t;

    stage_t               stage;
    logic [11:0]          samples, hits;
    logic                 in_window, div_start, div_done;
    logic [27:0]          dividend;
    logic [21:0]          divisor;
    logic [15:0]          quotient;
    logic [1:0]           window;
    logic [3:0]           bit_index;
    logic signed [20:0]   product, multiplicand;
    logic [8:0]           multiplier;
    logic signed [20:0]   phase [4];
    logic signed [21:0]   chosen, band_step, magnitude;

    assign in_window = ({1'b0, count} + 6'd2 >= {1'b0, count_set}) && ({1'b0, count} <= {1'b0, count_set} + 6'd1);
    assign slope     = 22'(phase[2]) - 22'(phase[3]);
    assign use_high  = has_high && (phase[1] < 0 ? -phase[1] : phase[1]) < (phase[0] < 0 ? -phase[0] : phase[0]);
    assign chosen    = use_high ? 22'(phase[1]) : 22'(phase[0]);
    assign magnitude = chosen < 0 ? -chosen : chosen;
    assign band_step = 22'(phase[0]) - 22'(phase[1]);

    always_comb begin
        divisor = slope;
        case (stage)
            NQ: begin
                dividend = 28'({samples, 6'd0});
                divisor  = 22'(hits);
            end
            FINE:    dividend = 28'({magnitude, 8'd0});
            STEP:    dividend = 28'({band_step, 8'd0});
            GAIN_P:  dividend = 28'(GAIN_P_NUM);
            default: dividend = 28'(GAIN_I_NUM);
        endcase
    end

    divider #(.DIVIDEND_W(28), .DIVISOR_W(22), .QUOTIENT_W(16)) dividing (
        .clk_ref, .reset, .start(div_start), .dividend, .divisor, .quotient, .done(div_done)
    );

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            stage     <= IDLE;
            samples   <= '0;
            hits      <= '0;
            div_start <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
            window    <= '0;
            bit_index <= '0;
            product   <= '0;
            multiplicand <= '0;
            multiplier   <= '0;
            for (int w = 0; w < 4; w++)
                phase[w] <= '0;
            nq        <= '0;
            fine16    <= '0;
            step16    <= '0;
            gain_p    <= '0;
            gain_i    <= '0;
        end else begin
            div_start <= 1'b0;
            done      <= 1'b0;
            if (clear) begin
                stage   <= IDLE;
                samples <= '0;
                hits    <= '0;
                failed  <= 1'b0;
            end else begin
                if (histogram && moved && samples != '1) begin
                    samples <= samples + 1'b1;
                    hits    <= hits + 12'(in_window);
                end
                case (stage)
                    IDLE: if (start) begin
                        stage     <= NQ;
                        div_start <= 1'b1;
                    end
                    NQ: if (div_done) begin
                        nq           <= 9'(quotient);
                        stage        <= MULTIPLY;
                        window       <= '0;
                        bit_index    <= '0;
                        product      <= '0;
                        multiplicand <= 21'($signed(turns[0]));
                        multiplier   <= 9'(quotient);
                        // under two codes a quadrant, or past the field, is no TDC
                        if (hits == '0 || quotient > 16'd511 || quotient < 16'd32) begin
                            failed <= 1'b1;
                            done   <= 1'b1;
                            stage  <= IDLE;
                        end
                    end
                    MULTIPLY: begin
                        // turns times Nq, a bit of Nq an edge from the bottom, then the codes on top
                        if (bit_index == 4'd9) begin
                            phase[window] <= product + 21'($signed(codes[window]));
                            product       <= '0;
                            bit_index     <= '0;
                            window        <= window + 1'b1;
                            multiplicand  <= 21'($signed(turns[window + 1'b1]));
                            multiplier    <= nq;
                            if (window == 2'd3)
                                stage <= CHECK;
                        end else begin
                            if (multiplier[0])
                                product <= product + multiplicand;
                            multiplicand <= multiplicand <<< 1;
                            multiplier   <= multiplier >> 1;
                            bit_index    <= bit_index + 1'b1;
                        end
                    end
                    CHECK: begin
                        // no gain or a falling one cannot be normalised
                        if (slope <= 0) begin
                            failed <= 1'b1;
                            done   <= 1'b1;
                            stage  <= IDLE;
                        end else begin
                            stage     <= FINE;
                            div_start <= 1'b1;
                        end
                    end
                    FINE: if (div_done) begin
                        // fails unless the fine code lies within 0 to 63
                        fine16 <= chosen < 0 ? 10'(16'd512 - quotient) : 10'(16'd512 + quotient);
                        if (chosen < 0 ? quotient > 16'd512 : quotient > 16'd496) begin
                            failed <= 1'b1;
                            done   <= 1'b1;
                            stage  <= IDLE;
                        end else begin
                            stage     <= STEP;
                            div_start <= 1'b1;
                        end
                    end
                    STEP: if (div_done) begin
                        // no hop without a higher band to measure it on
                        step16    <= (has_high && band_step > 0 && quotient < 16'd4096) ? quotient[11:0] : '0;
                        stage     <= GAIN_P;
                        div_start <= 1'b1;
                    end
                    GAIN_P: if (div_done) begin
                        gain_p    <= quotient;
                        stage     <= GAIN_I;
                        div_start <= 1'b1;
                    end
                    default: if (div_done) begin
                        gain_i <= quotient;
                        stage  <= IDLE;
                        done   <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
