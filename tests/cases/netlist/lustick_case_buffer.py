# ==============================================================================
# tests/cases/netlist/lustick_case_buffer.py : fixed buffer copy at first-cut sizes
# ==============================================================================

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


@h.module
class lustick_case_buffer:
    """Copy of lustick_dycml_buf_1 frozen at its first-cut sizes. It is a
    fixed test input and must not follow later resizing of the buffer.
    """

    A, A_N, CLK = h.Inputs(3)
    CLKO, Y, Y_N = h.Outputs(3)
    VDD, VSS = h.Inouts(2)

    tail, dc, clk_n, dcb = h.Signals(4)

    # dynamic current source
    m1   = LV_NMOS(w=1.40, l=0.13, ng=2)(d=tail,  g=CLK,   s=dc,   b=VSS)
    m2   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=dc,    g=clk_n, s=VSS,  b=VSS)

    # differential pull-down
    m3   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=Y_N,   g=A,     s=tail, b=VSS)
    m4   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=Y,     g=A_N,   s=tail, b=VSS)

    # precharge and latch
    m5   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y,     g=CLK,   s=VDD,  b=VDD)
    m6   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y_N,   g=CLK,   s=VDD,  b=VDD)
    m7   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y,     g=Y_N,   s=VDD,  b=VDD)
    m8   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y_N,   g=Y,     s=VDD,  b=VDD)

    # C1 is a PMOS gate with source, drain and bulk on VDD, so it stays in
    # inversion while dc rises from 0 V during evaluation.
    c1   = LV_PMOS(w=4.20, l=1.00, ng=6)(d=VDD,   g=dc,    s=VDD,  b=VDD)

    # local clock inverter
    mckp = LV_PMOS(w=0.70, l=0.13, ng=1)(d=clk_n, g=CLK,   s=VDD,  b=VDD)
    mckn = LV_NMOS(w=0.70, l=0.13, ng=1)(d=clk_n, g=CLK,   s=VSS,  b=VSS)

    # completion, skewed sense of dc
    mcp1 = LV_PMOS(w=0.70, l=0.13, ng=1)(d=dcb,   g=dc,    s=VDD,  b=VDD)
    mcn1 = LV_NMOS(w=1.40, l=0.13, ng=2)(d=dcb,   g=dc,    s=VSS,  b=VSS)

    # completion driver
    mcp2 = LV_PMOS(w=0.70, l=0.13, ng=1)(d=CLKO,  g=dcb,   s=VDD,  b=VDD)
    mcn2 = LV_NMOS(w=0.70, l=0.13, ng=1)(d=CLKO,  g=dcb,   s=VSS,  b=VSS)
