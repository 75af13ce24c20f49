// =============================================================================
// no_levels.v : instance of a cell with no PORT_LEVELS
// =============================================================================

module no_levels_block (A, Y);
  input  A;
  output Y;

  no_levels u1 (.A(A), .Y(Y));
endmodule
