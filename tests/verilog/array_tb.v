// Testbench of the behavioural array: drives a vector file and prints, or checks, what is read
`timescale 1ps / 1ps

module array_tb;
    parameter ROWS = 16;
    parameter COLS = 16;

    reg [ROWS-1:0] wl = {ROWS{1'b0}};
    reg pre_n = 1'b0;
    reg en = 1'b0;
    reg [COLS-1:0] d = {COLS{1'b0}};
    reg [COLS-1:0] db = {COLS{1'b0}};
    wire [COLS-1:0] bl;
    wire [COLS-1:0] blb;

    // Write drivers, stronger than the cells: of supply strength, or strong with
    // +strong_drivers. Verilator resolves drive strengths only among the drivers of one
    // module and counts the array's drivers as strong ones here, so there a write driver
    // must be of supply strength to win.
    reg strong_drivers;
    initial strong_drivers = $test$plusargs("strong_drivers");
    assign (supply0, supply1) bl = (en && !strong_drivers) ? d : {COLS{1'bz}};
    assign (supply0, supply1) blb = (en && !strong_drivers) ? db : {COLS{1'bz}};
    assign (strong0, strong1) bl = (en && strong_drivers) ? d : {COLS{1'bz}};
    assign (strong0, strong1) blb = (en && strong_drivers) ? db : {COLS{1'bz}};

`ifdef USE_POWER_PINS
    wire vdd = 1'b1;
    wire vss = 1'b0;
`endif

    grotile_array #(.ROWS(ROWS), .COLS(COLS)) dut (
        .WL(wl), .BL(bl), .BLB(blb), .PRE_N(pre_n)
`ifdef USE_POWER_PINS
        , .VDD(vdd), .VSS(vss)
`endif
    );

    function [7:0] level(input value);
        level = value === 1'b1 ? "1" : value === 1'b0 ? "0" : value === 1'bz ? "z" : "x";
    endfunction

    // the bits to read; 2 where the file gave none
    reg [1:0] expected [0:ROWS*COLS-1];
    reg [ROWS-1:0] rows_read = {ROWS{1'b0}};
    reg [8*COLS-1:0] text_bl;
    reg [8*COLS-1:0] text_blb;
    reg [8*COLS-1:0] text_row;
    string line;
    string vectors;
    string reads;
    reg check;
    integer file, fields, line_number, wrong, row, col, bit_read;
    integer p, e, s, w, dd, ddb;
    reg [63:0] t;

    initial begin
        if (!$value$plusargs("vectors=%s", vectors)) begin
            $display("array_tb: give +vectors=FILE");
            $fatal(1);
        end
        check = $value$plusargs("reads=%s", reads);
        if (check) begin
            for (col = 0; col < ROWS * COLS; col = col + 1)
                expected[col] = 2'd2;
            $readmemb(reads, expected, 0, ROWS * COLS - 1);
            for (col = 0; col < ROWS * COLS; col = col + 1)
                if (expected[col] !== 2'd0 && expected[col] !== 2'd1) begin
                    $display("array_tb: %s holds no bit %0d", reads, col);
                    $fatal(1);
                end
        end
        file = $fopen(vectors, "r");
        if (file == 0) begin
            $display("array_tb: cannot open %s", vectors);
            $fatal(1);
        end
        wrong = 0;
        line_number = 0;
        while (!$feof(file)) begin
            fields = $fgets(line, file);
            line_number = line_number + 1;
            if (fields != 0 && line.substr(0, 0) != "/" && line.substr(0, 0) != "\n") begin
                fields = $sscanf(line, "%d %d %d %d %h %h %h", t, p, e, s, w, dd, ddb);
                if (fields != 7 || t < $time || p > 1 || e > 1 || s > 1) begin
                    $display("array_tb: line %0d of %s is garbled or out of order", line_number, vectors);
                    $fatal(1);
                end
                #(t - $time);
                pre_n = p[0];
                en = e[0];
                wl = w[ROWS-1:0];
                d = dd[COLS-1:0];
                db = ddb[COLS-1:0];
                if (s != 0) begin
                    #1;
                    for (col = 0; col < COLS; col = col + 1) begin
                        text_bl[8*(COLS-1-col) +: 8] = level(bl[col]);
                        text_blb[8*(COLS-1-col) +: 8] = level(blb[col]);
                    end
                    $display("sense %0d ps: BL %0s BLB %0s", t, text_bl, text_blb);
                    for (row = 0; row < ROWS; row = row + 1) begin
                        for (col = 0; col < COLS; col = col + 1)
                            text_row[8*(COLS-1-col) +: 8] = level(dut.q[row*COLS+col]);
                        $display("  Q row %0d: %0s", row, text_row);
                    end
                end
                // a read: drivers off, one new row
                if (s != 0 && e == 0 && check) begin
                    row = -1;
                    for (col = 0; col < ROWS; col = col + 1)
                        if (wl[col]) row = (row == -1) ? col : -2;
                    if (row < 0 || rows_read[row]) begin
                        $display("array_tb: a read at %0d ps on no single new row", t);
                        $fatal(1);
                    end
                    rows_read[row] = 1'b1;
                    for (col = 0; col < COLS; col = col + 1) begin
                        bit_read = (bl[col] === 1'b1 && blb[col] === 1'b0) ? 1 : (bl[col] === 1'b0 && blb[col] === 1'b1) ? 0 : 2;
                        text_row[8*(COLS-1-col) +: 8] = bit_read == 2 ? "x" : bit_read == 1 ? "1" : "0";
                        if (bit_read == 2 || expected[row*COLS+col] !== bit_read[1:0])
                            wrong = wrong + 1;
                    end
                    $display("read row %0d: %0s", row, text_row);
                end
            end
        end
        $fclose(file);
        if (check) begin
            $display("reads: %0d rows read, %0d bits wrong", $countones(rows_read), wrong);
            if (wrong != 0 || rows_read != {ROWS{1'b1}})
                $fatal(1);
        end
        $finish;
    end
endmodule
