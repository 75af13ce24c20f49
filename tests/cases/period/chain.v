module chain (A, A_N, CLK, CLKO, Y, Y_N, VSS, VDD);
 input A;
 input A_N;
 input CLK;
 output CLKO;
 output Y;
 output Y_N;
 inout VSS;
 inout VDD;

 wire clk_1;
 wire clk_2;
 wire clk_3;
 wire y_1;
 wire y_2;
 wire y_3;
 wire y_n_1;
 wire y_n_2;
 wire y_n_3;

 lustick_tap tap_TAPCELL_ROW_0_0 ();
 lustick_tap tap_TAPCELL_ROW_0_1 ();
 lustick_dycml_buf_1 u1 (.A(A),
    .A_N(A_N),
    .CLK(CLK),
    .CLKO(clk_1),
    .Y(y_1),
    .Y_N(y_n_1));
 lustick_dycml_buf_1 u2 (.A(y_1),
    .A_N(y_n_1),
    .CLK(clk_1),
    .CLKO(clk_2),
    .Y(y_2),
    .Y_N(y_n_2));
 lustick_dycml_buf_1 u3 (.A(y_2),
    .A_N(y_n_2),
    .CLK(clk_2),
    .CLKO(clk_3),
    .Y(y_3),
    .Y_N(y_n_3));
 lustick_dycml_buf_1 u4 (.A(y_3),
    .A_N(y_n_3),
    .CLK(clk_3),
    .CLKO(CLKO),
    .Y(Y),
    .Y_N(Y_N));
endmodule
