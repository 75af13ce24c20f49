# ==============================================================================
# config.tcl : floorplan of the chain block
# ==============================================================================

# Six rows of 168 sites. The 32.16 um buffer fits only between the 38 um taps
# of the four inner rows, so it stays out of the first and last rows, whose
# taps 19 um apart leave 18 um pieces.
set core_area   {4.80 6.72 85.44 26.88}
set die_area    {0.00 0.00 90.24 33.60}
