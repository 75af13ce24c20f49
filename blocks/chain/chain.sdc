# ==============================================================================
# chain.sdc : clock, inputs and loads of the chain block
# ==============================================================================

# ------------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------------
if {![info exists clock_period]} {
  set clock_period 2.0
}
create_clock -name clk -period $clock_period \
  -waveform [list 0 [expr {$clock_period / 2.0}]] [get_ports CLK]

# Each stage is clocked by the CLKO of the stage before it. Propagating the
# clock carries it through every CLK->CLKO arc, whose rise and fall delays
# narrow the high pulse at each later CLK pin.
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
set_input_delay      0.10 -clock clk [get_ports {A A_N}]
set_input_transition 0.06            [get_ports {CLK A A_N}]

# ------------------------------------------------------------------------------
# output loads, one buffer's pins each
# ------------------------------------------------------------------------------
set_load 0.0011 [get_ports {Y Y_N}]
set_load 0.0184 [get_ports CLKO]
