# ==============================================================================
# tests/test_period.py : OpenSTA pulse-width reports to least periods
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lustick import period
from lustick.period import Check, PeriodError, least_periods, read_report, script, stages_of

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "period"
CLEAN   = CASES / "clean.txt"
TYPICAL = "typ_1p20V_25C"
SLOW    = "slow_0p90V_125C"
CORNERS = [TYPICAL, SLOW]
STAGES  = ["u1", "u2"]


def report(name):
    return (CASES / name).read_text()


def check(stage, slack, corner=TYPICAL):
    return Check(corner, stage, f"{stage}/CLK", 0.3833, 0.3833 + slack, slack)


def checks_of(*items):
    return {(item.corner, item.stage): item for item in items}


# ==============================================================================
# Reading the report
# ==============================================================================

def test_clean_report():
    checks = read_report(report("clean.txt"), CORNERS, STAGES)
    assert sorted(checks) == [(corner, stage) for corner in sorted(CORNERS) for stage in STAGES]
    assert checks[(TYPICAL, "u2")] == Check(TYPICAL, "u2", "u2/CLK", 0.3833, 4.9117, 4.5284)
    assert checks[(SLOW, "u1")] == Check(SLOW, "u1", "u1/CLK", 1.2741, 5.0, 3.7259)


def test_check_of_another_pin_is_not_taken():
    # clean.txt reports u2/CLK inside u1's section too, with a slack of 0.0001
    checks = read_report(report("clean.txt"), CORNERS, STAGES)
    assert checks[(TYPICAL, "u2")].slack == 4.5284


def test_clean_report_at_fewer_corners_and_stages():
    checks = read_report(report("clean.txt"), [SLOW], ["u2"])
    assert checks[(SLOW, "u2")].actual == 4.5592


@pytest.mark.parametrize("name, words", [
    ("missing_stage.txt", f"no pulse-width check of u2/CLK at {SLOW}"),
    ("no_checks.txt",     f"no pulse-width check of u1/CLK at {TYPICAL}, u2/CLK at {TYPICAL}"),
])
def test_report_without_a_check(name, words):
    with pytest.raises(PeriodError, match=re.escape(words)):
        read_report(report(name), CORNERS, STAGES)


def test_empty_report():
    with pytest.raises(PeriodError, match="no pulse-width check"):
        read_report("", CORNERS, STAGES)


def test_stage_missing_from_a_clean_report():
    with pytest.raises(PeriodError, match=re.escape(f"u3/CLK at {TYPICAL}, u3/CLK at {SLOW}")):
        read_report(report("clean.txt"), CORNERS, ["u1", "u2", "u3"])


@pytest.mark.parametrize("figure", ["slack (MET)", "required pulse width (high)", "actual pulse width"])
def test_garbled_figure(figure):
    lines = report("clean.txt").splitlines()
    index = next(number for number, line in enumerate(lines) if line.endswith(f"   {figure}"))
    lines[index] = lines[index].replace(".", ",", 1)
    with pytest.raises(PeriodError):
        read_report("\n".join(lines) + "\n", CORNERS, STAGES)


def test_second_check_of_a_pin():
    with pytest.raises(PeriodError, match=re.escape(f"line 49: a second check of u1/CLK at {TYPICAL}")):
        read_report(report("second_check.txt"), [TYPICAL], ["u1"])


def test_section_reported_twice():
    with pytest.raises(PeriodError, match="a second check of u1/CLK"):
        read_report(report("clean.txt") * 2, CORNERS, STAGES)


# ==============================================================================
# Least period
# ==============================================================================

@pytest.mark.parametrize("first, second", [(4.6167, 4.5284), (4.5284, 4.6167)])
def test_worse_stage_sets_the_period(first, second):
    least = least_periods(checks_of(check("u1", first), check("u2", second)), 10.0)
    worse = "u1" if first < second else "u2"
    # 10 - 2 x 4.5284 = 0.9432 ns, up to the next ps
    assert least == {TYPICAL: (pytest.approx(0.944, abs=1e-9), worse)}


def test_each_corner_has_its_own_period():
    checks = checks_of(check("u1", 4.6167), check("u2", 4.5284),
                       check("u1", 3.2851, SLOW), check("u2", 3.7259, SLOW))
    least = least_periods(checks, 10.0)
    assert least[TYPICAL] == (pytest.approx(0.944, abs=1e-9), "u2")
    assert least[SLOW] == (pytest.approx(3.430, abs=1e-9), "u1")


def test_clean_report_to_periods():
    least = least_periods(read_report(report("clean.txt"), CORNERS, STAGES), period.START_NS)
    assert least == {TYPICAL: (pytest.approx(0.944, abs=1e-9), "u2"),
                     SLOW:    (pytest.approx(3.430, abs=1e-9), "u2")}


@pytest.mark.parametrize("slack, expected", [
    (4.2755,   1.449),     # 1.4490 ns, on a ps boundary
    (4.27545,  1.450),     # 1.4491 ns
    (4.275499, 1.450),     # 1.449002 ns
    (4.27595,  1.449),     # 1.4481 ns
])
def test_rounding_up_to_a_ps(slack, expected):
    least = least_periods(checks_of(check("u4", slack)), 10.0)
    assert least[TYPICAL][0] == pytest.approx(expected, abs=1e-9)


def test_period_at_another_start():
    # a stage passing by 0.1 ns at 2 ns needs 1.8 ns
    least = least_periods(checks_of(check("u1", 0.1)), 2.0)
    assert least[TYPICAL][0] == pytest.approx(1.8, abs=1e-9)


# ==============================================================================
# OpenSTA script
# ==============================================================================

def test_script_names_every_corner_stage_and_the_period():
    libs = {TYPICAL: ["lustick_typ.lib"], SLOW: ["lustick_slow.lib", "extra_slow.lib"]}
    tcl = script("chain.v", "chain.spef", "chain.sdc", libs, "chain", ["u1", "u2", "u3"], 1.449)
    lines = tcl.splitlines()

    assert lines[0] == f"define_corners {TYPICAL} {SLOW}"
    assert "set clock_period 1.4490" in lines
    assert "link_design chain" in lines
    for corner, files in libs.items():
        for name in files:
            assert f"read_liberty -corner {corner} {Path(name).resolve()}" in lines
        assert f"read_spef -corner {corner} {Path('chain.spef').resolve()}" in lines

    # each stage's arc cut and restored around its own report, at each corner
    for corner in CORNERS:
        for stage in ["u1", "u2", "u3"]:
            start = lines.index(f'puts "=== {corner} {stage} ==="')
            assert lines[start - 2] == f"set_disable_timing -from CLK -to CLKO [get_cells {stage}]"
            assert lines[start + 1] == (f"report_check_types -min_pulse_width -verbose -scenes {corner} "
                                        f"-digits 4")
            assert lines[start + 2] == f"unset_disable_timing -from CLK -to CLKO [get_cells {stage}]"
    assert sum(line.startswith("set_disable_timing") for line in lines) == 6
    assert sum(line.startswith("unset_disable_timing") for line in lines) == 6


def test_script_sets_the_period_before_the_sdc():
    tcl = script("chain.v", "chain.spef", "chain.sdc", {TYPICAL: ["a.lib"]}, "chain", ["u1"], 10.0)
    lines = tcl.splitlines()
    assert lines.index("set clock_period 10.0000") < lines.index(f"read_sdc {Path('chain.sdc').resolve()}")


# ==============================================================================
# Stages of a netlist
# ==============================================================================

def test_stages_of_the_chain():
    assert stages_of(CASES / "chain.v") == ["u1", "u2", "u3", "u4"]


def test_netlist_without_a_stage():
    with pytest.raises(PeriodError, match="taps.v: no instance of lustick_dycml_buf_1"):
        stages_of(CASES / "taps.v")


def test_missing_netlist():
    with pytest.raises(PeriodError, match="absent.v: No such file"):
        stages_of(CASES / "absent.v")


# ==============================================================================
# Command line
# ==============================================================================

INPUTS = {
    "netlist": CASES / "chain.v",
    "spef":    ROOT / "tests" / "cases" / "spef" / "rcblock.spef.txt",
    "sdc":     ROOT / "blocks" / "chain" / "chain.sdc",
    "lib":     ROOT / "tests" / "cases" / "charlib" / "small.lib",
}


@pytest.mark.parametrize("missing", sorted(INPUTS))
def test_cli_missing_input(tmp_path, missing):
    inputs = dict(INPUTS, **{missing: CASES / "absent.txt"})
    output = tmp_path / "period.json"
    result = subprocess.run(
        [sys.executable, "-m", "lustick.period", str(inputs["netlist"]), "--spef", str(inputs["spef"]),
         "--sdc", str(inputs["sdc"]), "--lib", f"{TYPICAL}={inputs['lib']}", "--top", "chain",
         "--work", str(tmp_path / "sta"), "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr and "no such file" in result.stderr
    assert not output.exists() and not (tmp_path / "sta").exists()


def test_cli_lib_without_a_corner(tmp_path):
    with pytest.raises(SystemExit) as caught:
        period.main([str(INPUTS["netlist"]), "--spef", str(INPUTS["spef"]), "--sdc", str(INPUTS["sdc"]),
                     "--lib", str(INPUTS["lib"]), "--top", "chain", "--work", str(tmp_path),
                     "-o", str(tmp_path / "period.json")])
    assert caught.value.code != 0
    assert not (tmp_path / "period.json").exists()


def test_summary_of_results():
    results = {TYPICAL: {"period_ns": 1.449, "stage": "u4", "required_ns": 0.3833, "actual_ns": 0.3836}}
    lines = period.summary(results).splitlines()
    assert lines[1].split() == [TYPICAL, "1.449", "u4", "0.3833", "0.3836"]
