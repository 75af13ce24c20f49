// =============================================================================
// unknown_pin.v : buffer pin that PORT_LEVELS does not give
// =============================================================================

module unknown_pin (CLK, A, A_N, B, Y, Y_N);
  input  CLK, A, A_N, B;
  output Y, Y_N;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .B(B), .Y(Y), .Y_N(Y_N));
endmodule
