// A transparent-low latch and an inverter, for the dont_use mapping test.

module latch_and_inverter (
  input      d,
  input      gate_n,
  input      a,
  output reg q,
  output     y
);

  always @*
    if (!gate_n)
      q = d;

  assign y = ~a;

endmodule
