# ==============================================================================
# tests/test_netlist.py : cell schematics from Hdl21 and their reader
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lustick import netlist
from lustick.netlist import Device, NetlistError, parse_spice, read_spice, render

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "netlist"
BUF = "lustick_dycml_buf_1"
TAP = "lustick_tap"

BUF_DEVICES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "c1",
               "mckp", "mckn", "mcp1", "mcn1", "mcp2", "mcn2"]


def run_cli(source: Path, output: Path, **environment) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "lustick.netlist", str(source), "-o", str(output)],
        cwd=REPO, capture_output=True, text=True, timeout=300,
        env={**os.environ, **environment},
    )


def cell_source(cell: str) -> Path:
    return REPO / "cells" / cell / f"{cell}.py"


def assert_failed_cleanly(result: subprocess.CompletedProcess, output: Path, cell: str, reason: str):
    assert result.returncode != 0
    assert f"lustick.netlist: {cell}:" in result.stderr
    assert reason in result.stderr
    assert not output.exists()
    assert not output.parent.exists() or list(output.parent.iterdir()) == []


# ==============================================================================
# Cells built once per session
# ==============================================================================

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("netlist")
    paths = {}
    for cell in (BUF, TAP):
        paths[cell] = directory / f"{cell}.spice"
        result = run_cli(cell_source(cell), paths[cell])
        assert result.returncode == 0, result.stderr
    return paths


def test_buffer_ports(built):
    schematic = read_spice(built[BUF])
    assert schematic.cell == BUF
    assert schematic.ports == ["A", "A_N", "CLK", "CLKO", "Y", "Y_N", "VDD", "VSS"]
    assert schematic.directions == {
        "A": "input", "A_N": "input", "CLK": "input",
        "CLKO": "output", "Y": "output", "Y_N": "output",
        "VDD": "inout", "VSS": "inout",
    }


def test_buffer_devices(built):
    devices = read_spice(built[BUF]).devices
    assert list(devices) == BUF_DEVICES
    assert devices["m1"] == Device("m1", "sg13_lv_nmos", "tail", "CLK", "dc", "VSS", 1.4, 0.13, 2, 1)
    assert devices["m8"] == Device("m8", "sg13_lv_pmos", "Y_N", "Y", "VDD", "VDD", 0.7, 0.13, 1, 1)
    assert devices["c1"] == Device("c1", "sg13_lv_pmos", "VDD", "dc", "VDD", "VDD", 4.2, 1.0, 6, 1)
    assert devices["mcn1"] == Device("mcn1", "sg13_lv_nmos", "dcb", "dc", "VSS", "VSS", 1.4, 0.13, 2, 1)


def test_buffer_lines(built):
    lines = built[BUF].read_text().splitlines()
    assert lines[0] == f"* {BUF}: schematic written by lustick/netlist.py from cells/{BUF}/{BUF}.py"
    assert lines[1] == f".SUBCKT {BUF} A A_N CLK CLKO Y Y_N VDD VSS"
    assert lines[2] == "*.PININFO A:I A_N:I CLK:I CLKO:O Y:O Y_N:O VDD:B VSS:B"
    assert "Xm1 tail CLK dc VSS sg13_lv_nmos w=1.4u l=0.13u ng=2 m=1" in lines
    assert "Xc1 VDD dc VDD VDD sg13_lv_pmos w=4.2u l=1u ng=6 m=1" in lines
    assert "Xmcp2 CLKO dcb VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1" in lines
    assert lines[-1] == ".ENDS"


def test_tap(built):
    assert built[TAP].read_text() == (
        f"* {TAP}: schematic written by lustick/netlist.py from cells/{TAP}/{TAP}.py\n"
        f".SUBCKT {TAP} VDD VSS\n"
        "*.PININFO VDD:B VSS:B\n"
        ".ENDS\n"
    )
    schematic = read_spice(built[TAP])
    assert schematic.directions == {"VDD": "inout", "VSS": "inout"}
    assert schematic.devices == {}


def test_same_bytes_every_run(built, tmp_path):
    again = tmp_path / "again.spice"
    assert run_cli(cell_source(BUF), again).returncode == 0
    assert again.read_bytes() == built[BUF].read_bytes()


def test_round_trip(built):
    for cell, path in built.items():
        assert render(read_spice(path), f"cells/{cell}/{cell}.py") == path.read_text()


# ==============================================================================
# Writer failures
# ==============================================================================

def test_port_groups_and_float_width(tmp_path):
    output = tmp_path / "order.spice"
    result = run_cli(CASES / "lustick_case_order.py", output)
    assert result.returncode == 0, result.stderr
    schematic = read_spice(output)
    assert schematic.ports == ["B", "A", "Z", "W", "VDD", "VSS"]
    assert schematic.devices["mn"].w == 0.3


def test_source_that_raises(tmp_path):
    output = tmp_path / "out" / "lustick_case_raises.spice"
    result = run_cli(CASES / "lustick_case_raises.py", output)
    assert_failed_cleanly(result, output, "lustick_case_raises", "NameError: name 'VSSS' is not defined")


def test_high_voltage_device(tmp_path):
    output = tmp_path / "out" / "lustick_case_hv.spice"
    result = run_cli(CASES / "lustick_case_hv.py", output)
    assert_failed_cleanly(result, output, "lustick_case_hv", "instance mn uses sg13_hv_nmos")


def test_port_without_direction(tmp_path):
    output = tmp_path / "out" / "lustick_case_undirected.spice"
    result = run_cli(CASES / "lustick_case_undirected.py", output)
    assert_failed_cleanly(result, output, "lustick_case_undirected", "port A has no direction")


def test_width_with_prefix(tmp_path):
    output = tmp_path / "out" / "lustick_case_prefixed.spice"
    result = run_cli(CASES / "lustick_case_prefixed.py", output)
    assert_failed_cleanly(result, output, "lustick_case_prefixed", "w=0.7u is not a number of um")


def test_missing_source(tmp_path):
    output = tmp_path / "out" / "lustick_nothing.spice"
    result = run_cli(CASES / "lustick_nothing.py", output)
    assert_failed_cleanly(result, output, "lustick_nothing", "does not exist")


def test_missing_interpreter(tmp_path):
    output = tmp_path / "out" / f"{BUF}.spice"
    missing = tmp_path / "no-venv" / "bin" / "python"
    result = run_cli(cell_source(BUF), output, LUSTICK_HDL21_PYTHON=str(missing))
    assert_failed_cleanly(result, output, BUF, f"Hdl21 interpreter {missing} does not exist")


def test_write_leaves_no_temporary(tmp_path):
    target = tmp_path / "taken"
    target.mkdir()
    with pytest.raises(OSError):
        netlist.write_atomic(target, "text\n")
    assert [path.name for path in tmp_path.iterdir()] == ["taken"]
    assert list(target.iterdir()) == []


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError, match=r"empty.spice:1: no .SUBCKT"):
        read_spice(path)


def test_default_interpreter(monkeypatch):
    monkeypatch.delenv("LUSTICK_HDL21_PYTHON", raising=False)
    assert netlist.hdl21_python() == REPO / ".venv-hdl21" / "bin" / "python"


# ==============================================================================
# Reader
# ==============================================================================

@pytest.mark.parametrize("case, line, reason", [
    ("garbled_line",      5, "garbled device line"),
    ("missing_ends",      5, "file ends before .ENDS"),
    ("unknown_model",     4, "unknown model sg13_hv_nmos"),
    ("missing_parameter", 5, "missing parameter ng"),
    ("missing_pininfo",   5, "no *.PININFO line"),
])
def test_reader_rejects(case, line, reason):
    path = CASES / f"{case}.spice"
    with pytest.raises(NetlistError) as failure:
        read_spice(path)
    assert str(failure.value).startswith(f"{path}:{line}: ")
    assert reason in str(failure.value)


def test_reader_case():
    schematic = read_spice(CASES / "inv.spice")
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.devices["mp"] == Device("mp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.4, 0.13, 2, 1)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text + "Xextra Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1\n", "7: text after .ENDS"),
    (lambda text: text.replace("Xmn ", "X "), "4: garbled device line"),
    (lambda text: text.replace("ng=1 m=1", "ng=1 m="), "4: garbled parameter m="),
    (lambda text: text.replace("ng=1 m=1", "ng=1 m=1 nf=1"), "4: unknown parameter nf"),
    (lambda text: text.replace("Y:O ", ""), "3: *.PININFO names other pins"),
])
def test_reader_rejects_edits(change, reason):
    with pytest.raises(NetlistError) as failure:
        parse_spice(change((CASES / "inv.spice").read_text()), "edited")
    assert str(failure.value).startswith(f"edited:{reason}")


def test_reader_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="cannot read"):
        read_spice(path)


DEVICE_LINE = "Xmn Y A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1"


def with_parameter(key: str, value: str) -> str:
    text = (CASES / "inv.spice").read_text()
    assert DEVICE_LINE in text
    fields = [f"{key}={value}" if field.startswith(f"{key}=") else field for field in DEVICE_LINE.split()]
    return text.replace(DEVICE_LINE, " ".join(fields))


@pytest.mark.parametrize("key, inside, past, reason", [
    ("w",  "0.7000000009u", "0.7000000011u", "not a whole number of nm"),
    ("w",  "0.001u",        "0u",            "must be a positive number"),
    ("ng", "1",             "0",             "integer of at least 1"),
    ("m",  "2",             "1.5",           "integer of at least 1"),
    ("l",  "0.13u",         "0.13",          "with the u suffix"),
])
def test_reader_limits(key, inside, past, reason):
    parse_spice(with_parameter(key, inside), "inside")
    with pytest.raises(NetlistError, match=reason):
        parse_spice(with_parameter(key, past), "past")
