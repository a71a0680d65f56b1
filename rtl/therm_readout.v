// Registered readout of the thermometer word through the encoder, for the clocked-path check.

module therm_readout (
  input         clk,
  input  [15:0] t,
  output [4:0]  count
);

  // INPUT REGISTER
  reg [15:0] word;

  always @(posedge clk)
    word <= t;

  // ENCODER
  wire [4:0] code;

  therm_encoder encoder (
    .t     (word),
    .count (code)
  );

  // OUTPUT REGISTER
  reg [4:0] held;

  always @(posedge clk)
    held <= code;

  assign count = held;

endmodule
