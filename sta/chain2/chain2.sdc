# ==============================================================================
# chain2.sdc : clock, inputs and loads for chain2
# ==============================================================================

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------
if {![info exists clock_period]} {
  set clock_period 2.0
}
create_clock -name clk -period $clock_period \
  -waveform [list 0 [expr {$clock_period / 2.0}]] [get_ports CLK]

# Propagate the clock so that u2 sees the CLK->CLKO rise and fall delays;
# their difference narrows the high pulse at u2/CLK.
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
set_input_delay      0.10 -clock clk [get_ports {A A_N}]
set_input_transition 0.06            [get_ports {CLK A A_N}]

# ------------------------------------------------------------------------------
# output loads, one stage's pins each
# ------------------------------------------------------------------------------
set_load 0.0011 [get_ports {Y Y_N}]
set_load 0.0184 [get_ports CLKO]
