# ==============================================================================
# cells/lustick_dycml_buf_1/lustick_dycml_buf_1.py : DyCML buffer, Y = A
# ==============================================================================

import sys

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# ------------------------------------------------------------------------------
# load limits, in fF
# ------------------------------------------------------------------------------

# Charge over swing into each input of the extracted cell, the largest of the
# four corners, from benches/buf_pins.sp. A and A_N swing between the DyCML
# levels and CLK rail to rail.
A_CAP_FF   = 1.1
A_N_CAP_FF = 1.2
CLK_CAP_FF = 18.5

# An output drives three inputs of its own kind and 5 fF of routed wire.
WIRE_FF = 5.0
MAX_CAPACITANCE_FF = {
    "Y":    3 * max(A_CAP_FF, A_N_CAP_FF) + WIRE_FF,
    "Y_N":  3 * max(A_CAP_FF, A_N_CAP_FF) + WIRE_FF,
    "CLKO": 3 * CLK_CAP_FF + WIRE_FF,
}

# ------------------------------------------------------------------------------
# port levels, read by lustick/erc.py
# ------------------------------------------------------------------------------

PORT_LEVELS = {
    "A":    "in_dycml",
    "A_N":  "in_dycml",
    "CLK":  "in_full",
    "Y":    "out_dycml",
    "Y_N":  "out_dycml",
    "CLKO": "out_full",
    "VDD":  "supply",
    "VSS":  "supply",
}


@h.module
class lustick_dycml_buf_1:
    """DyCML buffer after "Hybrid Dynamic Current Mode Logic (H-DyCML) with
    complementary pass-transistor logic", Section 2, Figure 1, with a
    completion stage that drives CLKO rail to rail.

    The sizes were chosen by ngspice runs of the schematic at the four corners
    with the loads of MAX_CAPACITANCE_FF, then cut back where the stick
    compiler could not route them: the pull-down and the tail switch have the
    first cut's widths, and the NAND of the completion stage is two stacks of
    single fingers. benches/buf.sp measures the cell after extraction.

    Charge sharing sets the swing. The falling output ends near
    VDD x CL / (CL + C1), where CL is MAX_CAPACITANCE_FF["Y"] (8.6 fF) plus
    the output's own 5.6 fF. C1 holds 102 fF at its bias, not the 147 fF of
    its oxide (8.4 um2 at 17.5 fF/um2), so the output ends near 0.15 V and
    the swing near 0.88 at typ_1p20V_25C. Extracted, the swing is 0.806 to
    0.823, because the high output sags 0.02 to 0.04 V by the CLK fall and
    the tail node's charge also goes to C1.
    """

    A, A_N, CLK = h.Inputs(3)
    CLKO, Y, Y_N = h.Outputs(3)
    VDD, VSS = h.Inouts(2)

    tail, dc, clk_n, clk_n2, det, clko_n, stack_a, stack_b = h.Signals(8)

    # dynamic current source
    m1   = LV_NMOS(w=1.40, l=0.13, ng=2)(d=tail,   g=CLK,    s=dc,     b=VSS)
    m2   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=dc,     g=clk_n,  s=VSS,    b=VSS)

    # differential pull-down
    m3   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=Y_N,    g=A,      s=tail,   b=VSS)
    m4   = LV_NMOS(w=0.70, l=0.13, ng=1)(d=Y,      g=A_N,    s=tail,   b=VSS)

    # precharge and latch
    m5   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y,      g=CLK,    s=VDD,    b=VDD)
    m6   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y_N,    g=CLK,    s=VDD,    b=VDD)
    m7   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y,      g=Y_N,    s=VDD,    b=VDD)
    m8   = LV_PMOS(w=0.70, l=0.13, ng=1)(d=Y_N,    g=Y,      s=VDD,    b=VDD)

    # C1 is a PMOS gate with source, drain and bulk on VDD, so it stays in
    # inversion while dc rises from 0 V during evaluation. Its two 1.05 um
    # fingers are wider than the P row and reach across the channel.
    c1   = LV_PMOS(w=2.10, l=4.00, ng=2)(d=VDD,    g=dc,     s=VDD,    b=VDD)

    # local clock inverter, for m2
    mckp = LV_PMOS(w=0.70, l=0.13, ng=1)(d=clk_n,  g=CLK,    s=VDD,    b=VDD)
    mckn = LV_NMOS(w=0.70, l=0.13, ng=1)(d=clk_n,  g=CLK,    s=VSS,    b=VSS)

    # Completion detector. It senses the outputs, because C1 ends near the low
    # output's level, well below the switching point of any gate on it. det
    # rises once either output has fallen by a PMOS threshold, and is reset
    # in precharge.
    md1  = LV_PMOS(w=1.40, l=0.13, ng=2)(d=det,    g=Y,      s=VDD,    b=VDD)
    md2  = LV_PMOS(w=1.40, l=0.13, ng=2)(d=det,    g=Y_N,    s=VDD,    b=VDD)
    mdr  = LV_NMOS(w=0.30, l=0.13, ng=1)(d=det,    g=clk_n2, s=VSS,    b=VSS)

    # A second clock inverter for mdr keeps clk_n local to each end of the
    # cell, because no channel track is free to carry it across.
    mckp2 = LV_PMOS(w=0.70, l=0.13, ng=1)(d=clk_n2, g=CLK,   s=VDD,    b=VDD)
    mckn2 = LV_NMOS(w=0.30, l=0.13, ng=1)(d=clk_n2, g=CLK,   s=VSS,    b=VSS)

    # CLKO = det AND CLK. Gating by CLK lets CLKO fall two gates after CLK,
    # whatever the outputs do, so the next stage stops evaluating soon after
    # this one precharges. det alone is reset only as the low output rises
    # past a threshold, too late for that. The det inputs are skewed for an
    # early trip: a narrow PMOS beside wide NMOS. The two NMOS stacks are kept
    # apart (stack_a, stack_b) so that each shares its diffusion.
    mgp1 = LV_PMOS(w=0.30, l=0.13, ng=1)(d=clko_n, g=det,    s=VDD,    b=VDD)
    mgp2 = LV_PMOS(w=1.40, l=0.13, ng=2)(d=clko_n, g=CLK,    s=VDD,    b=VDD)
    mgn1a = LV_NMOS(w=0.70, l=0.13, ng=1)(d=clko_n, g=det,   s=stack_a, b=VSS)
    mgn2a = LV_NMOS(w=0.70, l=0.13, ng=1)(d=stack_a, g=CLK,  s=VSS,    b=VSS)
    mgn1b = LV_NMOS(w=0.70, l=0.13, ng=1)(d=clko_n, g=det,   s=stack_b, b=VSS)
    mgn2b = LV_NMOS(w=0.70, l=0.13, ng=1)(d=stack_b, g=CLK,  s=VSS,    b=VSS)

    # CLKO driver, sized for MAX_CAPACITANCE_FF["CLKO"]
    mop  = LV_PMOS(w=2.80, l=0.13, ng=4)(d=CLKO,   g=clko_n, s=VDD,    b=VDD)
    mon  = LV_NMOS(w=1.40, l=0.13, ng=2)(d=CLKO,   g=clko_n, s=VSS,    b=VSS)


if __name__ == "__main__":
    h.netlist(lustick_dycml_buf_1, sys.stdout, fmt="spice")
