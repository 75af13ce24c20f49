# ==============================================================================
# tests/test_loads.py : output load limits read from cell sources
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from lustick.loads import LoadError, bench_parameters, read_limits

REPO = Path(__file__).resolve().parents[1]
BUF = "lustick_dycml_buf_1"

SOURCE = '''\
import hdl21 as h

A_CAP_FF   = {a}
A_N_CAP_FF = {a_n}
CLK_CAP_FF = 4.0
WIRE_FF    = 5.0
MAX_CAPACITANCE_FF = {{
    "Y":    3 * max(A_CAP_FF, A_N_CAP_FF) + WIRE_FF,
    "CLKO": 3 * CLK_CAP_FF + WIRE_FF,
}}
'''


def write(tmp_path, text, name="cell.py"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def test_buffer_source():
    limits, wire = read_limits(REPO / "cells" / BUF / f"{BUF}.py")
    assert set(limits) == {"Y", "Y_N", "CLKO"}
    assert wire == 5.0
    assert limits["Y"] == limits["Y_N"] > wire
    assert limits["CLKO"] > limits["Y"]


@pytest.mark.parametrize("a, a_n", [(1.0, 2.0), (2.0, 1.0)])
def test_larger_input_sets_the_limit_in_either_order(tmp_path, a, a_n):
    limits, _ = read_limits(write(tmp_path, SOURCE.format(a=a, a_n=a_n)))
    assert limits == {"Y": 11.0, "CLKO": 17.0}


def test_small_positive_limit_is_read(tmp_path):
    text = "WIRE_FF = 0.001\nMAX_CAPACITANCE_FF = {'Y': 0.001}\n"
    assert read_limits(write(tmp_path, text)) == ({"Y": 0.001}, 0.001)


@pytest.mark.parametrize("text, message", [
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': 0.0}\n", "is not positive"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': -0.001}\n", "is not positive"),
    ("WIRE_FF = 0.0\nMAX_CAPACITANCE_FF = {'Y': 1.0}\n", "no positive WIRE_FF"),
    ("MAX_CAPACITANCE_FF = {'Y': 1.0}\n", "no positive WIRE_FF"),
    ("WIRE_FF = 5.0\n", "no MAX_CAPACITANCE_FF"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {}\n", "is empty"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = 8.0\n", "must be a dict"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {1: 8.0}\n", "keys must be port names"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': 3 * B_CAP_FF}\n", "B_CAP_FF is not a number"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': round(8.0)}\n", "only numbers"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': '8'}\n", "only numbers"),
    ("WIRE_FF = 5.0\nMAX_CAPACITANCE_FF = {'Y': 8.0\n", "never closed"),
])
def test_refused_sources(tmp_path, text, message):
    with pytest.raises(LoadError, match=message):
        read_limits(write(tmp_path, text))


def test_missing_source(tmp_path):
    with pytest.raises(LoadError, match="No such file"):
        read_limits(tmp_path / "absent.py")


def test_refusal_names_the_line(tmp_path):
    path = write(tmp_path, "WIRE_FF = 5.0\n\nMAX_CAPACITANCE_FF = {'Y': C_FF}\n")
    with pytest.raises(LoadError, match=rf"{path}:3: C_FF"):
        read_limits(path)


# ------------------------------------------------------------------------------
# bench parameters
# ------------------------------------------------------------------------------

def test_parameters(tmp_path):
    text = bench_parameters(write(tmp_path, SOURCE.format(a=1.5, a_n=1.0)))
    lines = text.splitlines()
    assert lines[0].startswith("* load limits of cell, written by lustick/loads.py")
    assert lines[1:] == [".param cload_y      = 9.5e-15",
                         ".param cload_clko   = 1.7e-14",
                         ".param cwire        = 5e-15"]


def test_cli_writes_nothing_on_a_refused_source(tmp_path):
    source = write(tmp_path, "WIRE_FF = 5.0\n")
    output = tmp_path / "loads.sp"
    result = subprocess.run([sys.executable, "-m", "lustick.loads", str(source), "-o", str(output)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no MAX_CAPACITANCE_FF" in result.stderr
    assert not output.exists()
