# ==============================================================================
# tests/test_chain.py : chain period search, agreement and bench figures
# ==============================================================================

import math
import re
from bisect import bisect_right
from pathlib import Path

import pytest

from lustick import chain
from lustick.chain import ChainError, read_periods, search, verdict
from lustick.charlib.ngspice import Corner
from lustick.measure import CHAIN_COLUMNS, CHAIN_STAGES, MeasureError, Table, chain_figures

CASES   = Path(__file__).resolve().parent / "cases" / "chain"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW    = Corner("slow_0p90V_125C", "ss", 0.9, 125.0)
STA     = 1.0        # ns; halves of it are exact, so each bisection step is too


# ==============================================================================
# Search against fake benches
# ==============================================================================

def threshold_bench(threshold):
    """A bench right at and above THRESHOLD, counting its runs."""
    calls = []

    def right(period):
        calls.append(period)
        return period >= threshold
    return right, calls


# threshold, least found, last period found wrong, runs, verdict
SEARCHES = {
    "inside 10% below":  (0.905, 0.90625,   0.8984375, 8, None),
    "past 10% below":    (0.895, 0.8984375, 0.890625,  8, "more than 10%"),
    "above the STA":     (1.300, 1.3125,    1.296875,  8, "wrong at the STA period 1.000 ns"),
    "below half":        (0.300, 0.5,       None,      2, "50.0% from the STA period"),
    "above twice":       (2.500, None,      2.0,       2, "wrong at the STA period 1.000 ns"),
}


@pytest.mark.parametrize("case", SEARCHES)
def test_search(case):
    threshold, expected_least, expected_bound, runs, _ = SEARCHES[case]
    right, calls = threshold_bench(threshold)
    least, bound, history = search(STA, right)

    assert len(history) == runs <= chain.STEPS
    assert calls == [step for step, _ in history]
    assert history[0] == (STA, STA >= threshold)
    assert all(outcome == (step >= threshold) for step, outcome in history)
    assert least == expected_least
    assert bound == expected_bound


@pytest.mark.parametrize("case", ["inside 10% below", "past 10% below", "above the STA"])
def test_search_ends_within_one_step(case):
    threshold = SEARCHES[case][0]
    least, bound, history = search(STA, threshold_bench(threshold)[0])

    # The bracket halves with each run after the first two.
    width = abs(history[1][0] - STA) / 2 ** (chain.STEPS - 2)
    assert bound < threshold <= least
    assert least - bound == pytest.approx(width)


@pytest.mark.parametrize("case", SEARCHES)
def test_verdict_of_a_search(case):
    threshold, _, _, _, words = SEARCHES[case]
    least, _, history = search(STA, threshold_bench(threshold)[0])
    reason = verdict(STA, history, least)
    if words is None:
        assert reason is None
    else:
        assert words in reason


@pytest.mark.parametrize("steps", [2, 3, 5])
def test_search_of_fewer_steps(steps):
    least, bound, history = search(STA, threshold_bench(0.9)[0], steps=steps)
    assert len(history) == steps
    assert bound < 0.9 <= least


def test_search_needs_two_steps():
    with pytest.raises(ChainError, match="at least 2 steps"):
        search(STA, threshold_bench(0.9)[0], steps=1)


# ==============================================================================
# Verdict
# ==============================================================================

@pytest.mark.parametrize("least, agrees", [
    (0.901, True),
    (0.899, False),
    (1.099, True),
    (1.101, False),
])
def test_verdict_at_ten_percent(least, agrees):
    reason = verdict(STA, [(STA, True), (0.5, False)], least)
    if agrees:
        assert reason is None
    else:
        percent = f"{100 * abs(least - STA) / STA:.1f}%"
        assert reason == (f"the bench is right down to {least:.3f} ns, {percent} from the STA period "
                          f"1.000 ns, more than 10%")


@pytest.mark.parametrize("least", [1.05, 1.099, 1.101, 1.5, None])
def test_verdict_wrong_at_the_sta_period(least):
    # within 10% or not, a bench wrong at the STA period disagrees
    reason = verdict(STA, [(STA, False), (2.0, True)], least)
    assert reason == "the bench is wrong at the STA period 1.000 ns"


def test_verdict_right_nowhere():
    assert verdict(STA, [(STA, True)], None) == "the bench is right at no period searched"


def test_verdict_of_a_search_started_elsewhere():
    with pytest.raises(ChainError, match="did not start at the STA period"):
        verdict(STA, [(0.5, True), (STA, True)], 0.5)


# ==============================================================================
# Period file
# ==============================================================================

def test_read_periods():
    periods = read_periods(CASES / "periods.json", [TYPICAL, SLOW])
    assert periods[TYPICAL.name]["period_ns"] == 1.449
    assert periods[SLOW.name]["period_ns"] == 5.29


@pytest.mark.parametrize("name, corner, words", [
    ("absent.json",          TYPICAL, "absent.json: No such file"),
    ("periods_garbled.json", TYPICAL, "periods_garbled.json: Expecting"),
    ("periods.json",         Corner("typ_1p00V_25C", "tt", 1.0, 25.0), "no period of typ_1p00V_25C"),
    ("periods_bad.json",     Corner("slow_0p90V_125C", "ss", 0.9, 125.0), "no period of slow_0p90V_125C"),
    ("periods_bad.json",     Corner("slow_1p08V_125C", "ss", 1.08, 125.0), "no period of slow_1p08V_125C"),
    ("periods_bad.json",     TYPICAL, "period of typ_1p20V_25C is 0.0"),
    ("periods_bad.json",     Corner("typ_1p00V_25C", "tt", 1.0, 25.0), "period of typ_1p00V_25C is -2.737"),
])
def test_read_periods_refused(name, corner, words):
    with pytest.raises(ChainError, match=re.escape(words)):
        read_periods(CASES / name, [corner])


# ==============================================================================
# Bench figures of synthetic chain records
# ==============================================================================

VDD        = 1.2
PERIOD     = 1000     # ps
RISE       = 200      # ps into each period, bench CLK 50% rise
FALL       = 700      # ps into each period, bench CLK 50% fall
WIRE       = 5        # ps, bench CLK to u1/CLK
CLKO_RISE  = 120      # ps, each stage's CLK rise to its CLKO rise
CLKO_FALL  = 60       # ps, and fall to fall
PS         = 1e-12

# One cycle's levels, the low and high outputs taken at each stage's own CLK fall.
CYCLE = dict(a=1, low=0.2 * VDD, high=VDD - 0.02, clko=VDD)


def sample(corners, times):
    """Piecewise-linear wave through CORNERS (ps, V), held flat beyond its ends."""
    xs = [t for t, _ in corners]
    assert all(a < b for a, b in zip(xs, xs[1:])), corners
    values = []
    for t in times:
        index = bisect_right(xs, t)
        if index == 0:
            values.append(corners[0][1])
        elif index == len(xs):
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = corners[index - 1], corners[index]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def pulse(rise, fall, high=VDD):
    return [(rise - 10, 0.0), (rise + 10, high), (fall - 10, high), (fall + 10, 0.0)]


def level(cycle, name, stage):
    value = cycle[name]
    return value.get(stage, CYCLE[name]) if isinstance(value, dict) else value


def chain_bench(*changes):
    """A chain record of one cycle per entry of CHANGES, each a dict over CYCLE.

    A level may be given for one stage as {stage: value}.
    """
    cycles = [dict(CYCLE, **change) for change in changes]
    count = len(cycles)
    waves = {"v(clk)": [(0, 0.0)], "v(a)": [(0, VDD if cycles[0]["a"] else 0.0)],
             "v(a_n)": [(0, 0.0 if cycles[0]["a"] else VDD)]}
    for stage in CHAIN_STAGES:
        waves |= {f"v(xchain.{stage}__clk)": [(0, 0.0)],
                  f"v(xchain.{stage}__y)": [(0, VDD)], f"v(xchain.{stage}__y_n)": [(0, VDD)]}
    clko = waves[f"v(xchain.{CHAIN_STAGES[-1]}__clko)"] = [(0, 0.0)]

    for k, cycle in enumerate(cycles):
        start = k * PERIOD
        waves["v(clk)"] += pulse(start + RISE, start + FALL)

        # inputs change in the middle of precharge
        if k:
            was, now = cycles[k - 1]["a"], cycle["a"]
            waves["v(a)"] += [(start - 60, was * VDD), (start - 40, now * VDD)]
            waves["v(a_n)"] += [(start - 60, (1 - was) * VDD), (start - 40, (1 - now) * VDD)]

        # stages
        for index, stage in enumerate(CHAIN_STAGES):
            rise = start + RISE + WIRE + index * CLKO_RISE
            fall = start + FALL + WIRE + index * CLKO_FALL
            waves[f"v(xchain.{stage}__clk)"] += pulse(rise, fall)
            y, y_n = f"v(xchain.{stage}__y)", f"v(xchain.{stage}__y_n)"
            low, high = (y, y_n) if cycle["a"] == 0 else (y_n, y)
            low_level, high_level = level(cycle, "low", stage), level(cycle, "high", stage)
            waves[low] += [(rise + 40, VDD), (rise + 60, low_level), (fall + 30, low_level), (fall + 50, VDD)]
            waves[high] += [(fall - 40, VDD), (fall - 20, high_level), (fall + 20, high_level), (fall + 40, VDD)]

        # last stage's CLKO
        clko += pulse(rise + CLKO_RISE, fall + CLKO_FALL, cycle["clko"])

    end = count * PERIOD
    times = set(range(0, end + 1, 5))
    for corners in waves.values():
        times.update(t for t, _ in corners if 0 <= t <= end)
    times = sorted(times)
    columns = {"time": [t * PS for t in times], "v(vdd)": [VDD] * len(times)}
    for name, corners in waves.items():
        columns[name] = sample(corners, times)
    return Table(columns, "chain.txt")


def test_synthetic_record_has_the_bench_columns():
    assert set(chain_bench({}, {}).columns) == set(CHAIN_COLUMNS)


def test_right_chain():
    figures = chain_figures(chain_bench({}, dict(a=0, high={"u3": VDD - 0.07})))
    assert {name: figures[name] for name in ("ok", "right", "cycles")} == {"ok": 1, "right": 2, "cycles": 2}
    # u3's high output in cycle 2 sits lowest, 0.07 V under vdd
    assert figures["high_drop_v"] == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("change, right", [
    # u2's low output, its high one lifted so that the swing alone passes
    (dict(low={"u2": 0.45 * VDD}, high={"u2": 1.08 * VDD}), 1),
    (dict(low={"u2": 0.39 * VDD}, high={"u2": 1.08 * VDD}), 2),
    # u2's swing
    (dict(high={"u2": 0.2 * VDD + 0.55 * VDD}), 1),
    (dict(high={"u2": 0.2 * VDD + 0.61 * VDD}), 2),
    # u4's CLKO
    (dict(clko=0.85 * VDD), 1),
    (dict(clko=0.91 * VDD), 2),
])
def test_chain_in_the_second_cycle(change, right):
    figures = chain_figures(chain_bench({}, dict(a=0, **change)))
    assert figures["right"] == right
    assert figures["ok"] == int(right == 2)


def test_wrong_chain_in_the_first_cycle():
    figures = chain_figures(chain_bench(dict(low={"u3": 0.45 * VDD}, high={"u3": 1.08 * VDD}), dict(a=0)))
    assert (figures["ok"], figures["right"]) == (0, 1)


def test_drop_of_a_narrow_swing():
    # u2's high output at 0.75 x vdd is the worst, 0.3 V under vdd
    figures = chain_figures(chain_bench({}, dict(a=0, high={"u2": 0.75 * VDD})))
    assert figures["ok"] == 0
    assert figures["high_drop_v"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("column", ["v(xchain.u2__y)", "v(xchain.u4__clko)", "v(a_n)", "v(vdd)"])
def test_missing_column(column):
    table = chain_bench({}, dict(a=0))
    del table.columns[column]
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")):
        chain_figures(table)


def test_stage_that_never_clocks():
    table = chain_bench({}, dict(a=0))
    table.columns["v(xchain.u3__clk)"] = [0.0] * len(table.time)
    figures = chain_figures(table)
    assert (figures["ok"], figures["right"]) == (0, 0)
    assert not math.isinf(figures["high_drop_v"])


# ==============================================================================
# Misses listed in the pending list
# ==============================================================================

TYP_1P00 = Corner("typ_1p00V_25C", "tt", 1.0, 25.0)


def test_listed_rows_are_read_by_corner():
    listed = chain.read_listed(CASES / "pending.txt")
    assert sorted(listed) == ["slow_0p90V_125C", "typ_1p00V_25C"]
    assert listed["slow_0p90V_125C"] == "the bench is right down to 4.133 ns"


def test_missing_pending_list_fails():
    with pytest.raises(ChainError, match="nowhere.txt"):
        chain.read_listed(CASES / "nowhere.txt")


def test_listed_miss_does_not_gate():
    listed = chain.read_listed(CASES / "pending.txt")
    lines, gating = chain.judge([("slow_0p90V_125C", "21.9% away")], [SLOW, TYP_1P00], listed)
    assert gating == ["typ_1p00V_25C"]
    assert lines[0].startswith("MISS slow_0p90V_125C: 21.9% away")
    assert "must leave" in lines[1]


def test_unlisted_disagreement_gates():
    listed = chain.read_listed(CASES / "pending.txt")
    failures = [("typ_1p20V_25C", "37.5% away"), ("slow_0p90V_125C", "21.9% away"), ("typ_1p00V_25C", "16% away")]
    lines, gating = chain.judge(failures, [TYPICAL, SLOW, TYP_1P00], listed)
    assert gating == ["typ_1p20V_25C"]
    assert lines[0] == "FAIL typ_1p20V_25C: 37.5% away"
    assert [line.split()[0] for line in lines[1:]] == ["MISS", "MISS"]


def test_agreeing_corners_with_no_row_pass():
    lines, gating = chain.judge([], [TYPICAL], {})
    assert (lines, gating) == ([], [])
