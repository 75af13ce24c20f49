# ==============================================================================
# tests/cases/erc/cells/static_inv/static_inv.py : ports of a static inverter
# ==============================================================================

import hdl21 as h

PORT_LEVELS = {
    "A":   "in_full",
    "Y":   "out_full",
    "VDD": "supply",
    "VSS": "supply",
}


@h.module
class static_inv:
    """Ports only."""

    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)
