# ==============================================================================
# cells/lustick_tap/lustick_tap.py : well and substrate tie
# ==============================================================================

import sys

import hdl21 as h

# ------------------------------------------------------------------------------
# port levels, read by lustick/erc.py
# ------------------------------------------------------------------------------

PORT_LEVELS = {"VDD": "supply", "VSS": "supply"}


@h.module
class lustick_tap:
    """Well and substrate tie. It has no devices and exists only in layout."""

    VDD, VSS = h.Inouts(2)


if __name__ == "__main__":
    h.netlist(lustick_tap, sys.stdout, fmt="spice")
