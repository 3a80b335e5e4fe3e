module band_search #(
    parameter int SAR_WINDOW = 400,   // 4 us: 400 div_out edges at 3.2 GHz, one count 8 MHz
    parameter int WINDOW     = 200,   // 2 us for each TDC window, so that the search fits 24 us
    parameter int GUARD      = 4      // edges after a code change: the bank settles and the count's sync passes it
) (
    input  logic                 clk_ref,
    input  logic                 reset,
    input  logic                 start,
    input  logic                 abort,
    input  logic [11:0]          div_total,
    input  logic signed [10:0]   turns,
    input  logic signed [9:0]    codes,
    input  logic                 norm_done,
    input  logic                 norm_failed,
    input  logic                 use_high,
    input  logic [9:0]           norm_fine,
    output logic                 active,
    output logic                 histogram,
    output logic                 slope_clear,
    output logic                 slope_enable,
    output logic                 norm_clear,
    output logic                 norm_start,
    output logic                 has_high,
    output logic [3:0][10:0]     window_turns,
    output logic [3:0][9:0]      window_codes,
    output logic                 code_load,
    output logic [4:0]           code_coarse,
    output logic [5:0]           code_fine,
    output logic [9:0]           code_integral,
    output logic [4:0]           band,
    output logic                 done,
    output logic                 failed
);

    // Binary search at fine mid-scale: from the top bit down, a trial code keeps its bit when
    // its 4 us window counts 400 div_out edges or more, since a higher code lowers the
    // frequency; c is then the highest band at or above 3.2 GHz. The count resolves only half
    // a band, so the last decision is the TDC's: its phase over 2 us in bands c and c + 1
    // at mid-scale gives each residue to about 10 kHz, and tdc_norm picks the nearer band.
    // Two more windows in band c at fine codes 24 and 40 give K_v, which barely differs
    // between neighbouring bands. At the ends a band that the count puts more than a band
    // beyond 3.2 GHz fails at once, since its residue is out of the fine bank's reach and too
    // fast for the TDC's unwrap. The band is accepted when its fine code lies within 0 to 63,
    // which is 32 +- 27 and more; otherwise neither neighbour reaches 3.2 GHz and the search
    // fails.
    typedef enum logic [2:0] {IDLE, SAR, LOW, HIGH, KV24, KV40, NORM, FINISH} step_t;

    localparam logic [11:0] SAR_TARGET = 12'(SAR_WINDOW);
    localparam logic [11:0] TARGET     = 12'(WINDOW);

    step_t       step;
    logic [8:0]  timer;
    logic        counting, window_end;
    logic [2:0]  bit_index;
    logic [4:0]  code;
    logic [11:0] base, counted;

    assign window_end   = counting && timer == '0;
    assign counted      = div_total - base;
    assign active       = step != IDLE;
    assign histogram    = counting && step != SAR;
    assign slope_enable = counting;

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            step          <= IDLE;
            timer         <= '0;
            counting      <= 1'b0;
            bit_index     <= '0;
            code          <= '0;
            base          <= '0;
            slope_clear   <= 1'b0;
            norm_clear    <= 1'b0;
            norm_start    <= 1'b0;
            has_high      <= 1'b0;
            window_turns  <= '0;
            window_codes  <= '0;
            code_load     <= 1'b0;
            code_coarse   <= 5'd16;
            code_fine     <= 6'd32;
            code_integral <= 10'd512;
            band          <= 5'd16;
            done          <= 1'b0;
            failed        <= 1'b0;
        end else begin
            slope_clear <= 1'b0;
            norm_clear  <= 1'b0;
            norm_start  <= 1'b0;
            code_load   <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
            if (abort) begin
                step     <= IDLE;
                counting <= 1'b0;
            end else if (start) begin
                // the first trial, 10000 at mid fine, then the guard before its window
                step          <= SAR;
                bit_index     <= 3'd4;
                code          <= 5'd0;
                counting      <= 1'b0;
                timer         <= 9'(GUARD - 1);
                norm_clear    <= 1'b1;
                code_load     <= 1'b1;
                code_coarse   <= 5'd16;
                code_fine     <= 6'd32;
                code_integral <= 10'd512;
            end else if (step != IDLE) begin
                if (timer != '0)
                    timer <= timer - 1'b1;
                if (!counting && timer == '0 && step != NORM && step != FINISH) begin
                    // guard over: the window opens on this edge's count and phase
                    counting    <= 1'b1;
                    base        <= div_total;
                    slope_clear <= 1'b1;
                    timer       <= 9'((step == SAR ? SAR_WINDOW : WINDOW) - 1);
                end
                if (window_end) begin
                    counting <= 1'b0;
                    timer    <= 9'(GUARD - 1);
                end
                case (step)
                    SAR: if (window_end) begin
                        code_load <= 1'b1;
                        if (bit_index == '0) begin
                            // the last trial's band, or the one under it
                            step        <= LOW;
                            code        <= counted >= SAR_TARGET ? code | 5'd1 : code;
                            code_coarse <= counted >= SAR_TARGET ? code | 5'd1 : code;
                        end else begin
                            bit_index   <= bit_index - 1'b1;
                            code        <= counted >= SAR_TARGET ? code | (5'd1 << bit_index) : code;
                            code_coarse <= (counted >= SAR_TARGET ? code | (5'd1 << bit_index) : code)
                                         | (5'd1 << (bit_index - 1'b1));
                        end
                    end
                    LOW: if (window_end) begin
                        window_turns[0] <= turns;
                        window_codes[0] <= codes;
                        has_high        <= code != 5'd31;
                        code_load       <= 1'b1;
                        if (code != 5'd31) begin
                            step        <= HIGH;
                            code_coarse <= code + 1'b1;
                        end else begin
                            step      <= KV24;
                            code_fine <= 6'd24;
                        end
                        // a band more than one count of 16 MHz beyond 3.2 GHz at either end
                        if ((code == 5'd31 && counted >= TARGET + 12'd2) || (code == 5'd0 && counted <= TARGET - 12'd2)) begin
                            step      <= IDLE;
                            failed    <= 1'b1;
                            code_load <= 1'b0;
                        end
                    end
                    HIGH: if (window_end) begin
                        window_turns[1] <= turns;
                        window_codes[1] <= codes;
                        step            <= KV24;
                        code_load       <= 1'b1;
                        code_coarse     <= code;
                        code_fine       <= 6'd24;
                    end
                    KV24: if (window_end) begin
                        window_turns[2] <= turns;
                        window_codes[2] <= codes;
                        step            <= KV40;
                        code_load       <= 1'b1;
                        code_fine       <= 6'd40;
                    end
                    KV40: if (window_end) begin
                        window_turns[3] <= turns;
                        window_codes[3] <= codes;
                        step            <= NORM;
                        norm_start      <= 1'b1;
                    end
                    NORM: if (norm_done) begin
                        step <= FINISH;
                        if (norm_failed) begin
                            step   <= IDLE;
                            failed <= 1'b1;
                        end
                    end
                    default: begin
                        // the loop's start: the nearer band, its fine code and the integrator on it
                        step          <= IDLE;
                        done          <= 1'b1;
                        code_load     <= 1'b1;
                        code_coarse   <= code + 5'(use_high);
                        code_fine     <= norm_fine[9:4];
                        code_integral <= norm_fine;
                        band          <= code + 5'(use_high);
                    end
                endcase
            end
        end
    end

endmodule
