# ==============================================================================
# tests/test_netlist.py : cell schematics from Hdl21 and their reader
# ==============================================================================

import os
import re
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
CASE_BUF = "lustick_case_buffer"

SOURCES = {
    BUF:      f"cells/{BUF}/{BUF}.py",
    TAP:      f"cells/{TAP}/{TAP}.py",
    CASE_BUF: f"tests/cases/netlist/{CASE_BUF}.py",
}

# buffer topology, which sizing leaves alone
BUF_CONNECTIONS = {
    "m1":     ("sg13_lv_nmos", "tail", "CLK", "dc", "VSS"),
    "m2":     ("sg13_lv_nmos", "dc", "clk_n", "VSS", "VSS"),
    "m3":     ("sg13_lv_nmos", "Y_N", "A", "tail", "VSS"),
    "m4":     ("sg13_lv_nmos", "Y", "A_N", "tail", "VSS"),
    "m5":     ("sg13_lv_pmos", "Y", "CLK", "VDD", "VDD"),
    "m6":     ("sg13_lv_pmos", "Y_N", "CLK", "VDD", "VDD"),
    "m7":     ("sg13_lv_pmos", "Y", "Y_N", "VDD", "VDD"),
    "m8":     ("sg13_lv_pmos", "Y_N", "Y", "VDD", "VDD"),
    "c1":     ("sg13_lv_pmos", "VDD", "dc", "VDD", "VDD"),
    "mckp":   ("sg13_lv_pmos", "clk_n", "CLK", "VDD", "VDD"),
    "mckn":   ("sg13_lv_nmos", "clk_n", "CLK", "VSS", "VSS"),
    "md1":    ("sg13_lv_pmos", "det", "Y", "VDD", "VDD"),
    "md2":    ("sg13_lv_pmos", "det", "Y_N", "VDD", "VDD"),
    "mdr":    ("sg13_lv_nmos", "det", "clk_n2", "VSS", "VSS"),
    "mckp2":  ("sg13_lv_pmos", "clk_n2", "CLK", "VDD", "VDD"),
    "mckn2":  ("sg13_lv_nmos", "clk_n2", "CLK", "VSS", "VSS"),
    "mgp1":   ("sg13_lv_pmos", "clko_n", "det", "VDD", "VDD"),
    "mgp2":   ("sg13_lv_pmos", "clko_n", "CLK", "VDD", "VDD"),
    "mgn1a":  ("sg13_lv_nmos", "clko_n", "det", "stack_a", "VSS"),
    "mgn2a":  ("sg13_lv_nmos", "stack_a", "CLK", "VSS", "VSS"),
    "mgn1b":  ("sg13_lv_nmos", "clko_n", "det", "stack_b", "VSS"),
    "mgn2b":  ("sg13_lv_nmos", "stack_b", "CLK", "VSS", "VSS"),
    "mop":    ("sg13_lv_pmos", "CLKO", "clko_n", "VDD", "VDD"),
    "mon":    ("sg13_lv_nmos", "CLKO", "clko_n", "VSS", "VSS"),
}
BUF_DEVICES = list(BUF_CONNECTIONS)

# the frozen first-cut copy, whose completion stage sensed dc
CASE_CONNECTIONS = {name: BUF_CONNECTIONS[name] for name in BUF_DEVICES[:11]} | {
    "mcp1": ("sg13_lv_pmos", "dcb",  "dc",  "VDD", "VDD"),
    "mcn1": ("sg13_lv_nmos", "dcb",  "dc",  "VSS", "VSS"),
    "mcp2": ("sg13_lv_pmos", "CLKO", "dcb", "VDD", "VDD"),
    "mcn2": ("sg13_lv_nmos", "CLKO", "dcb", "VSS", "VSS"),
}

# w and l in um with no trailing zeros, counts from 1
DEVICE_FORMAT = re.compile(
    r"X(\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)"
    r" w=\d+(\.\d*[1-9])?u l=\d+(\.\d*[1-9])?u ng=[1-9]\d* m=[1-9]\d*"
)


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
    for cell, source in SOURCES.items():
        paths[cell] = directory / f"{cell}.spice"
        result = run_cli(REPO / source, paths[cell])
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
    for name, device in devices.items():
        assert (device.model, device.d, device.g, device.s, device.b) == BUF_CONNECTIONS[name], name


def test_buffer_lines(built):
    lines = built[BUF].read_text().splitlines()
    assert lines[0] == f"* {BUF}: schematic written by lustick/netlist.py from cells/{BUF}/{BUF}.py"
    assert lines[1] == f".SUBCKT {BUF} A A_N CLK CLKO Y Y_N VDD VSS"
    assert lines[2] == "*.PININFO A:I A_N:I CLK:I CLKO:O Y:O Y_N:O VDD:B VSS:B"
    assert lines[-1] == ".ENDS"
    assert len(lines) == 3 + len(BUF_DEVICES) + 1
    for line, name in zip(lines[3:-1], BUF_DEVICES):
        match = DEVICE_FORMAT.fullmatch(line)
        assert match, line
        assert match.group(1, 6, 2, 3, 4, 5) == (name, *BUF_CONNECTIONS[name])


# ==============================================================================
# Buffer copy at first-cut sizes
# ==============================================================================

def test_case_buffer_devices(built):
    schematic = read_spice(built[CASE_BUF])
    assert schematic.ports == ["A", "A_N", "CLK", "CLKO", "Y", "Y_N", "VDD", "VSS"]
    devices = schematic.devices
    assert list(devices) == list(CASE_CONNECTIONS)
    for name, device in devices.items():
        assert (device.model, device.d, device.g, device.s, device.b) == CASE_CONNECTIONS[name], name
    assert devices["m1"] == Device("m1", "sg13_lv_nmos", "tail", "CLK", "dc", "VSS", 1.4, 0.13, 2, 1)
    assert devices["m8"] == Device("m8", "sg13_lv_pmos", "Y_N", "Y", "VDD", "VDD", 0.7, 0.13, 1, 1)
    assert devices["c1"] == Device("c1", "sg13_lv_pmos", "VDD", "dc", "VDD", "VDD", 4.2, 1.0, 6, 1)
    assert devices["mcn1"] == Device("mcn1", "sg13_lv_nmos", "dcb", "dc", "VSS", "VSS", 1.4, 0.13, 2, 1)


def test_case_buffer_lines(built):
    lines = built[CASE_BUF].read_text().splitlines()
    assert lines[0] == (f"* {CASE_BUF}: schematic written by lustick/netlist.py"
                        f" from tests/cases/netlist/{CASE_BUF}.py")
    assert lines[1] == f".SUBCKT {CASE_BUF} A A_N CLK CLKO Y Y_N VDD VSS"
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
    assert set(built) == {BUF, TAP, CASE_BUF}
    for cell, path in built.items():
        assert render(read_spice(path), SOURCES[cell]) == path.read_text()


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


# The line is where the fault lies: the misspelt bulk, the call missing a
# comma, and the LV_NMOS call in the helper rather than the helper's caller.
@pytest.mark.parametrize("cell, line, reason", [
    ("lustick_case_raises",    16, "NameError: name 'VSSS' is not defined"),
    ("lustick_case_syntax",    16, "SyntaxError: invalid syntax"),
    ("lustick_case_parameter", 10, "RuntimeError: Invalid call to `ExternalModule(name='sg13_lv_nmos'"),
])
def test_source_that_fails(tmp_path, cell, line, reason):
    output = tmp_path / "out" / f"{cell}.spice"
    result = run_cli(CASES / f"{cell}.py", output)
    assert_failed_cleanly(result, output, cell, reason)
    assert f"lustick.netlist: {cell}: tests/cases/netlist/{cell}.py:{line}: {reason}" in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_source_outside_repository(tmp_path):
    source = tmp_path / "lustick_case_outside.py"
    source.write_text("import hdl21 as h\n\n\nlustick_case_outside = h.Module(\n")
    output = tmp_path / "out" / "lustick_case_outside.spice"
    result = run_cli(source, output)
    assert_failed_cleanly(result, output, "lustick_case_outside", f"{source.resolve()}:4: SyntaxError:")


def test_source_without_module(tmp_path):
    source = tmp_path / "lustick_case_misnamed.py"
    source.write_text("import hdl21 as h\n\n\n@h.module\nclass other:\n    VDD, VSS = h.Inouts(2)\n")
    output = tmp_path / "out" / "lustick_case_misnamed.spice"
    result = run_cli(source, output)
    assert_failed_cleanly(result, output, "lustick_case_misnamed",
                          f"{source.resolve()}: defines no Hdl21 module named lustick_case_misnamed")


def test_interpreter_without_answer(tmp_path):
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\necho 'Fatal Python error: init failed' >&2\nexit 3\n")
    python.chmod(0o755)
    output = tmp_path / "out" / f"{BUF}.spice"
    result = run_cli(cell_source(BUF), output, LUSTICK_HDL21_PYTHON=str(python))
    assert_failed_cleanly(result, output, BUF, "Hdl21 failed: Fatal Python error: init failed")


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
    ("garbled_line",         5, "garbled device line"),
    ("missing_ends",         5, "file ends before .ENDS"),
    ("unknown_model",        4, "unknown model sg13_hv_nmos"),
    ("missing_parameter",    5, "missing parameter ng"),
    ("missing_pininfo",      5, "no *.PININFO line"),
    ("leading_continuation", 2, "continuation line with no statement before it"),
    ("garbled_continuation", 5, "garbled parameter w="),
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


# ==============================================================================
# Continuation lines
# ==============================================================================

def test_continued_file():
    schematic = read_spice(CASES / "continued.spice")
    assert schematic == read_spice(CASES / "inv.spice")
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    assert schematic.devices["mp"] == Device("mp", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 1.4, 0.13, 2, 1)


@pytest.mark.parametrize("continued", [
    "Xmn Y A VSS VSS sg13_lv_nmos\n+ w=0.7u l=0.13u ng=1 m=1",
    "Xmn Y A\n+VSS VSS sg13_lv_nmos w=0.7u\n+ l=0.13u ng=1 m=1",
    "Xmn Y A VSS VSS\n* comment\n\n   + sg13_lv_nmos\n+ w=0.7u l=0.13u ng=1 m=1",
])
def test_continued_device(continued):
    one_line = (CASES / "inv.spice").read_text()
    assert DEVICE_LINE in one_line
    schematic = parse_spice(one_line.replace(DEVICE_LINE, continued), "continued")
    assert schematic == parse_spice(one_line, "one line")
    assert schematic.devices["mn"] == Device("mn", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.7, 0.13, 1, 1)


def test_continued_header():
    text = (CASES / "inv.spice").read_text().replace(
        ".SUBCKT lustick_case_inv A Y VDD VSS", ".SUBCKT lustick_case_inv\n+ A Y\n+ VDD VSS")
    assert parse_spice(text, "header").ports == ["A", "Y", "VDD", "VSS"]


def test_continued_pininfo():
    text = (CASES / "inv.spice").read_text().replace(
        "*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I\n* comment\n+ Y:O VDD:B VSS:B")
    assert parse_spice(text, "pininfo").directions == {
        "A": "input", "Y": "output", "VDD": "inout", "VSS": "inout",
    }


# The first + line may follow the first statement, never come ahead of it.
@pytest.mark.parametrize("head, error", [
    ("* title\n.SUBCKT lustick_case_inv\n+ A Y VDD VSS\n", None),
    ("* title\n+ A Y VDD VSS\n.SUBCKT lustick_case_inv\n", "head:2: continuation line with no statement"),
])
def test_continuation_limit(head, error):
    body = "*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n"
    if error is None:
        assert parse_spice(head + body, "head").ports == ["A", "Y", "VDD", "VSS"]
    else:
        with pytest.raises(NetlistError) as failure:
            parse_spice(head + body, "head")
        assert str(failure.value).startswith(error)


def test_garbled_continuation_edit():
    text = (CASES / "inv.spice").read_text().replace(DEVICE_LINE, DEVICE_LINE + "\n+ extra")
    with pytest.raises(NetlistError) as failure:
        parse_spice(text, "edited")
    assert str(failure.value) == "edited:4: garbled parameter extra"
