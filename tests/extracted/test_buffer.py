# ==============================================================================
# tests/extracted/test_buffer.py : the extracted buffer in the project's own runs
# ==============================================================================

import json
from pathlib import Path

import pytest

from lustick import measure
from lustick.charlib import ngspice
from lustick.loads import read_constants, read_limits
from lustick.netlist import read_spice
from tests import agreement

ROOT = Path(__file__).resolve().parents[2]
BUF = "lustick_dycml_buf_1"
SOURCE = ROOT / "cells" / BUF / f"{BUF}.py"
CELLS = [ROOT / "build" / "extracted" / f"{BUF}.spice", ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"]
REPORT = ROOT / "build" / "signoff" / "lustick" / "report.json"
RUNS = ROOT / "build" / "own"
CORNERS = {corner.name: corner for corner in ngspice.read_corners(ROOT / "signoff" / "lustick.limits.toml")}
TYPICAL = "typ_1p20V_25C"

# The hand estimate leaves out the tail node's charge and the high output's
# sag at the CLK fall (0.02 to 0.04 V at typ_1p20V_25C), so it reads high.
ESTIMATE_REL = 0.10


def run(bench, corner, **params):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    return ngspice.run(deck, RUNS / bench / corner, CORNERS[corner], CELLS, ROOT, params=params)


@pytest.fixture(scope="module")
def buf_runs():
    """buf.sp at every corner, reduced by lustick.measure."""
    figures = {}
    for corner in CORNERS:
        table = measure.read_table(run("buf", corner).folder / "buf.txt", measure.BUF_COLUMNS)
        figures[corner] = (table, measure.buf_figures(table), measure.completion_figures(table))
    return figures


# ==============================================================================
# Input capacitance against the source
# ==============================================================================

@pytest.fixture(scope="module")
def pins():
    return {corner: run("buf_pins", corner).values for corner in CORNERS}


@pytest.mark.parametrize("pin, constant", [("a_ff", "A_CAP_FF"), ("a_n_ff", "A_N_CAP_FF"),
                                           ("clk_ff", "CLK_CAP_FF")])
def test_source_input_capacitance_covers_every_corner(pins, pin, constant):
    stated = read_constants(SOURCE)[constant]
    simulated = max(pins[corner][pin] for corner in CORNERS)
    assert simulated <= stated, f"{pin} simulates to {simulated:.3f} fF, above the source's {stated} fF"
    assert simulated >= 0.9 * stated, f"{pin} simulates to {simulated:.3f} fF, far below the source's {stated} fF"


# ==============================================================================
# .meas at a 1 ps step, on the buffer as now drawn
# ==============================================================================

@pytest.fixture(scope="module")
def typical(buf_runs):
    table = agreement.first_two_cycles(buf_runs[TYPICAL][0])
    figures = agreement.both_figures(table)
    check = run("buf_check", TYPICAL).values
    return figures, check, CORNERS[TYPICAL].vdd


def test_reduction_agrees_with_meas(typical):
    figures, check, vdd = typical
    assert agreement.disagreements(figures, check, vdd) == {}


def test_broken_figures_disagree_with_meas(typical):
    figures, check, vdd = typical
    survivors = [f"{name} {label}" for name, label, value in agreement.mutations(figures, check)
                 if name not in agreement.disagreements(dict(figures, **{name: value}), check, vdd)]
    assert survivors == []


# ==============================================================================
# Swing against charge sharing
# ==============================================================================

def charge(table, voltage, current):
    """Charge that the source delivered into the node, against the node's voltage, in rising voltage."""
    times, volts, amps = table.time, table[voltage], table[current]
    total, charges = 0.0, [0.0]
    for k in range(1, len(times)):
        # ngspice's source current flows from its + node through the source
        total -= 0.5 * (amps[k] + amps[k - 1]) * (times[k] - times[k - 1])
        charges.append(total)
    pairs = sorted(zip(volts, charges))
    return [p[0] for p in pairs], [p[1] for p in pairs]


def charge_at(volts, charges, v):
    return measure.value_at(volts, charges, v)


def shared_swing(vdd, load_f, y_curve, c1_curve, c1_scale=1.0):
    """(vdd - V) / vdd where the falling output and C1 meet at V, by bisection over 40 halvings."""
    def excess(v):
        given = load_f * (vdd - v) - charge_at(*y_curve, v)
        taken = c1_scale * charge_at(*c1_curve, v)
        return given - taken

    low, high = 0.0, vdd
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (vdd - low) / vdd


@pytest.fixture(scope="module")
def estimate():
    c1 = read_spice(ROOT / "build" / "netlist" / f"{BUF}.spice").devices["c1"]
    folder = run("buf_caps", TYPICAL, c1_w=f"{c1.w}u", c1_l=f"{c1.l}u", c1_ng=c1.ng).folder
    table = measure.read_table(folder / "buf_caps.txt", ("v(y)", "i(vy)", "v(dc)", "i(vdc)"))
    load_f = read_limits(SOURCE)[0]["Y"] * 1e-15
    return CORNERS[TYPICAL].vdd, load_f, charge(table, "v(y)", "i(vy)"), charge(table, "v(dc)", "i(vdc)")


def test_capacitances_at_their_bias(estimate):
    vdd, _, y_curve, c1_curve = estimate
    y_ff = 1e15 * -charge_at(*y_curve, 0.2) / (vdd - 0.2)
    c1_ff = 1e15 * charge_at(*c1_curve, 0.2) / 0.2
    # C1 in inversion holds about 0.7 of its oxide capacitance (147 fF); Y's own is a few fF
    assert 90 < c1_ff < 115, c1_ff
    assert 3 < y_ff < 10, y_ff


def test_swing_near_charge_sharing(buf_runs, estimate):
    simulated = buf_runs[TYPICAL][1]["swing_frac"]
    assert shared_swing(*estimate) == pytest.approx(simulated, rel=ESTIMATE_REL)


@pytest.mark.parametrize("c1_scale", [
    0.25,
    pytest.param(0.5, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: C1 at half its value estimates 0.78 against 0.82 simulated, inside the 10% that the "
        "omitted tail charge and high-output sag need"))),
    2,
    4,
])
def test_swing_estimate_tells_a_wrong_c1(buf_runs, estimate, c1_scale):
    simulated = buf_runs[TYPICAL][1]["swing_frac"]
    assert shared_swing(*estimate, c1_scale=c1_scale) != pytest.approx(simulated, rel=ESTIMATE_REL)


# ==============================================================================
# The project's runs against the sign-off's
# ==============================================================================

ROWS = [("buf_swing", "swing_frac", min), ("buf_high", "high_drop_v", max),
        ("buf_discharge", "discharge_all", min), ("buf_fall_spread", "fall_spread_pct", max),
        ("buf_rise_spread", "rise_spread_pct", max), ("buf_clko", "clko_rail_frac", max)]


@pytest.mark.parametrize("row, figure, worst", ROWS)
def test_own_runs_give_the_report_figures(buf_runs, row, figure, worst):
    report = json.loads(REPORT.read_text())
    signed = report["figures"][f"spec.{row}"]
    own = worst(buf_runs[corner][1][figure] for corner in CORNERS)
    assert own == pytest.approx(signed, rel=1e-4, abs=1e-6)
