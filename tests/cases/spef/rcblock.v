// rcblock: two lustick_case_rbuf in a row and a tap, for tests/test_spef.py
module rcblock (A,
    Y);
 input [1:0] A;
 output Y;

 wire n1;

 lustick_case_rbuf u1 (.A(A[0]),
    .Y(n1));
 lustick_case_rbuf \core/u2  (.A(n1),
    .Y(Y));
 lustick_tap TAP_0 ();
endmodule
