# ==============================================================================
# tests/cases/netlist/lustick_case_hv.py : cell with a 3.3 V device
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS


@h.module
class lustick_case_hv:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    mn = HV_NMOS(w=0.70, l=0.45, ng=1)(d=Y, g=A, s=VSS, b=VSS)
