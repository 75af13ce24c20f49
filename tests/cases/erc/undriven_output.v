// =============================================================================
// undriven_output.v : block output with no driver
// =============================================================================

module undriven_output (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .Y(Y));
endmodule
