# ==============================================================================
# tests/extracted/test_second_simulation.py : charlib records against second simulations
# ==============================================================================

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from lustick import measure
from lustick.charlib import benches, cells, libparse, ngspice

ROOT    = Path(__file__).resolve().parents[2]
BUF     = "lustick_dycml_buf_1"
TYPICAL = "typ_1p20V_25C"
RECORD  = ROOT / "build" / "charlib" / BUF / f"{TYPICAL}.json"
DECKS   = ROOT / "tests" / "cases" / "charlib_second"
RUNS    = ROOT / "build" / "own" / "charlib"
CELLS   = [ROOT / "build" / "extracted" / f"{BUF}.spice"]
CORNER  = {corner.name: corner for corner in ngspice.read_corners(ROOT / "signoff" / "lustick.limits.toml")}[TYPICAL]
PIN     = "A"
PS      = 1e12
PJ      = 1e12
PW      = 1e12

# ------------------------------------------------------------------------------
# library definitions, of vdd
# ------------------------------------------------------------------------------
DELAY_LEVEL = 0.70
SLEW_HIGH   = 0.90
SLEW_LOW    = 0.50
PUSHOUT     = 1.10
SWING_KEPT  = 0.90

# ------------------------------------------------------------------------------
# agreement
# ------------------------------------------------------------------------------
# The delay term of the pass rule moves only about 0.08 ps for each ps of data
# offset here, so a few tenths of a ps between two runs' crossings shift the
# boundary by several ps. Each side therefore sits 5 ps beyond one bisection step.
EXTRA_PS     = 5.0
STIMULUS_PS  = 0.5
ENERGY_REL   = 0.05
LEAKAGE_REL  = 0.10
STEP_MOVE_PS = 1.0
LEAKAGE_TAIL = 5e-6       # s at the end of the leakage run that are averaged
PERIOD       = 2e-9       # s, the clock of energy.sp


def resolution_ps(kind):
    low, high = benches.SETUP_RANGE if kind == "setup" else benches.HOLD_RANGE
    return (high - low) / 2 ** benches.BISECTION_STEPS * PS


@pytest.fixture(scope="module")
def record():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD}: no record; run python -m lustick.charlib characterise first")
    return json.loads(RECORD.read_text())


def run(text, folder, expect=(), **params):
    """One ngspice run of TEXT in a fresh run folder."""
    folder = RUNS / folder
    shutil.rmtree(folder, ignore_errors=True)
    return ngspice.run(text, folder, CORNER, CELLS, ROOT, expect=expect, params=params)


def waves_of(deck, **params):
    """The wrdata table of one deck of tests/cases/charlib_second, run in its own folder."""
    folder = run((DECKS / f"{deck}.sp").read_text(), deck, **params).folder
    return measure.read_table(folder / f"{deck}.txt")


def trapezoid(times, values, start, stop):
    spans = measure.window(times, times, start, stop)
    heights = measure.window(times, values, start, stop)
    return sum(0.5 * (heights[k] + heights[k - 1]) * (spans[k] - spans[k - 1]) for k in range(1, len(spans)))


# ==============================================================================
# Pass rule, on the waveforms of one copy
# ==============================================================================

@dataclass
class Outcome:
    crossing: float | None    # s, the discharging output through the delay level
    swing: float              # V, at CLK's falling crossing


@dataclass
class Constraint:
    waves: measure.Table
    vdd: float
    slew_ps: float
    rise: float
    fall: float
    value_ps: float
    margin_ps: float

    def outcome(self, copy):
        level = DELAY_LEVEL * self.vdd
        times = self.waves.time
        crossing = measure.crossing(times, self.waves[f"v(y_{copy})"], level, rising=False, start=self.rise)
        swing = (measure.value_at(times, self.waves[f"v(y_n_{copy})"], self.fall)
                 - measure.value_at(times, self.waves[f"v(y_{copy})"], self.fall))
        return Outcome(crossing, swing)

    def delay_ps(self, copy):
        crossing = self.outcome(copy).crossing
        return None if crossing is None else (crossing - self.rise) * PS

    def passes(self, copy, reference):
        case, base = self.outcome(copy), self.outcome(reference)
        late = self.rise + PUSHOUT * (base.crossing - self.rise)
        on_time = case.crossing is not None and case.crossing <= late
        return on_time and case.swing >= SWING_KEPT * base.swing

    def data_crossing(self, copy, rising):
        return measure.crossing(self.waves.time, self.waves[f"v(a_{copy})"], DELAY_LEVEL * self.vdd, rising=rising)

    def report(self, title, copies):
        print(f"\n{title} at CLK slew {self.slew_ps:g} ps: record {self.value_ps:.3f} ps, "
              f"margin {self.margin_ps:.3f} ps")
        for copy, reference in copies:
            case, base = self.outcome(copy), self.outcome(reference)
            delay = self.delay_ps(copy)
            shown = "none" if delay is None else f"{delay:7.2f} ps"
            print(f"  {copy:12s} delay {shown}  late {PUSHOUT * self.delay_ps(reference):7.2f} ps  "
                  f"swing {case.swing:.4f} V of {base.swing:.4f} V ({case.swing / base.swing:.3f})  "
                  f"{'pass' if self.passes(copy, reference) else 'fail'}")


def clock_edges(waves, vdd):
    clock = waves["v(clk)"]
    rise = measure.crossing(waves.time, clock, DELAY_LEVEL * vdd, rising=True)
    fall = measure.crossing(waves.time, clock, DELAY_LEVEL * vdd, rising=False, start=rise)
    assert rise is not None and fall is not None, f"{waves.path}: CLK does not rise and fall"
    return rise, fall


def constraint_run(record, kind):
    slew_ns = record["constraint_slews_ns"][1]
    value_ps = record["constraints"][PIN][kind][1] * 1e3
    margin_ps = resolution_ps(kind) + EXTRA_PS
    params = {"slew": f"{slew_ns}n", "x_safe": f"{value_ps + margin_ps:.4f}p",
              "x_unsafe": f"{value_ps - margin_ps:.4f}p"}
    if kind == "setup":
        params["x_ref"] = f"{benches.SETUP_RANGE[1] * PS:g}p"
    waves = waves_of(kind, **params)
    rise, fall = clock_edges(waves, CORNER.vdd)
    return Constraint(waves, CORNER.vdd, slew_ns * 1e3, rise, fall, value_ps, margin_ps)


def clock_slew_ps(waves, vdd):
    times, clock = waves.time, waves["v(clk)"]
    upper = measure.crossing(times, clock, SLEW_HIGH * vdd, rising=True)
    lower = measure.crossing(times, clock, SLEW_LOW * vdd, rising=True)
    return (upper - lower) * PS


# ==============================================================================
# Setup of A's fall before CLK rises, at the middle CLK slew
# ==============================================================================

@pytest.fixture(scope="module")
def setup(record):
    return constraint_run(record, "setup")


def test_setup_stimulus_follows_the_definition(setup):
    bench = setup
    assert clock_slew_ps(bench.waves, bench.vdd) == pytest.approx(bench.slew_ps, abs=STIMULUS_PS)
    for copy, offset in (("safe", bench.margin_ps), ("unsafe", -bench.margin_ps)):
        for prefix, rising in (("", False), ("swap_", True)):
            placed = (bench.rise - bench.data_crossing(prefix + copy, rising)) * PS
            assert placed == pytest.approx(bench.value_ps + offset, abs=STIMULUS_PS), prefix + copy


def test_setup_passes_above_the_record_and_fails_below(setup):
    bench = setup
    bench.report("setup of A, falling data", [("ref", "ref"), ("safe", "ref"), ("unsafe", "ref")])
    assert bench.passes("safe", "ref")
    assert not bench.passes("unsafe", "ref")
    assert bench.margin_ps < abs(bench.value_ps) / 4


def test_setup_with_rising_data_is_told_apart(setup):
    bench = setup
    bench.report("setup of A, rising data", [("swap_ref", "swap_ref"), ("swap_safe", "swap_ref"),
                                             ("swap_unsafe", "swap_ref"), ("swap_safe", "ref"),
                                             ("swap_unsafe", "ref")])
    for reference in ("swap_ref", "ref"):
        verdicts = (bench.passes("swap_safe", reference), bench.passes("swap_unsafe", reference))
        assert verdicts != (True, False), reference


# ==============================================================================
# Hold of A's return after CLK falls, at the middle CLK slew
# ==============================================================================

@pytest.fixture(scope="module")
def hold(record):
    return constraint_run(record, "hold")


def test_hold_stimulus_follows_the_definition(hold):
    bench = hold
    assert clock_slew_ps(bench.waves, bench.vdd) == pytest.approx(bench.slew_ps, abs=STIMULUS_PS)
    assert bench.data_crossing("ref", rising=True) is None
    for copy, offset in (("safe", bench.margin_ps), ("unsafe", -bench.margin_ps)):
        placed = (bench.data_crossing(copy, rising=True) - bench.fall) * PS
        assert placed == pytest.approx(bench.value_ps + offset, abs=STIMULUS_PS), copy
        placed = (bench.data_crossing(f"swap_{copy}", rising=True) - bench.rise) * PS
        assert placed == pytest.approx(bench.value_ps + offset, abs=STIMULUS_PS), f"swap_{copy}"


def test_hold_passes_above_the_record_and_fails_below(hold):
    bench = hold
    bench.report("hold of A, against the CLK fall", [("ref", "ref"), ("safe", "ref"), ("unsafe", "ref")])
    assert bench.passes("safe", "ref")
    assert not bench.passes("unsafe", "ref")
    assert bench.margin_ps < abs(bench.value_ps) / 4


def test_hold_against_the_clk_rise_is_told_apart(hold):
    bench = hold
    bench.report("hold of A, against the CLK rise", [("swap_safe", "ref"), ("swap_unsafe", "ref")])
    verdicts = (bench.passes("swap_safe", "ref"), bench.passes("swap_unsafe", "ref"))
    assert verdicts != (True, False)


# ==============================================================================
# Energy of one CLK cycle, slew 10 ps and the least load
# ==============================================================================

@pytest.fixture(scope="module")
def energy(record):
    slew_ns = record["slews_ns"][0]
    load_ff = record["loads_pf"]["Y"][0] * 1e3
    waves = waves_of("energy", slew=f"{slew_ns}n", load=f"{load_ff:g}f")
    vdd = CORNER.vdd
    times, clock = waves.time, waves["v(clk)"]

    # Judge the second cycle, which starts where the first left the tail node. The
    # first starts from the DC state, whose tail sits higher, and its CLK-high
    # window draws about a tenth less.
    rise = measure.crossing(times, clock, 0.001 * vdd, rising=True, start=PERIOD)
    fall = measure.crossing(times, clock, 0.999 * vdd, rising=False, start=rise)
    again = measure.crossing(times, clock, 0.001 * vdd, rising=True, start=fall)
    high = -vdd * trapezoid(times, waves["i(vdd)"], rise, fall) * PJ
    low = -vdd * trapezoid(times, waves["i(vdd)"], fall, again) * PJ
    v_low = min(measure.window(times, waves["v(y)"], rise, fall))
    load = load_ff * 1e-15 * vdd * (vdd - v_low) * PJ

    arc = record["arcs"]["Y"]
    figures = {"high": high, "low": low, "load": load,
               "fall_power": arc["fall_power"][0][0], "rise_power": arc["rise_power"][0][0]}
    print(f"\nenergy at slew {slew_ns * 1e3:g} ps, load {load_ff:g} fF, cycle {(again - rise) * 1e9:.3f} ns")
    print(f"  own   CLK high {high:.5f} pJ  CLK low {low:.5f} pJ  cycle {high + low:.5f} pJ  v_low {v_low:.4f} V")
    print(f"  record fall_power {figures['fall_power']:.5f} pJ  rise_power {figures['rise_power']:.5f} pJ  "
          f"load {load:.5f} pJ  sum {figures['fall_power'] + figures['rise_power'] + load:.5f} pJ")
    return figures


def test_cycle_energy_matches_the_record(energy):
    recorded = energy["fall_power"] + energy["rise_power"] + energy["load"]
    cycle = energy["high"] + energy["low"]
    assert cycle == pytest.approx(recorded, rel=ENERGY_REL)
    for wrong in (2, 0.5, -1):
        assert cycle != pytest.approx(wrong * recorded, rel=ENERGY_REL)


def test_energy_of_each_clock_phase_matches_its_edge(energy):
    # fall_power is a tenth of rise_power, so each phase is held to a share of the whole cycle
    cycle = energy["high"] + energy["low"]
    assert energy["high"] == pytest.approx(energy["fall_power"], abs=ENERGY_REL * cycle)
    assert energy["low"] == pytest.approx(energy["rise_power"] + energy["load"], abs=ENERGY_REL * cycle)

    # swapped edges
    assert energy["high"] != pytest.approx(energy["rise_power"] + energy["load"], abs=ENERGY_REL * cycle)
    assert energy["low"] != pytest.approx(energy["fall_power"], abs=ENERGY_REL * cycle)


# ==============================================================================
# Leakage with CLK low, A = 0
# ==============================================================================

def test_leakage_with_clk_low_matches_the_record(record):
    waves = waves_of("leakage")
    times = waves.time
    power = [-sum(waves[f"v({node})"][k] * waves[f"i({source})"][k]
                  for node, source in (("vdd", "vdd"), ("clk", "vclk"), ("a", "va"), ("a_n", "va_n")))
             for k in range(len(times))]
    start = times[-1] - LEAKAGE_TAIL
    own = trapezoid(times, power, start, times[-1]) / LEAKAGE_TAIL * PW
    supply = -CORNER.vdd * trapezoid(times, waves["i(vdd)"], start, times[-1]) / LEAKAGE_TAIL * PW

    def state(clock):
        found = [entry for entry in record["leakage_pw"]
                 if entry["clock"] == clock and entry["inputs"] == {"A": 0, "A_N": 1}]
        assert len(found) == 1, record["leakage_pw"]
        return found[0]["power"]

    recorded = state(0)
    print(f"\nleakage, CLK low, A = 0: own {own:.2f} pW ({supply:.2f} pW from VDD) over the last "
          f"{LEAKAGE_TAIL * 1e6:g} us of {times[-1] * 1e6:g} us, record {recorded:.2f} pW")
    assert own == pytest.approx(recorded, rel=LEAKAGE_REL)
    for wrong in (2 * recorded, 0.5 * recorded, state(1)):
        assert own != pytest.approx(wrong, rel=LEAKAGE_REL)


# ==============================================================================
# charlib's own delay deck at a 1 ps step, one grid point
# ==============================================================================

def only_line(text, start, replacement):
    """TEXT with its one line that begins START, past the indent, replaced."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.lstrip().startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with '{start}'"
    line = lines[found[0]]
    lines[found[0]] = line[:len(line) - len(line.lstrip())] + replacement
    return "\n".join(lines) + "\n"


def one_point_at_1ps(deck, slew_index, load_index, runs):
    """DECK's grid narrowed to one point, with each of its RUNS tran lines at a 1 ps step."""
    # A one-value compose makes a scalar that the loop cannot index, so the loops start and stop at the point.
    deck = only_line(deck, "let i = 0", f"let i = {slew_index}")
    deck = only_line(deck, "while i < length(slews)", f"while i < {slew_index + 1}")
    deck = only_line(deck, "let j = 0", f"let j = {load_index}")
    deck = only_line(deck, "while j < length(loads)", f"while j < {load_index + 1}")
    lines = deck.splitlines()
    trans = [k for k, line in enumerate(lines) if line.lstrip().startswith("tran ")]
    assert len(trans) == runs, f"{len(trans)} tran lines, expected {runs}"
    for k in trans:
        lines[k] = lines[k][:len(lines[k]) - len(lines[k].lstrip())] + "tran 1e-12 $&stop 0 1e-12"
    return "\n".join(lines) + "\n"


def echoed_point(log):
    """Indices and values of the one 'point I J NAME VALUE ...' line of a delay run."""
    points = [line.split() for line in log.read_text().splitlines() if line.startswith("point ")]
    assert len(points) == 1, f"{log}: {len(points)} points"
    words = points[0]
    return (int(words[1]), int(words[2])), {words[k]: float(words[k + 1]) for k in range(3, len(words) - 1, 2)}


def test_delays_hold_at_a_1ps_step(record):
    slew_index, load_index = 2, 2
    slew_ns = record["slews_ns"][slew_index]
    load_ff = record["loads_pf"]["Y"][load_index] * 1e3
    cell = cells.load(BUF, ROOT)
    deck = one_point_at_1ps(benches.delay_deck(cell, "Y", CORNER.vdd), slew_index, load_index, runs=1)
    where, values = echoed_point(run(deck, "delay_1ps", expect=("d_fall", "d_rise")).folder / "run.log")
    assert where == (slew_index, load_index)

    arc = record["arcs"]["Y"]
    moves = {}
    print(f"\nCLK to Y at slew {slew_ns * 1e3:g} ps, load {load_ff:g} fF")
    for name, table_name in (("d_fall", "cell_fall"), ("d_rise", "cell_rise")):
        recorded = arc[table_name][slew_index][load_index] * 1e3
        step_1 = values[name] * PS
        moves[name] = step_1 - recorded
        print(f"  {name}: record at charlib's {benches.STEP * PS:g} ps step {recorded:.3f} ps, 1 ps step {step_1:.3f} ps, "
              f"moved {moves[name]:+.3f} ps")
    assert all(abs(move) <= STEP_MOVE_PS for move in moves.values()), moves


# ==============================================================================
# charlib's CLKO deck at a 1 ps step, at its lightest load
# ==============================================================================

LIBERTY            = ROOT / "lib" / f"lustick_{TYPICAL}.lib"
RESIMULATE_REL     = 0.05     # the Liberty re-simulates within 5% or 2 ps
RESIMULATE_PS      = 2.0
COMPLETION_FIGURES = (("d_rise", "cell_rise"), ("s_rise", "rise_transition"),
                      ("d_fall", "cell_fall"), ("s_fall", "fall_transition"))


def allowance_ps(simulated_ps):
    """5% of SIMULATED or 2 ps, whichever is the wider."""
    return max(RESIMULATE_REL * simulated_ps, RESIMULATE_PS)


def resimulates(written_ps, simulated_ps):
    return abs(written_ps - simulated_ps) <= allowance_ps(simulated_ps)


def test_resimulation_tolerance_is_the_wider_of_5pc_and_2ps():
    # 2 ps binds below 40 ps, 5% above, in both senses of the error
    for simulated in (13.90, 20.0):
        assert resimulates(simulated + 1.99, simulated) and resimulates(simulated - 1.99, simulated)
        assert not resimulates(simulated + 2.01, simulated) and not resimulates(simulated - 2.01, simulated)
    assert resimulates(104.99, 100.0) and resimulates(95.01, 100.0)
    assert not resimulates(105.01, 100.0) and not resimulates(94.99, 100.0)
    # the rise_transition that the 10 ps step wrote at typ_1p20V_25C, 60 ps CLK slew
    assert not resimulates(17.33, 13.90)


def echoed_states(log, states):
    """The 'point I J state K NAME VALUE ...' lines of a one-point completion run, by state."""
    found = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        assert words[3] == "state", line
        found[int(words[4])] = ((int(words[1]), int(words[2])),
                                {words[k]: float(words[k + 1]) for k in range(5, len(words) - 1, 2)})
    assert sorted(found) == list(range(states)), f"{log}: states {sorted(found)}"
    return found


def liberty_completion():
    """The committed Liberty's CLK to CLKO timing group and its table's two axes."""
    library = libparse.read(LIBERTY)
    timing = library.child("cell", BUF).child("pin", cells.load(BUF, ROOT).completion).child("timing")
    template = library.child("lu_table_template", timing.child("cell_rise").names[0])
    axes = [[float(word) for word in template.attributes[name][0].split(",")] for name in ("index_1", "index_2")]
    return timing, axes


@pytest.mark.parametrize("slew_index", [0, 2], ids=["slew10ps", "slew60ps"])
def test_completion_at_its_lightest_load_holds_at_a_1ps_step(slew_index):
    load_index = 0
    cell = cells.load(BUF, ROOT)
    deck = one_point_at_1ps(benches.completion_deck(cell, CORNER.vdd), slew_index, load_index, runs=len(cell.outputs))
    folder = run(deck, f"completion_1ps_{slew_index}", expect=("d_rise", "s_rise")).folder
    states = echoed_states(folder / "run.log", len(cell.outputs))
    assert all(where == (slew_index, load_index) for where, _ in states.values())

    timing, (slews_ns, loads_pf) = liberty_completion()
    slew_ns = benches.SLEWS_NS[slew_index]
    assert slews_ns[slew_index] == pytest.approx(slew_ns)
    assert loads_pf[load_index] * 1e3 == pytest.approx(benches.LEAST_LOAD_FF)

    print(f"\nCLK to CLKO at slew {slew_ns * 1e3:g} ps, load {benches.LEAST_LOAD_FF:g} fF, {TYPICAL}")
    misses = {}
    for name, table_name in COMPLETION_FIGURES:
        # charlib writes the slower of the discharging states, as here
        simulated = max(values[name] for _, values in states.values()) * PS
        written = libparse.table(timing.child(table_name))[slew_index][load_index] * 1e3
        print(f"  {table_name:16s} Liberty {written:8.3f} ps  1 ps step {simulated:8.3f} ps  "
              f"error {written - simulated:+.3f} ps of {allowance_ps(simulated):.3f} ps")
        if not resimulates(written, simulated):
            misses[table_name] = round(written - simulated, 3)
    assert not misses, misses
