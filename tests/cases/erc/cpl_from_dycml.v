// =============================================================================
// cpl_from_dycml.v : DyCML buffer output into a CPL input
// =============================================================================

module cpl_from_dycml (CLK, A, A_N, B, B_N, Y, Y_N);
  input  CLK, A, A_N, B, B_N;
  output Y, Y_N;

  wire clk_1, y_1, y_n_1;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .CLKO(clk_1), .Y(y_1), .Y_N(y_n_1));
  cpl_and2 u2 (.CLK(clk_1), .A(y_1), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));
endmodule
