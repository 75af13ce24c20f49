// =============================================================================
// two_drivers_ab.v : CLKO of u1 and Y of u2 on one clock net
// =============================================================================

module two_drivers_ab (CLK, A, A_N, Y, Y_N);
  input  CLK, A, A_N;
  output Y, Y_N;

  wire clk, y_1, y_n_2;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(A), .A_N(A_N), .CLKO(clk), .Y(y_1), .Y_N(Y_N));
  lustick_dycml_buf_1 u2 (.CLK(CLK), .A(A), .A_N(A_N), .Y(clk), .Y_N(y_n_2));
  lustick_dycml_buf_1 u3 (.CLK(clk), .A(y_1), .A_N(y_n_2), .Y(Y));
endmodule
