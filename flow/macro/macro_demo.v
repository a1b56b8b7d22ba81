// Demonstration top: sky130_fd_sc_hd flops driving the 16x16 tile's wordlines and PRE_N and reading BL[0], BLB[0]
module macro_demo (clk, row_in, pre_n_in, bl_out, blb_out);
  input clk;
  input row_in;
  input pre_n_in;
  output bl_out;
  output blb_out;

  wire [15:0] wl;
  wire pre_n;
  wire bl0;
  wire blb0;
  // bitlines the demonstration leaves open
  wire [15:1] bl_open;
  wire [15:1] blb_open;

  // row scan: a one-hot shift register raises one wordline at a time
  sky130_fd_sc_hd__dfxtp_1 row0 (.CLK(clk), .D(row_in), .Q(wl[0]));
  sky130_fd_sc_hd__dfxtp_1 row1 (.CLK(clk), .D(wl[0]), .Q(wl[1]));
  sky130_fd_sc_hd__dfxtp_1 row2 (.CLK(clk), .D(wl[1]), .Q(wl[2]));
  sky130_fd_sc_hd__dfxtp_1 row3 (.CLK(clk), .D(wl[2]), .Q(wl[3]));
  sky130_fd_sc_hd__dfxtp_1 row4 (.CLK(clk), .D(wl[3]), .Q(wl[4]));
  sky130_fd_sc_hd__dfxtp_1 row5 (.CLK(clk), .D(wl[4]), .Q(wl[5]));
  sky130_fd_sc_hd__dfxtp_1 row6 (.CLK(clk), .D(wl[5]), .Q(wl[6]));
  sky130_fd_sc_hd__dfxtp_1 row7 (.CLK(clk), .D(wl[6]), .Q(wl[7]));
  sky130_fd_sc_hd__dfxtp_1 row8 (.CLK(clk), .D(wl[7]), .Q(wl[8]));
  sky130_fd_sc_hd__dfxtp_1 row9 (.CLK(clk), .D(wl[8]), .Q(wl[9]));
  sky130_fd_sc_hd__dfxtp_1 row10 (.CLK(clk), .D(wl[9]), .Q(wl[10]));
  sky130_fd_sc_hd__dfxtp_1 row11 (.CLK(clk), .D(wl[10]), .Q(wl[11]));
  sky130_fd_sc_hd__dfxtp_1 row12 (.CLK(clk), .D(wl[11]), .Q(wl[12]));
  sky130_fd_sc_hd__dfxtp_1 row13 (.CLK(clk), .D(wl[12]), .Q(wl[13]));
  sky130_fd_sc_hd__dfxtp_1 row14 (.CLK(clk), .D(wl[13]), .Q(wl[14]));
  sky130_fd_sc_hd__dfxtp_1 row15 (.CLK(clk), .D(wl[14]), .Q(wl[15]));

  // precharge control
  sky130_fd_sc_hd__dfxtp_1 pre (.CLK(clk), .D(pre_n_in), .Q(pre_n));

  // bitline capture
  sky130_fd_sc_hd__dfxtp_1 bl_capture (.CLK(clk), .D(bl0), .Q(bl_out));
  sky130_fd_sc_hd__dfxtp_1 blb_capture (.CLK(clk), .D(blb0), .Q(blb_out));

  grotile_array_16x16_b10 sram (.WL(wl), .PRE_N(pre_n), .BL({bl_open, bl0}), .BLB({blb_open, blb0}));
endmodule
