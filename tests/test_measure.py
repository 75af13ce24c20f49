# ==============================================================================
# tests/test_measure.py : bench figures from hand-built waveforms
# ==============================================================================

import math
import re
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

from lustick.measure import (COMPLETION_COLUMNS, MeasureError, Table, buf_figures, cascade_figures,
                             completion_figures, crossing, crossings, main, read_table, value_at)

ROOT = Path(__file__).resolve().parents[1]

VDD    = 1.2
HALF   = 0.5 * VDD
LEVEL  = 0.7 * VDD
PERIOD = 1000     # ps
RISE   = 200      # ps into each period, CLK 50% rise
FALL   = 700      # ps into each period, CLK 50% fall
PS     = 1e-12

BUF_FIGURES = ["swing_frac", "high_drop_v", "discharge_all", "fall_spread_pct", "rise_spread_pct",
               "clko_rail_frac", "kit_delay_ps", "ratio_kit"]


# ==============================================================================
# Waveform builders
# ==============================================================================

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


def table_of(waves, count, path="bench.txt"):
    """Sample every wave at every corner and on a 25 ps grid, so the record is exact."""
    end = count * PERIOD
    times = set(range(0, end + 1, 25))
    for corners in waves.values():
        times.update(t for t, _ in corners if 0 <= t <= end)
    times = sorted(times)
    columns = {"time": [t * PS for t in times], "v(vdd)": [VDD] * len(times)}
    for name, corners in waves.items():
        columns[name] = sample(corners, times)
    return Table(columns, path)


def clock(count, delay=0):
    corners = [(0, 0.0)]
    for k in range(count):
        rise, fall = k * PERIOD + RISE + delay, k * PERIOD + FALL + delay
        corners += [(rise - 10, 0.0), (rise + 10, VDD), (fall - 10, VDD), (fall + 10, 0.0)]
    return corners


def inputs(patterns, splits=None):
    """v(a) and v(a_n): both high in precharge, the low side at 0.40 x vdd in evaluation."""
    a, a_n = [(0, VDD)], [(0, VDD)]
    for k, value in enumerate(patterns):
        split = None if splits is None else splits[k]
        low = 0.4 * VDD
        high = VDD - 0.1 if split is None else low + split
        levels = (high, low) if value else (low, high)
        rise, fall = k * PERIOD + RISE, k * PERIOD + FALL
        for wave, level in zip((a, a_n), levels):
            wave += [(rise - 150, VDD), (rise - 100, level), (fall + 50, level), (fall + 100, VDD)]
    return a, a_n


BUF_CYCLE = dict(
    a=0, swap=False, split=None,
    fall=100, rise=60, low=0.24,
    high_end=VDD, lift=0.0, lift_at=20, dip=0.03,
    completion=40, reset=30, clko_high=VDD, clko_low=0.0,
    kit=50,
)


def buf_bench(*changes, clko_start=0.0, path="buf.txt"):
    """A buffer record of one cycle per entry of CHANGES, each a dict over BUF_CYCLE."""
    cycles = [dict(BUF_CYCLE, **change) for change in changes]
    count = len(cycles)
    a, a_n = inputs([cycle["a"] for cycle in cycles], [cycle["split"] for cycle in cycles])
    y, y_n = [(0, VDD)], [(0, VDD)]
    clko, kout = [(0, clko_start)], [(0, VDD)]
    previous_low = clko_start
    for k, cycle in enumerate(cycles):
        rise, fall = k * PERIOD + RISE, k * PERIOD + FALL

        # outputs
        y_discharges = (cycle["a"] == 0) != cycle["swap"]
        discharging, staying = (y, y_n) if y_discharges else (y_n, y)
        fall_at, rise_at, low = rise + cycle["fall"], fall + cycle["rise"], cycle["low"]
        discharging += [(fall_at - 10, VDD), (fall_at, LEVEL), (fall_at + 10, low),
                        (rise_at - 10, low), (rise_at, LEVEL), (rise_at + 10, VDD)]
        lift_at = rise + cycle["lift_at"]
        staying += [(rise, VDD),
                    (lift_at - 10, VDD), (lift_at, VDD + cycle["lift"]), (lift_at + 10, VDD),
                    (rise + 250, VDD - cycle["dip"]), (rise + 300, VDD),
                    (fall - 50, VDD), (fall, cycle["high_end"]), (fall + 50, VDD)]

        # completion output
        if cycle["completion"] is not None:
            up, down = rise + cycle["completion"], fall + cycle["reset"]
            clko += [(up - 10, previous_low), (up, HALF), (up + 10, cycle["clko_high"]),
                     (down - 10, cycle["clko_high"]), (down, HALF), (down + 10, cycle["clko_low"])]
            previous_low = cycle["clko_low"]

        # kit inverter
        if cycle["kit"] is not None:
            kout += [(rise + cycle["kit"] - 10, VDD), (rise + cycle["kit"], HALF),
                     (rise + cycle["kit"] + 10, 0.0), (fall + 30, 0.0), (fall + 50, VDD)]

    waves = {"v(clk)": clock(count), "v(a)": a, "v(a_n)": a_n, "v(y)": y, "v(y_n)": y_n,
             "v(clko)": clko, "v(kout)": kout}
    return table_of(waves, count, path)


CASCADE_CYCLE = dict(a=0, swap=False, clk3=True, clk3_fall=80, peak=VDD, late_peak=False,
                     low=0.1, high=VDD)


def cascade_bench(*changes, path="buf_cascade.txt"):
    """A record of the three-stage chain, with clk2 and clk3 40 ps and 80 ps after the bench clock."""
    cycles = [dict(CASCADE_CYCLE, **change) for change in changes]
    count = len(cycles)
    a, a_n = inputs([cycle["a"] for cycle in cycles])
    clk3 = [(0, 0.0)]
    y3, y3_n, clko3 = [(0, VDD)], [(0, VDD)], [(0, 0.0)]
    for k, cycle in enumerate(cycles):
        if not cycle["clk3"]:
            continue
        rise = k * PERIOD + RISE + 80
        fall = k * PERIOD + FALL + cycle["clk3_fall"]
        clk3 += [(rise - 10, 0.0), (rise + 10, VDD)]
        if fall < count * PERIOD:
            clk3 += [(fall - 10, VDD), (fall + 10, 0.0)]
        else:
            # clk3 stays high, and the outputs precharge just before the record ends
            fall = count * PERIOD - 70

        # outputs
        y3_low = (cycle["a"] == 0) != cycle["swap"]
        low, high = (y3, y3_n) if y3_low else (y3_n, y3)
        for wave, level in ((low, cycle["low"]), (high, cycle["high"])):
            wave += [(rise + 40, VDD), (rise + 90, level), (fall + 20, level), (fall + 60, VDD)]

        # completion output
        if cycle["late_peak"]:
            clko3 += [(rise + 20, 0.0), (rise + 60, HALF), (fall + 10, HALF), (fall + 20, VDD),
                      (fall + 40, 0.0)]
        else:
            clko3 += [(rise + 20, 0.0), (rise + 60, cycle["peak"]), (fall + 10, cycle["peak"]),
                      (fall + 30, 0.0)]

    waves = {"v(clk)": clock(count), "v(a)": a, "v(a_n)": a_n, "v(clk2)": clock(count, 40),
             "v(clk3)": clk3, "v(y3)": y3, "v(y3_n)": y3_n, "v(clko3)": clko3}
    return table_of(waves, count, path)


def write_wrdata(path, table):
    """The table as ngspice's wrdata prints it with wr_vecnames and wr_singlescale."""
    names = list(table.columns)
    lines = [" " + " ".join(f"{name:<14}" for name in names)]
    for row in zip(*table.columns.values()):
        lines.append(" " + " ".join(f"{value:.7e}".ljust(14) for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def only(table, names):
    """The table cut down to the columns NAMES."""
    return Table({name: table[name] for name in names}, table.path)


def ending_at(table, stop):
    """The table with every sample after STOP ps left out."""
    keep = sum(t <= stop * PS for t in table.time)
    return Table({name: values[:keep] for name, values in table.columns.items()}, table.path)


# ==============================================================================
# Interpolation and crossings
# ==============================================================================

def test_value_at_interpolates_and_holds_the_ends():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert value_at(times, values, 0.25) == pytest.approx(0.25)
    assert value_at(times, values, 1.5) == pytest.approx(0.5)
    assert value_at(times, values, -1.0) == 0.0
    assert value_at(times, values, 3.0) == 0.0


def test_crossing_interpolates_within_its_window():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing(times, values, 0.25) == pytest.approx(0.25)
    assert crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert crossing(times, values, 0.25, start=0.5) == pytest.approx(2.25)
    assert crossing(times, values, 0.25, start=0.5, stop=2.0) is None
    assert crossing(times, values, 2.0) is None


def test_touching_the_level_from_above_is_no_crossing():
    times, values = [0.0, 1.0, 2.0], [1.0, 0.5, 1.0]
    assert crossings(times, values, 0.5) == []
    assert crossing(times, values, 0.5, rising=False) is None


# ==============================================================================
# Reader
# ==============================================================================

def test_reader_returns_columns_by_name(tmp_path):
    path = tmp_path / "buf.txt"
    path.write_text(" time           V(A)           v(b)\n"
                    " 0.0000000e+00  0.0000000e+00  0.0000000e+00\n"
                    " 3.0000000e-13  0.0000000e+00  1.2000000e-01\n\n")
    table = read_table(path, ("v(a)", "v(b)"))
    assert table.time == [0.0, 3e-13]
    assert table["v(a)"] == [0.0, 0.0]
    assert table["v(b)"] == [0.0, 0.12]


def test_reader_skips_comment_lines_above_the_header(tmp_path):
    path = tmp_path / "buf.txt"
    path.write_text("* wrdata of benches/buf.sp\n"
                    "*\n"
                    " time           V(A)\n"
                    " 0.0000000e+00  0.0000000e+00\n"
                    " 3.0000000e-13  1.2000000e-01\n")
    table = read_table(path, ("v(a)",))
    assert table.header_line == 3
    assert table.time == [0.0, 3e-13]
    assert table["v(a)"] == [0.0, 0.12]


@pytest.mark.parametrize("text, where, words", [
    ("",                                             ":",   "empty file"),
    ("\n  \n",                                       ":",   "empty file"),
    ("* buf.sp\n* only comments\n",                  ":",   "empty file"),
    ("0 1\n1 2\n",                                   ":1:", "no header"),
    ("time v(a)\n0 1\n1 2\n",                        ":1:", "v(b)"),
    ("* buf.sp\ntime v(a)\n0 1\n1 2\n",              ":2:", "no column v(b)"),
    ("time v(a) v(b) v(a)\n0 1 2 3\n1 2 3 4\n",      ":1:", "column v(a) appears twice"),
    ("time V(A) v(b) v(a)\n0 1 2 3\n1 2 3 4\n",      ":1:", "column v(a) appears twice"),
    ("time v(a) v(b)\n* ran buf.sp\n0 1 2\n1 2 3\n", ":2:", "time is '*'"),
    ("time v(a) v(b)\n0 1 2\n* ran buf.sp\n1 2 3\n", ":3:", "time is '*'"),
    ("time v(a) v(b)\n0 1 2\n1 2\n",                 ":3:", "2 fields"),
    ("time v(a) v(b)\n0 1 2\n1 2 1.0e-3x\n",         ":3:", "1.0e-3x"),
    ("time v(a) v(b)\n0 1 2\n1 nan 2\n",             ":3:", "nan"),
    ("time v(a) v(b)\n0 1 2\n1 2 -inf\n",            ":3:", "-inf"),
    ("time v(a) v(b)\n0 1 2\n",                      ":2:", "1 data rows"),
    ("time v(a) v(b)\n",                             ":1:", "0 data rows"),
    ("time v(a) v(b)\n0 1 2\n1 1 2\n1 1 2\n",        ":4:", "does not increase"),
    ("time v(a) v(b)\n0 1 2\n2 1 2\n1 1 2\n",        ":4:", "does not increase"),
])
def test_reader_refuses(tmp_path, text, where, words):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError) as caught:
        read_table(path, ("v(a)", "v(b)"))
    message = str(caught.value)
    assert message.startswith(f"{path}{where}") and words in message
    assert "\n" not in message


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        read_table(tmp_path / "absent.txt")


# ==============================================================================
# Buffer figures
# ==============================================================================

def test_buf_figures_by_hand():
    table = buf_bench(
        dict(a=0, fall=100, rise=60, kit=50, low=0.24),
        dict(a=1, fall=110, rise=60, kit=55, low=0.36,
             clko_high=VDD - 0.03, clko_low=0.06, dip=0.05),
        dict(a=0, fall=90, rise=66, kit=50, low=0.24, clko_low=0.5),
        clko_start=0.3)
    figures = buf_figures(table)
    assert list(figures) == BUF_FIGURES
    assert figures.missing == {}
    assert figures["swing_frac"] == pytest.approx((VDD - 0.36) / VDD)
    assert figures["high_drop_v"] == pytest.approx(0.05)
    assert figures["discharge_all"] == 1
    assert figures["fall_spread_pct"] == pytest.approx(100 * 20 / 100)
    assert figures["rise_spread_pct"] == pytest.approx(100 * 6 / 62)
    # the clko_start level ends no precharge and the last cycle's low ends none either
    assert figures["clko_rail_frac"] == pytest.approx(0.06 / VDD)
    assert figures["kit_delay_ps"] == pytest.approx(55)
    assert figures["ratio_kit"] == pytest.approx(110 / 55)


@pytest.mark.parametrize("figure, key, first, second, expected", [
    ("swing_frac",      "low",       0.24, 0.36,       (VDD - 0.36) / VDD),
    ("high_drop_v",     "dip",       0.03, 0.08,       0.08),
    ("fall_spread_pct", "fall",      100,  120,        100 * 20 / 110),
    ("rise_spread_pct", "rise",      60,   90,         100 * 30 / 75),
    ("kit_delay_ps",    "kit",       50,   65,         65),
    ("ratio_kit",       "fall",      100,  130,        130 / 50),
    ("clko_rail_frac",  "clko_high", VDD,  VDD - 0.07, 0.07 / VDD),
    ("clko_rail_frac",  "clko_low",  0.0,  0.08,       0.08 / VDD),
])
@pytest.mark.parametrize("order", ["first", "second"])
def test_buf_greatest_and_least_in_either_order(figure, key, first, second, expected, order):
    values = (first, second) if order == "first" else (second, first)
    changes = [{key: value} for value in values]
    if key == "clko_low":
        changes.append({})    # the last low ends no precharge
    figures = buf_figures(buf_bench(*changes))
    assert figures[figure] == pytest.approx(expected)


@pytest.mark.parametrize("figure, key, extreme, others, expected", [
    ("swing_frac",    "low",      0.36,          (0.24, 0.30),     (VDD - 0.36) / VDD),
    ("high_drop_v",   "dip",      0.08,          (0.03, 0.05),     0.08),
    ("discharge_all", "low",      LEVEL + 0.001, (0.24, 0.30),     0),
    ("discharge_all", "high_end", LEVEL - 0.001, (VDD, VDD - 0.05), 0),
])
@pytest.mark.parametrize("place", [0, 1, 2])
def test_buf_extreme_in_any_of_three_cycles(figure, key, extreme, others, expected, place):
    values = list(others)
    values.insert(place, extreme)
    changes = [{key: value, "a": k % 2} for k, value in enumerate(values)]
    figures = buf_figures(buf_bench(*changes))
    assert figures[figure] == pytest.approx(expected)


@pytest.mark.parametrize("lift, lift_at, expected", [
    (0.05, 20,  0.05 + 0.03),     # coupled above vdd just after the clock edge
    (0.0,  20,  0.03),
    (0.05, 100, 0.03),            # too late to set the reference
])
def test_high_drop_reference(lift, lift_at, expected):
    figures = buf_figures(buf_bench({}, dict(lift=lift, lift_at=lift_at)))
    assert figures["high_drop_v"] == pytest.approx(expected)


@pytest.mark.parametrize("lift_at, expected", [
    (45, 0.05 + 0.03),      # peak 5 ps inside the window
    (55, 0.025 + 0.03),     # window closes halfway up the rise
    (61, 0.03),             # rise starts 1 ps after the window closes
])
def test_lift_window_closing_edge(lift_at, expected):
    # The lift is a triangle 10 ps either side of its peak, so only its rising side meets the
    # window's closing edge, 50 ps after the CLK rise.
    figures = buf_figures(buf_bench({}, dict(lift=0.05, lift_at=lift_at)))
    assert figures["high_drop_v"] == pytest.approx(expected)


def test_high_drop_from_vdd_when_precharge_falls_short():
    table = buf_bench({}, {})
    table.columns["v(vdd)"] = [VDD + 0.05] * len(table.time)
    figures = buf_figures(table)
    assert figures["high_drop_v"] == pytest.approx(0.05 + 0.03)


@pytest.mark.parametrize("change, expected", [
    (dict(low=LEVEL - 0.001),      1),
    (dict(low=LEVEL + 0.001),      0),
    (dict(high_end=LEVEL + 0.001), 1),
    (dict(high_end=LEVEL - 0.001), 0),
])
def test_discharge_threshold(change, expected):
    figures = buf_figures(buf_bench({}, change))
    assert figures["discharge_all"] == expected


@pytest.mark.parametrize("a", [0, 1])
def test_swapped_sense_fails_discharge(a):
    figures = buf_figures(buf_bench(dict(a=a), dict(a=a, swap=True)))
    assert figures["discharge_all"] == 0
    assert {"fall_spread_pct", "ratio_kit"} <= set(figures.missing)
    assert ("v(y)" if a == 0 else "v(y_n)") in figures.missing["fall_spread_pct"]


@pytest.mark.parametrize("a", [0, 1])
def test_swapped_sense_in_every_cycle_reads_negative(a):
    table = buf_bench(dict(a=a, swap=True, low=0.24), dict(a=1 - a, swap=True, low=0.36))
    figures = buf_figures(table)
    assert figures["swing_frac"] == pytest.approx((0.24 - VDD) / VDD)
    assert figures["discharge_all"] == 0


@pytest.mark.parametrize("place", [0, 1, 2])
def test_swapped_sense_in_one_cycle_is_the_least_swing(place):
    changes = [dict(a=k % 2) for k in range(3)]
    changes[place].update(swap=True, low=0.30)
    figures = buf_figures(buf_bench(*changes))
    assert figures["swing_frac"] == pytest.approx((0.30 - VDD) / VDD)
    assert figures["discharge_all"] == 0


def test_input_separation_threshold():
    buf_figures(buf_bench({}, dict(split=0.2 * VDD + 0.001)))
    with pytest.raises(MeasureError, match="cycle 2"):
        buf_figures(buf_bench({}, dict(split=0.2 * VDD - 0.001)))


def test_missing_crossing_leaves_other_figures():
    figures = buf_figures(buf_bench({}, dict(kit=None), {}))
    assert set(figures.missing) == {"kit_delay_ps", "ratio_kit"}
    assert figures.missing["kit_delay_ps"].endswith(" in cycle 2 (CLK rises at 1.2000 ns)")
    assert list(figures) == BUF_FIGURES[:-2]
    assert figures["discharge_all"] == 1 and figures["fall_spread_pct"] == pytest.approx(0)


def test_buf_needs_two_cycles_and_a_supply():
    with pytest.raises(MeasureError, match="completes 1 of"):
        buf_figures(buf_bench({}))
    table = buf_bench({}, {})
    table.columns["v(vdd)"] = [0.0] * len(table.time)
    with pytest.raises(MeasureError, match="not positive"):
        buf_figures(table)


def test_buf_needs_every_column():
    table = buf_bench({}, {})
    del table.columns["v(kout)"]
    with pytest.raises(MeasureError, match=r"v\(kout\)"):
        buf_figures(table)


# ==============================================================================
# Completion figures
# ==============================================================================

def test_completion_figures_by_hand():
    table = buf_bench(dict(completion=40, reset=30),
                      dict(a=1, completion=45, reset=30, clko_high=VDD - 0.03, clko_low=0.06),
                      dict(completion=40, reset=35))
    figures = completion_figures(only(table, COMPLETION_COLUMNS))
    assert list(figures) == ["t_c_ps", "t_r_ps"]
    assert figures.missing == {}
    assert figures["t_c_ps"] == pytest.approx(45)
    assert figures["t_r_ps"] == pytest.approx(35)


@pytest.mark.parametrize("figure, key, first, second, expected", [
    ("t_c_ps", "completion", 40, 70, 70),
    ("t_r_ps", "reset",      30, 55, 55),
])
@pytest.mark.parametrize("order", ["first", "second"])
def test_completion_greatest_in_either_order(figure, key, first, second, expected, order):
    values = (first, second) if order == "first" else (second, first)
    figures = completion_figures(buf_bench(*({key: value} for value in values)))
    assert figures[figure] == pytest.approx(expected)


def test_completion_names_the_peak_where_clko_never_rises():
    clko = [(0, 0.0),
            (230, 0.0), (250, VDD), (720, VDD), (740, 0.0),          # cycle 1
            (1250, 0.0), (1400, 0.45), (1700, 0.30), (1800, 0.0),    # cycle 2, short of half vdd
            (2230, 0.0), (2250, VDD), (2720, VDD), (2740, 0.0)]      # cycle 3
    figures = completion_figures(table_of({"v(clk)": clock(3), "v(clko)": clko}, 3))
    assert figures == {}
    assert set(figures.missing) == {"t_c_ps", "t_r_ps"}
    assert figures.missing["t_c_ps"] == ("v(clko) peaks at 0.45 V (0.375 x vdd) "
                                         "in cycle 2 (CLK rises at 1.2000 ns)")
    assert figures.missing["t_r_ps"].endswith(" in cycle 2 (CLK rises at 1.2000 ns)")


def test_completion_names_a_clko_that_never_reset():
    clko = [(0, 0.0),
            (230, 0.0), (250, VDD),                                   # cycle 1, then stays high
            (2230, VDD), (2250, VDD), (2720, VDD), (2740, 0.0)]
    figures = completion_figures(table_of({"v(clk)": clock(3), "v(clko)": clko}, 3))
    assert figures.missing["t_c_ps"] == ("v(clko) is still at 1.2 V when CLK rises "
                                         "in cycle 2 (CLK rises at 1.2000 ns), and in 1 more cycle")


def test_clko_never_rising_leaves_the_buffer_figures():
    table = buf_bench({}, dict(completion=None), {})
    assert set(completion_figures(table).missing) == {"t_c_ps", "t_r_ps"}
    figures = buf_figures(table)
    assert list(figures) == BUF_FIGURES and figures.missing == {}


def test_completion_refuses_too_few_cycles():
    with pytest.raises(MeasureError, match="completes 1 of"):
        completion_figures(only(buf_bench({}), COMPLETION_COLUMNS))


@pytest.mark.parametrize("name", COMPLETION_COLUMNS[1:])
def test_completion_needs_every_column(name):
    names = [other for other in COMPLETION_COLUMNS if other != name]
    with pytest.raises(MeasureError, match=re.escape(f"no column {name} ")):
        completion_figures(only(buf_bench({}, {}), names))


# ==============================================================================
# Clock cycles
# ==============================================================================

def test_record_ending_with_clk_high_leaves_out_that_cycle():
    whole = buf_bench(dict(completion=40, kit=50), dict(a=1, completion=45, kit=55),
                      dict(completion=90, kit=95))
    assert completion_figures(whole)["t_c_ps"] == pytest.approx(90)
    assert buf_figures(whole)["kit_delay_ps"] == pytest.approx(95)

    # the record stops 300 ps into the third evaluation
    cut = ending_at(whole, 2 * PERIOD + 500)
    assert cut["v(clk)"][-1] == VDD
    completion = completion_figures(cut)
    assert completion == pytest.approx({"t_c_ps": 45, "t_r_ps": 30})
    assert completion.missing == {}
    figures = buf_figures(cut)
    assert figures.missing == {}
    assert figures["kit_delay_ps"] == pytest.approx(55)


# ==============================================================================
# Cascade figures
# ==============================================================================

def test_cascade_right():
    figures = cascade_figures(cascade_bench({}, dict(a=1), {}))
    assert figures == {"cascade_ok": 1, "cascade_right": 3, "cascade_cycles": 3}


@pytest.mark.parametrize("change, right", [
    (dict(low=0.4 * VDD - 0.001), True),
    (dict(low=0.4 * VDD + 0.001), False),
    (dict(high=VDD - 0.1 + 0.001), True),
    (dict(high=VDD - 0.1 - 0.001), False),
    (dict(peak=0.9 * VDD + 0.001), True),
    (dict(peak=0.9 * VDD - 0.001), False),
    (dict(late_peak=True), False),
    (dict(swap=True), False),
    (dict(a=1, swap=True), False),
    (dict(clk3=False), False),
    (dict(clk3_fall=520), False),     # clk3 falls after the next bench clock rise
])
def test_cascade_thresholds(change, right):
    figures = cascade_figures(cascade_bench({}, change, {}))
    assert figures == {"cascade_ok": int(right), "cascade_right": 2 + right, "cascade_cycles": 3}


def test_cascade_last_clk3_must_fall():
    figures = cascade_figures(cascade_bench({}, dict(clk3_fall=math.inf)))
    assert figures == {"cascade_ok": 0, "cascade_right": 1, "cascade_cycles": 2}


def test_cascade_refuses_few_cycles_and_garbled_stimulus():
    with pytest.raises(MeasureError, match="completes 1 of"):
        cascade_figures(cascade_bench({}))
    table = cascade_bench({}, {})
    table.columns["v(a_n)"] = table.columns["v(a)"]
    with pytest.raises(MeasureError, match="cycle 1"):
        cascade_figures(table)


# ==============================================================================
# Command line
# ==============================================================================

def run_cli(*arguments, **environment):
    return subprocess.run([sys.executable, "-m", "lustick.measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment or None, timeout=30)


@pytest.mark.parametrize("bench, record", [
    ("buf",            "buf.txt"),
    ("buf_completion", "buf.txt"),
    ("buf_cascade",    "buf_cascade.txt"),
])
def test_cli_missing_file(tmp_path, bench, record):
    result = run_cli(bench, "--dir", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and str(tmp_path / record) in result.stderr


def test_cli_good_buf(tmp_path):
    write_wrdata(tmp_path / "buf.txt", buf_bench(dict(fall=100), dict(a=1, fall=120)))
    result = run_cli("buf", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == BUF_FIGURES
    printed = dict(line.split(" = ") for line in lines)
    assert printed["discharge_all"] == "1"
    assert float(printed["fall_spread_pct"]) == pytest.approx(100 * 20 / 110, rel=1e-5)
    assert float(printed["ratio_kit"]) == pytest.approx(120 / 50, rel=1e-5)


def test_cli_completion_reads_the_buffer_record(tmp_path):
    write_wrdata(tmp_path / "buf.txt", buf_bench(dict(completion=40, reset=30),
                                                 dict(a=1, completion=45, reset=35)))
    result = run_cli("buf_completion", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["t_c_ps", "t_r_ps"]
    assert float(printed["t_c_ps"]) == pytest.approx(45, rel=1e-5)
    assert float(printed["t_r_ps"]) == pytest.approx(35, rel=1e-5)


def test_cli_cascade_from_signoff_dir(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "buf_cascade.txt", cascade_bench({}, dict(a=1)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["buf_cascade"]) == 0
    assert capsys.readouterr().out == "cascade_ok = 1\ncascade_right = 2\ncascade_cycles = 2\n"


def test_cli_missing_crossing_prints_the_rest(tmp_path, capsys):
    path = write_wrdata(tmp_path / "buf.txt", buf_bench({}, dict(kit=None)))
    assert main(["buf", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert [line.split(" = ")[0] for line in out.splitlines()] == BUF_FIGURES[:-2]
    assert "discharge_all = 1" in out
    assert len(err.splitlines()) == 1
    reason = "v(kout) does not fall through 0.6 V in cycle 2 (CLK rises at 1.2000 ns)"
    assert err == (f"lustick.measure: {path}: not measured: "
                   f"kit_delay_ps, as {reason}; ratio_kit, as {reason}\n")


def test_cli_missing_completion_on_one_line(tmp_path, capsys):
    path = write_wrdata(tmp_path / "buf.txt", buf_bench({}, dict(completion=None), {}))
    assert main(["buf_completion", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    where = "in cycle 2 (CLK rises at 1.2000 ns)"
    assert err == (f"lustick.measure: {path}: not measured: "
                   f"t_c_ps, as v(clko) peaks at 0 V (0.000 x vdd) {where}; "
                   f"t_r_ps, as v(clko) does not fall through 0.6 V {where}\n")


def test_cli_garbled_line(tmp_path, capsys):
    path = write_wrdata(tmp_path / "buf.txt", buf_bench({}, {}))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["buf", "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and f"{path}:6:" in err and len(err.splitlines()) == 1


def test_cli_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as caught:
        main(["buf"])
    assert caught.value.code != 0

