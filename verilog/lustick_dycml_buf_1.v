// lustick_dycml_buf_1: behavioural model, written by lustick/charlib/verilog.py
// from build/lib/lustick_typ_1p20V_25C.lib; each specify delay is its table's middle entry.
`timescale 1ns/1ps
`celldefine
module lustick_dycml_buf_1 (A, A_N, CLK, CLKO, Y, Y_N);
  input A, A_N, CLK;
  output CLKO, Y, Y_N;

  assign CLKO = CLK;
  assign Y = (A | ~CLK);
  assign Y_N = (A_N | ~CLK);

  specify
    (CLK => CLKO) = (0.2543, 0.1538);
    (CLK => Y) = (0.1482, 0.0477);
    (CLK => Y_N) = (0.1534, 0.0523);
    $setup(negedge A, posedge CLK, -0.0500);
    $hold(negedge CLK, posedge A, -0.0625);
    $setup(negedge A_N, posedge CLK, -0.0500);
    $hold(negedge CLK, posedge A_N, -0.0625);
  endspecify
endmodule
`endcelldefine
