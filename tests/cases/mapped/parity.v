// Parity of four bits, which maps onto xor2_1.

module therm_encoder (
  input  [3:0] t,
  output       count
);

  assign count = ^t;

endmodule
