# ==============================================================================
# doc/figures.py : tables and plot of the buffer datasheet
# ==============================================================================

import csv
import hashlib
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent

# The script is run by path from the repository root, where lustick is not
# installed, so the root is put on the path before the project's readers.
sys.path.insert(0, str(ROOT))

from lustick import measure
from lustick.charlib import libparse
from lustick.loads import read_limits

RUN         = "the signoff run of issue 28"
LIBERTY_RUN = "lustick/charlib in the same make test run"

CELL      = "lustick_dycml_buf_1"
KIT_LATCH = "sg13g2_dlhq_1"
BENCHES   = ("buf", "buf_completion", "buf_cascade")

SOURCE    = ROOT / "cells" / CELL / f"{CELL}.py"
CONFIG    = ROOT / "signoff" / "lustick.toml"
SIGNOFF   = ROOT / "build" / "signoff" / "lustick"
REPORT    = SIGNOFF / "report.json"
VALUES    = SIGNOFF / "spec" / "values.csv"
WAVEFORM  = SIGNOFF / "spec" / "buf" / "typ_1p20V_25C" / "buf.txt"
LIBERTY   = ROOT / "build" / "lib" / "lustick_{corner}.lib"

KIT_REF   = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_LIB   = KIT_REF / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF   = KIT_REF / "lef" / "sg13g2_stdcell.lef"

TABLES    = ROOT / "doc" / "buf_figures.rst"
PLOT      = ROOT / "doc" / "buf_evaluation.png"

MIDDLE_SLEW_NS = 0.06
WINDOW_NS      = (2.4, 4.4)
DELAY_LEVEL    = 0.70

LEVELS = {
    "A":    "DyCML, VDD - 0.1 V high, 0.4 x VDD low",
    "A_N":  "DyCML, VDD - 0.1 V high, 0.4 x VDD low",
    "CLK":  "full swing",
    "CLKO": "full swing",
    "Y":    "DyCML, precharged to VDD, falls below 0.4 x VDD",
    "Y_N":  "DyCML, precharged to VDD, falls below 0.4 x VDD",
    "VDD":  "supply",
    "VSS":  "ground",
}
DIRECTIONS = {"Inputs": "input", "Outputs": "output", "Inouts": "supply"}
DEVICE_TYPES = {"LV_NMOS": "sg13_lv_nmos", "LV_PMOS": "sg13_lv_pmos"}

PORTS = re.compile(r"^\s*([\w, ]+?)\s*=\s*h\.(Inputs|Outputs|Inouts)\(\d+\)", re.MULTILINE)
DEVICE = re.compile(
    r"^\s*(?P<name>\w+)\s*=\s*(?P<kind>LV_NMOS|LV_PMOS)\("
    r"w=(?P<w>[\d.]+),\s*l=(?P<l>[\d.]+),\s*ng=(?P<ng>\d+)\)\((?P<terminals>[^)]*)\)",
    re.MULTILINE)
SIZE = re.compile(r"([\d.]+) by ([\d.]+) um")
LEF_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


class FigureError(Exception):
    pass


# ==============================================================================
# Readers
# ==============================================================================

def read_config():
    config = tomllib.loads(CONFIG.read_text(encoding="utf-8"))
    limits = tomllib.loads((ROOT / config["include"]).read_text(encoding="utf-8"))
    corners = [corner["name"] for corner in limits["corner"]]
    rows = [spec for spec in limits["spec"] + config.get("spec", [])
            if spec["figure"].split(".")[0] in BENCHES]
    return corners, rows


def read_values():
    values = {}
    with open(VALUES, newline="", encoding="utf-8") as stream:
        for line in csv.DictReader(stream):
            corner = line["where"].split()[0]
            values[line["row"], corner] = float(line["value"])
    return values


def post_value(bench, corner, key):
    """One figure of a bench's reduction, for a row that the signoff left without values."""
    path = SIGNOFF / "spec" / bench / corner / "post.log"
    for line in path.read_text(encoding="utf-8").splitlines():
        name, mark, value = line.partition(" = ")
        if mark and name.strip() == key:
            return float(value)
    return None


def read_devices():
    text = SOURCE.read_text(encoding="utf-8")
    devices = []
    for match in DEVICE.finditer(text):
        terminals = dict(part.strip().split("=") for part in match["terminals"].split(","))
        devices.append({
            "name": match["name"],
            "type": DEVICE_TYPES[match["kind"]],
            "w": float(match["w"]),
            "l": float(match["l"]),
            "ng": int(match["ng"]),
            **terminals,
        })
    ports = {}
    for names, kind in PORTS.findall(text):
        for name in names.split(","):
            ports[name.strip()] = DIRECTIONS[kind]
    return ports, devices


def kit_latch():
    if not os.environ.get("PDK_ROOT"):
        raise FigureError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    kit = Path(os.environ["PDK_ROOT"])
    library = libparse.read(kit / KIT_LIB)
    area = float(library.child("cell", KIT_LATCH).attributes["area"])
    text = (kit / KIT_LEF).read_text(encoding="utf-8")
    start = text.find(f"MACRO {KIT_LATCH}\n")
    if start < 0:
        raise FigureError(f"{kit / KIT_LEF}: no MACRO {KIT_LATCH}")
    width, height = (float(value) for value in LEF_SIZE.search(text, start).groups())
    return width, height, area


def liberty_source(corners, report):
    """How the captions name the Liberty, by the hashes that the signoff run recorded."""
    changed = []
    for corner in corners:
        path = Path(str(LIBERTY).format(corner=corner))
        recorded = report["inputs"].get(str(path.relative_to(ROOT)))
        if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
            changed.append(corner)
    if not changed:
        return LIBERTY_RUN
    print(f"doc/figures.py: the Liberty of {', '.join(changed)} differs from what {RUN} checked",
          file=sys.stderr)
    return f"lustick/charlib, written after {RUN} and not checked by it"


def read_libraries(corners):
    libraries = {}
    for corner in corners:
        library = libparse.read(str(LIBERTY).format(corner=corner))
        for kind in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
            if float(library.attributes[kind]) != 100 * DELAY_LEVEL:
                raise FigureError(f"{corner}: {kind} is {library.attributes[kind]}, not {100 * DELAY_LEVEL:g}")
        libraries[corner] = library
    return libraries


# ==============================================================================
# Liberty lookups
# ==============================================================================

def template_index(library, template, number):
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind, template):
            return [float(word) for word in group.attributes[f"index_{number}"][0].split(",")]
    raise FigureError(f"no template {template}")


def timing(pin, timing_type):
    found = [group for group in pin.children("timing")
             if group.attributes.get("related_pin") == "CLK" and group.attributes["timing_type"] == timing_type]
    if len(found) != 1:
        raise FigureError(f"pin {pin.names[0]}: {len(found)} {timing_type} arcs from CLK")
    return found[0]


def lookup(library, group, slew=None, load="largest"):
    """A table's value at SLEW (or the first) and at the largest or smallest load."""
    template = group.names[0]
    rows = libparse.table(group)
    slews = template_index(library, template, 1)
    row = 0 if slew is None else slews.index(slew)
    if len(rows) == 1:
        return rows[0][row]
    column = -1 if load == "largest" else 0
    return rows[row][column]


def largest_load_ff(library, group):
    return 1000 * template_index(library, group.names[0], 2)[-1]


def liberty_figures(library):
    cell = library.child("cell", CELL)
    pin = {name: cell.child("pin", name) for name in ("A", "A_N", "CLK", "CLKO", "Y", "Y_N")}
    figures = {}

    # delays, ps
    for output in ("Y", "Y_N"):
        fall = timing(pin[output], "rising_edge").child("cell_fall")
        rise = timing(pin[output], "falling_edge").child("cell_rise")
        figures[f"clk_{output}_fall"] = 1000 * lookup(library, fall, MIDDLE_SLEW_NS)
        figures[f"clk_{output}_rise"] = 1000 * lookup(library, rise, MIDDLE_SLEW_NS)
        figures["data_load_ff"] = largest_load_ff(library, fall)
    completion = timing(pin["CLKO"], "combinational")
    figures["clk_CLKO_rise"] = 1000 * lookup(library, completion.child("cell_rise"), MIDDLE_SLEW_NS)
    figures["clk_CLKO_fall"] = 1000 * lookup(library, completion.child("cell_fall"), MIDDLE_SLEW_NS)
    figures["clko_load_ff"] = largest_load_ff(library, completion.child("cell_rise"))
    figures["pulse_high"] = 1000 * float(pin["CLK"].attributes["min_pulse_width_high"])

    # setup and hold, ps
    for data in ("A", "A_N"):
        setup = timing(pin[data], "setup_rising").child("fall_constraint")
        hold = timing(pin[data], "hold_falling").child("rise_constraint")
        figures[f"setup_{data}"] = 1000 * lookup(library, setup, MIDDLE_SLEW_NS)
        figures[f"hold_{data}"] = 1000 * lookup(library, hold, MIDDLE_SLEW_NS)

    # pins, leakage and energy
    for name in ("A", "A_N", "CLK"):
        figures[f"cap_{name}"] = 1000 * float(pin[name].attributes["capacitance"])
    figures["leakage"] = float(cell.attributes["cell_leakage_power"])
    power = [group for group in pin["Y"].children("internal_power")
             if group.attributes.get("related_pin") == "CLK"]
    if len(power) != 1:
        raise FigureError(f"pin Y: {len(power)} internal_power groups from CLK")
    figures["energy_Y"] = 1000 * sum(lookup(library, power[0].child(kind), None, "smallest")
                                     for kind in ("rise_power", "fall_power"))
    return figures


# ==============================================================================
# reStructuredText
# ==============================================================================

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines


def part(name, lines):
    return [f".. begin {name}", "", *lines, "", f".. end {name}", ""]


def number(value, unit=""):
    if unit == "%":
        return f"{value:.1f}"
    if unit == "ps":
        return f"{value:.0f}"
    if value == int(value) and abs(value) < 10:
        return f"{value:.0f}"
    if abs(value) < 0.01:
        return f"{value:.2g}"
    if unit in ("V", "of vdd"):
        return f"{value:.3f}"
    return f"{value:.2f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def row_met(row, value):
    return value >= row["min"] if "min" in row else value <= row["max"]


def ports_part(ports, limits):
    order = sorted(ports, key=lambda name: (list(DIRECTIONS.values()).index(ports[name]), name))
    rows = [[f"``{name}``", ports[name], LEVELS[name],
             f"{limits[name]:.1f}" if name in limits else ""] for name in order]
    title = f"Ports of {CELL}, max_capacitance from the cell source"
    return part("ports", list_table(title, ["Port", "Direction", "Level", "max_capacitance (fF)"],
                                    rows, [10, 10, 50, 20]))


def devices_part(devices):
    rows = [[f"``{device['name']}``", device["type"], f"{device['w']:.2f}", f"{device['l']:.2f}",
             str(device["ng"]), device["d"], device["g"], device["s"]] for device in devices]
    title = f"Devices of {CELL}, {len(devices)} in all, from the cell source"
    header = ["Device", "Type", "W, all fingers (um)", "L (um)", "Fingers", "Drain", "Gate", "Source"]
    return part("devices", list_table(title, header, rows, [10, 16, 12, 8, 8, 10, 10, 10]))


def area_part(report, latch):
    sizes = [item["text"] for item in report["checks"]["lef"]["items"] if item["name"] == f"{CELL}/size"]
    width, height = (float(value) for value in SIZE.search(sizes[0]).groups())
    area = report["figures"][f"{CELL}.area_um2"]
    latch_width, latch_height, latch_area = latch
    rows = [
        [f"``{CELL}``", f"{width:.2f}", f"{height:.2f}", f"{area:.2f}"],
        [f"``{KIT_LATCH}`` (kit)", f"{latch_width:.2f}", f"{latch_height:.2f}", f"{latch_area:.2f}"],
        ["ratio", f"{width / latch_width:.2f}", "", f"{area / latch_area:.2f}"],
    ]
    title = f"Size of the buffer from {RUN}, beside the kit latch"
    return part("area", list_table(title, ["Cell", "Width (um)", "Height (um)", "Area (um2)"], rows))


def rows_part(corners, rows, values, report):
    statuses = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    table = []
    for row in rows:
        bench, key = row["figure"].split(".")
        cells, missed, absent = [], [], []
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is None and "at" not in row:
                value = post_value(bench, corner, key)
            if value is None:
                absent.append(corner)
                cells.append("no value")
                continue
            text = number(value, row.get("unit", ""))
            if not row_met(row, value):
                missed.append(corner)
                text = f"**{text}**"
            cells.append(text)

        if absent:
            status = "no value at " + ", ".join(absent)
        elif not missed:
            status = "met"
        elif len(missed) == len(corners):
            status = "missed"
        else:
            status = "missed at " + ", ".join(missed)
        reported = statuses.get(row["name"])
        if (reported == "pass") != (status == "met") and reported in ("pass", "fail"):
            raise FigureError(f"{row['name']}: the signoff gives {reported}, the values give {status}")

        about = row["about"].split(": ", 1)[-1]
        if "at" in row:
            about += " (" + ", ".join(f"{name} = {value:g}" for name, value in row["at"].items()) + ")"
        table.append([f"``{row['name']}``", about, limit_text(row), *cells, status])

    title = f"Specification rows at each corner, from {RUN}, missed values in bold"
    header = ["Row", "Figure", "Limit", *corners, "Status"]
    return part("rows", list_table(title, header, table, [12, 24, 12, 9, 9, 9, 9, 16]))


def checks_part(report):
    rows = [[f"``{name}``", check["status"]] for name, check in report["checks"].items()]
    title = f"Checks of {RUN}, verdict {report['verdict']}"
    return part("checks", list_table(title, ["Check", "Status"], rows))


def timing_part(corners, figures, source):
    first = figures[corners[0]]
    slew = f"CLK slew {1000 * MIDDLE_SLEW_NS:.0f} ps"
    data_load = f"{slew}, load {first['data_load_ff']:.1f} fF"
    clko_load = f"{slew}, load {first['clko_load_ff']:.1f} fF"
    lines = [
        ("CLK rise to Y fall", data_load, "clk_Y_fall"),
        ("CLK rise to Y_N fall", data_load, "clk_Y_N_fall"),
        ("CLK fall to Y rise", data_load, "clk_Y_rise"),
        ("CLK fall to Y_N rise", data_load, "clk_Y_N_rise"),
        ("CLK rise to CLKO rise", clko_load, "clk_CLKO_rise"),
        ("CLK fall to CLKO fall", clko_load, "clk_CLKO_fall"),
        ("CLK min_pulse_width_high", "", "pulse_high"),
        ("A setup, fall to CLK rise", slew, "setup_A"),
        ("A_N setup, fall to CLK rise", slew, "setup_A_N"),
        ("A hold, CLK fall to rise", slew, "hold_A"),
        ("A_N hold, CLK fall to rise", slew, "hold_A_N"),
    ]
    rows = [[label, condition, *(f"{figures[corner][key]:.1f}" for corner in corners)]
            for label, condition, key in lines]
    title = f"Timing in ps, from the Liberty of {source}"
    return part("timing", list_table(title, ["Arc", "Condition", *corners], rows, [24, 24, 13, 13, 13, 13]))


def power_part(corners, figures, source):
    lines = [
        ("A capacitance (fF)", "cap_A", 3),
        ("A_N capacitance (fF)", "cap_A_N", 3),
        ("CLK capacitance (fF)", "cap_CLK", 2),
        ("Cell leakage (pW)", "leakage", 0),
        ("Energy of one cycle (fJ)", "energy_Y", 1),
    ]
    rows = [[label, *(f"{figures[corner][key]:.{places}f}" for corner in corners)]
            for label, key, places in lines]
    title = f"Pins and power, from the Liberty of {source}"
    return part("power", list_table(title, ["Figure", *corners], rows, [30, 17, 17, 17, 17]))


def plot_part():
    caption = (f"One evaluation of A = 0 and the precharge after it, bench buf at typ_1p20V_25C "
               f"in {RUN}, written by doc/figures.py. The dotted line is 0.7 x VDD.")
    return part("plot", [f".. figure:: {PLOT.name}", f"   :alt: {CELL} evaluation at typ_1p20V_25C", "",
                         f"   {caption}"])


# ==============================================================================
# Plot
# ==============================================================================

def plot_evaluation():
    table = measure.read_table(WAVEFORM, measure.BUF_COLUMNS)
    start, stop = WINDOW_NS
    inside = [index for index, time in enumerate(table.time) if start <= time * 1e9 <= stop]
    times = [table.time[index] * 1e9 for index in inside]
    vdd = sorted(table["v(vdd)"])[len(table.time) // 2]

    panels = [("v(clk)", "v(clko)"), ("v(a)", "v(a_n)"), ("v(y)", "v(y_n)")]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6.8, 5.0), dpi=100)
    for axis, names in zip(axes, panels):
        for name, style in zip(names, ("-", "--")):
            label = name[2:-1].upper()
            axis.plot(times, [table[name][index] for index in inside], style, linewidth=1.2, label=label)
        axis.axhline(DELAY_LEVEL * vdd, color="grey", linestyle=":", linewidth=1.0)
        axis.set_ylim(-0.1, vdd + 0.2)
        axis.set_ylabel("V")
        axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
        axis.grid(True, linewidth=0.3)
    for axis in axes:
        axis.text(start + 0.02, DELAY_LEVEL * vdd, "0.7 x VDD", fontsize=7, va="bottom", ha="left", color="grey")
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(start, stop)
    figure.suptitle(f"Written by doc/figures.py from bench buf at typ_1p20V_25C, {RUN}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(PLOT, metadata={"Software": None, "Title": f"{CELL} evaluation",
                                   "Description": f"Written by doc/figures.py from {RUN}"})
    plt.close(figure)


# ==============================================================================
# Command line
# ==============================================================================

def main():
    corners, rows = read_config()
    report = json.loads(REPORT.read_text(encoding="utf-8"))
    values = read_values()
    ports, devices = read_devices()
    matched = [item["text"] for item in report["checks"]["lvs"]["items"] if item["name"] == CELL]
    if not matched or not matched[0].startswith(f"{len(devices)} devices"):
        raise FigureError(f"{SOURCE.name} has {len(devices)} devices, LVS reports {matched}")
    limits, _ = read_limits(SOURCE)
    libraries = read_libraries(corners)
    figures = {corner: liberty_figures(library) for corner, library in libraries.items()}
    source = liberty_source(corners, report)

    for corner, library in libraries.items():
        cell = library.child("cell", CELL)
        for name, value in limits.items():
            listed = 1000 * float(cell.child("pin", name).attributes["max_capacitance"])
            if abs(listed - value) > 1e-6:
                raise FigureError(f"{corner}: {name} max_capacitance is {listed:g} fF, the source gives {value:g}")

    lines = [f".. Written by doc/figures.py from {RUN} and from the Liberty of {source}.", ""]
    lines += ports_part(ports, limits)
    lines += devices_part(devices)
    lines += area_part(report, kit_latch())
    lines += rows_part(corners, rows, values, report)
    lines += checks_part(report)
    lines += timing_part(corners, figures, source)
    lines += power_part(corners, figures, source)
    lines += plot_part()
    TABLES.write_text("\n".join(lines), encoding="utf-8")

    plot_evaluation()
    print(f"wrote {TABLES.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, libparse.ParseError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"doc/figures.py: {error}")
