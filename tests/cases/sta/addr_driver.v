module addr_driver (clk, d);
  input clk;
  input d;
  wire q;
  wire a;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(q));
  sky130_fd_sc_hd__buf_1 drive (.A(q), .X(a));
  sky130_sram_1kbyte_1rw1r_32x256_8 mem (.clk0(clk), .csb0(d), .web0(d), .addr0({a, a, a, a, a, a, a, a}));
endmodule
