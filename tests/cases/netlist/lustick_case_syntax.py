# ==============================================================================
# tests/cases/netlist/lustick_case_syntax.py : cell source with a syntax error
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS


@h.module
class lustick_case_syntax:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    # comma missing after w
    mn = LV_NMOS(w=0.70 l=0.13, ng=1)(d=Y, g=A, s=VSS, b=VSS)
