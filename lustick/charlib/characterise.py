# ==============================================================================
# lustick/charlib/characterise.py : a cell's tables at each corner
# ==============================================================================

import json
from pathlib import Path

from . import benches, pool
from .read import ReadError, grid, read_points, worst_of_states

NS = 1e9
PJ = 1e12
PW = 1e12
PF_OF_FF = 1e-3

DELAY_NAMES = ("d_fall", "s_fall", "d_rise", "s_rise", "v_low", "q_eval", "q_pre", "fall", "stop")
COMPLETION_NAMES = ("d_rise", "s_rise", "d_fall", "s_fall")


class CharacteriseError(Exception):
    pass


# ==============================================================================
# Jobs
# ==============================================================================

def extracted(root, name):
    return Path(root) / "build" / "extracted" / f"{name}.spice"


def jobs(cell, corner, root="."):
    netlist = (str(extracted(root, cell.name)),)
    vdd = corner.vdd
    tag = corner.name
    listed = []
    for output in cell.outputs:
        listed.append(pool.Job(f"{tag}/delay_{output.name}", benches.delay_deck(cell, output.name, vdd),
                               corner, netlist, weight=2))
    listed.append(pool.Job(f"{tag}/delay_{cell.completion}", benches.completion_deck(cell, vdd),
                           corner, netlist, weight=3))
    listed.append(pool.Job(f"{tag}/pulse", benches.completion_deck(cell, vdd, loaded=True),
                           corner, netlist, weight=1))
    for pin in cell.data_pins:
        for kind in ("setup", "hold"):
            listed.append(pool.Job(f"{tag}/{kind}_{pin}", benches.constraint_deck(cell, pin, kind, vdd),
                                   corner, netlist, weight=1.5))
    listed.append(pool.Job(f"{tag}/leakage", benches.leakage_deck(cell, vdd), corner, netlist, weight=0.1))
    pins = (Path(root) / cell.pin_bench).read_text(encoding="utf-8")
    listed.append(pool.Job(f"{tag}/pins", pins, corner, netlist, weight=0.5))
    return listed


# ==============================================================================
# Reduction
# ==============================================================================

def interpolate(axis, values, x):
    """Linear interpolation of VALUES over an increasing AXIS, inside it only."""
    if not axis[0] <= x <= axis[-1]:
        raise CharacteriseError(f"{x:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            share = (x - axis[k]) / (axis[k + 1] - axis[k])
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


def pulse_width(slews, delays, transitions):
    """t_c of a stage clocked by a CLKO like its own: the delay at the slew that it makes.

    DELAYS and TRANSITIONS are the completion output's rise at its largest load,
    one a slew. The slew is found by fixed-point steps from the smallest.
    """
    slew = slews[0]
    for _ in range(4):
        slew = interpolate(slews, transitions, min(max(slew, slews[0]), slews[-1]))
    return interpolate(slews, delays, slew)


def delay_tables(points, vdd, loads_ff):
    rows, columns = len(benches.SLEWS_NS), len(loads_ff)
    tables = {
        "cell_fall":       grid(points, "d_fall", rows, columns, NS),
        "fall_transition": grid(points, "s_fall", rows, columns, NS),
        "cell_rise":       grid(points, "d_rise", rows, columns, NS),
        "rise_transition": grid(points, "s_rise", rows, columns, NS),
    }

    # energy of each edge, less the charge that the load itself takes from the supply
    fall_power, rise_power = [], []
    for i in range(rows):
        fall_row, rise_row = [], []
        for j in range(columns):
            point = points[(i, j)]
            load = loads_ff[j] * 1e-15 * vdd * (vdd - point["v_low"])
            fall_row.append(-vdd * point["q_eval"] * PJ)
            rise_row.append((-vdd * point["q_pre"] - load) * PJ)
        fall_power.append(fall_row)
        rise_power.append(rise_row)
    tables["fall_power"] = fall_power
    tables["rise_power"] = rise_power
    return tables


def completion_tables(points, states, loads_ff):
    rows, columns = len(benches.SLEWS_NS), len(loads_ff)
    return {
        "cell_rise":       worst_of_states(points, "d_rise", rows, columns, states, NS),
        "rise_transition": worst_of_states(points, "s_rise", rows, columns, states, NS),
        "cell_fall":       worst_of_states(points, "d_fall", rows, columns, states, NS),
        "fall_transition": worst_of_states(points, "s_fall", rows, columns, states, NS),
    }


def constraint_values(points, log):
    values = []
    for i in range(len(benches.CONSTRAINT_SLEWS_NS)):
        point = points[(i, 0)]
        if point["passed"] != 1:
            raise ReadError(f"{log}: no step of point {i} passed, so the constraint is not bounded")
        values.append(point["value"] * NS)
    return values


def reduce(cell, corner, runs):
    """The corner's record, from the runs of jobs()."""
    tag = corner.name
    slews = list(benches.SLEWS_NS)
    record = {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area_um2": round(cell.area_um2, 4),
        "slews_ns": slews,
        "constraint_slews_ns": list(benches.CONSTRAINT_SLEWS_NS),
        "data_slew_ns": benches.DATA_SLEW_NS,
        "loads_pf": {},
        "arcs": {},
        "constraints": {},
    }
    rows = len(slews)

    for output in cell.outputs:
        loads_ff = benches.load_axis(cell.max_capacitance_ff[output.name])
        log = runs[f"{tag}/delay_{output.name}"].folder / "run.log"
        points = read_points(log, rows, len(loads_ff), DELAY_NAMES)
        record["loads_pf"][output.name] = [load * PF_OF_FF for load in loads_ff]
        record["arcs"][output.name] = delay_tables(points, corner.vdd, loads_ff)

    loads_ff = benches.load_axis(cell.max_capacitance_ff[cell.completion])
    log = runs[f"{tag}/delay_{cell.completion}"].folder / "run.log"
    points = read_points(log, rows, len(loads_ff), COMPLETION_NAMES, states=len(cell.outputs))
    record["loads_pf"][cell.completion] = [load * PF_OF_FF for load in loads_ff]
    completion = completion_tables(points, len(cell.outputs), loads_ff)
    record["arcs"][cell.completion] = completion

    # t_c with every output loaded as in a chain, which the tables' side loads are not
    log = runs[f"{tag}/pulse"].folder / "run.log"
    pulse_slews = list(benches.PULSE_SLEWS_NS)
    points = read_points(log, len(pulse_slews), 1, COMPLETION_NAMES, states=len(cell.outputs))
    delays, transitions = ([row[0] for row in worst_of_states(points, name, len(pulse_slews), 1,
                                                              len(cell.outputs), NS)]
                           for name in ("d_rise", "s_rise"))
    record["min_pulse_width_high_ns"] = pulse_width(pulse_slews, delays, transitions)

    for pin in cell.data_pins:
        record["constraints"][pin] = {}
        for kind in ("setup", "hold"):
            log = runs[f"{tag}/{kind}_{pin}"].folder / "run.log"
            points = read_points(log, len(benches.CONSTRAINT_SLEWS_NS), 1, ("value", "passed"))
            record["constraints"][pin][kind] = constraint_values(points, log)

    log = runs[f"{tag}/leakage"].folder / "run.log"
    states = benches.leakage_states(cell)
    points = read_points(log, len(states), 1, ("power",))
    record["leakage_pw"] = [
        {"clock": clock, "inputs": dict(inputs), "power": points[(number, 0)]["power"] * PW}
        for number, (clock, inputs) in enumerate(states)
    ]

    values = runs[f"{tag}/pins"].values
    record["pins_pf"] = {}
    for pin in (*cell.data_pins, cell.clock):
        name = f"{pin.lower()}_ff"
        if name not in values:
            raise ReadError(f"{runs[f'{tag}/pins'].folder / 'run.log'}: no {name}")
        record["pins_pf"][pin] = values[name] * PF_OF_FF
    return record


# ==============================================================================
# Whole cell
# ==============================================================================

def characterise(cell, corners, folder, root=".", count=None):
    """Records of CELL at each corner, written as FOLDER/CELL/CORNER.json."""
    folder = Path(folder)
    listed = [job for corner in corners for job in jobs(cell, corner, root)]
    runs = pool.run_all(listed, folder / cell.name, root, count)
    records = []
    for corner in corners:
        record = reduce(cell, corner, runs)
        path = folder / cell.name / f"{corner.name}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        records.append(record)
    return records
