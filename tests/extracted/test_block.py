# ==============================================================================
# tests/extracted/test_block.py : the chain block's STA period by hand and bench
# ==============================================================================

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lustick.charlib import libparse, ngspice

ROOT     = Path(__file__).resolve().parents[2]
BUF      = "lustick_dycml_buf_1"
TYPICAL  = "typ_1p20V_25C"
CORNERS  = [corner.name for corner in ngspice.read_corners(ROOT / "signoff" / "lustick.limits.toml")]
BLOCK    = ROOT / "build" / "block" / "chain"
PERIODS  = BLOCK / "period.json"
NETLIST  = BLOCK / "chain.v"
SPEF     = BLOCK / "chain.spef"
SDC      = ROOT / "blocks" / "chain" / "chain.sdc"
LIBS     = {corner: ROOT / "build" / "lib" / f"lustick_{corner}.lib" for corner in CORNERS}
BENCH    = [BLOCK / "chain.spice", ROOT / "build" / "extracted" / f"{BUF}.spice"]

# ------------------------------------------------------------------------------
# hand estimate, from chain.sdc
# ------------------------------------------------------------------------------
SLEW_NS  = 0.060      # set_input_transition on CLK
LOAD_PF  = 0.0184     # set_load on CLKO, one buffer's CLK
NARROWED = 3          # CLK->CLKO arcs ahead of the last stage

# Later stages are clocked by CLKO's own edges, which are faster than the 60 ps
# at the CLK port, so their fall delay is shorter and the estimate reads about
# 10% under the STA period.
ESTIMATE_REL = 0.15

# ------------------------------------------------------------------------------
# planted late CLKO
# ------------------------------------------------------------------------------
LATE      = 1.5       # of every CLK->CLKO cell_rise value at typ_1p20V_25C
AGREEMENT = 0.10


def needed(*paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)}: not built; make agreement builds it")


def built_periods():
    needed(PERIODS)
    return json.loads(PERIODS.read_text())


def run(*arguments, timeout=600):
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


# ==============================================================================
# Hand estimate at typ_1p20V_25C
# ==============================================================================

def nearest(library, table, axis, value):
    """Index of the point of TABLE's AXIS nearest VALUE, from its own index or its template's."""
    words = table.attributes.get(axis) or library.child("lu_table_template", table.names[0]).attributes[axis]
    points = [float(word) for word in words[0].split(",")]
    return min(range(len(points)), key=lambda index: abs(points[index] - value))


def clko_arc(path):
    """CLK's high pulse width and the CLK->CLKO cell_rise and cell_fall tables."""
    library = libparse.read(path)
    cell = library.child("cell", BUF)
    width = float(cell.child("pin", "CLK").attributes["min_pulse_width_high"])
    arcs = [group for group in cell.child("pin", "CLKO").children("timing")
            if group.attributes.get("related_pin") == "CLK"]
    assert len(arcs) == 1, f"{path}: {len(arcs)} CLK->CLKO arcs"
    return library, width, arcs[0].child("cell_rise"), arcs[0].child("cell_fall")


def near(estimate, period):
    return abs(estimate - period) <= ESTIMATE_REL * period


def test_hand_period_at_typical():
    needed(LIBS[TYPICAL])
    library, width, rise_table, fall_table = clko_arc(LIBS[TYPICAL])
    delays = []
    for table in (rise_table, fall_table):
        row = nearest(library, table, "index_1", SLEW_NS)
        column = nearest(library, table, "index_2", LOAD_PF)
        delays.append(libparse.table(table)[row][column])
    rise, fall = delays
    period = built_periods()[TYPICAL]["period_ns"]

    # each arc ahead of the last stage narrows its high pulse by rise - fall
    estimate = 2 * (width + NARROWED * (rise - fall))
    assert near(estimate, period), (f"hand {estimate:.3f} ns (pulse width {width:.4f}, rise {rise:.4f}, "
                                     f"fall {fall:.4f}) against STA {period:.3f} ns")

    # the tolerance still tells a wrong estimate apart
    swapped = 2 * (width + NARROWED * (fall - rise))
    for wrong in (swapped, 0.5 * estimate, 2 * estimate):
        assert not near(wrong, period), f"{wrong:.3f} ns passes against STA {period:.3f} ns"


# ==============================================================================
# Planted late CLKO
# ==============================================================================

NUMBER = re.compile(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
ARC    = re.compile(r"(cell_rise \(delay_lustick_dycml_buf_1_CLKO\) \{\s*values \()(.*?)(\);)", re.DOTALL)


def late_clko(text):
    """TEXT with every CLK->CLKO cell_rise value raised by LATE, under a header that says so."""
    assert text.startswith("/*"), "the library no longer opens with its header comment"
    _, body = text.split("*/", 1)
    header = (f"/* build/lib/lustick_{TYPICAL}.lib with every CLK->CLKO cell_rise value\n"
              f"   multiplied by {LATE}, a late CLKO planted by tests/extracted/test_block.py */")

    def raise_values(match):
        values = NUMBER.sub(lambda number: f"{LATE * float(number.group()):.6g}", match.group(2))
        return match.group(1) + values + match.group(3)

    body, count = ARC.subn(raise_values, body)
    assert count == 1, f"{count} CLK->CLKO cell_rise tables"
    return header + body


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Periods of every corner with the late CLKO at typ_1p20V_25C, the others as built."""
    needed(NETLIST, SPEF, SDC, *LIBS.values(), PERIODS)
    folder = tmp_path_factory.mktemp("planted")
    libs = {}
    for corner, path in LIBS.items():
        libs[corner] = folder / path.name
        shutil.copyfile(path, libs[corner])
    libs[TYPICAL].write_text(late_clko(LIBS[TYPICAL].read_text()))

    # the copy parses, and only its rise table moved
    _, width, rise_table, fall_table = clko_arc(libs[TYPICAL])
    _, built_width, built_rise, built_fall = clko_arc(LIBS[TYPICAL])
    assert width == built_width
    assert libparse.table(fall_table) == libparse.table(built_fall)
    for row, built_row in zip(libparse.table(rise_table), libparse.table(built_rise)):
        assert row == pytest.approx([LATE * value for value in built_row], rel=1e-5)

    output = folder / "period.json"
    arguments = [str(NETLIST), "--spef", str(SPEF), "--sdc", str(SDC), "--top", "chain",
                 "--work", str(folder / "sta"), "-o", str(output)]
    for corner, path in libs.items():
        arguments += ["--lib", f"{corner}={path}"]
    result = run("lustick.period", *arguments)
    assert result.returncode == 0, result.stderr
    return output, json.loads(output.read_text())


def test_planted_period_is_late(planted):
    _, periods = planted
    built = built_periods()
    assert periods[TYPICAL]["period_ns"] > (1 + AGREEMENT) * built[TYPICAL]["period_ns"]
    for corner in CORNERS:
        if corner != TYPICAL:
            assert periods[corner]["period_ns"] == built[corner]["period_ns"], corner


def test_planted_period_disagrees_with_the_bench(planted, tmp_path):
    needed(*BENCH)
    path, periods = planted
    sta_period = periods[TYPICAL]["period_ns"]
    result = run("lustick.chain", "agree", "--corner", TYPICAL, "--periods", str(path), "--work", str(tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr

    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    failure = (rf"FAIL {TYPICAL}: the bench is right down to \d+\.\d{{3}} ns, \d+\.\d% from the STA period "
               rf"{sta_period:.3f} ns, more than 10%")
    assert len(failures) == 1 and re.fullmatch(failure, failures[0]), result.stdout
    assert lines[-1] == "agreement: FAIL"


def test_built_period_agrees_with_the_bench(tmp_path):
    needed(*BENCH)
    built_periods()
    result = run("lustick.chain", "agree", "--corner", TYPICAL, "--periods", str(PERIODS), "--work", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert not any(line.startswith("FAIL") for line in lines)
    assert lines[-1] == "agreement: PASS"
