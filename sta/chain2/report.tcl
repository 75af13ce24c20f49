# ==============================================================================
# report.tcl : pulse-width and clock-path report for chain2
# ==============================================================================

set here    [file dirname [file normalize [info script]]]
set lib_dir [expr {[info exists env(LIB_DIR)] ? $env(LIB_DIR) : "build/lib"}]
set corners {typ_1p20V_25C slow_1p08V_125C typ_1p00V_25C slow_0p90V_125C}
if {[info exists env(CLOCK_PERIOD)]} {
  set clock_period $env(CLOCK_PERIOD)
}

# ------------------------------------------------------------------------------
# design, one scene a corner
# ------------------------------------------------------------------------------
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $lib_dir/lustick_$corner.lib
}
read_verilog $here/chain2.v
link_design  chain2
read_sdc     $here/chain2.sdc

# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------
# OpenSTA checks pulse width only where a clock tree ends, and CLK->CLKO
# carries the tree on. Cut each stage's arc in turn to end the tree at its
# CLK pin, then update timing, as the pulse-width report alone leaves the
# later CLK pins without clock arrivals.
set stages [get_cells -filter "ref_name == lustick_dycml_buf_1" *]

foreach corner $corners {
  puts "\n=== $corner ==="

  # pulse width at each CLK pin
  foreach stage $stages {
    set_disable_timing -from CLK -to CLKO $stage
    sta::find_timing -full_update
    report_check_types -min_pulse_width -verbose -scenes $corner -digits 3
    unset_disable_timing -from CLK -to CLKO $stage
  }

  # u2 clocked through u1/CLKO
  report_checks -scenes $corner -to [get_pins {u2/A u2/A_N}] \
    -format full_clock_expanded -digits 3
}
