# ==============================================================================
# tests/test_benches.py : buffer benches against their second readings
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from lustick import measure
from lustick.loads import read_constants, read_limits
from lustick.netlist import read_spice

REPO = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lustick.toml"
BUF = "lustick_dycml_buf_1"
SOURCE = REPO / "cells" / BUF / f"{BUF}.py"
LOADS = REPO / "build" / "loads" / f"{BUF}.sp"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "typ_1p00V_25C", "slow_0p90V_125C")
CORNER = "typ_1p20V_25C"

# The first two cycles of benches/buf.sp (A = 1, then A = 0) end before the
# third CLK rise at 5.01 ns, and benches/buf_check.sp repeats exactly them.
TWO_CYCLES_S = 4.9e-9

# Gate capacitance of sg13_lv_pmos in inversion, from the oxide thickness of
# the kit's PSP model card (toxo = 1.97 nm, eps_ox = 3.9 x eps_0).
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 1.97e-9 * 1e3


def simulate(bench, corner=None):
    """Figures by corner, and the run folder, from signoff sim on the extracted cell."""
    command = ["signoff", "sim", CONFIG, bench] + (["--corner", corner] if corner else [])
    # signoff sim exits 1 when a row misses, which is not a failure of the run
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=600)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(rf"{bench} (\S+): (.*)", line)
        if match:
            pairs = (item.split("=", 1) for item in match.group(2).split(", "))
            figures[match.group(1)] = {name: float(value) for name, value in pairs if value != "none"}
    folder = re.search(r"runs in (\S+)", result.stdout)
    assert figures and folder, result.stdout
    return figures, REPO / folder.group(1) / bench


@pytest.fixture(scope="module")
def pins():
    return simulate("buf_pins")[0]


@pytest.fixture(scope="module")
def buf():
    figures, folder = simulate("buf", CORNER)
    table = measure.read_table(folder / CORNER / "buf.txt", measure.BUF_COLUMNS)
    return figures[CORNER], table


@pytest.fixture(scope="module")
def check():
    return simulate("buf_check", CORNER)[0][CORNER]


def first_two_cycles(table):
    keep = sum(1 for t in table.time if t < TWO_CYCLES_S)
    return measure.Table({name: values[:keep] for name, values in table.columns.items()}, table.path)


# ------------------------------------------------------------------------------
# loads
# ------------------------------------------------------------------------------

def test_bench_loads_are_the_source_limits():
    limits, wire = read_limits(SOURCE)
    parameters = {}
    for line in LOADS.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+)\s+= (\S+)", line)
        if match:
            parameters[match.group(1)] = float(match.group(2))
    expected = {f"cload_{port.lower()}": value * 1e-15 for port, value in limits.items()}
    expected["cwire"] = wire * 1e-15
    assert parameters == pytest.approx(expected, rel=1e-6)
    for deck in ("buf", "buf_cascade", "buf_pins", "buf_check"):
        assert f".include $ROOT/build/loads/{BUF}.sp" in (REPO / "benches" / f"{deck}.sp").read_text()


@pytest.mark.parametrize("pin, constant", [("a_ff", "A_CAP_FF"), ("a_n_ff", "A_N_CAP_FF"),
                                           ("clk_ff", "CLK_CAP_FF")])
def test_source_input_capacitance_covers_every_corner(pins, pin, constant):
    stated = read_constants(SOURCE)[constant]
    simulated = max(pins[corner][pin] for corner in CORNERS)
    assert simulated <= stated, f"{pin} simulates to {simulated:.3f} fF, above the source's {stated} fF"
    assert simulated >= 0.9 * stated, f"{pin} simulates to {simulated:.3f} fF, far below the source's {stated} fF"


# ------------------------------------------------------------------------------
# second readings, at one corner
# ------------------------------------------------------------------------------

def test_swing_against_meas(buf, check):
    _, table = buf
    vdd = table["v(vdd)"][0]
    figures = measure.buf_figures(first_two_cycles(table))
    swing = min(abs(check["y_end0"] - check["y_n_end0"]), abs(check["y_end1"] - check["y_n_end1"])) / vdd
    assert figures["swing_frac"] == pytest.approx(swing, abs=0.01)


def test_high_drop_against_meas(buf, check):
    _, table = buf
    vdd = table["v(vdd)"][0]
    figures = measure.buf_figures(first_two_cycles(table))
    drop = max(max(vdd, check["y_lift0"]) - check["y_min0"], max(vdd, check["y_n_lift1"]) - check["y_n_min1"])
    assert figures["high_drop_v"] == pytest.approx(drop, abs=0.005)


def test_fall_spread_against_meas(buf, check):
    _, table = buf
    figures = measure.buf_figures(first_two_cycles(table))
    delays = [check["fall0"], check["fall1"]]
    spread = 100 * (max(delays) - min(delays)) / (sum(delays) / 2)
    assert figures["fall_spread_pct"] == pytest.approx(spread, abs=1.0)
    assert figures["ratio_kit"] * check["kit0"] == pytest.approx(max(delays), abs=2e-12)


def test_rise_spread_against_meas(buf, check):
    _, table = buf
    figures = measure.buf_figures(first_two_cycles(table))
    delays = [check["rise0"], check["rise1"]]
    spread = 100 * (max(delays) - min(delays)) / (sum(delays) / 2)
    assert figures["rise_spread_pct"] == pytest.approx(spread, abs=1.0)
    assert 0 < min(delays) and max(delays) < 1e-9


def test_clko_level_against_meas(buf, check):
    _, table = buf
    vdd = table["v(vdd)"][0]
    figures = measure.buf_figures(first_two_cycles(table))
    distance = max(vdd - check["clko_e0"], check["clko_p1"], vdd - check["clko_e1"]) / vdd
    assert figures["clko_rail_frac"] == pytest.approx(distance, abs=0.005)
    assert figures["t_c_ps"] == pytest.approx(1e12 * max(check["t_c0"], check["t_c1"]), abs=2)
    assert figures["t_r_ps"] == pytest.approx(1e12 * max(check["t_r0"], check["t_r1"]), abs=2)


def test_kit_ratio_against_meas(buf, check):
    _, table = buf
    figures = measure.buf_figures(first_two_cycles(table))
    assert figures["kit_delay_ps"] == pytest.approx(1e12 * check["kit0"], abs=2)
    ratio = max(check["fall0"], check["fall1"]) / check["kit0"]
    assert figures["ratio_kit"] == pytest.approx(ratio, rel=0.03)


def test_whole_bench_prints_what_its_reduction_gives(buf):
    figures, table = buf
    again = measure.buf_figures(table)
    for name in ("swing_frac", "high_drop_v", "discharge_all", "fall_spread_pct", "rise_spread_pct",
                 "clko_rail_frac", "ratio_kit"):
        assert figures[name] == pytest.approx(again[name], rel=1e-4), name


# ------------------------------------------------------------------------------
# hand estimate
# ------------------------------------------------------------------------------

def test_swing_near_charge_sharing_estimate(buf):
    """The falling output ends near vdd x CL / (CL + C1), with C1 at its oxide capacitance."""
    figures, _ = buf
    c1 = read_spice(REPO / "build" / "netlist" / f"{BUF}.spice").devices["c1"]
    c1_ff = COX_FF_PER_UM2 * c1.w * c1.l
    load_ff = read_limits(SOURCE)[0]["Y"]
    estimate = 1 - load_ff / (load_ff + c1_ff)
    assert figures["swing_frac"] == pytest.approx(estimate, rel=0.2)
