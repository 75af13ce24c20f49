# ==============================================================================
# tests/test_spef.py : block SPEF and Verilog to one SPICE subcircuit
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lustick import spef
from lustick.spef import SpefError

CASES   = Path(__file__).resolve().parent / "cases" / "spef"
PLAIN   = CASES / "rcblock.spef.txt"
MAPPED  = CASES / "rcblock_mapped.spef.txt"
VERILOG = CASES / "rcblock.v"
CELL    = CASES / "lustick_case_rbuf.spice"
TOP     = "rcblock"
PF      = 1e-12

# rcblock.spef.txt counted by hand: ohms, and pF scaled to farads
RESISTORS = {
    "R1": ("A_0_", "u1__A", 5.5),
    "R2": ("u1__Y", "n1__1", 12.0),
    "R3": ("n1__1", "core_u2__A", 30.0),
}
CAPACITORS = {
    "C1": ("A_0_", "0", 0.001 * PF),
    "C2": ("u1__A", "0", 0.002 * PF),
    "C3": ("A_0_", "n1__1", 0.0005 * PF),
    "C4": ("u1__Y", "0", 0.002 * PF),
    "C5": ("n1__1", "0", 0.006 * PF),
    "C6": ("core_u2__A", "0", 0.004 * PF),
}
INSTANCES = {
    "Xu1": ["u1__Y", "u1__A", "lustick_case_rbuf"],
    "Xcore_u2": ["Y", "core_u2__A", "lustick_case_rbuf"],
}
# 1 + 2 + 0.5 + 2 + 6 + 4 fF, the coupling counted once
TOTAL_FF = 15.5


def elements(text):
    """R, C and X lines of a written subcircuit, by element name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "RCX":
            continue
        assert words[0] not in found, f"{words[0]} twice"
        found[words[0]] = (words[1], words[2], float(words[3])) if words[0][0] in "RC" else words[1:]
    return found


def check_elements(found, resistors=RESISTORS, capacitors=CAPACITORS, instances=INSTANCES):
    assert sorted(found) == sorted([*resistors, *capacitors, *instances])
    for name, (first, second, value) in {**resistors, **capacitors}.items():
        assert found[name][:2] == (first, second), name
        assert found[name][2] == pytest.approx(value, rel=1e-9), name
    for name, nodes in instances.items():
        assert found[name] == nodes, name


def written(tmp_path, spef_path=PLAIN, verilog_path=VERILOG, cells=(CELL,), **options):
    output = tmp_path / "rcblock.spice"
    block = spef.write(spef_path, verilog_path, TOP, list(cells), output, **options)
    return block, output.read_text()


def variant(tmp_path, old, new, source=PLAIN, name="block.spef.txt"):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ==============================================================================
# Written netlist
# ==============================================================================

def test_elements_one_by_one(tmp_path):
    block, text = written(tmp_path)
    check_elements(elements(text))
    assert ".subckt rcblock A_1_ A_0_ Y VDD VSS" in text.splitlines()
    assert text.splitlines()[-1] == ".ends rcblock"


def test_totals(tmp_path):
    block, _ = written(tmp_path)
    assert block.farads * 1e15 == pytest.approx(TOTAL_FF, rel=1e-9)
    assert (block.nets, block.direct, block.resistors, block.shorts) == (2, 2, 3, 0)
    assert (block.capacitors, block.couplings, block.mirrored) == (6, 1, 1)
    assert (block.instances, block.left_out, block.open_pins) == (2, {"lustick_tap": 1}, 0)


def test_name_map_gives_the_same_netlist(tmp_path):
    # FF against PF and KOHM against OHM: the mapped file holds caps 1000
    # times larger and resistors 1000 times smaller, with other delimiters
    block, text = written(tmp_path, MAPPED)
    check_elements(elements(text))
    assert block.farads * 1e15 == pytest.approx(TOTAL_FF, rel=1e-9)


@pytest.mark.parametrize("old, new, factor", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF", 1e-3),
    ("*C_UNIT 1 PF", "*C_UNIT 10 FF", 1e-2),
])
def test_capacitance_unit(tmp_path, old, new, factor):
    _, text = written(tmp_path, variant(tmp_path, old, new))
    capacitors = {name: (first, second, value * factor) for name, (first, second, value) in CAPACITORS.items()}
    check_elements(elements(text), capacitors=capacitors)


def test_resistance_unit(tmp_path):
    _, text = written(tmp_path, variant(tmp_path, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))
    resistors = {name: (first, second, value * 1e3) for name, (first, second, value) in RESISTORS.items()}
    check_elements(elements(text), resistors=resistors)


def test_net_without_res_is_shorted_to_its_node(tmp_path):
    path = variant(tmp_path, "*RES\n1 A[0] u1:A 5.5\n", "")
    block, text = written(tmp_path, path)
    found = elements(text)
    assert found["R1"] == ("u1__A", "A_0_", spef.SHORT_OHMS)
    assert block.shorts == 1


def test_zero_resistor_is_written_small(tmp_path):
    block, text = written(tmp_path, variant(tmp_path, "1 A[0] u1:A 5.5", "1 A[0] u1:A 0"))
    assert elements(text)["R1"] == ("A_0_", "u1__A", spef.SHORT_OHMS)
    assert block.shorts == 1


def test_coupling_listed_once_is_written(tmp_path):
    block, text = written(tmp_path, variant(tmp_path, "4 n1:1 A[0] 0.0005\n", ""))
    check_elements(elements(text))
    assert block.mirrored == 0


def test_supply_pins_join_the_global_nodes(tmp_path):
    cells = {"lustick_case_rbuf": ["Y", "A", "VDD", "VSS"], "lustick_tap": ["VDD", "VSS"]}
    block = spef.build(spef.read_spef(PLAIN), spef.read_verilog(VERILOG, TOP), cells,
                       supplies={"VDD": "VDDA", "VSS": "VSS"})
    text = spef.text(block)
    assert ".subckt rcblock A_1_ A_0_ Y VDDA VSS" in text
    assert "Xu1 u1__Y u1__A VDDA VSS lustick_case_rbuf" in text
    assert "XTAP_0 VDDA VSS lustick_tap" in text
    assert block.left_out == {}


def test_open_pin_gets_its_own_node(tmp_path):
    cells = {"lustick_case_rbuf": ["Y", "A", "Z"]}
    block = spef.build(spef.read_spef(PLAIN), spef.read_verilog(VERILOG, TOP), cells)
    assert "Xu1 u1__Y u1__A u1__Z lustick_case_rbuf" in spef.text(block)
    assert block.open_pins == 2


def test_port_order(tmp_path):
    _, text = written(tmp_path, ports=["VSS", "VDD", "Y", "A[0]", "A[1]"])
    assert ".subckt rcblock VSS VDD Y A_0_ A_1_" in text
    with pytest.raises(SpefError, match="port order 'Y A\\[0\\]' must hold exactly"):
        written(tmp_path, ports=["Y", "A[0]"])


def test_command_line(tmp_path, capsys):
    output = tmp_path / "rcblock.spice"
    assert spef.main([str(PLAIN), str(VERILOG), "--top", TOP, "--cells", str(CELL), "-o", str(output)]) == 0
    printed = capsys.readouterr().out
    assert "2 D_NETs" in printed and "3 resistors" in printed and "6 capacitors" in printed
    assert "15.5000 fF in total" in printed
    assert "1 physical-only left out (lustick_tap 1)" in printed
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* rcblock: ") and "lustick/spef.py" in lines[0]
    assert str(PLAIN) in lines[0] and str(VERILOG) in lines[0] and str(CELL) in lines[1]


def test_command_line_failure(tmp_path, capsys):
    output = tmp_path / "rcblock.spice"
    arguments = [str(tmp_path / "absent.spef"), str(VERILOG), "--top", TOP, "--cells", str(CELL), "-o", str(output)]
    assert spef.main(arguments) == 1
    assert "absent.spef: cannot read the SPEF file" in capsys.readouterr().err
    assert not output.exists()


# ==============================================================================
# Refused SPEF
# ==============================================================================

def test_missing_spef(tmp_path):
    with pytest.raises(SpefError, match="absent.spef.txt: cannot read the SPEF file \\(No such file"):
        spef.read_spef(tmp_path / "absent.spef.txt")


@pytest.mark.parametrize("text, words", [
    ("",                 "empty SPEF file"),
    ("\n  \n",           "empty SPEF file"),
    ("hello world\n",    ":1: not a SPEF file"),
    ('*SPEF "x\n',       ":1: cannot read"),
])
def test_spef_not_read(tmp_path, text, words):
    path = tmp_path / "block.spef.txt"
    path.write_text(text)
    with pytest.raises(SpefError, match=re.escape(words)):
        spef.read_spef(path)


@pytest.mark.parametrize("old, new, words", [
    ("2 n1:1 core/u2:A 30",   "2 n1:1 core/u2:A",               ":41: cannot read '2 n1:1 core/u2:A'"),
    ("1 A[0] 0.001",          "1 A[0] 0.001:0.001:0.001",       ":22: min:typ:max value"),
    ("1 A[0] 0.001",          "1 A[0] -0.001",                  ":22: value -0.001 is negative"),
    ("1 A[0] 0.001",          "1 A[0] 1p",                      ":22: '1p' is not a number"),
    ("*D_NET n1 0.0125",      "*R_NET n1 0.0125",               ":29: section *R_NET is unknown or not read"),
    ("*C_UNIT 1 PF",          "*C_UNIT 1 NF",                   ":9: *C_UNIT must be a number and one of PF, FF"),
    ("*R_UNIT 1 OHM\n",       "",                               ":16: no *R_UNIT before the first *D_NET"),
    ("*CAP\n1 u1:Y",          "*RES\n*CAP\n1 u1:Y",             ":35: *CAP out of order"),
    ("2 n1:1 core/u2:A 30\n*END\n", "2 n1:1 core/u2:A 30\n",     "ends inside *D_NET n1 (line 29)"),
])
def test_spef_refused_while_reading(tmp_path, old, new, words):
    with pytest.raises(SpefError, match=re.escape(f"block.spef.txt{words}" if words[0] == ":" else words)):
        spef.read_spef(variant(tmp_path, old, new))


def test_undefined_name_map_index(tmp_path):
    path = variant(tmp_path, "*I *4|A I", "*I *9|A I", source=MAPPED)
    with pytest.raises(SpefError, match=re.escape("block.spef.txt:37: *9 is not in the *NAME_MAP")):
        spef.read_spef(path)


@pytest.mark.parametrize("old, new, words", [
    ("*I u1:A I",             "*I u7:A I",             ":20: u7:A is on no instance or net of"),
    ("*I u1:A I",             "*I u1:B I",             ":20: instance u1 has no pin B connected in"),
    ("*P A[0] I",             "*P B I",                ":19: B is no port of"),
    ("A[0] I\nY O",           "A[0] I\nB O",           ":15: B is no port of"),
    ("*D_NET n1 0.0125",      "*D_NET n9 0.0125",      ":29: net n9 is not in"),
    ("1 A[0] u1:A 5.5",       "1 A[0] u1:Y 5.5",       ":26: pin u1:Y is on net n1, not on A[0]"),
    ("2 u1:A 0.002",          "2 u1:A 0.002\n5 A[0] 0.001", None),
    ("1 A[0] u1:A 5.5",       "1 A[0] A[0] 5.5",       ":26: resistor from net A[0] to itself"),
    ("1 A[0] u1:A 5.5\n",     "1 A[0] n1:1 5.5\n",     ":26: node n1:1 is on net n1, not on A[0]"),
    ("*RES\n1 A[0] u1:A 5.5", "*RES\n1 A[0] A[0]:1 5.5", ":17: in *D_NET A[0], node A[0]:1 and pin u1:A are not joined"),
    ("*I u1:A I *D lustick_case_rbuf\n", "",           ":17: pin u1:A of net A[0]"),
    ("*P A[0] I\n",           "",                      ":17: port A[0] is not in the *CONN"),
    ("*I u1:A I *D lustick_case_rbuf", "*I u1:A I *D sg13g2_inv_1",
                                                       ":20: u1 is a sg13g2_inv_1 here but a lustick_case_rbuf"),
    ("4 n1:1 A[0] 0.0005",    "4 n1:1 A[0] 0.0006",    ":38: coupling node n1:1 to net A[0] is 6e-16 F here but 5e-16 F at line 24"),
    ("4 n1:1 A[0] 0.0005",    "4 n1:1 n1:1 0.0005",    ":38: capacitor from node n1:1 to itself"),
    ("4 n1:1 A[0] 0.0005",    "4 n1:7 0.0005",         ":29: in *D_NET n1, node n1:1 and node n1:7 are not joined"),
    ('*DESIGN "rcblock"',     '*DESIGN "other"',       ": *DESIGN is other, not rcblock"),
])
def test_spef_refused_against_the_verilog(tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    if words is None:
        # a second ground capacitor on a node is legal and adds to the total
        block, _ = written(tmp_path, path)
        assert block.farads * 1e15 == pytest.approx(TOTAL_FF + 1.0, rel=1e-9)
        return
    with pytest.raises(SpefError, match=re.escape(f"block.spef.txt{words}")):
        written(tmp_path, path)


# ==============================================================================
# Refused Verilog and cell files
# ==============================================================================

def test_missing_verilog(tmp_path):
    with pytest.raises(SpefError, match="absent.v: cannot read the Verilog file \\(No such file"):
        spef.read_verilog(tmp_path / "absent.v", TOP)


@pytest.mark.parametrize("old, new, words", [
    (VERILOG.read_text(),     "",                      ": empty Verilog file"),
    ("endmodule\n",           "",                      ":13: module rcblock has no endmodule"),
    (" wire n1;",             " wire n1;\n `timescale 1ns/1ps", ":8: cannot read '`timescale"),
    (" lustick_tap TAP_0 ();", " assign Y = n1;",      ":13: 'assign' is not read"),
    (".A(A[0]),\n    .Y(n1)", "A[0], n1",              ":9: named connections (.PIN(net)) expected on u1"),
    (".A(A[0])",              ".A(1'b0)",              ":9: connection '1'b0' of u1.A is not read"),
    (".A(A[0])",              ".A({A[1], A[0]})",      ":9: connection of u1.A is wider than one bit"),
    (".A(A[0])",              ".A(A[1:0])",            ":9: connection of u1.A is wider than one bit"),
    (".A(A[0])",              ".A(A)",                 ":9: whole bus A on a pin is not read"),
    (".A(A[0])",              ".A(A[2])",              ":9: A[2] is not a declared bus bit"),
    (".Y(n1));\n lustick_case_rbuf", ".Y(n2));\n lustick_case_rbuf", ":10: net n2 is not declared"),
    (".Y(n1));\n lustick_case_rbuf", ".Y(n1), .Y(n1));\n lustick_case_rbuf", ":10: u1.Y is connected twice"),
    (" output Y;",            " wire Y;",              ":2: port Y of module rcblock has no direction"),
])
def test_verilog_refused(tmp_path, old, new, words):
    path = variant(tmp_path, old, new, source=VERILOG, name="block.v")
    with pytest.raises(SpefError, match=re.escape(f"block.v{words}")):
        spef.read_verilog(path, TOP)


def test_verilog_without_the_top_module():
    with pytest.raises(SpefError, match="no module other \\(modules: rcblock\\)"):
        spef.read_verilog(VERILOG, "other")


def test_hierarchical_verilog_refused(tmp_path):
    path = tmp_path / "block.v"
    path.write_text(VERILOG.read_text() + "module lustick_tap ();\nendmodule\n")
    with pytest.raises(SpefError, match="block.v:13: TAP_0 is a lustick_tap module"):
        spef.read_verilog(path, TOP)


def test_physical_cell_with_a_signal_refused(tmp_path):
    path = variant(tmp_path, "TAP_0 ()", "TAP_0 (.X(Y))", source=VERILOG, name="block.v")
    with pytest.raises(SpefError, match="block.v:13: cell lustick_tap of TAP_0 has no subcircuit"):
        spef.build(spef.read_spef(PLAIN), spef.read_verilog(path, TOP), spef.read_cell_ports([CELL]))


def test_pin_the_subcircuit_lacks_refused():
    with pytest.raises(SpefError, match="rcblock.v:9: lustick_case_rbuf has no port Y"):
        spef.build(spef.read_spef(PLAIN), spef.read_verilog(VERILOG, TOP), {"lustick_case_rbuf": ["A", "Z"]})


def test_cell_ports_of_the_subckt_line(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* two cells\n.SUBCKT one A Y\n+ VDD VSS params: w=1\n.ends\n.subckt two B\n.ends\n")
    assert spef.read_cell_ports([CELL, path]) == {
        "lustick_case_rbuf": ["Y", "A"], "one": ["A", "Y", "VDD", "VSS"], "two": ["B"]}


@pytest.mark.parametrize("text, words", [
    (None,                   "absent.spice: cannot read the SPICE file"),
    ("",                     "absent.spice: empty SPICE file"),
    ("* no cell\nR1 a b 1\n", "absent.spice: no .subckt line"),
])
def test_cell_file_refused(tmp_path, text, words):
    path = tmp_path / "absent.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpefError, match=re.escape(words)):
        spef.read_cell_ports([path])


def test_node_names_that_would_meet_refused(tmp_path):
    path = variant(tmp_path, " wire n1;", " wire n1;\n wire \\u1__A ;", source=VERILOG, name="block.v")
    path.write_text(path.read_text().replace(".Y(Y)", ".Y(\\u1__A )"))
    with pytest.raises(SpefError, match="pin u1:A and net u1__A would both become SPICE node u1__A"):
        spef.build(spef.read_spef(PLAIN), spef.read_verilog(path, TOP), spef.read_cell_ports([CELL]))


# ==============================================================================
# ngspice
# ==============================================================================

def test_ngspice_reads_the_subcircuit(tmp_path):
    # A to Y through 5.5 + 1000 + 12 + 30 + 1000 ohms into a 1 kohm load
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    written(tmp_path)
    deck = tmp_path / "deck.cir"
    deck.write_text(f"* rcblock between a source and a load\n.include {CELL}\n.include {tmp_path / 'rcblock.spice'}\n"
                    "VA in 0 1\nXblock 0 in out 0 0 rcblock\nRL out 0 1k\n"
                    ".control\nop\nprint v(out)\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*(error|warning)\b", output, re.IGNORECASE | re.MULTILINE), output
    match = re.search(r"^v\(out\) = (\S+)$", output, re.MULTILINE)
    assert match, output
    assert float(match.group(1)) == pytest.approx(1000 / 3047.5, rel=1e-5)
