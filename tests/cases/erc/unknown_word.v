// =============================================================================
// unknown_word.v : cell with a level word outside the list
// =============================================================================

module unknown_word (A, Y);
  input  A;
  output Y;

  odd_level u1 (.A(A), .Y(Y));
endmodule
