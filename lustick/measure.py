# ==============================================================================
# lustick/measure.py : ngspice waveforms to bench figures
# ==============================================================================

import argparse
import math
import os
import statistics
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

PS = 1e12

CLOCK_LEVEL    = 0.50     # of vdd, every clock and CLKO crossing
DELAY_LEVEL    = 0.70     # of vdd, output delays and the discharge test
INPUT_SPLIT    = 0.20     # of vdd, least |v(a) - v(a_n)| at CLK rise
LIFT_WINDOW    = 50e-12   # s after CLK rise that sets the high output's lifted level
CASCADE_LOW    = 0.40     # of vdd, most the low output may hold
CASCADE_MARGIN = 0.10     # V, most the high output may sit below vdd
CLKO_REACH     = 0.90     # of vdd, least CLKO must reach in evaluation
CHAIN_SWING    = 0.60     # of vdd, least high - low of a stage that counts as right

BUF_COLUMNS = ("time", "v(vdd)", "v(clk)", "v(a)", "v(a_n)", "v(y)", "v(y_n)",
               "v(clko)", "v(kout)")
COMPLETION_COLUMNS = ("time", "v(vdd)", "v(clk)", "v(clko)")
CASCADE_COLUMNS = ("time", "v(vdd)", "v(clk)", "v(a)", "v(a_n)", "v(clk2)", "v(clk3)",
                   "v(y3)", "v(y3_n)", "v(clko3)")
CHAIN_STAGES = ("u1", "u2", "u3", "u4")
CHAIN_COLUMNS = ("time", "v(vdd)", "v(clk)", "v(a)", "v(a_n)",
                 *(f"v(xchain.{stage}__{pin})" for stage in CHAIN_STAGES for pin in ("clk", "y", "y_n")),
                 f"v(xchain.{CHAIN_STAGES[-1]}__clko)")


class MeasureError(Exception):
    pass


# ==============================================================================
# Reading wrdata tables
# ==============================================================================

class Table:
    """Columns of one wrdata file, by their lower-case ngspice names."""

    def __init__(self, columns, path="<table>", header_line=1):
        self.columns = {name.lower(): list(values) for name, values in columns.items()}
        self.path = str(path)
        self.header_line = header_line

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        return self.columns[name.lower()]

    def require(self, names):
        for name in names:
            if name.lower() not in self.columns:
                raise MeasureError(f"{self.path}:{self.header_line}: no column {name} in the header")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, required=("time",)):
    path = Path(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    # SPICE comment lines above the header name a committed record's generator
    while numbered and numbered[0][1][0].startswith("*"):
        numbered.pop(0)
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, names = numbered[0]
    names = [name.lower() for name in names]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header line of column names")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}:{header_line}: column {name} appears twice")
    for name in ("time", *required):
        if name.lower() not in names:
            raise MeasureError(f"{path}:{header_line}: no column {name} in the header")

    # rows
    columns = {name: [] for name in names}
    time_index = names.index("time")
    previous = None
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        values = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is '{field}', not a finite number")
            values.append(value)
        time = values[time_index]
        if previous is not None and time <= previous:
            raise MeasureError(f"{path}:{number}: time {time:.8g} does not increase on {previous:.8g}")
        previous = time
        for name, value in zip(names, values):
            columns[name].append(value)

    rows = len(numbered) - 1
    if rows < 2:
        raise MeasureError(f"{path}:{numbered[-1][0]}: {rows} data rows, at least 2 are needed")
    return Table(columns, path, header_line)


# ==============================================================================
# Waveform arithmetic
# ==============================================================================

def value_at(times, values, t):
    """Linear interpolation, held flat beyond either end of the record."""
    index = bisect_right(times, t)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def crossing_time(times, values, index, level):
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(times, values, level):
    """Every crossing of LEVEL in order, as (time, rising)."""
    # A sample exactly at the level counts as above it, so a touch from above is no crossing
    # and the senses always alternate.
    found = []
    above = values[0] >= level
    for index in range(1, len(times)):
        now = values[index] >= level
        if now != above:
            found.append((crossing_time(times, values, index, level), now))
            above = now
    return found


def crossing(times, values, level, rising=True, start=None, stop=None):
    """First crossing of LEVEL in the given sense strictly between START and STOP, or None."""
    start = -math.inf if start is None else start
    stop = math.inf if stop is None else stop
    index = max(1, bisect_right(times, start))
    above = values[index - 1] >= level
    while index < len(times) and times[index - 1] < stop:
        now = values[index] >= level
        if now != above:
            t = crossing_time(times, values, index, level)
            if now == rising and start < t < stop:
                return t
            above = now
        index += 1
    return None


def window(times, values, start, stop):
    """Values at START and STOP and at every sample between them."""
    inside = values[bisect_right(times, start):bisect_left(times, stop)]
    return [value_at(times, values, start), *inside, value_at(times, values, stop)]


def supply(table):
    vdd = statistics.median(table["v(vdd)"])
    if not vdd > 0:
        raise MeasureError(f"{table.path}: v(vdd) has median {vdd:g} V, which is not positive")
    return vdd


def ns(t):
    return f"{t * 1e9:.4f} ns"


# ==============================================================================
# Clock cycles and stimulus
# ==============================================================================

@dataclass
class Cycle:
    number: int
    rise: float
    fall: float
    end: float     # next rise, or inf for the last cycle


def clock_cycles(table, name, vdd):
    times = table.time
    edges = crossings(times, table[name], CLOCK_LEVEL * vdd)
    cycles = []
    for index, (t, rising) in enumerate(edges[:-1]):
        if not rising:
            continue
        fall = edges[index + 1][0]
        end = edges[index + 2][0] if index + 2 < len(edges) else math.inf
        cycles.append(Cycle(len(cycles) + 1, t, fall, end))
    if len(cycles) < 2:
        raise MeasureError(f"{table.path}: {name} completes {len(cycles)} of the 2 cycles needed")
    return cycles


def clocked(table, columns):
    """Times, vdd, the cycles of v(clk) and half vdd, once every column is there."""
    table.require(columns)
    vdd = supply(table)
    return table.time, vdd, clock_cycles(table, "v(clk)", vdd), CLOCK_LEVEL * vdd


def logic_a(table, cycle, vdd):
    """Logic value of A, read from whichever of v(a), v(a_n) is low at the clock rise."""
    a = value_at(table.time, table["v(a)"], cycle.rise)
    a_n = value_at(table.time, table["v(a_n)"], cycle.rise)
    if abs(a - a_n) < INPUT_SPLIT * vdd:
        raise MeasureError(f"{table.path}: cycle {cycle.number} at {ns(cycle.rise)}: v(a) = {a:.4g} V "
                           f"and v(a_n) = {a_n:.4g} V lie within {INPUT_SPLIT:g} x vdd")
    return 1 if a_n < a else 0


# ==============================================================================
# Figures
# ==============================================================================

class Figures(dict):
    """Figures in print order, with the reason for each that could not be taken in MISSING."""

    def __init__(self):
        super().__init__()
        self.missing = {}

    def put(self, name, compute, gaps):
        if gaps:
            more = {1: "", 2: ", and in 1 more cycle"}.get(len(gaps), f", and in {len(gaps) - 1} more cycles")
            self.missing[name] = gaps[0] + more
        else:
            self[name] = compute()


class Delays:
    """Delays of one kind, cycle by cycle, with the reason for each that is missing."""

    def __init__(self):
        self.values = []
        self.gaps = []

    def take(self, t, start, gap):
        if t is None:
            self.gaps.append(gap)
        else:
            self.values.append(t - start)

    def spread_pct(self):
        return 100 * (max(self.values) - min(self.values)) / statistics.mean(self.values)

    def greatest_ps(self):
        return max(self.values) * PS


def buf_figures(table):
    times, vdd, cycles, half = clocked(table, BUF_COLUMNS)
    level = DELAY_LEVEL * vdd
    clko = table["v(clko)"]
    kout = table["v(kout)"]

    swings, drops = [], []
    falls, rises, kit = Delays(), Delays(), Delays()
    discharged = True
    for cycle in cycles:
        if logic_a(table, cycle, vdd) == 0:
            low, high = "v(y)", "v(y_n)"
        else:
            low, high = "v(y_n)", "v(y)"
        discharging, staying = table[low], table[high]

        # levels at the clock fall
        # The swing keeps its sign, so an output pair that discharges the wrong side reads negative.
        low_end = value_at(times, discharging, cycle.fall)
        high_end = value_at(times, staying, cycle.fall)
        swings.append((high_end - low_end) / vdd)
        if not low_end < level <= high_end:
            discharged = False

        # high output in evaluation
        lifted = max(window(times, staying, cycle.rise, cycle.rise + LIFT_WINDOW))
        lowest = min(window(times, staying, cycle.rise, cycle.fall))
        drops.append(max(vdd, lifted) - lowest)

        # delays
        where = f"in cycle {cycle.number} (CLK rises at {ns(cycle.rise)})"
        falls.take(crossing(times, discharging, level, False, cycle.rise, cycle.fall), cycle.rise,
                   f"{low} does not fall through {level:.4g} V before CLK falls {where}")
        rises.take(crossing(times, discharging, level, True, cycle.fall, cycle.end), cycle.fall,
                   f"{low} does not rise through {level:.4g} V after CLK falls {where}")
        kit.take(crossing(times, kout, half, False, cycle.rise, cycle.end), cycle.rise,
                 f"v(kout) does not fall through {half:.4g} V {where}")

    # CLKO at every phase end
    # The first clock edge of the record closes no whole phase, so it is left out.
    distances = []
    for t, rising in crossings(times, table["v(clk)"], half)[1:]:
        rail = 0 if rising else vdd
        distances.append(abs(rail - value_at(times, clko, t)))

    figures = Figures()
    figures["swing_frac"] = min(swings)
    figures["high_drop_v"] = max(drops)
    figures["discharge_all"] = int(discharged)
    figures.put("fall_spread_pct", falls.spread_pct, falls.gaps)
    figures.put("rise_spread_pct", rises.spread_pct, rises.gaps)
    figures["clko_rail_frac"] = max(distances) / vdd
    figures.put("kit_delay_ps", kit.greatest_ps, kit.gaps)
    figures.put("ratio_kit", lambda: max(falls.values) / max(kit.values), falls.gaps or kit.gaps)
    return figures


def completion_figures(table):
    """t_c and t_r, CLK to CLKO at half vdd, the greatest over the cycles."""
    times, vdd, cycles, half = clocked(table, COMPLETION_COLUMNS)
    clko = table["v(clko)"]

    completions, resets = Delays(), Delays()
    for cycle in cycles:
        where = f"in cycle {cycle.number} (CLK rises at {ns(cycle.rise)})"
        start = value_at(times, clko, cycle.rise)
        peak = max(window(times, clko, cycle.rise, min(cycle.end, times[-1])))
        if start >= half:
            why = f"v(clko) is still at {start:.4g} V when CLK rises {where}"
        else:
            why = f"v(clko) peaks at {peak:.4g} V ({peak / vdd:.3f} x vdd) {where}"
        completions.take(crossing(times, clko, half, True, cycle.rise, cycle.end), cycle.rise, why)
        resets.take(crossing(times, clko, half, False, cycle.fall, cycle.end), cycle.fall,
                    f"v(clko) does not fall through {half:.4g} V {where}")

    figures = Figures()
    figures.put("t_c_ps", completions.greatest_ps, completions.gaps)
    figures.put("t_r_ps", resets.greatest_ps, resets.gaps)
    return figures


def cascade_figures(table):
    times, vdd, cycles, half = clocked(table, CASCADE_COLUMNS)
    clk3 = table["v(clk3)"]

    right = 0
    for cycle in cycles:
        if logic_a(table, cycle, vdd) == 0:
            low, high = "v(y3)", "v(y3_n)"
        else:
            low, high = "v(y3_n)", "v(y3)"

        # last stage's evaluation within this bench cycle
        rise = crossing(times, clk3, half, True, cycle.rise, cycle.end)
        fall = None if rise is None else crossing(times, clk3, half, False, rise, cycle.end)
        if fall is None:
            continue
        if max(window(times, table["v(clko3)"], rise, fall)) < CLKO_REACH * vdd:
            continue
        if value_at(times, table[low], fall) > CASCADE_LOW * vdd:
            continue
        if value_at(times, table[high], fall) < vdd - CASCADE_MARGIN:
            continue
        right += 1

    figures = Figures()
    figures["cascade_ok"] = int(right == len(cycles))
    figures["cascade_right"] = right
    figures["cascade_cycles"] = len(cycles)
    return figures


def chain_figures(table):
    """A chain is right in a cycle when every stage's low output is a DyCML low,
    its swing that of the swing row, and the last stage's CLKO rises.

    The high output's drop below vdd is reported apart, as the high level
    alone is the buf_high row's.
    """
    times, vdd, cycles, half = clocked(table, CHAIN_COLUMNS)
    last = CHAIN_STAGES[-1]

    right, drop = 0, -math.inf
    for cycle in cycles:
        value = logic_a(table, cycle, vdd)
        start, good = cycle.rise, True
        for stage in CHAIN_STAGES:
            clock = table[f"v(xchain.{stage}__clk)"]
            y, y_n = f"v(xchain.{stage}__y)", f"v(xchain.{stage}__y_n)"
            low, high = (y, y_n) if value == 0 else (y_n, y)

            # Each stage evaluates after the one before it, and may still be
            # evaluating when the next CLK rise comes, for up to half a period.
            rise = crossing(times, clock, half, True, start, cycle.end)
            fall = None if rise is None else crossing(times, clock, half, False, rise,
                                                      cycle.end + (cycle.fall - cycle.rise))
            if fall is None:
                good = False
                break
            low_value = value_at(times, table[low], fall)
            high_value = value_at(times, table[high], fall)
            drop = max(drop, vdd - high_value)
            if low_value > CASCADE_LOW * vdd or high_value - low_value < CHAIN_SWING * vdd:
                good = False
                break
            start = rise

        if good and max(window(times, table[f"v(xchain.{last}__clko)"], rise, fall)) < CLKO_REACH * vdd:
            good = False
        right += good

    figures = Figures()
    figures["ok"] = int(right == len(cycles))
    figures["right"] = right
    figures["cycles"] = len(cycles)
    figures.put("high_drop_v", lambda: drop, [] if drop > -math.inf else ["no stage evaluated"])
    return figures


# bench name, wrdata file, its columns and its reduction
BENCHES = {
    "buf":            ("buf.txt",         BUF_COLUMNS,        buf_figures),
    "buf_completion": ("buf.txt",         COMPLETION_COLUMNS, completion_figures),
    "buf_cascade":    ("buf_cascade.txt", CASCADE_COLUMNS,    cascade_figures),
    "chain":          ("chain.txt",       CHAIN_COLUMNS,      chain_figures),
}


# ==============================================================================
# Command line
# ==============================================================================

def printed(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lustick.measure",
                                     description="bench figures from ngspice wrdata output")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the bench's wrdata file (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no folder: give --dir or set SIGNOFF_DIR")
    record, columns, measure = BENCHES[options.bench]
    path = Path(folder) / record
    try:
        figures = measure(read_table(path, columns))
    except MeasureError as error:
        print(f"lustick.measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {printed(value)}")
    # one line, because a caller may show only the last
    if figures.missing:
        reasons = "; ".join(f"{name}, as {reason}" for name, reason in figures.missing.items())
        print(f"lustick.measure: {path}: not measured: {reasons}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
