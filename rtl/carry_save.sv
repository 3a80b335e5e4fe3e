module carry_save #(
    parameter int ROWS  = 8,
    parameter int WIDTH = 28
) (
    input  logic [ROWS-1:0][WIDTH-1:0] rows,
    output logic [WIDTH-1:0]           sum,
    output logic [WIDTH-1:0]           carry
);

    // Wallace reduction of ROWS rows to two by full adders, modulo 2^WIDTH. It is written
    // out bit by bit so that synthesis keeps one tree of full adders under a single
    // carry-propagate adder, whatever order the rows come in.
    function automatic int after(input int count);
        after = 2 * (count / 3) + count % 3;
    endfunction

    function automatic int after_rows(input int levels);
        after_rows = ROWS;
        for (int i = 0; i < levels; i++)
            after_rows = after(after_rows);
    endfunction

    function automatic int depth(input int count);
        depth = 0;
        for (int i = 0; i < 2 * count; i++)
            if (after_rows(i) > 2)
                depth = i + 1;
    endfunction

    localparam int LEVELS = depth(ROWS);

    logic [LEVELS:0][ROWS-1:0][WIDTH-1:0] level;

    assign level[0] = rows;

    for (genvar l = 0; l < LEVELS; l++) begin : reduce
        localparam int IN     = after_rows(l);
        localparam int GROUPS = IN / 3;

        for (genvar g = 0; g < GROUPS; g++) begin : adder
            logic [WIDTH-1:0] a, b, c;
            assign a = level[l][3*g];
            assign b = level[l][3*g+1];
            assign c = level[l][3*g+2];
            assign level[l+1][2*g]   = a ^ b ^ c;
            assign level[l+1][2*g+1] = ((a & b) | (a & c) | (b & c)) << 1;
        end

        for (genvar r = 0; r < IN % 3; r++) begin : pass
            assign level[l+1][2*GROUPS+r] = level[l][3*GROUPS+r];
        end

        for (genvar r = 2 * GROUPS + IN % 3; r < ROWS; r++) begin : unused
            assign level[l+1][r] = '0;
        end
    end

    assign sum   = level[LEVELS][0];
    assign carry = level[LEVELS][1];

endmodule
