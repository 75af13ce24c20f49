# ==============================================================================
# tests/cases/erc/cells/cpl_and2/cpl_and2.py : ports of an H-DyCML AND2
# ==============================================================================

import hdl21 as h

PORT_LEVELS = {
    "A":    "in_cpl",
    "A_N":  "in_cpl",
    "B":    "in_dycml",
    "B_N":  "in_dycml",
    "CLK":  "in_full",
    "Y":    "out_dycml",
    "Y_N":  "out_dycml",
    "CLKO": "out_full",
    "VDD":  "supply",
    "VSS":  "supply",
}


@h.module
class cpl_and2:
    """Ports only. A and A_N steer a CPL network, B and B_N a pull-down."""

    A, A_N, B, B_N, CLK = h.Inputs(5)
    CLKO, Y, Y_N = h.Outputs(3)
    VDD, VSS = h.Inouts(2)
