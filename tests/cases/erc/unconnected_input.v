// =============================================================================
// unconnected_input.v : buffer inputs left open
// =============================================================================

module unconnected_input (CLK, A, Y, Y_N);
  input  CLK, A;
  output Y, Y_N;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(), .Y(Y), .Y_N(Y_N));
  lustick_dycml_buf_1 u2 (.A(A), .A_N(A));
endmodule
