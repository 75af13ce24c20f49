# ==============================================================================
# tapcell.tcl : well taps at the latch-up distance
# ==============================================================================

# LU.a and LU.b keep every active within 20 um of its tie. tapcell puts a tap
# every 19 um in the first and last rows and every 38 um, staggered, in the
# rows between, whose neighbours' taps share the well.
tapcell -tapcell_master lustick_tap -distance 19 -tap_prefix tap_
