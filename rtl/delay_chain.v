// The delay line as sixteen RTL inverters, for the Liberty mapping check.

// Each stage is its own kept module. A keep attribute on the wires or the $not
// cells does not stop opt_expr from folding the double inversions.
(* keep_hierarchy *)
module delay_chain_stage (
  input  a,
  output y
);

  assign y = ~a;

endmodule

module delay_chain (
  input         in,
  output [15:0] tap
);

  wire [16:0] node;

  assign node[0] = in;
  assign tap     = node[16:1];

  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : chain
      delay_chain_stage stage (
        .a (node[i]),
        .y (node[i+1])
      );
    end
  endgenerate

endmodule
