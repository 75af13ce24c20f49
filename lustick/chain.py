# ==============================================================================
# lustick/chain.py : the chain block's bench, period search and agreement
# ==============================================================================

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure
from .charlib import ngspice
from .charlib.pool import workers

BENCH        = "benches/chain.sp"
BLOCK        = "build/block/chain/chain.spice"
CELL         = "build/extracted/lustick_dycml_buf_1.spice"
LIMITS       = "signoff/lustick.limits.toml"
PENDING      = "signoff/pending"
LISTED       = "brief:agreement:"     # a pending row's key, before the corner's name
STEPS        = 8        # bench runs of one corner's search, the one at the STA period included
AGREEMENT    = 0.10     # most the two periods may differ, of the STA period
LOW_FACTOR   = 0.5      # a right bench at the STA period is searched down to this
HIGH_FACTOR  = 2.0      # a wrong one up to this


class ChainError(Exception):
    pass


# ==============================================================================
# One run
# ==============================================================================

def simulate(period_ns, corner, folder, root=".", cells=(CELL,), header=None):
    """The figures of benches/chain.sp at PERIOD_NS, run in FOLDER."""
    root = Path(root)
    body = (root / BENCH).read_text(encoding="utf-8")
    block = root / BLOCK
    if not block.is_file():
        raise ChainError(f"{block}: no such netlist; make block builds it")
    ngspice.run(body, folder, corner, list(cells), root, params={"period": f"{period_ns:.6g}n"},
                header=header)
    figures = measure.chain_figures(measure.read_table(Path(folder) / "chain.txt", measure.CHAIN_COLUMNS))
    figures["period_ns"] = period_ns
    return figures


# ==============================================================================
# Search and agreement
# ==============================================================================

def search(sta_period, right, steps=STEPS):
    """The least period at which RIGHT holds, by bisection about STA_PERIOD.

    RIGHT is called at most STEPS times, first at the STA period. Returns the
    least passing period found (None when none passed), the bound it could not
    pass below, and each (period, right) step.
    """
    if steps < 2:
        raise ChainError("a search needs at least 2 steps")
    history = []

    def judge(period):
        outcome = bool(right(period))
        history.append((period, outcome))
        return outcome

    if judge(sta_period):
        low, high = LOW_FACTOR * sta_period, sta_period
        if judge(low):
            return low, None, history
    else:
        low, high = sta_period, HIGH_FACTOR * sta_period
        if not judge(high):
            return None, high, history

    while len(history) < steps:
        middle = 0.5 * (low + high)
        if judge(middle):
            high = middle
        else:
            low = middle
    return high, low, history


def verdict(sta_period, history, least):
    """Why the bench and OpenSTA disagree, or None."""
    at_sta = history[0]
    if at_sta[0] != sta_period:
        raise ChainError("the search did not start at the STA period")
    if not at_sta[1]:
        return f"the bench is wrong at the STA period {sta_period:.3f} ns"
    if least is None:
        return "the bench is right at no period searched"
    difference = abs(least - sta_period) / sta_period
    if difference > AGREEMENT:
        return (f"the bench is right down to {least:.3f} ns, {100 * difference:.1f}% from "
                f"the STA period {sta_period:.3f} ns, more than {100 * AGREEMENT:.0f}%")
    return None


def agree(periods, corners, work, root=".", cells=(CELL,)):
    """Each corner's search, run side by side, as report lines and a list of failures."""
    def one(corner):
        sta_period = periods[corner.name]["period_ns"]
        count = iter(range(1, STEPS + 1))

        def right(period):
            folder = Path(work) / corner.name / f"step{next(count)}"
            return simulate(period, corner, folder, root, cells)["ok"] == 1

        least, bound, history = search(sta_period, right)
        return corner, sta_period, least, bound, history

    with ThreadPoolExecutor(max_workers=min(workers(), len(corners))) as pool:
        outcomes = list(pool.map(one, corners))

    lines = [f"# {'corner':18} {'sta_ns':>7} {'bench_ns':>8} {'diff_pct':>8}  steps (ns, right)"]
    failures = []
    for corner, sta_period, least, bound, history in outcomes:
        steps = " ".join(f"{period:.3f}:{int(ok)}" for period, ok in history)
        bench = "-" if least is None else f"{least:.3f}"
        difference = "-" if least is None else f"{100 * (least - sta_period) / sta_period:+.1f}"
        lines.append(f"  {corner.name:18} {sta_period:7.3f} {bench:>8} {difference:>8}  {steps}")
        reason = verdict(sta_period, history, least)
        if reason:
            failures.append((corner.name, reason))
    return lines, failures


def read_listed(path=PENDING):
    """Corners whose disagreement stands as a row of the pending list, with its reason."""
    listed = {}
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ChainError(f"{path}: {error.strerror}") from None
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        if key.startswith(LISTED):
            listed[key[len(LISTED):]] = reason.strip()
    return listed


def judge(failures, corners, listed):
    """Failures that gate, after the listed misses, and the lines that say so."""
    lines, gating = [], []
    failed = {name for name, _ in failures}
    for name, reason in failures:
        if name in listed:
            lines.append(f"MISS {name}: {reason} (listed in {PENDING})")
        else:
            lines.append(f"FAIL {name}: {reason}")
            gating.append(name)
    for corner in corners:
        if corner.name in listed and corner.name not in failed:
            lines.append(f"FAIL {corner.name}: agrees, so its row {LISTED}{corner.name} must leave {PENDING}")
            gating.append(corner.name)
    return lines, gating


def read_periods(path, corners):
    try:
        periods = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise ChainError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ChainError(f"{path}: {error}") from None
    for corner in corners:
        try:
            period = float(periods[corner.name]["period_ns"])
        except (KeyError, TypeError, ValueError):
            raise ChainError(f"{path}: no period of {corner.name}") from None
        if not period > 0:
            raise ChainError(f"{path}: period of {corner.name} is {period}")
    return periods


# ==============================================================================
# Command line
# ==============================================================================

def signoff_bench(options):
    """signoff's [[bench]] command: one run at the corner that signoff names."""
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        name = environment["SIGNOFF_CORNER"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ChainError(f"{error.args[0]} is not set; signoff sets it for a [[bench]] command") from None
    corner = ngspice.Corner(name, environment.get("SIGNOFF_PROCESS", ""), float(environment["SIGNOFF_VDD"]),
                            float(environment.get("SIGNOFF_TEMP", "nan")))
    if "SIGNOFF_PERIOD_NS" in environment:
        period = float(environment["SIGNOFF_PERIOD_NS"])
    else:
        period = float(read_periods(options.periods, [corner])[name]["period_ns"])
    return simulate(period, corner, folder, ".", (netlist,), header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lustick.chain",
                                     description="the chain block's bench and its agreement with OpenSTA")
    parser.add_argument("mode", choices=("bench", "agree"))
    parser.add_argument("--periods", default="build/block/chain/period.json",
                        help="each corner's STA period, from lustick.period")
    parser.add_argument("--work", default="build/block/chain/bench", help="folder of the agreement's runs")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default every one)")
    parser.add_argument("--pending", default=PENDING, help="the pending list, whose rows list known misses")
    parser.add_argument("-o", "--output", help="the agreement's report")
    options = parser.parse_args(argv)

    try:
        if options.mode == "bench":
            figures = signoff_bench(options)
            for name, value in figures.items():
                print(f"{name} = {measure.printed(value)}")
            return 0

        corners = ngspice.read_corners(LIMITS)
        if options.corner:
            unknown = set(options.corner) - {corner.name for corner in corners}
            if unknown:
                raise ChainError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
            corners = [corner for corner in corners if corner.name in options.corner]
        periods = read_periods(options.periods, corners)
        listed = read_listed(options.pending)
        lines, failures = agree(periods, corners, options.work)
    except (ChainError, ngspice.RunError, measure.MeasureError, OSError) as error:
        print(f"lustick.chain: {error}", file=sys.stderr)
        return 1

    verdicts, gating = judge(failures, corners, listed)
    state = "FAIL" if gating else "OPEN" if failures else "PASS"
    report = "\n".join(lines + verdicts + [f"agreement: {state}"]) + "\n"
    if options.output:
        Path(options.output).parent.mkdir(parents=True, exist_ok=True)
        Path(options.output).write_text(report)
    sys.stdout.write(report)
    return 1 if gating else 0


if __name__ == "__main__":
    sys.exit(main())
