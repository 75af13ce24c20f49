# ==============================================================================
# tests/test_ngspice.py : the project's own ngspice runner
# ==============================================================================

from pathlib import Path

import pytest

from lustick.charlib import ngspice
from lustick.charlib.ngspice import Corner, RunError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lustick.limits.toml"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_0p90V_125C", "ss", 0.9, 125.0)

RC = """* rc step
V1 a 0 pulse(0 {vdd} 1n 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 0.2p
.control
tran 1p 3n
meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1
%s
.endc
.end
"""


# ==============================================================================
# Corners
# ==============================================================================

def test_corners_of_the_limits_file():
    corners = ngspice.read_corners(LIMITS)
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C", "typ_1p00V_25C",
                                                   "slow_0p90V_125C"]
    assert corners[3] == SLOW


@pytest.mark.parametrize("text, words", [
    ("", "no [[corner]]"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.2\n", "corner 1 has no usable 'temp'"),
    ("[[corner]]\nname = 'a'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25\n", "process nokit"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 'high'\ntemp = 25\n", "corner 1 has no usable"),
    ("[[corner]\n", "corners.toml"),
])
def test_corners_refused(tmp_path, text, words):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(RunError, match=words.replace("[", r"\[")):
        ngspice.read_corners(path)


def test_missing_corner_file(tmp_path):
    with pytest.raises(RunError, match="absent.toml"):
        ngspice.read_corners(tmp_path / "absent.toml")


# ==============================================================================
# Deck
# ==============================================================================

def test_deck_puts_models_corner_and_cells_in_front(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a\n.ends\n")
    text = ngspice.deck("* title line\nX1 a cell\n.include $ROOT/x.sp\n.end\n", SLOW, [cell], tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* title line at slow_0p90V_125C"
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2:5] == [".temp 125", ".param vdd=0.9", f".include {cell.resolve()}"]
    assert f".include {tmp_path.resolve()}/x.sp" in lines
    assert "* title line" not in lines[1:]


@pytest.mark.parametrize("body, cells, words", [
    ("", [], "empty deck"),
    ("* t\n.end\n", ["absent.spice"], "absent.spice: no such netlist"),
])
def test_deck_refused(tmp_path, body, cells, words):
    with pytest.raises(RunError, match=words):
        ngspice.deck(body, TYPICAL, [tmp_path / cell for cell in cells], tmp_path)


@pytest.mark.parametrize("root", ["", "empty"])
def test_kit_must_be_there(tmp_path, monkeypatch, root):
    if root:
        (tmp_path / root).mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
        words = f"{tmp_path / root}/ihp-sg13g2/.*: no such kit file"
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        words = "PDK_ROOT is not set"
    with pytest.raises(RunError, match=words):
        ngspice.deck("* t\n.end\n", TYPICAL, [], tmp_path)


# ==============================================================================
# Run
# ==============================================================================

def test_run_reads_the_printed_values(tmp_path):
    result = ngspice.run(RC % "print delay", tmp_path / "run", TYPICAL, [], tmp_path, expect=["delay"])
    # a 1 kohm, 0.2 pF step reaches half its final value after RC ln 2
    assert result.values["delay"] == pytest.approx(0.2e-9 * 0.693, rel=0.02)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert (tmp_path / "run" / "run.log").is_file()


def test_parameters_reach_the_deck(tmp_path):
    body = RC.replace("1k", "{r_load}") % ""
    result = ngspice.run(body, tmp_path / "run", TYPICAL, [], tmp_path, expect=["delay"], params={"r_load": "2k"})
    assert result.values["delay"] == pytest.approx(0.4e-9 * 0.693, rel=0.02)


@pytest.mark.parametrize("control, expect, words", [
    ("meas tran never trig v(a) val=0.6 rise=1 targ v(b) val=2 rise=1", ["delay"], "never"),
    ("print nosuch",                                                     ["delay"], "nosuch"),
    ("",                                                                 ["delay", "missing"], "printed no missing"),
])
def test_run_failures(tmp_path, control, expect, words):
    with pytest.raises(RunError, match=words):
        ngspice.run(RC % control, tmp_path / "run", TYPICAL, [], tmp_path, expect=expect)


def test_a_garbled_deck_fails(tmp_path):
    with pytest.raises(RunError, match="not a valid resistor"):
        ngspice.run("* bad\nR1 a\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path / "run", TYPICAL, [], tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        ngspice.run(RC % "", tmp_path / "run", TYPICAL, [], tmp_path)


def test_values_reader():
    output = "delay               =  6.931090e-10 targ=  1.7e-09 trig=  1.0e-09\nx = 1.5\nnot a value\ny = abc\n"
    assert ngspice.read_values(output) == {"delay": 6.931090e-10, "x": 1.5}
