# ==============================================================================
# cells/lustick_fill_2/lustick_fill_2.py : fill cell, two sites wide
# ==============================================================================

import sys

import hdl21 as h

# ------------------------------------------------------------------------------
# port levels, read by lustick/erc.py
# ------------------------------------------------------------------------------

PORT_LEVELS = {"VDD": "supply", "VSS": "supply"}


@h.module
class lustick_fill_2:
    """Fill cell two sites wide. It carries the rails, NWell and pSD across a gap and has no devices."""

    VDD, VSS = h.Inouts(2)


if __name__ == "__main__":
    h.netlist(lustick_fill_2, sys.stdout, fmt="spice")
