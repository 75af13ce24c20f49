# ==============================================================================
# lustick/period.py : a block's least period from OpenSTA pulse widths
# ==============================================================================

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .erc import ErcError, parse_netlist
from .files import write_text

STAGE_CELL  = "lustick_dycml_buf_1"
START_NS    = 10.0      # a period at which every stage passes
RESOLUTION  = 0.001     # ns, the period's rounding

PIN     = re.compile(r"^Pin:\s+(\S+)\s*$")
FIGURE  = re.compile(r"^\s+(-?\d+\.\d+)\s+(required pulse width \((?:high|low)\)|actual pulse width|slack)(?=\s|$)")
MARKER  = re.compile(r"^=== (\S+) (\S+) ===$")


class PeriodError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    corner: str
    stage: str
    pin: str
    required: float
    actual: float
    slack: float


# ==============================================================================
# OpenSTA script and report
# ==============================================================================

def script(netlist, spef, sdc, libs, top, stages, period):
    """Tcl that reports the pulse-width check at each stage's CLK pin, corner by corner."""
    corners = list(libs)
    lines = [f"define_corners {' '.join(corners)}"]
    for corner, files in libs.items():
        for lib in files:
            lines.append(f"read_liberty -corner {corner} {Path(lib).resolve()}")
    lines += [
        f"read_verilog {Path(netlist).resolve()}",
        f"link_design {top}",
    ]
    for corner in corners:
        lines.append(f"read_spef -corner {corner} {Path(spef).resolve()}")
    lines += [
        f"set clock_period {period:.4f}",
        f"read_sdc {Path(sdc).resolve()}",
    ]

    # OpenSTA checks pulse width only where a clock tree ends, and CLK->CLKO
    # carries the tree on, so each stage's arc is cut in turn.
    for corner in corners:
        for stage in stages:
            lines += [
                f"set_disable_timing -from CLK -to CLKO [get_cells {stage}]",
                "sta::find_timing -full_update",
                f'puts "=== {corner} {stage} ==="',
                f"report_check_types -min_pulse_width -verbose -scenes {corner} -digits 4",
                f"unset_disable_timing -from CLK -to CLKO [get_cells {stage}]",
            ]
    return "\n".join(lines) + "\n"


def read_report(text, corners, stages):
    """The check of each stage's own CLK pin, keyed by (corner, stage)."""
    checks = {}
    current = pin = None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        marker = MARKER.match(line)
        if marker:
            current, pin, figures = marker.groups(), None, {}
            continue
        match = PIN.match(line)
        if match:
            pin, figures = match.group(1), {}
            continue
        match = FIGURE.match(line)
        if match and current and pin:
            key = match.group(2).split(" (")[0]
            figures[key] = float(match.group(1))
            if key == "slack":
                corner, stage = current
                if pin == f"{stage}/CLK":
                    unread = [name for name in ("required pulse width", "actual pulse width") if name not in figures]
                    if unread:
                        raise PeriodError(f"line {number}: no {' or '.join(unread)} read for {pin} at {corner}")
                    if (corner, stage) in checks:
                        raise PeriodError(f"line {number}: a second check of {pin} at {corner}")
                    checks[(corner, stage)] = Check(corner, stage, pin, figures["required pulse width"],
                                                    figures["actual pulse width"], figures["slack"])
                pin = None
    missing = [f"{stage}/CLK at {corner}" for corner in corners for stage in stages
               if (corner, stage) not in checks]
    if missing:
        raise PeriodError(f"no pulse-width check of {', '.join(missing)}")
    return checks


def run_sta(tcl, folder):
    if shutil.which("sta") is None:
        raise PeriodError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "period.tcl"
    path.write_text(tcl)
    result = subprocess.run(["sta", "-no_init", "-exit", str(path.resolve())], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "period.txt").write_text(output)
    if result.returncode != 0:
        raise PeriodError(f"{folder / 'period.txt'}: sta exited with {result.returncode}")
    for line in output.splitlines():
        if re.match(r"^(Error|Warning)\b", line):
            raise PeriodError(f"{folder / 'period.txt'}: {line.strip()}")
    return output


# ==============================================================================
# Least period
# ==============================================================================

def least_periods(checks, period):
    """Each corner's least period, from checks taken at PERIOD.

    The high pulse at a stage's CLK pin is half the period less the rise and
    fall delays that the stages before it add, so slack grows by half of any
    added period.
    """
    least = {}
    for check in checks.values():
        needed = period - 2.0 * check.slack
        if check.corner not in least or needed > least[check.corner][0]:
            least[check.corner] = (needed, check.stage)
    return {corner: (math.ceil(needed / RESOLUTION - 1e-6) * RESOLUTION, stage)
            for corner, (needed, stage) in least.items()}


def find(netlist, spef, sdc, libs, top, stages, folder):
    """Each corner's least period, checked at that period and one step below it."""
    def checks_at(period, name, corners):
        tcl = script(netlist, spef, sdc, corners, top, stages, period)
        return read_report(run_sta(tcl, Path(folder) / name), list(corners), stages)

    least = least_periods(checks_at(START_NS, "start", libs), START_NS)
    results = {}
    for corner, (period, stage) in least.items():
        alone = {corner: libs[corner]}
        at = checks_at(period, f"{corner}_at", alone)
        below = checks_at(period - RESOLUTION, f"{corner}_below", alone)
        passing = list(at.values())
        if any(check.slack < 0 for check in passing):
            raise PeriodError(f"{corner}: a stage fails at the least period {period:.3f} ns")
        if all(check.slack >= 0 for check in below.values()):
            raise PeriodError(f"{corner}: every stage still passes at {period - RESOLUTION:.3f} ns")
        limiting = at[(corner, stage)]
        results[corner] = {
            "period_ns":   round(period, 4),
            "stage":       stage,
            "required_ns": limiting.required,
            "actual_ns":   limiting.actual,
            "slack_ns":    limiting.slack,
            "stages":      {check.stage: check.actual for check in passing},
        }
    return results


def stages_of(netlist, cell=STAGE_CELL):
    try:
        text = Path(netlist).read_text(encoding="utf-8")
    except OSError as error:
        raise PeriodError(f"{netlist}: {error.strerror}") from None
    try:
        modules = parse_netlist(text, netlist)
    except ErcError as error:
        raise PeriodError(str(error)) from None
    stages = [instance.name for module in modules.values() for instance in module.instances
              if instance.cell == cell]
    if not stages:
        raise PeriodError(f"{netlist}: no instance of {cell}")
    return stages


def summary(results):
    lines = [f"# {'corner':18} {'period_ns':>9} {'stage':6} {'required_ns':>11} {'actual_ns':>9}"]
    for corner, result in results.items():
        lines.append(f"  {corner:18} {result['period_ns']:9.3f} {result['stage']:6} "
                     f"{result['required_ns']:11.4f} {result['actual_ns']:9.4f}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustick.period",
                                     description="a block's least period from OpenSTA's pulse-width checks")
    parser.add_argument("netlist")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=FILE",
                        help="a corner's Liberty file, once for each corner")
    parser.add_argument("--top", required=True)
    parser.add_argument("--work", required=True, help="folder for the OpenSTA runs")
    parser.add_argument("-o", "--output", required=True, help="JSON of each corner's period")
    options = parser.parse_args(argv)

    libs = {}
    for item in options.lib:
        corner, _, path = item.partition("=")
        if not corner or not path:
            parser.error(f"--lib {item}: give CORNER=FILE")
        if not Path(path).is_file():
            parser.error(f"--lib {item}: no such file")
        libs.setdefault(corner, []).append(path)
    for path in (options.netlist, options.spef, options.sdc):
        if not Path(path).is_file():
            parser.error(f"{path}: no such file")

    try:
        stages = stages_of(options.netlist)
        results = find(options.netlist, options.spef, options.sdc, libs, options.top, stages, options.work)
    except (PeriodError, subprocess.TimeoutExpired) as error:
        print(f"lustick.period: {error}", file=sys.stderr)
        return 1

    write_text(options.output, json.dumps(results, indent=2) + "\n")
    sys.stdout.write(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
