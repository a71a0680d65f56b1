// A pdinv_1 then sixteen dlinv_2 stages, every stage's output sampled by a dynlatch_1.

module delay_line (in, s, gate_n, start_n, tap, word_n);
  input in;
  input [2:0] s;  // pdinv_1 setting, s[2] on S2
  input gate_n;
  output start_n;
  output [15:0] tap;
  output [15:0] word_n;

  // The pdinv_1 is the first stage of a monitor chain, so its output is sampled too.
  wire start;

  alstave_jm__pdinv_1 stage0 (.A(in), .S0(s[0]), .S1(s[1]), .S2(s[2]), .Y(start));
  alstave_jm__dynlatch_1 sample_start (.D(start), .GATE_N(gate_n), .Q_N(start_n));

  alstave_jm__dlinv_2 stage1 (.A(start), .Y(tap[0]));
  alstave_jm__dlinv_2 stage2 (.A(tap[0]), .Y(tap[1]));
  alstave_jm__dlinv_2 stage3 (.A(tap[1]), .Y(tap[2]));
  alstave_jm__dlinv_2 stage4 (.A(tap[2]), .Y(tap[3]));
  alstave_jm__dlinv_2 stage5 (.A(tap[3]), .Y(tap[4]));
  alstave_jm__dlinv_2 stage6 (.A(tap[4]), .Y(tap[5]));
  alstave_jm__dlinv_2 stage7 (.A(tap[5]), .Y(tap[6]));
  alstave_jm__dlinv_2 stage8 (.A(tap[6]), .Y(tap[7]));
  alstave_jm__dlinv_2 stage9 (.A(tap[7]), .Y(tap[8]));
  alstave_jm__dlinv_2 stage10 (.A(tap[8]), .Y(tap[9]));
  alstave_jm__dlinv_2 stage11 (.A(tap[9]), .Y(tap[10]));
  alstave_jm__dlinv_2 stage12 (.A(tap[10]), .Y(tap[11]));
  alstave_jm__dlinv_2 stage13 (.A(tap[11]), .Y(tap[12]));
  alstave_jm__dlinv_2 stage14 (.A(tap[12]), .Y(tap[13]));
  alstave_jm__dlinv_2 stage15 (.A(tap[13]), .Y(tap[14]));
  alstave_jm__dlinv_2 stage16 (.A(tap[14]), .Y(tap[15]));

  alstave_jm__dynlatch_1 sample0 (.D(tap[0]), .GATE_N(gate_n), .Q_N(word_n[0]));
  alstave_jm__dynlatch_1 sample1 (.D(tap[1]), .GATE_N(gate_n), .Q_N(word_n[1]));
  alstave_jm__dynlatch_1 sample2 (.D(tap[2]), .GATE_N(gate_n), .Q_N(word_n[2]));
  alstave_jm__dynlatch_1 sample3 (.D(tap[3]), .GATE_N(gate_n), .Q_N(word_n[3]));
  alstave_jm__dynlatch_1 sample4 (.D(tap[4]), .GATE_N(gate_n), .Q_N(word_n[4]));
  alstave_jm__dynlatch_1 sample5 (.D(tap[5]), .GATE_N(gate_n), .Q_N(word_n[5]));
  alstave_jm__dynlatch_1 sample6 (.D(tap[6]), .GATE_N(gate_n), .Q_N(word_n[6]));
  alstave_jm__dynlatch_1 sample7 (.D(tap[7]), .GATE_N(gate_n), .Q_N(word_n[7]));
  alstave_jm__dynlatch_1 sample8 (.D(tap[8]), .GATE_N(gate_n), .Q_N(word_n[8]));
  alstave_jm__dynlatch_1 sample9 (.D(tap[9]), .GATE_N(gate_n), .Q_N(word_n[9]));
  alstave_jm__dynlatch_1 sample10 (.D(tap[10]), .GATE_N(gate_n), .Q_N(word_n[10]));
  alstave_jm__dynlatch_1 sample11 (.D(tap[11]), .GATE_N(gate_n), .Q_N(word_n[11]));
  alstave_jm__dynlatch_1 sample12 (.D(tap[12]), .GATE_N(gate_n), .Q_N(word_n[12]));
  alstave_jm__dynlatch_1 sample13 (.D(tap[13]), .GATE_N(gate_n), .Q_N(word_n[13]));
  alstave_jm__dynlatch_1 sample14 (.D(tap[14]), .GATE_N(gate_n), .Q_N(word_n[14]));
  alstave_jm__dynlatch_1 sample15 (.D(tap[15]), .GATE_N(gate_n), .Q_N(word_n[15]));

endmodule
