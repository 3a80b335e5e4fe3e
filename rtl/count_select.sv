module count_select #(
    parameter int VERN_N = 24,
    parameter int WIDTH  = 27
) (
    input  logic [VERN_N-1:0]          clean,
    input  logic [VERN_N:0][WIDTH-1:0] entry,
    output logic [WIDTH-1:0]           value
);

    localparam int SIZE = 2 ** $clog2(VERN_N + 1);

    // The entry for the count of a bubble-corrected code is found by bisection: each node of
    // a mux tree asks one code whether the count reaches its split, so every select comes
    // straight from the code. On a thermometer code the count is the number of set codes; a
    // code that the bubble filter leaves with a hole still reads as one count of 0 to VERN_N.

    // heap order: node k has children 2k+1 (lower counts) and 2k+2, leaves from SIZE-1;
    // leaves past VERN_N are never chosen
    /* verilator lint_off UNUSEDSIGNAL */
    logic [2*SIZE-2:0][WIDTH-1:0] tree;
    /* verilator lint_on UNUSEDSIGNAL */

    for (genvar i = 0; i < SIZE; i++) begin : leaf
        assign tree[SIZE - 1 + i] = entry[(i <= VERN_N) ? i : VERN_N];
    end

    for (genvar k = 0; k < SIZE - 1; k++) begin : node
        localparam int DEPTH = $clog2(k + 2) - 1;
        localparam int SPAN  = SIZE >> DEPTH;
        localparam int SPLIT = (k + 1 - (1 << DEPTH)) * SPAN + SPAN / 2;

        if (SPLIT <= VERN_N) begin : split
            assign tree[k] = clean[SPLIT - 1] ? tree[2 * k + 2] : tree[2 * k + 1];
        end else begin : below
            assign tree[k] = tree[2 * k + 1];
        end
    end

    assign value = tree[0];

endmodule
