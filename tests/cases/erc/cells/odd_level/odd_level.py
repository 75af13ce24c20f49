# ==============================================================================
# tests/cases/erc/cells/odd_level/odd_level.py : cell with an unknown level word
# ==============================================================================

import hdl21 as h

PORT_LEVELS = {
    "A":   "in_analog",
    "Y":   "out_full",
    "VDD": "supply",
    "VSS": "supply",
}


@h.module
class odd_level:
    """Ports only."""

    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)
