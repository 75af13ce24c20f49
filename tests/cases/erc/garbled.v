// =============================================================================
// garbled.v : buffer instance cut short
// =============================================================================

module garbled (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .Y(Y) .Y_N(Y_N));
endmodule
