// =============================================================================
// no_source.v : instance of a cell with no source
// =============================================================================

module no_source (A, Y);
  input  A;
  output Y;

  absent_cell u1 (.A(A), .Y(Y));
endmodule
