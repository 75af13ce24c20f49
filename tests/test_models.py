# ==============================================================================
# tests/test_models.py : committed Liberty against the cell sources
# ==============================================================================

from pathlib import Path

import pytest

from lustick.charlib import libparse
from lustick.charlib.ngspice import read_corners
from lustick.loads import read_limits

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [corner.name for corner in read_corners(ROOT / "signoff" / "lustick.limits.toml")]
BUF = "lustick_dycml_buf_1"
PF_OF_FF = 1e-3


def cell(corner):
    return libparse.read(ROOT / "lib" / f"lustick_{corner}.lib").child("cell", BUF)


# ==============================================================================
# One max_capacitance, in the source
# ==============================================================================

@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_is_the_source_value(corner):
    limits, _ = read_limits(ROOT / "cells" / BUF / f"{BUF}.py")
    buffer = cell(corner)
    for port, value in limits.items():
        written = float(buffer.child("pin", port).attributes["max_capacitance"])
        assert written == pytest.approx(value * PF_OF_FF, rel=1e-5), port


# ==============================================================================
# CLK's least high pulse against the completion table
# ==============================================================================

@pytest.mark.parametrize("corner", CORNERS)
def test_pulse_width_is_a_loaded_completion_delay(corner):
    buffer = cell(corner)
    timing = buffer.child("pin", "CLKO").child("timing")
    delays = [row[-1] for row in libparse.table(timing.child("cell_rise"))]
    written = float(buffer.child("pin", "CLK").attributes["min_pulse_width_high"])

    # The table holds Y and Y_N at the least load, the pulse width at their
    # max_capacitance, so the width is the later of the two.
    assert max(delays) < written < 2 * max(delays)
