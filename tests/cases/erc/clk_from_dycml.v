// =============================================================================
// clk_from_dycml.v : DyCML buffer output into a clock input
// =============================================================================

module clk_from_dycml (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  wire y_1, y_n_1;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .Y(y_1), .Y_N(y_n_1));
  lustick_dycml_buf_1 u2 (.CLK(y_1), .A(A), .A_N(y_n_1), .Y(Y), .Y_N(Y_N));
endmodule
