// =============================================================================
// hierarchy.v : two stages, the second clocked by a DyCML output
// =============================================================================

module stage (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  lustick_dycml_buf_1 u (.CLK(CLK), .A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N));
endmodule

module hierarchy (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  wire [1:0] y_1;

  stage s1 (.CLK(CLK),    .A(A),      .A_N(A_N),    .Y(y_1[1]), .Y_N(y_1[0]));
  stage s2 (.CLK(y_1[1]), .A(y_1[1]), .A_N(y_1[0]), .Y(Y),      .Y_N(Y_N));
endmodule
