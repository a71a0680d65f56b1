// Readout of the 16-tap thermometer code as the binary position of its last one.

module therm_encoder (
  input  [15:0] t,
  output [4:0]  count
);

  // TOP OF THE CODE
  // Exactly one of top[16:1] is high for a code without bubbles: the tap
  // whose neighbour above is low. top[0] (no tap high) adds nothing.
  wire [16:0] above = {1'b0, t};
  wire [16:1] top;

  genvar k;
  generate
    for (k = 1; k <= 16; k = k + 1) begin : position
      assign top[k] = above[k - 1] & ~above[k];
    end
  endgenerate

  // BINARY
  reg [4:0] code;
  integer bit_index, tap;

  always @* begin
    for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1) begin
      code[bit_index] = 1'b0;
      for (tap = 1; tap <= 16; tap = tap + 1)
        if ((tap >> bit_index) & 1)
          code[bit_index] = code[bit_index] | top[tap];
    end
  end

  assign count = code;

endmodule
