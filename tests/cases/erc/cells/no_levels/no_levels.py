# ==============================================================================
# tests/cases/erc/cells/no_levels/no_levels.py : cell source without levels
# ==============================================================================

import hdl21 as h


@h.module
class no_levels:
    """Ports only."""

    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)
