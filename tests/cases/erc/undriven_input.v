// =============================================================================
// undriven_input.v : buffer input on a net with no driver
// =============================================================================

module undriven_input (CLK, A, Y, Y_N);
  input  CLK, A;
  output Y, Y_N;

  wire a_n;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(a_n), .Y(Y), .Y_N(Y_N));
endmodule
