# ==============================================================================
# tests/cases/netlist/lustick_case_parameter.py : device call with a bad width
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS


def pulldown(widths):
    return LV_NMOS(w=widths, l=0.13, ng=len(widths))


# Two finger widths are given as a list, which IhpMosParams refuses inside
# the LV_NMOS call in pulldown, not on the line that calls pulldown.
@h.module
class lustick_case_parameter:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    mn = pulldown([0.70, 0.70])(d=Y, g=A, s=VSS, b=VSS)
