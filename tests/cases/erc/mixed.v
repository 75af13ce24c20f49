// =============================================================================
// mixed.v : static, DyCML and CPL cells, written as write_verilog does
// =============================================================================

module mixed (A,
    B,
    CLK,
    CLKO,
    Y,
    Z);
 input A;
 input B;
 input CLK;
 output CLKO;
 output Y;
 output [1:0] Z;

 wire b_n;
 wire \u1/y ;
 wire \u1/y_n ;
 wire [1:0] clk;

 static_inv u0 (.A(B),
    .Y(b_n));
 lustick_dycml_buf_1 u1 (.A(A),
    .A_N(b_n),
    .CLK(CLK),
    .CLKO(clk[0]),
    .Y(\u1/y ),
    .Y_N(\u1/y_n ));
 cpl_and2 u2 (.A(B),
    .A_N(b_n),
    .B(\u1/y ),
    .B_N(\u1/y_n ),
    .CLK(clk[0]),
    .CLKO(clk[1]),
    .Y(Y),
    .Y_N());
 static_inv u3 (.A(1'b0),
    .Y(Z[0]));
 assign CLKO = clk[1];
 assign Z[1] = \u1/y_n ;
endmodule
