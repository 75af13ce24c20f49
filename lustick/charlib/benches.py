# ==============================================================================
# lustick/charlib/benches.py : ngspice decks for one arc of one cell
# ==============================================================================

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# library thresholds, of vdd
# ------------------------------------------------------------------------------
DELAY_LEVEL   = 0.70
SLEW_HIGH     = 0.90
SLEW_LOW      = 0.50
SLEW_SPAN     = SLEW_HIGH - SLEW_LOW

# DyCML data levels
LOW_FRAC      = 0.40
HIGH_DROP_V   = 0.10

# ------------------------------------------------------------------------------
# grid
# ------------------------------------------------------------------------------
SLEWS_NS            = (0.01, 0.03, 0.06, 0.12, 0.24)
LOAD_POINTS         = 5
LEAST_LOAD_FF       = 1.0        # first load point, and the load of every output not swept
CONSTRAINT_SLEWS_NS = (0.01, 0.06, 0.24)
DATA_SLEW_NS        = SLEWS_NS[-1]

# ------------------------------------------------------------------------------
# timing of one point, s
# ------------------------------------------------------------------------------
STEP                = 1e-12          # the fastest edge measured, CLKO at 1 fF, lasts about 14 ps
START               = 50e-12
HIGH_TIME           = 1.0e-9         # evaluation, as at 500 MHz
PULSE_HIGH_TIME     = 2.0e-9         # long enough for a loaded CLKO at the slowest corner
PULSE_SLEWS_NS      = SLEWS_NS[2:]   # about the slews of a loaded CLKO
LOW_TIME            = 0.6e-9

# setup and hold
BISECTION_STEPS     = 7
SETUP_RANGE         = (-200e-12, 200e-12)    # data fall before CLK rises
HOLD_RANGE          = (-500e-12, 0.0)        # data return after CLK falls
NEVER               = 1e-6                   # a return after the run ends
PUSHOUT             = 1.10           # delay may grow by 10%
SWING_KEPT          = 0.90           # of the reference swing at the end of evaluation
EVALUATION          = 1.0e-9         # CLK high, as at 500 MHz


@dataclass(frozen=True)
class Levels:
    vdd: float

    @property
    def high(self):
        return self.vdd - HIGH_DROP_V

    @property
    def low(self):
        return LOW_FRAC * self.vdd

    def level(self, bit):
        return self.high if bit else self.low

    @property
    def delay(self):
        return DELAY_LEVEL * self.vdd


def load_axis(max_ff):
    """LOAD_POINTS loads in fF, evenly from LEAST_LOAD_FF to the output's max_capacitance."""
    if not max_ff > LEAST_LOAD_FF:
        raise ValueError(f"max_capacitance {max_ff:g} fF is not above the least load of {LEAST_LOAD_FF:g} fF")
    step = (max_ff - LEAST_LOAD_FF) / (LOAD_POINTS - 1)
    return tuple(round(LEAST_LOAD_FF + index * step, 4) for index in range(LOAD_POINTS))


def _values(numbers, scale):
    return " ".join(f"{number * scale:.6g}" for number in numbers)


def _instance(cell):
    return f"Xdut {' '.join(port if port != 'VSS' else '0' for port in cell.ports)} {cell.name}"


def _clock(cell):
    # each point sets its own ramps with alter, which needs no reset
    return f"V{cell.clock.lower()} {cell.clock} 0 pwl(0 0)"


def _clock_ramps(cell, vdd, start, high_time, low_time):
    """Control lines: straight ramps, rail to rail, whose 90% to 50% part takes the slew s."""
    return [
        f"let ramp = s / {SLEW_SPAN:g}",
        f"let top = {start:.6g} + ramp",
        f"let fall = top + {high_time:.6g}",
        "let bottom = fall + ramp",
        f"let stop = bottom + {low_time:.6g}",
        f"alter @v{cell.clock.lower()}[pwl] = [ 0 0 {start:.6g} 0 $&top {vdd:.6g} $&fall {vdd:.6g} $&bottom 0 ]",
    ]


def _loads(cell, swept, others=None):
    lines = []
    for output in [o.name for o in cell.outputs] + [cell.completion]:
        other = LEAST_LOAD_FF if others is None else others[output]
        value = LEAST_LOAD_FF if output == swept else other
        lines.append(f"C{output.lower()} {output} 0 {value:g}f")
    return lines


# made in the const plot before the first tran, so that every tran plot sees them
CONST = ("i", "s", "c", "ramp", "top", "fall", "bottom", "stop")


def _grid_control(cell, vdd, swept, loads_ff, body, high_time=HIGH_TIME, slews_ns=SLEWS_NS):
    return [
        ".control",
        f"compose slews values {_values(slews_ns, 1e-9)}",
        f"compose loads values {_values(loads_ff, 1e-15)}",
        *[f"let {name} = 0" for name in CONST],
        "while i < length(slews)",
        "  let j = 0",
        "  while j < length(loads)",
        "    let s = slews[i]",
        # ngspice makes a one-value compose a scalar, which cannot be indexed
        "    let c = loads[j]" if len(loads_ff) > 1 else "    let c = loads",
        *["    " + line for line in _clock_ramps(cell, vdd, START, high_time, LOW_TIME)],
        f"    alter c{swept.lower()} = $&c",
        *["    " + line for line in body],
        "    destroy all",
        "    let j = j + 1",
        "  end",
        "  let i = i + 1",
        "end",
        ".endc",
        ".end",
    ]


def _head(title, cell):
    return [
        f"* {title}",
        ".option klu method=gear",
        f"Vdd VDD 0 {{vdd}}",
        _clock(cell),
    ]


# ==============================================================================
# Delay and slew tables, with the energy of each edge
# ==============================================================================

def delay_deck(cell, output, vdd):
    """CLK to OUTPUT (a data output) over slews x loads, in the state that discharges it."""
    levels = Levels(vdd)
    state = cell.output(output).discharge
    loads_ff = load_axis(cell.max_capacitance_ff[output])
    lines = _head(f"{cell.name}: {cell.clock} to {output}, "
                  + " ".join(f"{pin}={bit}" for pin, bit in state.items()), cell)
    lines += [f"V{pin.lower()} {pin} 0 {levels.level(bit):.6g}" for pin, bit in state.items()]
    lines += [_instance(cell), *_loads(cell, output)]
    out = output.lower()
    clk = cell.clock.lower()
    body = [
        f"tran {STEP:.6g} $&stop 0 {STEP:.6g}",
        f"meas tran d_fall trig v({clk}) val={levels.delay:.6g} rise=1 targ v({out}) val={levels.delay:.6g} fall=1",
        f"meas tran s_fall trig v({out}) val={SLEW_HIGH * vdd:.6g} fall=1 targ v({out}) val={SLEW_LOW * vdd:.6g} fall=1",
        f"meas tran d_rise trig v({clk}) val={levels.delay:.6g} fall=1 targ v({out}) val={levels.delay:.6g} rise=1",
        f"meas tran s_rise trig v({out}) val={SLEW_LOW * vdd:.6g} rise=1 targ v({out}) val={SLEW_HIGH * vdd:.6g} rise=1",
        f"meas tran v_low min v({out}) from={START:.6g} to=$&fall",
        f"meas tran q_eval integ i(vdd) from={START:.6g} to=$&fall",
        "meas tran q_pre integ i(vdd) from=$&fall to=$&stop",
        "echo point $&i $&j d_fall $&d_fall s_fall $&s_fall d_rise $&d_rise s_rise $&s_rise "
        "v_low $&v_low q_eval $&q_eval q_pre $&q_pre fall $&fall stop $&stop",
    ]
    return "\n".join(lines + _grid_control(cell, vdd, output, loads_ff, body)) + "\n"


def completion_deck(cell, vdd, loaded=False):
    """CLK to CLKO over slews x loads, in each state that discharges an output.

    LOADED puts every output at its max_capacitance and CLKO at its own alone,
    as in a chain, for the least high pulse on CLK.
    """
    levels = Levels(vdd)
    if loaded:
        loads_ff = (cell.max_capacitance_ff[cell.completion],)
        others = cell.max_capacitance_ff
    else:
        loads_ff = load_axis(cell.max_capacitance_ff[cell.completion])
        others = None
    title = "every output at max_capacitance" if loaded else "every discharging state"
    lines = _head(f"{cell.name}: {cell.clock} to {cell.completion}, {title}", cell)
    first = cell.outputs[0].discharge
    lines += [f"V{pin.lower()} {pin} 0 {levels.level(bit):.6g}" for pin, bit in first.items()]
    lines += [_instance(cell), *_loads(cell, cell.completion, others)]
    out = cell.completion.lower()
    clk = cell.clock.lower()
    body = []
    for number, output in enumerate(cell.outputs):
        body += [f"alter @v{pin.lower()}[dc] = {levels.level(bit):.6g}" for pin, bit in output.discharge.items()]
        body += [
            f"tran {STEP:.6g} $&stop 0 {STEP:.6g}",
            f"meas tran d_rise trig v({clk}) val={levels.delay:.6g} rise=1 targ v({out}) val={levels.delay:.6g} rise=1",
            f"meas tran s_rise trig v({out}) val={SLEW_LOW * vdd:.6g} rise=1 targ v({out}) val={SLEW_HIGH * vdd:.6g} rise=1",
            f"meas tran d_fall trig v({clk}) val={levels.delay:.6g} fall=1 targ v({out}) val={levels.delay:.6g} fall=1",
            f"meas tran s_fall trig v({out}) val={SLEW_HIGH * vdd:.6g} fall=1 targ v({out}) val={SLEW_LOW * vdd:.6g} fall=1",
            f"echo point $&i $&j state {number} d_rise $&d_rise s_rise $&s_rise d_fall $&d_fall s_fall $&s_fall",
        ]
    high_time = PULSE_HIGH_TIME if loaded else HIGH_TIME
    slews = PULSE_SLEWS_NS if loaded else SLEWS_NS
    return "\n".join(lines + _grid_control(cell, vdd, cell.completion, loads_ff, body, high_time, slews)) + "\n"


# ==============================================================================
# Setup and hold, by bisection inside the run
# ==============================================================================

def constraint_deck(cell, pin, kind, vdd):
    """Least setup of PIN's fall before CLK rises, or least hold of its return after CLK falls.

    PIN sits low in the state that discharges its output, and the other inputs
    hold their levels. CLK stays high for EVALUATION, the phase of the 500 MHz
    clock. A point passes while the discharging output crosses the delay level
    within PUSHOUT of the reference delay and, as CLK falls, the swing keeps
    SWING_KEPT of the reference swing. The reference is the earliest fall
    (setup) or no return at all (hold). A hold is negative where PIN may return
    before CLK falls, as it does in a chain when the driving stage precharges.
    """
    if kind not in ("setup", "hold"):
        raise ValueError(f"unknown constraint {kind}")
    levels = Levels(vdd)
    output = cell.falling_output(pin)
    other = [o for o in cell.outputs if o is not output][0]
    low, high = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    reference = high if kind == "setup" else NEVER

    # the data ramp runs between the DyCML levels at the slope of DATA_SLEW_NS
    data_ramp = (levels.high - levels.low) / (SLEW_SPAN * vdd) * DATA_SLEW_NS * 1e-9
    above = (levels.high - levels.delay) / (levels.high - levels.low) * data_ramp
    below = data_ramp - above
    first = START + (high + above if kind == "setup" else 0)

    if kind == "setup":
        # falls, crossing the delay level x before CLK rises across it
        start_level, end_level = levels.high, levels.low
        edges = [f"let t_start = rise_edge - x - {above:.6g}", f"let t_end = rise_edge - x + {below:.6g}"]
    else:
        # low from the start, back up across the delay level x after CLK falls across it
        start_level, end_level = levels.low, levels.high
        edges = [f"let t_start = judged + x - {below:.6g}", f"let t_end = judged + x + {above:.6g}"]
    data = [*edges, f"alter @v{pin.lower()}[pwl] = [ 0 {start_level:.6g} $&t_start {start_level:.6g} "
                    f"$&t_end {end_level:.6g} ]"]

    lines = _head(f"{cell.name}: {kind} of {pin} against {cell.clock}, judged on {output.name}", cell)
    for name, bit in output.discharge.items():
        if name != pin:
            lines.append(f"V{name.lower()} {name} 0 {levels.level(bit):.6g}")
    lines.append(f"V{pin.lower()} {pin} 0 pwl(0 {start_level:.6g})")
    lines += [_instance(cell)]
    lines += [f"C{name.lower()} {name} 0 {value:g}f" for name, value in cell.max_capacitance_ff.items()]

    out = output.name.lower()
    oth = other.name.lower()
    lines += [
        ".control",
        f"compose slews values {_values(CONSTRAINT_SLEWS_NS, 1e-9)}",
        *[f"let {name} = 0" for name in CONST + ("rise_edge", "judged", "late", "swing_ref", "low", "high",
                                                 "k", "x", "t_start", "t_end", "pass", "passed")],
        "while i < length(slews)",
        "  let s = slews[i]",
        *["  " + line for line in _clock_ramps(cell, vdd, first, EVALUATION, 0)],
        f"  let rise_edge = {first:.6g} + {DELAY_LEVEL:g} * ramp",
        f"  let judged = fall + {1 - DELAY_LEVEL:g} * ramp",
        # the run ends as CLK falls, where the swing is judged
        f"  let stop = judged + {2 * STEP:.6g}",
        f"  let x = {reference:.6g}",
        *["  " + line for line in data],
        f"  tran {STEP:.6g} $&stop 0 {STEP:.6g}",
        f"  meas tran t_ref when v({out})={levels.delay:.6g} fall=1",
        f"  meas tran y_ref find v({out}) at=$&judged",
        f"  meas tran h_ref find v({oth}) at=$&judged",
        f"  let late = rise_edge + (t_ref - rise_edge) * {PUSHOUT:g}",
        "  let swing_ref = h_ref - y_ref",
        "  destroy all",
        f"  let low = {low:.6g}",
        f"  let high = {high:.6g}",
        f"  let passed = {1 if kind == 'setup' else 0}",
        "  let k = 0",
        f"  while k < {BISECTION_STEPS}",
        "    let x = (low + high) / 2",
        *["    " + line for line in data],
        f"    tran {STEP:.6g} $&stop 0 {STEP:.6g}",
        f"    meas tran y_late find v({out}) at=$&late",
        f"    meas tran y_end find v({out}) at=$&judged",
        f"    meas tran h_end find v({oth}) at=$&judged",
        f"    let pass = (y_late lt {levels.delay:.6g}) * ((h_end - y_end) ge {SWING_KEPT:g} * swing_ref)",
        "    if pass",
        "      let high = x",
        "      let passed = 1",
        "    else",
        "      let low = x",
        "    end",
        "    echo step $&i $&k x $&x pass $&pass",
        "    destroy all",
        "    let k = k + 1",
        "  end",
        "  echo point $&i 0 value $&high passed $&passed late $&late swing $&swing_ref",
        "  let i = i + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Leakage, one copy of the cell a state
# ==============================================================================

def leakage_states(cell):
    """(clock level, input levels) of every state judged, CLK low then high."""
    return [(clock, output.discharge) for clock in (0, 1) for output in cell.outputs]


def leakage_deck(cell, vdd):
    """Power from every source in each state of leakage_states, by DC operating point.

    With CLK held high, the evaluated outputs are held only by charge, so the
    operating point is the state that they decay to, not the one evaluation left.
    """
    levels = Levels(vdd)
    lines = [f"* {cell.name}: leakage with the clock stopped", ".option klu"]
    states = leakage_states(cell)
    for number, (clock, inputs) in enumerate(states):
        def node(port):
            return "0" if port == "VSS" else f"{port}_{number}"
        lines.append(f"V{number}_{cell.supplies[0].lower()} {node(cell.supplies[0])} 0 {vdd:.6g}")
        lines.append(f"V{number}_{cell.clock.lower()} {node(cell.clock)} 0 {clock * vdd:.6g}")
        for pin, bit in inputs.items():
            lines.append(f"V{number}_{pin.lower()} {node(pin)} 0 {levels.level(bit):.6g}")
        lines.append(f"X{number} {' '.join(node(port) for port in cell.ports)} {cell.name}")
    lines += [".control", "op"]
    for number, (clock, inputs) in enumerate(states):
        sources = [cell.supplies[0], cell.clock, *inputs]
        terms = " + ".join(f"v({port.lower()}_{number}) * i(v{number}_{port.lower()})" for port in sources)
        lines.append(f"let p{number} = -({terms})")
        lines.append(f"echo point {number} 0 power $&p{number}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
