// grotile_array: behavioural Verilog of the grotile SRAM array, written by hand for this project
//
// Each cell holds one bit, the level of its node Q. A raised wordline connects its row's
// cells to the bitline pairs, where a cell storing 1 pulls BLB to 0 and a cell storing 0
// pulls BL to 0, unless a stronger driver holds the pair, which then writes the cell.
// While PRE_N is low the bitlines are pulled weakly to 1; afterwards each line keeps its
// charge until something drives it. Accesses that the transistors leave undecided give X
// on the lines and on the cells they may flip (raised rows whose cells disagree, a row
// raised during precharge, an access on lines left low).
`timescale 1ns / 1ps

module grotile_array #(
    parameter ROWS = 16,
    parameter COLS = 16
) (
    input  wire [ROWS-1:0] WL,
    inout  wire [COLS-1:0] BL,
    inout  wire [COLS-1:0] BLB,
    input  wire            PRE_N
`ifdef USE_POWER_PINS
    ,
    inout  wire            VDD,
    inout  wire            VSS
`endif
);

    // Q of every cell, row r and column c at bit r * COLS + c
    reg [ROWS*COLS-1:0] q;
    // the cells' pull on each line: on or off, and 0 or X where they are fought
    reg [COLS-1:0] pull_on_bl;
    reg [COLS-1:0] pull_on_blb;
    reg [COLS-1:0] pull_level_bl;
    reg [COLS-1:0] pull_level_blb;
    // the charge that each line holds, 1 while PRE_N is low
    reg [COLS-1:0] charge_bl;
    reg [COLS-1:0] charge_blb;

    genvar line;
    generate
        for (line = 0; line < COLS; line = line + 1) begin : lines
            grotile_array_line bl (.LINE(BL[line]), .PULL_ON(pull_on_bl[line]), .PULL_LEVEL(pull_level_bl[line]),
                .CHARGE(charge_bl[line]));
            grotile_array_line blb (.LINE(BLB[line]), .PULL_ON(pull_on_blb[line]), .PULL_LEVEL(pull_level_blb[line]),
                .CHARGE(charge_blb[line]));
        end
    endgenerate

    reg [ROWS-1:0] column;
    reg pull_bl;
    reg pull_blb;
    reg on_bl;
    reg on_blb;
    reg level_bl;
    reg level_blb;
    reg pair;
    reg stored;
    reg pending;
    reg [7:0] settle;
    integer r;
    integer c;

    // In a zero-delay simulator a line can show X for a moment while its drivers change,
    // so the array is updated only once the nets have settled. The count starts at 1
    // from any unknown value, because an input event at time 0 can read it before the
    // initial block has set it.
    function [7:0] next(input [7:0] count);
        next = (^count === 1'bx) ? 8'd1 : count + 8'd1;
    endfunction

    initial
        settle <= next(settle);
    always @(WL or BL or BLB or PRE_N)
        settle <= next(settle);

    always @(settle) begin
        pending = 1'b0;
        for (c = 0; c < COLS; c = c + 1) begin
            // some connected cell stores 0 (pulls BL), stores 1 (pulls BLB); a line
            // pulled while the other is pulled too, or while the precharge is on,
            // ends between the rails
            for (r = 0; r < ROWS; r = r + 1)
                column[r] = q[r*COLS+c];
            pull_bl = |(WL & ~column);
            pull_blb = |(WL & column);
            on_bl = pull_bl !== 1'b0;
            on_blb = pull_blb !== 1'b0;
            level_bl = (pull_bl === 1'b1 && pull_blb === 1'b0 && PRE_N === 1'b1) ? 1'b0 : 1'bx;
            level_blb = (pull_blb === 1'b1 && pull_bl === 1'b0 && PRE_N === 1'b1) ? 1'b0 : 1'bx;
            if (on_bl !== pull_on_bl[c] || on_blb !== pull_on_blb[c]
                    || (on_bl && level_bl !== pull_level_bl[c]) || (on_blb && level_blb !== pull_level_blb[c])) begin
                pull_on_bl[c] = on_bl;
                pull_on_blb[c] = on_blb;
                pull_level_bl[c] = level_bl;
                pull_level_blb[c] = level_blb;
                pending = 1'b1;
            end
        end

        // The cells and the charge look at the lines only once these carry the cells'
        // new pull, so a changed pull comes back here after the nets settle.
        if (pending)
            settle <= next(settle);
        else begin
            for (c = 0; c < COLS; c = c + 1) begin
                // access: a complementary pair writes its value, two high lines leave
                // the cell as it is, anything else corrupts it
                if (BL[c] === 1'b1 && BLB[c] === 1'b0)
                    pair = 1'b1;
                else if (BL[c] === 1'b0 && BLB[c] === 1'b1)
                    pair = 1'b0;
                else
                    pair = 1'bx;
                for (r = 0; r < ROWS; r = r + 1)
                    if (WL[r] !== 1'b0 && PRE_N !== 1'b0 && !(BL[c] === 1'b1 && BLB[c] === 1'b1)) begin
                        stored = ((WL[r] === 1'b1 && PRE_N === 1'b1) || pair === q[r*COLS+c]) ? pair : 1'bx;
                        if (stored !== q[r*COLS+c]) begin
                            q[r*COLS+c] = stored;
                            pending = 1'b1;
                        end
                    end

                // precharge, else the charge left by the last driver
                if (PRE_N === 1'b0) begin
                    charge_bl[c] = 1'b1;
                    charge_blb[c] = 1'b1;
                end else if (PRE_N === 1'b1) begin
                    charge_bl[c] = BL[c];
                    charge_blb[c] = BLB[c];
                end else begin
                    charge_bl[c] = 1'bx;
                    charge_blb[c] = 1'bx;
                end
            end
            // a cell that changed may change the pull
            if (pending)
                settle <= next(settle);
        end
    end

endmodule

// One bitline's drivers: the cells' pull, and the precharge or held charge below it.
// They sit in a module of their own because Verilator takes a drive strength only on a
// whole net, not on one bit of a bus.
module grotile_array_line (
    inout wire LINE,
    input wire PULL_ON,
    input wire PULL_LEVEL,
    input wire CHARGE
);
    assign (pull0, pull1) LINE = PULL_ON ? PULL_LEVEL : 1'bz;
    assign (weak0, weak1) LINE = CHARGE;
endmodule
