# ==============================================================================
# tests/cases/netlist/lustick_case_prefixed.py : width given with an SI prefix
# ==============================================================================

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS


@h.module
class lustick_case_prefixed:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inouts(2)

    mn = LV_NMOS(w=0.70 * µ, l=0.13, ng=1)(d=Y, g=A, s=VSS, b=VSS)
