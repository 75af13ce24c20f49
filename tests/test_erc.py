# ==============================================================================
# tests/test_erc.py : signal levels between the cells of a block
# ==============================================================================

import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lustick import erc
from lustick.erc import ErcError, LevelError, check, read_levels

REPO    = Path(__file__).resolve().parents[1]
CASES   = REPO / "tests" / "cases" / "erc"
ROOTS   = (CASES, REPO)
BUF     = "lustick_dycml_buf_1"
SOURCES = [folder / f"{folder.name}.py" for folder in sorted((REPO / "cells").iterdir()) if folder.is_dir()]
SOURCES += [CASES / "cells" / name / f"{name}.py" for name in ("cpl_and2", "static_inv")]
KINDS   = {"Input": "in", "Inputs": "in", "Output": "out", "Outputs": "out", "Inout": "supply", "Inouts": "supply"}


# ==============================================================================
# Cell sources
# ==============================================================================

def hdl21_ports(source):
    ports = {}
    for node in ast.walk(ast.parse(source.read_text())):
        if (isinstance(node, ast.Assign) and isinstance(node.value, ast.Call)
                and isinstance(node.value.func, ast.Attribute) and node.value.func.attr in KINDS):
            target = node.targets[0]
            for name in target.elts if isinstance(target, ast.Tuple) else [target]:
                ports[name.id] = KINDS[node.value.func.attr]
    return ports


@pytest.mark.parametrize("source", SOURCES, ids=lambda source: source.stem)
def test_levels_follow_the_port_directions(source):
    levels = read_levels(source)
    assert set(levels.values()) <= set(erc.WORDS)
    assert {port: word.split("_")[0] for port, word in levels.items()} == hdl21_ports(source)


@pytest.mark.parametrize("text, words", [
    ("WIRE_FF = 5.0\n",                                 "no PORT_LEVELS"),
    ("PORT_LEVELS = ['A']\n",                           "must be a dict"),
    ("PORT_LEVELS = {'A': IN_FULL}\n",                  "both strings"),
    ("PORT_LEVELS = {'A': 'in_full', 'A': 'in_cpl'}\n", "gives A twice"),
    ("PORT_LEVELS = {}\n",                              "is empty"),
    ("PORT_LEVELS = {\n",                               "cell.py"),
])
def test_levels_refused(tmp_path, text, words):
    path = tmp_path / "cell.py"
    path.write_text(text)
    with pytest.raises(LevelError, match=re.escape(words)):
        read_levels(path)


# ==============================================================================
# Blocks
# ==============================================================================

def test_chain_of_four_buffers_passes():
    report = check(CASES / "chain4.v")
    assert (report.top, report.instances, report.nets, report.findings) == ("chain4", 6, 15, [])


def test_static_dycml_and_cpl_cells_pass():
    report = check(CASES / "mixed.v", roots=ROOTS)
    assert (report.instances, report.findings) == (4, [])


CLOCK_FROM_Y = "u3.CLK (net clk): full-swing input driven by DyCML output u2.Y"
NO_Y         = "port Y (net Y): output has no driver"

FINDINGS = {
    "cpl_from_dycml":    ["u2.A (net y_1): CPL input driven by DyCML output u1.Y"],
    "clk_from_dycml":    ["u2.CLK (net y_1): full-swing input driven by DyCML output u1.Y"],
    "hierarchy":         ["s2/u.CLK (net y_1[1]): full-swing input driven by DyCML output s1/u.Y"],
    "undriven_input":    ["u1.A_N (net a_n): input has no driver"],
    "two_drivers_ab":    [CLOCK_FROM_Y, "net clk: 2 drivers (u1.CLKO, u2.Y)"],
    "two_drivers_ba":    [CLOCK_FROM_Y, "net clk: 2 drivers (u2.Y, u1.CLKO)"],
    "undriven_output":   ["port Y_N (net Y_N): output has no driver"],
    "no_source":         [f"u1 (absent_cell): no cells/absent_cell/absent_cell.py in {CASES}, {REPO}", NO_Y],
    "no_levels":         [f"u1 (no_levels): {CASES}/cells/no_levels/no_levels.py: no PORT_LEVELS", NO_Y],
    "unknown_pin":       [f"u1.B (net B): B is not in PORT_LEVELS of {BUF}"],
    "unknown_word":      ["u1.A (net A): unknown level word 'in_analog' in PORT_LEVELS of odd_level"],
    "unconnected_input": ["u1.A_N (unconnected): input is not connected",
                          "u2.CLK (unconnected): input is not connected"],
    "supply_short":      ["u1.A (net VDD): signal pin on a supply net"],
}


@pytest.mark.parametrize("case", FINDINGS)
def test_findings(case):
    assert check(CASES / f"{case}.v", roots=ROOTS).findings == FINDINGS[case]


# ==============================================================================
# Netlists that cannot be checked
# ==============================================================================

@pytest.mark.parametrize("arguments, words", [
    (["absent.v"],                 "absent.v: [Errno 2] No such file"),
    (["empty.v"],                  "empty.v: no module"),
    (["garbled.v"],                "garbled.v:9: ',' expected, '.' found"),
    (["chain4.v", "--top", "top"], "chain4.v: no module top, only chain4"),
])
def test_unreadable_netlist_fails(capsys, arguments, words):
    assert erc.main([str(CASES / arguments[0])] + arguments[1:]) == 1
    out, err = capsys.readouterr()
    assert words in err
    assert out == "erc: FAIL\n"


MODULE = "module m (A, Y);\n  input A;\n  output Y;\n{body}endmodule\n"


REFUSED = {
    "positional": ("  lustick_tap t (A);\n",                     ":4: named connections (.PIN(net)) expected"),
    "parameters": (f"  {BUF} #(1) u1 ();\n",                     ":4: parameters of"),
    "undeclared": (f"  {BUF} u1 (.A(n), .Y(Y));\n",              ":4: n is not declared in module m"),
    "width":      (f"  wire [1:0] n;\n  {BUF} u1 (.A(n));\n",    ":5: 2 bits on the one-bit pin u1.A"),
    "bit":        (f"  wire [1:0] n;\n  {BUF} u1 (.A(n[2]));\n", ":5: bit 2 is outside n[1:0]"),
    "comma":      (f"  {BUF} u1 (.A(A),);\n",                    ":4: ')' found after ','"),
    "reg":        ("  reg r;\n",                                 ":4: 'reg' is outside the structural subset"),
    "comment":    ("  /* open\n",                                ":4: cannot read '/* open'"),
    "unlisted":   ("  inout Z;\n",                               ":4: Z is declared inout but is not in the port list"),
    "escaped":    ("  wire [1:0] y;\n  wire \\y[1] ;\n",         ":1: y[1] of module m is both a net and a bus bit"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_verilog_refused(tmp_path, case):
    body, words = REFUSED[case]
    path = tmp_path / "block.v"
    path.write_text(MODULE.format(body=body))
    with pytest.raises(ErcError, match=re.escape(words)):
        check(path)


def test_module_without_end_is_refused(tmp_path):
    path = tmp_path / "block.v"
    path.write_text(MODULE.format(body="").replace("endmodule\n", ""))
    with pytest.raises(ErcError, match="block.v:3: module m has no endmodule"):
        check(path)


# ==============================================================================
# Command line
# ==============================================================================

def test_findings_fail_the_command(capsys):
    arguments = [str(CASES / "cpl_from_dycml.v"), "--cells", str(CASES), "--cells", str(REPO)]
    assert erc.main(arguments) == 1
    assert capsys.readouterr().out.splitlines() == [
        "erc: cpl_from_dycml: 2 instances, 10 nets checked",
        f"erc: {FINDINGS['cpl_from_dycml'][0]}",
        "erc: FAIL",
    ]


def test_module_command_passes_the_chain():
    run = subprocess.run([sys.executable, "-m", "lustick.erc", str(CASES / "chain4.v")],
                         cwd=REPO, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "erc: chain4: 6 instances, 15 nets checked\nerc: PASS\n"
