# ==============================================================================
# tests/test_second_opinion.py : reductions of committed buffer records
# ==============================================================================

from pathlib import Path

import pytest

from lustick import measure
from tests import agreement

CASES = Path(__file__).resolve().parent / "cases" / "measure"
TYPICAL = CASES / "buf_typ_1p20V_25C.txt"
SLOW = CASES / "buf_slow_0p90V_125C.txt"
CHECK = CASES / "buf_check_typ_1p20V_25C.txt"
VDD = 1.2


@pytest.fixture(scope="module")
def typical():
    table = measure.read_table(TYPICAL, measure.BUF_COLUMNS)
    return agreement.both_figures(table)


@pytest.fixture(scope="module")
def check():
    return agreement.read_meas(CHECK)


# ==============================================================================
# Agreement with .meas at a 1 ps step
# ==============================================================================

def test_record_agrees_with_meas(typical, check):
    assert agreement.disagreements(typical, check, VDD) == {}


def test_record_figures_by_value(typical):
    assert typical["swing_frac"] == pytest.approx(0.8208, abs=1e-4)
    assert typical["discharge_all"] == 1
    assert typical["t_c_ps"] == pytest.approx(356.94, abs=0.01)
    assert typical["t_r_ps"] == pytest.approx(147.39, abs=0.01)


@pytest.mark.parametrize("index", range(28))
def test_each_broken_figure_disagrees(typical, check, index):
    changes = agreement.mutations(typical, check)
    assert len(changes) == 28
    name, label, value = changes[index]
    broken = dict(typical, **{name: value})
    assert name in agreement.disagreements(broken, check, VDD), f"{name} {label} still agrees"


# ==============================================================================
# A CLKO that never rises (slow_0p90V_125C)
# ==============================================================================

def test_slow_record_gives_every_buffer_figure():
    figures = measure.buf_figures(measure.read_table(SLOW, measure.BUF_COLUMNS))
    assert figures.missing == {}
    assert figures["swing_frac"] == pytest.approx(0.806, abs=0.001)
    assert figures["discharge_all"] == 1
    assert figures["clko_rail_frac"] > 0.9


def test_slow_record_has_no_completion_delays():
    figures = measure.completion_figures(measure.read_table(SLOW, measure.COMPLETION_COLUMNS))
    assert dict(figures) == {}
    assert set(figures.missing) == {"t_c_ps", "t_r_ps"}
    assert "peaks at 0.08" in figures.missing["t_c_ps"] and "cycle 1" in figures.missing["t_c_ps"]


@pytest.mark.parametrize("bench, code", [("buf", 0), ("buf_completion", 1)])
def test_slow_record_fails_only_the_completion_bench(tmp_path, capsys, bench, code):
    (tmp_path / "buf.txt").write_bytes(SLOW.read_bytes())
    assert measure.main([bench, "--dir", str(tmp_path)]) == code
    out, err = capsys.readouterr()
    if code:
        assert out == "" and "t_c_ps" in err and len(err.splitlines()) == 1
    else:
        assert "swing_frac = 0.80" in out and err == ""


# ==============================================================================
# Reading helpers
# ==============================================================================

def test_spread_range_by_hand():
    least, greatest = agreement.spread_range([100e-12, 90e-12], 1e-12)
    assert least == pytest.approx(100 * 8 / 95)
    assert greatest == pytest.approx(100 * 12 / 95)
    assert agreement.spread_range([90e-12, 100e-12], 1e-12) == (least, greatest)
    assert agreement.spread_range([50e-12, 50.5e-12], 1e-12)[0] == 0.0


def test_meas_reader_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "check.txt"
    path.write_text("* header\nfall0 = 1e-11\nfall1 1e-11\n")
    with pytest.raises(ValueError, match=":3:"):
        agreement.read_meas(path)


def test_missing_meas_reading_fails(typical, check):
    partial = {name: value for name, value in check.items() if name != "kit_up1"}
    with pytest.raises(KeyError):
        agreement.mutations(typical, partial)
    partial = {name: value for name, value in check.items() if name != "fall1"}
    with pytest.raises(KeyError):
        agreement.disagreements(typical, partial, VDD)
