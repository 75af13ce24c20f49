# ==============================================================================
# tests/agreement.py : buffer figures against their 1 ps .meas readings
# ==============================================================================

from lustick import measure

# A crossing read from a 5 ps record may differ from a 1 ps run's by this much,
# half the 1 ps that the step may move a delay.
DELAY_S   = 0.5e-12
LEVEL_V   = 0.005
RAIL_REL  = 0.10

# benches/buf_check.sp repeats the first two cycles of benches/buf.sp, which end
# before the third CLK rise at 5.01 ns
TWO_CYCLES_S = 4.9e-9


def first_two_cycles(table):
    keep = sum(1 for t in table.time if t < TWO_CYCLES_S)
    return measure.Table({name: values[:keep] for name, values in table.columns.items()}, table.path)


def both_figures(table):
    """Figures of the buf and buf_completion reductions of one record."""
    figures = dict(measure.buf_figures(table))
    figures.update(measure.completion_figures(table))
    return figures


def read_meas(path):
    """The 'name = value' lines that a buf_check run printed, as written by records.py."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        values[name.strip()] = float(value)
    return values


def spread_range(delays, slack):
    """Least and greatest spread, in %, of DELAYS each moved by at most SLACK."""
    low = [d - slack for d in delays]
    high = [d + slack for d in delays]
    widest = (max(high) - min(low)) / ((max(high) + min(low)) / 2)
    narrowest = max(0.0, (max(low) - min(high)) / ((max(low) + min(high)) / 2))
    return 100 * narrowest, 100 * widest


# ==============================================================================
# Readings
# ==============================================================================

def readings(check, vdd):
    """What each figure of the first two cycles must be, as (least, greatest)."""
    swings = [(check["y_end0"] - check["y_n_end0"]) / vdd, (check["y_n_end1"] - check["y_end1"]) / vdd]
    drops = [max(vdd, check["y_lift0"]) - min(check["y_min0"], check["y_end0"]),
             max(vdd, check["y_n_lift1"]) - min(check["y_n_min1"], check["y_n_end1"])]
    rails = [vdd - check["clko_e0"], check["clko_p1"], vdd - check["clko_e1"]]
    level = measure.DELAY_LEVEL * vdd
    discharged = (check["y_n_end0"] < level <= check["y_end0"]) and (check["y_end1"] < level <= check["y_n_end1"])

    falls = [check["fall0"], check["fall1"]]
    rises = [check["rise0"], check["rise1"]]
    t_c = max(check["t_c0"], check["t_c1"])
    t_r = max(check["t_r0"], check["t_r1"])
    kit = max(check["kit0"], check["kit1"])
    swing_slack = 2 * LEVEL_V / vdd
    rail = max(rails) / vdd

    return {
        "swing_frac":      (min(swings) - swing_slack, min(swings) + swing_slack),
        "high_drop_v":     (max(drops) - 2 * LEVEL_V, max(drops) + 2 * LEVEL_V),
        "discharge_all":   (int(discharged), int(discharged)),
        "fall_spread_pct": spread_range(falls, DELAY_S),
        "rise_spread_pct": spread_range(rises, DELAY_S),
        "clko_rail_frac":  (rail * (1 - RAIL_REL), rail * (1 + RAIL_REL)),
        "t_c_ps":          ((t_c - DELAY_S) * 1e12, (t_c + DELAY_S) * 1e12),
        "t_r_ps":          ((t_r - DELAY_S) * 1e12, (t_r + DELAY_S) * 1e12),
        "kit_delay_ps":    ((kit - DELAY_S) * 1e12, (kit + DELAY_S) * 1e12),
        "ratio_kit":       ((max(falls) - DELAY_S) / (kit + DELAY_S), (max(falls) + DELAY_S) / (kit - DELAY_S)),
    }


def disagreements(figures, check, vdd):
    """Each figure outside its reading, with both values."""
    found = {}
    for name, (least, greatest) in readings(check, vdd).items():
        value = figures[name]
        if not least <= value <= greatest:
            found[name] = f"{name} = {value:.6g}, the .meas reading gives {least:.6g} to {greatest:.6g}"
    return found


# ==============================================================================
# Broken reductions
# ==============================================================================

def mutations(figures, check):
    """Each figure doubled, halved, and with its edge or sense swapped, as (figure, label, value)."""
    changed = []
    for name in ("swing_frac", "high_drop_v", "fall_spread_pct", "rise_spread_pct", "clko_rail_frac",
                 "t_c_ps", "t_r_ps", "kit_delay_ps", "ratio_kit"):
        changed += [(name, "doubled", 2 * figures[name]), (name, "halved", figures[name] / 2)]
    changed += [
        ("swing_frac",      "sense swapped", -figures["swing_frac"]),
        ("high_drop_v",     "sense swapped", -figures["high_drop_v"]),
        ("discharge_all",   "sense swapped", 1 - figures["discharge_all"]),
        ("fall_spread_pct", "edge swapped",  figures["rise_spread_pct"]),
        ("rise_spread_pct", "edge swapped",  figures["fall_spread_pct"]),
        ("clko_rail_frac",  "rail swapped",  1 - figures["clko_rail_frac"]),
        ("t_c_ps",          "edge swapped",  figures["t_r_ps"]),
        ("t_r_ps",          "edge swapped",  figures["t_c_ps"]),
        ("kit_delay_ps",    "edge swapped",  1e12 * max(check["kit_up0"], check["kit_up1"])),
        ("ratio_kit",       "sense swapped", 1 / figures["ratio_kit"]),
    ]
    return changed
