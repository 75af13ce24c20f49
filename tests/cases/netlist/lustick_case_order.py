# ==============================================================================
# tests/cases/netlist/lustick_case_order.py : ports declared out of group order
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


@h.module
class lustick_case_order:
    VSS = h.Inout()
    Z = h.Output()
    B = h.Input()
    VDD = h.Inout()
    A = h.Input()
    W = h.Output()

    # float sum reaching Hdl21 as 0.30000000000000004
    mn = LV_NMOS(w=0.1 + 0.2, l=0.13, ng=1)(d=Z, g=B, s=VSS, b=VSS)
    mp = LV_PMOS(w=0.70, l=0.13, ng=1)(d=W, g=A, s=VDD, b=VDD)
