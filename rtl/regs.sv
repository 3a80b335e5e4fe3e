module regs (
    input  logic        clk_ref,
    input  logic        reset,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    input  logic [3:0]  status,
    input  logic        lock,
    input  logic        failed,
    input  logic [2:0]  state,
    input  logic [4:0]  coarse,
    input  logic [5:0]  fine,
    input  logic [3:0]  tail,
    // fields read back by their top bits only
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [8:0]  nq,
    input  logic [21:0] slope,
    input  logic [15:0] gain_p,
    input  logic [15:0] gain_i,
    input  logic [9:0]  dither_gain,
    input  logic [11:0] step16,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [4:0]  band,
    output logic [1:0]  mode,
    output logic        tail_write,
    output logic [7:0]  threshold,
    output logic [7:0]  wake_wait,
    output logic [7:0]  rdata
);

    // Writable: 0 mode (0 run, 1 hold, 2 standby, 3 as run), 3 tail (taken by the
    // sequencer; it resets to 8, and the oscillator figures need 11 written to it), 9 the
    // lock threshold in sixteenths of a code, 10 the wake wait in reference edges. The rest
    // read back codes and calibration results, each field's top eight bits where it is
    // wider; the read is combinational from the address.
    localparam logic [7:0] THRESHOLD_RESET = 8'd32;   // two vernier codes, 13 ps at tt
    localparam logic [7:0] WAKE_RESET      = 8'd80;   // over the osc bench's restart fit, 0.57 us at ss; a slower part of the recovery runs past it at tt

    always_ff @(posedge clk_ref or posedge reset) begin
        if (reset) begin
            mode      <= 2'd0;
            threshold <= THRESHOLD_RESET;
            wake_wait <= WAKE_RESET;
        end else if (we) begin
            case (addr)
                4'd0:    mode      <= wdata[1:0];
                4'd9:    threshold <= wdata;
                4'd10:   wake_wait <= wdata;
                default: ;
            endcase
        end
    end

    assign tail_write = we && addr == 4'd3;

    always_comb begin
        case (addr)
            4'd0:    rdata = {mode, failed, lock, status};
            4'd1:    rdata = {3'd0, coarse};
            4'd2:    rdata = {2'd0, fine};
            4'd3:    rdata = {4'd0, tail};
            4'd4:    rdata = nq[8:1];
            4'd5:    rdata = slope[15:8];
            4'd6:    rdata = gain_p[15:8];
            4'd7:    rdata = gain_i[11:4];
            4'd8:    rdata = dither_gain[9:2];
            4'd9:    rdata = threshold;
            4'd10:   rdata = wake_wait;
            4'd11:   rdata = {5'd0, state};
            4'd12:   rdata = step16[11:4];
            4'd13:   rdata = {3'd0, band};
            default: rdata = 8'd0;
        endcase
    end

endmodule
