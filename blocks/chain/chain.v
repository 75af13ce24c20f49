// =============================================================================
// chain.v : four DyCML buffers in a completion-clocked chain
// =============================================================================

module chain (CLK, A, A_N, Y, Y_N, CLKO);
  input  CLK, A, A_N;
  output Y, Y_N, CLKO;

  wire clk_1, clk_2, clk_3;
  wire y_1, y_n_1, y_2, y_n_2, y_3, y_n_3;

  lustick_dycml_buf_1 u1 (.CLK(CLK),   .A(A),   .A_N(A_N),   .CLKO(clk_1), .Y(y_1), .Y_N(y_n_1));
  lustick_dycml_buf_1 u2 (.CLK(clk_1), .A(y_1), .A_N(y_n_1), .CLKO(clk_2), .Y(y_2), .Y_N(y_n_2));
  lustick_dycml_buf_1 u3 (.CLK(clk_2), .A(y_2), .A_N(y_n_2), .CLKO(clk_3), .Y(y_3), .Y_N(y_n_3));
  lustick_dycml_buf_1 u4 (.CLK(clk_3), .A(y_3), .A_N(y_n_3), .CLKO(CLKO),  .Y(Y),   .Y_N(Y_N));
endmodule
