# ==============================================================================
# tests/test_charlib.py : characterisation reduction, decks and library files
# ==============================================================================

import dataclasses
import json
import re
from pathlib import Path

import pytest

from lustick.charlib import benches, cells, characterise, liberty, libparse, pool, verilog
from lustick.charlib.cells import CellError
from lustick.charlib.characterise import CharacteriseError
from lustick.charlib.liberty import LibertyError
from lustick.charlib.libparse import ParseError
from lustick.charlib.ngspice import Corner
from lustick.charlib.read import ReadError, read_points, worst_of_states
from lustick.charlib.verilog import VerilogError

CASES   = Path(__file__).resolve().parent / "cases" / "charlib"
RECORD  = CASES / "record_typ.json"
SMALL   = CASES / "small.lib"
VDD     = 1.2
TYPICAL = Corner("typ_1p20V_25C", "tt", VDD, 25.0)
BUFFER  = dataclasses.replace(cells.BUFFER, max_capacitance_ff={"Y": 9.0, "Y_N": 9.0, "CLKO": 9.0})
BUF     = cells.BUFFER.name
NAMES   = ("d_fall", "s_fall")


# ==============================================================================
# Points of a log
# ==============================================================================

def test_points_of_a_grid():
    points = read_points(CASES / "delay_points.txt", 2, 3, NAMES)
    assert sorted(points) == [(i, j) for i in range(2) for j in range(3)]
    assert points[(1, 2)] == {"d_fall": 2.23e-11, "s_fall": 3.23e-11}


def test_points_of_a_grid_in_states():
    points = read_points(CASES / "completion_points.txt", 2, 2, ("d_rise",), states=2)
    assert len(points) == 8
    assert points[(1, 0, 1)] == {"d_rise": 6.2e-11}


@pytest.mark.parametrize("text, states, words", [
    ("point 0 0 d_fall 1 s_fall 1\n",         None, "1 of 2 points"),
    ("point 0 0 d_fall 1 s_fall 1\n" * 2,     None, ":2: point 0 0 twice"),
    ("point 1 0 d_fall 1 s_fall 1\n",         None, ":1: point 1 0 is off the 1x2 grid"),
    ("point 0 2 d_fall 1 s_fall 1\n",         None, ":1: point 0 2 is off the 1x2 grid"),
    ("point 0 0 state 2 d_fall 1 s_fall 1\n", 2,    ":1: point 0 0 2 is off the 1x2x2 grid"),
    ("point 0 0 d_fall 1\n",                  None, ":1: no s_fall"),
    ("point 0 0 d_fall nan s_fall 1\n",       None, ":1: d_fall is not a number"),
    ("point 0 0 d_fall 1 s_fall inf\n",       None, ":1: s_fall is not a number"),
    ("point 0 0 d_fall 1 s_fall fast\n",      None, "cannot read 'point 0 0 d_fall 1 s_fall fast'"),
    ("point 0 0 d_fall 1 s_fall\n",           None, "cannot read 'point 0 0 d_fall 1 s_fall'"),
    ("point 0 0 d_fall 1 s_fall 1\n",         2,    "cannot read"),
    ("",                                      None, "0 of 2 points"),
])
def test_points_refused(tmp_path, text, states, words):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ReadError, match=re.escape(words)):
        read_points(path, 1, 2, NAMES, states=states)


def test_missing_log():
    with pytest.raises(ReadError, match="absent.log: No such file"):
        read_points(CASES / "absent.log", 1, 2, NAMES)


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_worst_state_is_the_larger(first, second):
    points = {(0, 0, 0): {"d_rise": first}, (0, 0, 1): {"d_rise": second}}
    assert worst_of_states(points, "d_rise", 1, 1, 2) == [[2.0]]


# ==============================================================================
# Reduction
# ==============================================================================

@pytest.mark.parametrize("x, value", [(3.0, 30.0), (1.0, 10.0), (4.0, 40.0)])
def test_interpolate(x, value):
    assert characterise.interpolate((1.0, 2.0, 4.0), (10.0, 20.0, 40.0), x) == pytest.approx(value)


@pytest.mark.parametrize("x", [1.0 - 1e-9, 4.0 + 1e-9])
def test_interpolate_only_inside(x):
    with pytest.raises(CharacteriseError, match="outside the axis 1 to 4"):
        characterise.interpolate((1.0, 2.0, 4.0), (10.0, 20.0, 40.0), x)


def test_pulse_width():
    # the slew goes 0.1, 0.2, 0.3 and stays, as the transition at 0.3 is 0.3;
    # 0.3 lies halfway from 0.2 to 0.4, where the delay is (2 + 4) / 2 = 3
    width = characterise.pulse_width((0.1, 0.2, 0.4), (1.0, 2.0, 4.0), (0.2, 0.3, 0.3))
    assert width == pytest.approx(3.0)


def test_pulse_width_past_the_axis():
    with pytest.raises(CharacteriseError, match="0.401 lies outside"):
        characterise.pulse_width((0.1, 0.2, 0.4), (1.0, 2.0, 4.0), (0.401, 0.401, 0.401))


def test_constraint_that_never_passed():
    points = {(0, 0): {"value": 1e-11, "passed": 1}, (1, 0): {"value": 2e-10, "passed": 0},
              (2, 0): {"value": 1e-11, "passed": 1}}
    with pytest.raises(ReadError, match="setup.log: no step of point 1 passed"):
        characterise.constraint_values(points, "setup.log")


def test_delay_tables():
    loads_ff = benches.load_axis(9.0)
    quiet = dict.fromkeys(characterise.DELAY_NAMES, 0.0)
    points = {(i, j): quiet for i in range(len(benches.SLEWS_NS)) for j in range(len(loads_ff))}
    points[(2, 4)] = {**quiet, "d_fall": 2e-11, "d_rise": 4e-11, "v_low": 0.3, "q_eval": -1e-14, "q_pre": -2e-14}
    tables = characterise.delay_tables(points, VDD, loads_ff)

    # fall: -1.2 V x -10 fC = 0.012 pJ
    # rise: -1.2 V x -20 fC - 9 fF x 1.2 V x (1.2 - 0.3) V = 24 - 9.72 fJ = 0.01428 pJ
    assert tables["cell_fall"][2][4] == pytest.approx(0.02)
    assert tables["cell_rise"][2][4] == pytest.approx(0.04)
    assert tables["fall_power"][2][4] == pytest.approx(0.012)
    assert tables["rise_power"][2][4] == pytest.approx(0.01428)
    assert tables["rise_power"][2][3] == pytest.approx(-7e-15 * VDD * VDD * 1e12)


# ==============================================================================
# Decks
# ==============================================================================

def test_load_axis():
    axis = benches.load_axis(7.3)
    assert len(axis) == benches.LOAD_POINTS
    assert (axis[0], axis[-1]) == (benches.LEAST_LOAD_FF, 7.3)


@pytest.mark.parametrize("most", [benches.LEAST_LOAD_FF, benches.LEAST_LOAD_FF - 1e-9])
def test_load_axis_needs_room(most):
    with pytest.raises(ValueError, match="is not above the least load"):
        benches.load_axis(most)


def test_unknown_constraint():
    with pytest.raises(ValueError, match="unknown constraint recovery"):
        benches.constraint_deck(BUFFER, "A", "recovery", VDD)


@pytest.mark.parametrize("kind, start, end", [("setup", "1.1", "0.48"), ("hold", "0.48", "1.1")])
def test_constraint_data_edge(kind, start, end):
    lines = [line.strip() for line in benches.constraint_deck(BUFFER, "A", kind, VDD).splitlines()]
    assert f"Va A 0 pwl(0 {start})" in lines
    edges = {line for line in lines if line.startswith("alter @va[pwl]")}
    assert edges == {f"alter @va[pwl] = [ 0 {start} $&t_start {start} $&t_end {end} ]"}
    assert "Va_n A_N 0 1.1" in lines


def test_delay_deck_discharges_y():
    lines = benches.delay_deck(BUFFER, "Y", VDD).splitlines()
    assert lines[0].endswith("CLK to Y, A=0 A_N=1")
    assert "Va A 0 0.48" in lines
    assert "Va_n A_N 0 1.1" in lines


# ==============================================================================
# Cell views
# ==============================================================================

def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO {BUF}\n  CLASS CORE ;\n  SIZE 2.4 BY 3.78 ;\nEND {BUF}\n")
    assert cells.lef_area(path) == pytest.approx(9.072)


@pytest.mark.parametrize("sizes, words", [("", "0 SIZE lines"), ("  SIZE 1 BY 2 ;\n" * 2, "2 SIZE lines")])
def test_lef_area_needs_one_size(tmp_path, sizes, words):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO {BUF}\n{sizes}END {BUF}\n")
    with pytest.raises(CellError, match=words):
        cells.lef_area(path)


def test_subcircuit_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f"* netlist\n.SUBCKT {BUF} A A_N CLK CLKO Y Y_N VDD VSS\n.ENDS\n")
    assert cells.subcircuit_ports(path, BUF) == cells.BUFFER.ports


def test_subcircuit_not_there(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt lustick_other A Y VDD VSS\n.ends\n")
    with pytest.raises(CellError, match=f"no .subckt {BUF}"):
        cells.subcircuit_ports(path, BUF)


@pytest.mark.parametrize("reader", [cells.lef_area, lambda path: cells.subcircuit_ports(path, BUF)])
def test_missing_cell_view(tmp_path, reader):
    with pytest.raises(CellError, match="absent: No such file"):
        reader(tmp_path / "absent")


# ==============================================================================
# Liberty
# ==============================================================================

def record():
    return liberty.read_record(RECORD)


def test_record_missing_key(tmp_path):
    data = record()
    del data["min_pulse_width_high_ns"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="no min_pulse_width_high_ns"):
        liberty.read_record(path)


@pytest.mark.parametrize("text", ['{"cell": "lustick_dycml_buf_1",', None])
def test_record_unreadable(tmp_path, text):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError, match="record.json"):
        liberty.read_record(path)


def test_library_reads_back():
    text = liberty.library_text("typ_1p20V_25C", [record()], [str(RECORD)], [("lustick_tap", 2.52)])
    library = libparse.parse(text)
    assert library.names == ["lustick_typ_1p20V_25C"]
    assert library.child("cell", "lustick_tap").attributes["area"] == "2.5200"

    cell = library.child("cell", BUF)
    assert cell.attributes["area"] == "21.1600"
    assert cell.child("pin", "Y").attributes["function"] == "(A | !CLK)"
    assert cell.child("pin", "CLK").attributes["min_pulse_width_high"] == "0.085"
    timings = cell.child("pin", "A").children("timing")
    assert [timing.attributes["timing_type"] for timing in timings] == ["setup_rising", "hold_falling"]

    fall = [timing for timing in cell.child("pin", "Y").children("timing") if timing.children("cell_fall")]
    assert libparse.table(fall[0].child("cell_fall")) == record()["arcs"]["Y"]["cell_fall"]


def test_library_needs_one_slew_axis():
    other = {**record(), "slews_ns": [0.01, 0.02, 0.04, 0.08, 0.16]}
    with pytest.raises(LibertyError, match="other slew axes"):
        liberty.library_text("typ_1p20V_25C", [record(), other], [], [])


# ==============================================================================
# Liberty reader
# ==============================================================================

def test_small_library():
    library = libparse.read(SMALL)
    assert library.names == ["small"]
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    cell = library.child("cell", "small_buf")
    assert [pin.names[0] for pin in cell.children("pin")] == ["A", "CLK", "Y"]


@pytest.mark.parametrize("text, words", [
    ("library (x) {\n  cell (a) {\n  }\n",     "group library is not closed"),
    ("library (x) {\n}\n}\n",                  ":3: '}' with no group open"),
    ("library (a) {\n}\nlibrary (b) {\n}\n",   "2 library groups, expected one"),
])
def test_library_refused(text, words):
    with pytest.raises(ParseError, match=re.escape(words)):
        libparse.parse(text)


def test_library_ends_inside_parentheses():
    with pytest.raises(ParseError):
        libparse.parse("library (x")


def test_missing_library(tmp_path):
    with pytest.raises(ParseError, match="absent.lib"):
        libparse.read(tmp_path / "absent.lib")


def test_table_of_words():
    library = libparse.parse('library (x) {\n  delay (t) {\n    values ("1, fast");\n  }\n}\n')
    with pytest.raises(ParseError, match="not numbers"):
        libparse.table(library.child("delay"))


# ==============================================================================
# Verilog
# ==============================================================================

def test_expression():
    assert verilog.expression("(A | !CLK)") == "(A | ~CLK)"


@pytest.mark.parametrize("function, words", [("A => B", "operator"), ("A'", "postfix negation"),
                                            ("A B", "AND written as a space"), ("(A) !B", "AND written as a space")])
def test_expression_refused(function, words):
    with pytest.raises(VerilogError, match=words):
        verilog.expression(function)


def test_module_takes_the_middle_entry():
    text = verilog.module(libparse.read(SMALL).child("cell", "small_buf"), SMALL)
    # third row, third column: 1.33 ns rise and 0.33 ns fall; setup and hold take the middle of three
    assert "    (CLK => Y) = (1.3300, 0.3300);" in text.splitlines()
    assert "    $setup(negedge A, posedge CLK, 0.0220);" in text.splitlines()
    assert "    $hold(negedge CLK, posedge A, -0.0550);" in text.splitlines()
    assert "  assign Y = (A | ~CLK);" in text.splitlines()


# ==============================================================================
# Pool
# ==============================================================================

def test_job_names_must_differ(tmp_path):
    jobs = [pool.Job("typ/leakage", body, TYPICAL, ()) for body in ("* a\n.end\n", "* b\n.end\n")]
    with pytest.raises(ValueError, match="two jobs share a name"):
        pool.run_all(jobs, tmp_path, tmp_path)


def test_negative_workers():
    with pytest.raises(ValueError, match="-2 workers"):
        pool.workers(-2)


def test_no_workers(monkeypatch):
    monkeypatch.delenv("LUSTICK_JOBS", raising=False)
    with pytest.raises(ValueError, match="0 workers"):
        pool.workers(0)
