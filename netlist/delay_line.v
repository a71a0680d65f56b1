// Sixteen dlinv_1 stages in a row, every tap brought out to a sampler.

module delay_line (in, tap);
  input in;
  output [15:0] tap;

  alstave_jm__dlinv_1 stage0 (.A(in), .Y(tap[0]));
  alstave_jm__dlinv_1 stage1 (.A(tap[0]), .Y(tap[1]));
  alstave_jm__dlinv_1 stage2 (.A(tap[1]), .Y(tap[2]));
  alstave_jm__dlinv_1 stage3 (.A(tap[2]), .Y(tap[3]));
  alstave_jm__dlinv_1 stage4 (.A(tap[3]), .Y(tap[4]));
  alstave_jm__dlinv_1 stage5 (.A(tap[4]), .Y(tap[5]));
  alstave_jm__dlinv_1 stage6 (.A(tap[5]), .Y(tap[6]));
  alstave_jm__dlinv_1 stage7 (.A(tap[6]), .Y(tap[7]));
  alstave_jm__dlinv_1 stage8 (.A(tap[7]), .Y(tap[8]));
  alstave_jm__dlinv_1 stage9 (.A(tap[8]), .Y(tap[9]));
  alstave_jm__dlinv_1 stage10 (.A(tap[9]), .Y(tap[10]));
  alstave_jm__dlinv_1 stage11 (.A(tap[10]), .Y(tap[11]));
  alstave_jm__dlinv_1 stage12 (.A(tap[11]), .Y(tap[12]));
  alstave_jm__dlinv_1 stage13 (.A(tap[12]), .Y(tap[13]));
  alstave_jm__dlinv_1 stage14 (.A(tap[13]), .Y(tap[14]));
  alstave_jm__dlinv_1 stage15 (.A(tap[14]), .Y(tap[15]));

endmodule
