// Small netlist of the block's cells
module wakeup(clk, rst_n, sense, wake);
  input clk;
  input rst_n;
  input sense;
  output wake;
  wire clk_root;
  wire sense_n;
  wire \state[0] ;
  wire _1_;
  wire _4_;
  rulv_clkbuf_8 u_clk_root (.A(clk), .X(clk_root));
  rulv_stinv_1 u_schmitt (.A(sense), .Y(sense_n));
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk_root), .D(sense_n), .Q(\state[0] ), .RESET_B(rst_n));
  sky130_fd_sc_hd__nand2_1 _2_ (.A(\state[0] ), .B(sense_n), .Y(_1_));
  rulv_inv_1 _3_ (.A(_1_), .Y(_4_));
  rulv_buf_2 u_wake (.A(_4_), .X(wake));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
