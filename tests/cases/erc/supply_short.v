// =============================================================================
// supply_short.v : buffer input tied to the supply
// =============================================================================

module supply_short (CLK, A_N, Y, Y_N, VDD, VSS);
  input  CLK, A_N;
  output Y, Y_N;
  inout  VDD, VSS;

  lustick_dycml_buf_1 u1 (.CLK(CLK), .A(VDD), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VDD(VDD), .VSS(VSS));
endmodule
