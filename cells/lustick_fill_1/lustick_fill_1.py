# ==============================================================================
# cells/lustick_fill_1/lustick_fill_1.py : fill cell, one site wide
# ==============================================================================

import sys

import hdl21 as h

# ------------------------------------------------------------------------------
# port levels, read by lustick/erc.py
# ------------------------------------------------------------------------------

PORT_LEVELS = {"VDD": "supply", "VSS": "supply"}


@h.module
class lustick_fill_1:
    """Fill cell one site wide. It carries the rails, NWell and pSD across a gap and has no devices."""

    VDD, VSS = h.Inouts(2)


if __name__ == "__main__":
    h.netlist(lustick_fill_1, sys.stdout, fmt="spice")
