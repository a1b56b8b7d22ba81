// Start-up testbench of the behavioural array: inputs change at the first instant, then three patterns are written and read
`timescale 1ps / 1ps

module start_tb;
    parameter ROWS = 16;
    parameter COLS = 16;

    // ASSIGNED: every input set by plain assignments; else declared with values and changed at START
`ifdef ASSIGNED
    reg [ROWS-1:0] wl;
    reg pre_n;
    reg en;
    reg [COLS-1:0] d;
`else
    reg [ROWS-1:0] wl = {ROWS{1'b0}};
    reg pre_n = 1'b1;
    reg en = 1'b0;
    reg [COLS-1:0] d = {COLS{1'b0}};
`endif
    wire [COLS-1:0] bl;
    wire [COLS-1:0] blb;

    // write drivers of supply strength, which Verilator needs
    assign (supply0, supply1) bl = en ? d : {COLS{1'bz}};
    assign (supply0, supply1) blb = en ? ~d : {COLS{1'bz}};

    grotile_array #(.ROWS(ROWS), .COLS(COLS)) dut (.WL(wl), .BL(bl), .BLB(blb), .PRE_N(pre_n));

    reg [COLS-1:0] data [0:ROWS-1];
    integer pattern, row, col, reads, wrong;
    // instant of the first input change, ps (+start=PS)
    integer start;

    task precharge;
        begin
            pre_n = 1'b0;
            #100 pre_n = 1'b1;
            #100;
        end
    endtask

    task write(input integer r);
        begin
            precharge;
            d = data[r];
            en = 1'b1;
            #100 wl[r] = 1'b1;
            #100 wl[r] = 1'b0;
            #100 en = 1'b0;
            #100;
        end
    endtask

    // a read compares the pair with the row's data, then lowers the wordline
    task check(input integer r);
        begin
            #100;
            reads = reads + 1;
            if (bl !== data[r] || blb !== ~data[r]) begin
                wrong = wrong + 1;
                $display("start_tb: read of row %0d at %0d ps: BL %b BLB %b, wrote %b", r, $time, bl, blb, data[r]);
            end
            wl[r] = 1'b0;
            #100;
        end
    endtask

    task read(input integer r);
        begin
            precharge;
            wl[r] = 1'b1;
            check(r);
        end
    endtask

    initial begin
        reads = 0;
        wrong = 0;
        if (!$value$plusargs("start=%d", start))
            start = 0;
        if (start > 0)
            #(start);

        // first instant: precharge on, row 0 raised under it
`ifdef ASSIGNED
        en = 1'b0;
        d = {COLS{1'b0}};
`endif
        wl = {ROWS{1'b0}};
        pre_n = 1'b0;
        wl[0] = 1'b1;
        #100 wl[0] = 1'b0;
        #100;

        // checkerboard, its inverse, walking ones
        for (pattern = 0; pattern < 3; pattern = pattern + 1) begin
            for (row = 0; row < ROWS; row = row + 1)
                for (col = 0; col < COLS; col = col + 1)
                    data[row][col] = pattern == 2 ? (col == row % COLS) : ((row + col) % 2 == pattern);
            for (row = 0; row < ROWS; row = row + 1)
                write(row);
            for (row = 0; row < ROWS; row = row + 1)
                read(row);
        end

        // row 3 read a second time; row 7 raised during precharge and read once PRE_N rises
        read(3);
        pre_n = 1'b0;
        #100 wl[7] = 1'b1;
        #100 pre_n = 1'b1;
        check(7);

        $display("start_tb: %0d reads, %0d wrong", reads, wrong);
        if (wrong != 0 || reads != 3 * ROWS + 2)
            $fatal(1);
        $finish;
    end
endmodule
