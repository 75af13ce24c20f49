module taps (VSS, VDD);
 inout VSS;
 inout VDD;

 lustick_tap tap_TAPCELL_ROW_0_0 ();
 lustick_tap tap_TAPCELL_ROW_0_1 ();
 lustick_tap tap_TAPCELL_ROW_1_2 ();
endmodule
