module sequencer #(
    parameter int BIAS_WAIT = 100   // 1 us of reference for the bias to settle
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       reset,
    input  logic       preset_load,
    input  logic [3:0] preset_tail,
    input  logic [1:0] mode,
    input  logic       tail_write,
    input  logic [3:0] tail_data,
    input  logic [7:0] wake_wait,
    input  logic       cal_done,
    input  logic       cal_failed,
    output logic       preset_active,
    output logic       cal_start,
    output logic       running,
    output logic [2:0] state,
    output logic [3:0] tail,
    output logic       en_bias,
    output logic       en_core,
    output logic       en_lane,
    output logic       en_tdc,
    output logic       en_div
);

    // States: off in reset; bias alone for BIAS_WAIT edges; calibration (band search and
    // normalisation) with the oscillator, TDC and divider on; the loop, acquiring then
    // locked; hold, with the codes frozen; standby, with the bias and logic on and the tail
    // and buffers off, codes and integrator kept; wake, everything on for wake_wait edges of
    // oscillator restart before the loop takes its first sample against the set point; and
    // failure, with the bias alone, left only by a reset or a preset.
    //
    // A preset is a running state: the enables and codes follow the preset inputs while
    // preset_load is high, before any clock edge. The registers take the presets at every
    // edge of the preset and at the first edge after it, so that the outputs hand over from
    // the inputs to registers that already hold the same values. rst_n gates the preset
    // directly, so that a reset wins at once; the registers leave reset two edges after it.
    localparam logic [2:0] OFF = 3'd0, BIAS = 3'd1, CAL = 3'd2, LOOP = 3'd3, HOLD = 3'd4,
                           STANDBY = 3'd5, WAKE = 3'd6, FAIL = 3'd7;

    logic       pending, all_on;
    logic [7:0] timer;
    logic [3:0] tail_held;

    assign preset_active = rst_n && (preset_load || pending);

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            pending   <= 1'b0;
            state     <= OFF;
            timer     <= '0;
            cal_start <= 1'b0;
            tail_held <= 4'd8;
        end else begin
            pending   <= preset_load;
            cal_start <= 1'b0;
            if (timer != '0)
                timer <= timer - 1'b1;
            if (preset_active) begin
                state     <= LOOP;
                tail_held <= preset_tail;
            end else begin
                if (tail_write)
                    tail_held <= tail_data;
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= 8'(BIAS_WAIT - 1);
                    end
                    BIAS: if (timer == '0) begin
                        state     <= CAL;
                        cal_start <= 1'b1;
                    end
                    CAL: begin
                        if (cal_failed)
                            state <= FAIL;
                        else if (cal_done)
                            state <= LOOP;
                    end
                    LOOP: begin
                        if (mode == 2'd1)
                            state <= HOLD;
                        else if (mode == 2'd2)
                            state <= STANDBY;
                    end
                    HOLD: begin
                        if (mode == 2'd2)
                            state <= STANDBY;
                        else if (mode != 2'd1)
                            state <= LOOP;
                    end
                    STANDBY: if (mode != 2'd2) begin
                        state <= WAKE;
                        timer <= wake_wait;
                    end
                    WAKE: if (timer == '0) begin
                        state <= mode == 2'd1 ? HOLD : LOOP;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign running = state == LOOP;
    assign all_on  = state == CAL || state == LOOP || state == HOLD || state == WAKE;
    assign tail    = preset_active ? preset_tail : tail_held;
    assign en_bias = preset_active || state != OFF;
    assign en_core = preset_active || all_on;
    assign en_lane = preset_active || state == LOOP || state == HOLD || state == WAKE;
    assign en_tdc  = preset_active || all_on;
    assign en_div  = preset_active || all_on;

endmodule
