// A ones counter of 16 bits, whose worst path in OpenSTA no input word sensitises.

module therm_encoder (
  input  [15:0] t,
  output [4:0]  count
);

  reg [4:0] ones;
  integer i;

  always @* begin
    ones = 5'd0;
    for (i = 0; i < 16; i = i + 1)
      ones = ones + t[i];
  end

  assign count = ones;

endmodule
