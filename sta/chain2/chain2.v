// =============================================================================
// chain2.v : two DyCML buffers in a clock chain
// =============================================================================

module chain2 (CLK, A, A_N, Y, Y_N, CLKO);
  input  CLK, A, A_N;
  output Y, Y_N, CLKO;

  wire clk_1, y_1, y_n_1;

  lustick_dycml_buf_1 u1 (.CLK(CLK),   .A(A),   .A_N(A_N),   .CLKO(clk_1), .Y(y_1), .Y_N(y_n_1));
  lustick_dycml_buf_1 u2 (.CLK(clk_1), .A(y_1), .A_N(y_n_1), .CLKO(CLKO),  .Y(Y),   .Y_N(Y_N));
endmodule
