module therm_encoder(a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n7;
  wire n8;
  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(n7));
  sky130_fd_sc_hd__xor2_1 g2 (.A(n7), .B(c), .X(y));
  sky130_fd_sc_hd__inv_1 g3 (.A(a), .Y(n8));
  sky130_fd_sc_hd__nand2_1 g4 (.A(a), .B(n8), .Y(z));
endmodule
