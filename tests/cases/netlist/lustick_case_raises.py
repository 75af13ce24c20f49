# ==============================================================================
# tests/cases/netlist/lustick_case_raises.py : cell source that raises
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS


@h.module
class lustick_case_raises:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    # bulk misspelt, so the class body raises NameError
    mn = LV_NMOS(w=0.70, l=0.13, ng=1)(d=Y, g=A, s=VSS, b=VSSS)
