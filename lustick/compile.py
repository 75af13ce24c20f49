# ==============================================================================
# lustick/compile.py : stick diagram and rules to cell geometry
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from lustick import access
from lustick.area import fix_area
from lustick.files import identity
from lustick.geometry import Cell, Gap, Pin, Rect, halves, snap
from lustick.notch import close_notches
from lustick.place import place
from lustick.route import Routing, Terminal, pin_strips, route
from lustick.shapes import Shape, column_shape
from lustick.stick import Stick, StickError
from lustick.template import (CLK_TRACK, HEIGHT, RAILS, SITE_WIDTH, TRACK_PITCH, TRACKS, CompileError,
                              frame, rail, template)

MODEL_ROW = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def drawn_size(device):
    """Finger width and gate length of a device, in nm."""
    return round(device.w * 1000) // device.ng, round(device.l * 1000)


# ------------------------------------------------------------------------------
# columns and chains
# ------------------------------------------------------------------------------

@dataclass
class Piece:
    """Diffusion of one row in one column."""
    net: str
    chain: int
    contact: bool


@dataclass
class Column:
    kind: str                       # "gate" or "diff"
    name: str
    rows: dict = field(default_factory=dict)


@dataclass
class Chain:
    row: str
    devices: list                   # (gate index, Device)
    nets: list                      # diffusion nets, len(devices) + 1
    width: int
    options: list = field(default_factory=list)
    columns: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# stick diagram to columns
# ------------------------------------------------------------------------------

def _check_devices(stick: Stick, netlist, rules):
    t = template(rules)
    seen = {}
    for row in ("p", "n"):
        for slot in stick.slots[row]:
            if slot.device is None:
                continue
            if slot.device not in netlist.devices:
                raise StickError(f"{stick.where(slot.line)}: {slot.device}: no such device in {netlist.cell}")
            device = netlist.devices[slot.device]
            if MODEL_ROW.get(device.model) != row:
                raise StickError(f"{stick.where(slot.line)}: {slot.device}: a {device.model} cannot sit in row {row}")
            seen.setdefault(slot.device, []).append(slot)
    for name, device in netlist.devices.items():
        slots = seen.get(name, [])
        if not slots:
            raise StickError(f"{stick.where(stick.cell_line)}: {name}: device of {netlist.cell} missing from the stick diagram")
        if len(slots) != device.ng:
            raise StickError(f"{stick.where(slots[0].line)}: {name}: {len(slots)} fingers drawn, the netlist has ng={device.ng}")
        _check_size(f"{stick.where(slots[0].line)}: {name}", device, rules, t)
        _check_tall(stick, name, device, t)
    if "CLK" in netlist.ports and not any(
            (t.net, t.layer, t.index) == ("CLK", "metal1", CLK_TRACK) for t in stick.tracks):
        raise StickError(f"{stick.where(stick.cell_line)}: CLK must lie on metal1 track {CLK_TRACK}, "
                         f"the clock pin's fixed track")
    for track in stick.tracks:
        if not _net_known(netlist, track.net):
            raise StickError(f"{stick.where(track.line)}: {track.net}: no such net in {netlist.cell}")
        if track.index not in TRACKS:
            raise StickError(f"{stick.where(track.line)}: track {track.index} is not an inner track")


def _check_size(where, device, rules, t):
    r = rules.dbu
    grid = r("grid")
    width = round(device.w * 1000)
    finger, length = drawn_size(device)

    if device.m != 1:
        raise CompileError(f"{where}: m={device.m}, but only m=1 is drawn; give the fingers as ng")
    if width % device.ng or finger % grid:
        raise CompileError(f"{where}: finger width w/ng = {width / device.ng:g} nm is off the {grid} nm grid")
    contact = r("Cnt.a") + 2 * r("Cnt.c")
    if finger < contact:
        raise CompileError(f"{where}: finger width {finger} nm is below Cnt.a + 2 x Cnt.c = {contact} nm, "
                           f"so no diffusion contact fits")
    if finger > t.row_width and not t.is_tall(MODEL_ROW.get(device.model), finger):
        raise CompileError(f"{where}: finger width {finger} nm exceeds the row's {t.row_width} nm")
    if finger > t.tall_width:
        raise CompileError(f"{where}: finger width {finger} nm exceeds the {t.tall_width} nm of a tall P finger, "
                           f"whose active keeps {t.tall_rule} = {r(t.tall_rule)} nm inside the NWell edge")
    if length < r("Gat.a"):
        raise CompileError(f"{where}: gate length {length} nm is below Gat.a = {r('Gat.a')} nm")
    if length % grid:
        raise CompileError(f"{where}: gate length {length} nm is not a whole number of {grid} nm grid steps")


def _check_tall(stick, name, device, t):
    """A tall P finger crosses the channel, so the N slot below it must be empty."""
    finger = drawn_size(device)[0]
    if not t.is_tall(MODEL_ROW.get(device.model), finger):
        return
    for k, slot in enumerate(stick.slots["p"]):
        below = stick.slots["n"][k].device
        if slot.device == name and below is not None:
            raise CompileError(f"{stick.where(slot.line)}: {name}: finger width {finger} nm exceeds the row's "
                               f"{t.row_width} nm, and a tall finger needs an empty N slot, but {below} "
                               f"sits below it")


def _net_known(netlist, net):
    if net in netlist.ports:
        return True
    return any(net in (d.d, d.g, d.s) for d in netlist.devices.values())


def _chains(stick: Stick, netlist, rules):
    chains = []
    for row in ("p", "n"):
        run = []
        slots = stick.slots[row]
        for k, slot in enumerate(slots + [None]):
            ends = slot is None or slot.device is None or k in stick.breaks[row]
            if ends and run:
                chains.append(_orient(stick, row, run, netlist, rules))
                run = []
            if slot is not None and slot.device is not None:
                run.append((k, slot))

    # Of the two ways round, take the one that puts more nets over the same
    # net in the other row, so that such columns join with one vertical.
    for _ in range(2):
        for chain in chains:
            others = {}
            for other in chains:
                if other.row != chain.row:
                    first = other.devices[0][0]
                    for i, net in enumerate(other.nets):
                        others.setdefault(first + i, set()).add(net)
            first = chain.devices[0][0]
            chain.nets = max(chain.options, key=lambda nets: sum(
                net in others.get(first + i, ()) for i, net in enumerate(nets)))
    return chains


def _orient(stick, row, run, netlist, rules):
    devices = [(k, netlist.devices[slot.device]) for k, slot in run]
    first = devices[0][1]
    options = []
    failure = None
    for start in dict.fromkeys((first.d, first.s)):
        nets = [start]
        for index, (_, device) in enumerate(devices):
            if nets[-1] == device.s:
                nets.append(device.d)
            elif nets[-1] == device.d:
                nets.append(device.s)
            else:
                failure = failure or (index, nets[-1], device)
                break
        else:
            options.append(nets)
    if not options:
        index, net, device = failure
        slot = run[index][1]
        left = run[index - 1][1].device
        raise StickError(f"{stick.where(slot.line)}: {left} {slot.device}: shared diffusion joins "
                         f"{net} to {device.s}/{device.d}")

    widths = {drawn_size(device)[0] for _, device in devices}
    if len(widths) != 1:
        names = " ".join(dict.fromkeys(device.name for _, device in devices))
        raise StickError(f"{stick.where(run[0][1].line)}: {names}: devices sharing diffusion must have one "
                         f"finger width, found {sorted(widths)} nm")
    width = widths.pop()
    return Chain(row=row, devices=devices, nets=options[0], width=width, options=options)


def contact_stack(y0, y1, r):
    """Bottom edge, count and height of the contacts that fit across y0..y1."""
    size, space = r("Cnt.a"), r("Cnt.b")
    count = max(1, (y1 - y0 - 2 * r("Cnt.c") + space) // (size + space))
    stack = count * size + (count - 1) * space
    return snap((y0 + y1 - stack) // 2, r("grid"), up=False), count, stack


def _terminal_count(netlist, chains):
    """Diffusion positions and gate uses of each net, to find uncontacted series nodes."""
    positions = {}
    for chain in chains:
        for net in chain.nets:
            positions[net] = positions.get(net, 0) + 1
    gates = {device.g for device in netlist.devices.values()}
    return positions, gates


def _columns(stick, netlist, chains):
    gate_count = len(stick.slots["p"])
    positions, gates = _terminal_count(netlist, chains)

    def needs_contact(net):
        return (net in RAILS.values() or net in netlist.ports or net in gates
                or positions.get(net, 0) > 1)

    # diffusion state of each row at each diffusion position k (between gates k-1 and k)
    state = {row: {} for row in ("p", "n")}
    for index, chain in enumerate(chains):
        first = chain.devices[0][0]
        last = chain.devices[-1][0]
        for offset, net in enumerate(chain.nets):
            k = first + offset
            kind = "start" if k == first else "end" if k == last + 1 else "inner"
            state[chain.row].setdefault(k, {})[kind] = (net, index)

    columns = []
    for k in range(gate_count + 1):
        split = any("start" in state[row].get(k, {}) and "end" in state[row].get(k, {}) for row in ("p", "n"))
        left = Column("diff", f"D{k}" + ("L" if split else ""))
        right = Column("diff", f"D{k}R") if split else left
        for row in ("p", "n"):
            here = state[row].get(k, {})
            if "end" in here:
                net, chain = here["end"]
                left.rows[row] = Piece(net, chain, True)
            if "start" in here:
                net, chain = here["start"]
                right.rows[row] = Piece(net, chain, True)
        for row in ("p", "n"):
            here = state[row].get(k, {})
            if "inner" in here:
                net, chain = here["inner"]
                target = left
                other = "n" if row == "p" else "p"
                if split and right.rows.get(other) and right.rows[other].net == net:
                    target = right
                target.rows[row] = Piece(net, chain, needs_contact(net))
        columns.append(left)
        if split:
            columns.append(right)
        if k < gate_count:
            column = Column("gate", f"G{k}")
            for row in ("p", "n"):
                slot = stick.slots[row][k]
                if slot.device is not None:
                    column.rows[row] = netlist.devices[slot.device]
            columns.append(column)

    # columns each chain's active runs over
    for index, chain in enumerate(chains):
        chain.columns = [c for c, column in enumerate(columns)
                         if column.kind == "diff" and column.rows.get(chain.row)
                         and column.rows[chain.row].chain == index]
    return columns


# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

@dataclass
class Drawing:
    """Shapes of the devices and the Metal1 terminal of each net."""
    shapes: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)   # net -> [Terminal]

    def add(self, shape):
        self.shapes.append(shape)
        return shape

    def terminal(self, net, column, metal, kind):
        self.terminals.setdefault(net, []).append(Terminal(column, metal.y0, metal.y1, kind))


def draw_devices(stick, columns, chains, rules, t):
    r = rules.dbu
    drawing = Drawing()
    tracks = {track.net: track for track in stick.tracks}
    for index, chain in enumerate(chains):
        y0, y1 = t.row_span(chain.row, chain.width)
        edge = r("Cnt.a") // 2 + r("Cnt.c")
        drawing.add(Shape("Activ", chain.nets[0], y0, y1, chain.columns[0], -edge,
                          chain.columns[-1], edge, owner=index))

    for c, column in enumerate(columns):
        if column.kind == "diff":
            for row, piece in column.rows.items():
                if piece.contact:
                    _draw_contacts(drawing, stick, c, row, piece, chains[piece.chain], rules, t)
        else:
            _draw_gate(drawing, c, column, chains, tracks, rules, t)
    return drawing


def _draw_contacts(drawing, stick, c, row, piece, chain, rules, t):
    r = rules.dbu
    size, space = r("Cnt.a"), r("Cnt.b")
    bottom, count, stack = contact_stack(*t.row_span(row, chain.width), r)
    for i in range(count):
        yc = bottom + i * (size + space)
        drawing.add(column_shape("Cont", piece.net, c, size // 2, yc, yc + size, tag="diff"))
    top = bottom + stack
    pad = drawing.add(column_shape("Metal1", piece.net, c, r("M1.a") // 2,
                                   bottom - r("M1.c1"), top + r("M1.c1")))
    if piece.net == RAILS[row]:
        if row == "n":
            pad.y0 = 0
        else:
            pad.y1 = HEIGHT
    elif piece.net in RAILS.values():
        raise StickError(f"{stick.where(stick.cell_line)}: {piece.net} diffusion in row {row} "
                         f"cannot reach its rail")
    else:
        drawing.terminal(piece.net, c, pad, "diff")


def pad_position(t, row, joined, alone, track, highest=None):
    """y of a gate's contact pad.

    A column with one gate, or with two gates of one net, puts its pad on the
    net's Metal1 track when that lies between the rows' pads. Two gates of
    different nets keep their own row's pad. A tall finger's pad sits below
    its active, at most at HIGHEST, on the net's track where that fits and on
    the N pad track otherwise.
    """
    y = track.index * TRACK_PITCH if track and track.layer == "metal1" else None
    if highest is not None:
        return y if y is not None and y <= highest else t.pad_n
    if (joined or alone) and y is not None and t.in_channel(y):
        return y
    if joined:
        return t.pad_n
    return t.pad_n if row == "n" else t.pad_p


def _draw_gate(drawing, c, column, chains, tracks, rules, t):
    r = rules.dbu
    pad_half = r("Cnt.a") // 2 + r("Cnt.d")
    devices = column.rows
    joined = len(devices) == 2 and devices["p"].g == devices["n"].g
    alone = len(devices) == 1

    for row, device in devices.items():
        width, length = drawn_size(device)
        y0, y1 = t.row_span(row, width)
        highest = None
        if t.is_tall(row, width):
            highest = y0 - max(pad_half + r("Gat.d"), r("Cnt.a") // 2 + r("Cnt.e"))
        pad = pad_position(t, row, joined, alone, tracks.get(device.g), highest)
        left, right = halves(length, r("grid"))
        if row == "n":
            bottom, top = y0 - r("Gat.c"), pad
        else:
            bottom, top = pad, y1 + r("Gat.c")
        chain = next(i for i, ch in enumerate(chains)
                     if ch.row == row and ch.columns[0] < c < ch.columns[-1])
        drawing.add(Shape("GatPoly", device.g, bottom, top, c, left, c, right, owner=chain, tag="gate"))
        if joined and row == "n":
            continue
        _draw_pad(drawing, c, device.g, pad, (min(left, -pad_half), max(right, pad_half)), chain, rules)


def _draw_pad(drawing, c, net, y, span, chain, rules):
    r = rules.dbu
    pad_half = r("Cnt.a") // 2 + r("Cnt.d")
    drawing.add(Shape("GatPoly", net, y - pad_half, y + pad_half, c, span[0], c, span[1], owner=chain, tag="pad"))
    drawing.add(column_shape("Cont", net, c, r("Cnt.a") // 2, y - r("Cnt.a") // 2, y + r("Cnt.a") // 2,
                             tag="poly"))
    metal = drawing.add(column_shape("Metal1", net, c, r("Cnt.a") // 2 + r("M1.c1"),
                                     y - r("M1.a") // 2, y + r("M1.a") // 2, tag="gatepad"))
    drawing.terminal(net, c, metal, "gate")


# ------------------------------------------------------------------------------
# logic cell
# ------------------------------------------------------------------------------

def compile_logic(stick: Stick, netlist, rules) -> Cell:
    r = rules.dbu
    t = template(rules)
    _check_devices(stick, netlist, rules)
    chains = _chains(stick, netlist, rules)
    columns = _columns(stick, netlist, chains)
    names = [column.name for column in columns]
    signals = [net for net in netlist.ports if net not in RAILS.values()]
    where = stick.where(stick.cell_line)

    # devices, tracks and pins
    drawing = draw_devices(stick, columns, chains, rules, t)
    last = len(columns) - 1
    drawing.add(Shape("Metal1", "VSS", -t.rail_half, t.rail_half, 0, 0, last, 0, tag="rail"))
    drawing.add(Shape("Metal1", "VDD", HEIGHT - t.rail_half, HEIGHT + t.rail_half, 0, 0, last, 0, tag="rail"))
    routing = Routing(shapes=drawing.shapes, rules=rules, names=names,
                      tracks={track.net: track for track in stick.tracks},
                      where=stick.where, cell_line=stick.cell_line, wide=frozenset(signals))
    tracks = route(routing, drawing.terminals)
    pin_strips(routing, drawing.terminals, signals, t)
    shapes = routing.shapes
    shapes += close_notches(shapes, rules)
    try:
        shapes += fix_area(shapes, rules, names)
        x, binding = place(shapes, len(columns), rules, t.band, aligned_columns(shapes, routing, tracks), names)
    except CompileError as error:
        raise CompileError(f"{where}: {error}") from None

    # geometry
    right = max(x[s.c1] + s.dx1 for s in shapes if s.tag != "rail")
    width = -(-(right + t.band) // SITE_WIDTH) * SITE_WIDTH
    cell = Cell(name=netlist.cell, width=width, height=HEIGHT, warnings=routing.warnings)
    for s in shapes:
        if s.tag != "rail":
            cell.rects.append(Rect(s.layer, x[s.c0] + s.dx0, s.y0, x[s.c1] + s.dx1, s.y1, s.net))
    for j, why in enumerate(binding):
        if why is not None:
            i, rule, layers, value = why
            space = r(rule)
            drawn = x[j] - x[i] - (value - space)
            cell.gaps.append(Gap(rule, layers, space, drawn, f"{names[i]}-{names[j]}"))
    cell.rects += frame(t, width)
    _pins(cell, netlist, where)
    drawn = {s.net for s in tracks}
    cell.runs = [(track.net, track.layer, track.index, track.reason)
                 for track in stick.tracks if track.reason and track.net in drawn]

    cell.access = access.points(cell, rules)
    short = [net for net in signals if len(cell.access.get(net, [])) < access.MINIMUM]
    if short:
        found = ", ".join(f"{net} has {len(cell.access.get(net, []))}" for net in short)
        raise CompileError(f"{where}: pin access: {found} of the {access.MINIMUM} Via1 points needed "
                           f"on the Metal2 tracks")
    return cell


def aligned_columns(shapes, routing, tracks):
    """Columns whose Metal2 or pin strip must sit on a Metal2 track.

    A pin on a Metal1 track across several columns takes its access points along
    the track. One whose track stays in a single column is too short for a Via1,
    so its vertical Metal1 is placed on a Metal2 track instead.
    """
    tracked = {track.net for track in tracks if track.layer == "Metal1" and not track.single}
    aligned = set()
    for s in shapes:
        if not s.single:
            continue
        if s.layer == "Metal2":
            aligned.add(s.c0)
        elif s.layer == "Metal1" and s.net in routing.wide and s.net not in tracked \
                and s.dx1 - s.dx0 == 2 * routing.metal1_half(s.net):
            aligned.add(s.c0)
    return aligned


def _pins(cell, netlist, where):
    directions = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
    for net in netlist.ports:
        use = {"VDD": "POWER", "VSS": "GROUND", "CLK": "CLOCK"}.get(net, "SIGNAL")
        if net in RAILS.values():
            chosen = [rail(cell, net)]
        else:
            chosen = [rect for rect in cell.rects if rect.net == net and rect.layer == "Metal1"]
        if not chosen:
            raise CompileError(f"{where}: port {net} has no Metal1 to pin")
        for rect in chosen:
            cell.pins.append(Pin(net, "Metal1", rect, directions[netlist.directions[net]], use))


# ------------------------------------------------------------------------------
# tap
# ------------------------------------------------------------------------------

def compile_tap(stick, netlist, rules) -> Cell:
    r = rules.dbu
    t = template(rules)
    if netlist.devices:
        raise StickError(f"{stick.where(stick.cell_line)}: a tap holds no devices")
    width = 2 * SITE_WIDTH
    cell = Cell(name=netlist.cell, width=width, height=HEIGHT, physical_only=True, lef_class="CORE WELLTAP")

    # pSD of the common band, wide enough for pSD.a alone, and the n+ tie clear of it
    grid = r("grid")
    strip = snap(max(r("pSD.a"), t.band + t.psd_ext), grid) - t.psd_ext
    cell.rects.append(Rect("pSD", -t.psd_ext, t.well_y, strip, HEIGHT))
    cell.rects.append(Rect("pSD", width - strip, t.well_y, width + t.psd_ext, HEIGHT))
    x0 = snap(strip + r("pSD.d1"), grid)
    x1 = width - x0

    # A strip along the VDD edge joins the side strips, so that a flipped tap
    # one site to the side in the next row meets it edge to edge, not corner
    # to corner; the n+ tie ends pSD.d1 below it.
    top = HEIGHT - snap(r("pSD.a"), grid, up=True)
    cell.rects.append(Rect("pSD", -t.psd_ext, top, width + t.psd_ext, HEIGHT))
    tie_top = min(t.p_top, snap(top - r("pSD.d1"), grid, up=False))

    def tie(row, net):
        y0, y1 = (t.n_bottom, t.n_top) if row == "n" else (t.p_bottom, tie_top)
        cell.rects.append(Rect("Activ", x0, y0, x1, y1, net))
        size, space = r("Cnt.a"), r("Cnt.b")
        bottom, count, stack = contact_stack(y0, y1, r)
        xc = width // 2
        for i in range(count):
            yc = bottom + i * (size + space)
            cell.rects.append(Rect("Cont", xc - size // 2, yc, xc + size // 2, yc + size, net))
        if row == "n":
            cell.rects.append(Rect("Metal1", xc - size // 2, 0, xc + size // 2, bottom + stack + r("M1.c1"), net))
            enclosure = r("pSD.c1")
            cell.rects.append(Rect("pSD", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure))
        else:
            cell.rects.append(Rect("Metal1", xc - size // 2, bottom - r("M1.c1"), xc + size // 2, HEIGHT, net))

    tie("n", "VSS")
    tie("p", "VDD")
    cell.rects += frame(t, width, psd=False)
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        cell.pins.append(Pin(net, "Metal1", rail(cell, net), "INOUT", use))
    return cell


# ------------------------------------------------------------------------------
# fill
# ------------------------------------------------------------------------------

def compile_fill(stick, netlist, rules) -> Cell:
    """Rails, NWell and pSD across a gap of whole sites, and nothing else."""
    t = template(rules)
    if netlist.devices:
        raise StickError(f"{stick.where(stick.sites_line)}: a fill cell holds no devices, "
                         f"but {netlist.cell} has {', '.join(netlist.devices)}")
    width = stick.sites * SITE_WIDTH
    cell = Cell(name=netlist.cell, width=width, height=HEIGHT, physical_only=True, lef_class="CORE SPACER")
    cell.rects += frame(t, width)
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        cell.pins.append(Pin(net, "Metal1", rail(cell, net), "INOUT", use))
    return cell


def _is_tap(stick):
    return all(slot.device in (None, "tie") for row in ("p", "n") for slot in stick.slots[row])


def compile_cell(stick: Stick, netlist, rules) -> Cell:
    if stick.cell != netlist.cell:
        raise StickError(f"{stick.where(stick.cell_line)}: stick diagram of {stick.cell}, netlist of {netlist.cell}")
    if stick.sites is not None:
        return compile_fill(stick, netlist, rules)
    if _is_tap(stick):
        return compile_tap(stick, netlist, rules)
    return compile_logic(stick, netlist, rules)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def gap_record(cell):
    lines = [f"# {'rule':8} {'min_nm':>6} {'drawn_nm':>8} {'state':5} {'layers':16} columns"]
    for gap in cell.gaps:
        state = "min" if gap.at_minimum else "over"
        lines.append(f"  {gap.rule:8} {gap.value:6d} {gap.drawn:8d} {state:5} {'/'.join(gap.layers):16} {gap.where}")
    return "".join(line + "\n" for line in lines)


def output_refusal(outputs, inputs):
    """Why the named outputs cannot be written, or None.

    OUTPUTS maps each option to its path and INPUTS maps each input's identity
    to what it holds.
    """
    taken = {}
    for option, path in outputs.items():
        key = identity(path)
        if key in inputs:
            return f"{option} {path}: this is the input {inputs[key]}, so it is left unchanged"
        if key in taken:
            return f"{option} {path}: same file as {taken[key]}, but the outputs must name different files"
        if path.is_dir():
            return f"{option} {path}: a folder, not a file"
        taken[key] = option
    return None


def main(argv=None):
    import argparse
    import sys

    from lustick import layout, lef, stick as sticks
    from lustick.files import write_text
    from lustick.netlist import NetlistError, read_spice
    from lustick.rules import RuleError, Rules

    parser = argparse.ArgumentParser(prog="python -m lustick.compile",
                                     description="Draw a cell from its stick diagram and schematic.")
    parser.add_argument("stick", help="cells/NAME/NAME.stk")
    parser.add_argument("netlist", help="build/netlist/NAME.spice")
    parser.add_argument("--rules", default="rules/sg13g2.json", help="rule table")
    parser.add_argument("--gds", required=True, help="layout to write")
    parser.add_argument("--lef", help="abstract to write")
    parser.add_argument("--gaps", help="record of the rule that placed each column")
    parser.add_argument("--access", help="record of the pins' Via1 access points")
    parser.add_argument("--writer", default="auto", metavar="{auto,klayout,gdstk}",
                        help="GDS writer; auto takes klayout.db when it imports")
    args = parser.parse_args(argv)

    # one output set, written whole or not at all
    inputs = {identity(args.stick): "stick diagram", identity(args.netlist): "netlist",
              identity(args.rules): "rule table"}
    outputs = {option: Path(name) for option, name in
               (("--gds", args.gds), ("--lef", args.lef), ("--gaps", args.gaps), ("--access", args.access))
               if name is not None}

    def discard():
        for path in outputs.values():
            if not path.is_file() or identity(path) in inputs:
                continue
            try:
                path.unlink()
            except OSError as error:
                print(f"lustick.compile: {path}: cannot remove this earlier output ({error.strerror})",
                      file=sys.stderr)

    def refuse(message):
        discard()
        print(f"lustick.compile: {message}", file=sys.stderr)
        return 2

    # refusals before compiling
    refusal = output_refusal(outputs, inputs)
    if refusal:
        return refuse(refusal)
    try:
        layout.chosen_writer(args.writer)
    except ValueError as error:
        return refuse(str(error))

    try:
        cell = compile_cell(sticks.read(args.stick), read_spice(args.netlist), Rules.load(args.rules))
        for warning in cell.warnings:
            print(f"lustick.compile: {args.stick}: warning: {warning}", file=sys.stderr)
        lef_text = f"# {cell.name}.lef: generated by lustick/compile.py from {args.stick}\n" + lef.cell_lef(cell)
        layout.write_gds(cell, args.gds, writer=args.writer)
        if args.lef:
            lef.write_lef(lef_text, args.lef)
        if args.gaps:
            write_text(args.gaps, gap_record(cell))
        if args.access:
            write_text(args.access, access.record(cell))
    except (StickError, NetlistError, RuleError, ValueError) as error:
        discard()
        print(f"lustick.compile: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        discard()
        where = f"{error.filename}: " if error.filename else ""
        print(f"lustick.compile: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except BaseException:
        discard()
        raise
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
