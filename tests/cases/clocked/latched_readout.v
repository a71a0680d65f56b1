// The readout with a transparent latch in place of its output register.

module therm_readout (
  input         clk,
  input  [15:0] t,
  output [4:0]  count
);

  reg [15:0] word;
  wire [4:0] code;
  reg [4:0] held;

  always @(posedge clk)
    word <= t;

  therm_encoder encoder (
    .t     (word),
    .count (code)
  );

  always @*
    if (clk)
      held = code;

  assign count = held;

endmodule
