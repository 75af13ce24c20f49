# ==============================================================================
# cells/lustick_dycml_buf_1/lustick_dycml_buf_1.py : DyCML buffer, Y = A
# ==============================================================================

import sys

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS


@h.module
class lustick_dycml_buf_1:
    """DyCML buffer after "Hybrid Dynamic Current Mode Logic (H-DyCML) with
    complementary pass-transistor logic", Section 2, Figure 1.

    These are first sizes from a hand estimate. The load is the Liberty
    max_capacitance, three buffer inputs at about 0.9 fF of PDN gate each and
    5 fF of routed wire, so about 8 fF with the drain. The falling output ends
    near VDD x CL / (CL + C1), so a swing of 0.60 x VDD needs an effective C1
    of at least 1.5 x CL, or 12 fF. The PMOS model card gives toxo = 1.97 nm,
    17.5 fF/um2, so the 4.2 um x 1 um gate of c1 holds about 74 fF while it is
    inverted. It leaves inversion as dc rises toward VDD - |Vth|, so the charge
    it takes is well below 74 fF x the dc swing. The single-stack ngspice run
    in section 3 of the design review of the plan gave a swing of 0.73 x VDD
    with a 4 um x 1 um PMOS C1 and 8 fF loads at slow_0p90V_125C, and 0.52 with
    2 um x 1 um, which sets c1 at 4.2 um x 1 um. The next issue sizes the cell
    by simulation.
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


if __name__ == "__main__":
    h.netlist(lustick_dycml_buf_1, sys.stdout, fmt="spice")
