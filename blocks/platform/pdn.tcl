# ==============================================================================
# pdn.tcl : power grid of the lustick platform
# ==============================================================================

# ------------------------------------------------------------------------------
# nets
# ------------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# ------------------------------------------------------------------------------
# grid
# ------------------------------------------------------------------------------
# The rails run on to a ring outside the rows and join it there. Straps over
# the rows would put via stacks on the rails, whose Metal2 lands closer than
# M2.b to a cell's own Metal2 near its edge.
define_pdn_grid -name core -voltage_domains CORE -pins {Metal3 Metal4}
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 0.8
add_pdn_stripe -grid core -layer Metal1 -width 0.28 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
