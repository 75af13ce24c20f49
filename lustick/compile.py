# ==============================================================================
# lustick/compile.py : stick diagram and rules to cell geometry
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from lustick.geometry import Cell, Gap, Pin, Rect
from lustick.stick import Stick, StickError

# ------------------------------------------------------------------------------
# template
# ------------------------------------------------------------------------------

# spec numbers of the library template, in nm
HEIGHT       = 3360
SITE_WIDTH   = 480
TRACK_PITCH  = 420
TRACKS       = range(1, 8)
CLK_TRACK    = 4
PAD_TRACK_N  = 3
PAD_TRACK_P  = 5
RAIL_WIDTH   = 280

RAILS = {"n": "VSS", "p": "VDD"}
MODEL_ROW = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class CompileError(StickError):
    pass


def snap(value, grid, up=True):
    """VALUE moved onto the drawing grid, up or down."""
    return -(-value // grid) * grid if up else value // grid * grid


def drawn_size(device):
    """Finger width and gate length of a device, in nm."""
    return round(device.w * 1000) // device.ng, round(device.l * 1000)


def halves(length, grid):
    """Left and right offsets of a shape LENGTH wide about a column on the grid."""
    left = snap(length // 2, grid, up=False)
    return -left, length - left


@dataclass(frozen=True)
class Template:
    """Vertical plan of every logic cell, worked out from the rule table."""
    rail_half: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    pad_n: int
    pad_p: int
    well_y: int
    band: int
    nwell_ext: int
    psd_ext: int
    nwell_top: int


def template(rules) -> Template:
    r = rules.dbu
    grid = r("grid")
    pad_half = r("Cnt.a") // 2 + r("Cnt.d")

    # Rails must not be wider than M1.e_w, or the first track would need M1.e.
    rail_half = RAIL_WIDTH // 2
    if RAIL_WIDTH > r("M1.e_w") or rail_half + r("M1.b") > TRACK_PITCH - r("M1.a") // 2 or rail_half % grid:
        raise CompileError(f"template: a {RAIL_WIDTH} nm rail does not fit M1.e_w = {r('M1.e_w')} nm, "
                           f"M1.b = {r('M1.b')} nm to the first track and the {grid} nm grid")
    first_contact = rail_half + r("M1.b") + r("M1.c1")
    n_bottom = first_contact - r("Cnt.c")

    pad_n = PAD_TRACK_N * TRACK_PITCH
    n_top = min(pad_n - r("Cnt.a") // 2 - r("Cnt.e"),
                pad_n - pad_half - r("Gat.d"),
                pad_n - r("M1.a") // 2 - r("M1.b") - r("M1.c1") + r("Cnt.c"))
    pad_p = PAD_TRACK_P * TRACK_PITCH
    p_top = HEIGHT - n_bottom
    p_bottom = HEIGHT - n_top
    if p_bottom - pad_p < pad_n - n_top:
        raise CompileError("template: P row does not mirror the N row")

    # well and implant edge midway between the rows
    well_y = snap((n_top + p_bottom) // 2, grid, up=False)
    low = max(n_top + r("NW.d"), n_top + r("pSD.j"))
    high = min(p_bottom - r("NW.c"), p_bottom - r("pSD.i"))
    if not low <= well_y <= high:
        raise CompileError(f"template: no room for the NWell edge between {low} and {high} nm")

    band = snap(max(r(rule) for rule in ("Act.b", "Gat.b", "Cnt.b", "M1.b", "V1.b", "M2.b")) // 2, grid)
    return Template(
        rail_half=rail_half, n_bottom=n_bottom, n_top=n_top, p_bottom=p_bottom, p_top=p_top,
        pad_n=pad_n, pad_p=pad_p, well_y=well_y, band=band,
        nwell_ext=r("NW.c") - band, psd_ext=r("pSD.c") - band,
        nwell_top=p_top + r("NW.c"))


# ------------------------------------------------------------------------------
# shapes before placement
# ------------------------------------------------------------------------------

@dataclass
class Shape:
    """A rectangle whose left edge is x[c0] + dx0 and right edge x[c1] + dx1."""
    layer: str
    net: str
    y0: int
    y1: int
    c0: int
    dx0: int
    c1: int
    dx1: int
    owner: object = None
    tag: str = ""

    def covers(self, column):
        return self.c0 <= column <= self.c1


def _column_shape(layer, net, column, half_x, y0, y1, owner=None, tag=""):
    return Shape(layer, net, y0, y1, column, -half_x, column, half_x, owner, tag)


def _union_area(boxes):
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((b[1], b[3]) for b in boxes if b[0] <= left and b[2] >= right)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        area += covered * (right - left)
    return area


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
    frame = template(rules)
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
        _check_size(f"{stick.where(slots[0].line)}: {name}", device, rules, frame)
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
    if finger > t.n_top - t.n_bottom:
        raise CompileError(f"{where}: finger width {finger} nm exceeds the row's {t.n_top - t.n_bottom} nm")
    if length < r("Gat.a"):
        raise CompileError(f"{where}: gate length {length} nm is below Gat.a = {r('Gat.a')} nm")
    if length % grid:
        raise CompileError(f"{where}: gate length {length} nm is not a whole number of {grid} nm grid steps")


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
                    others.update({first + i: net for i, net in enumerate(other.nets)})
            first = chain.devices[0][0]
            chain.nets = max(chain.options, key=lambda nets: sum(
                others.get(first + i) == net for i, net in enumerate(nets)))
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


def _contact_stack(y0, y1, r):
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
# the compiler
# ------------------------------------------------------------------------------

class Compiler:
    def __init__(self, stick, netlist, rules):
        self.stick = stick
        self.netlist = netlist
        self.rules = rules
        self.r = rules.dbu
        self.t = template(rules)
        self.shapes = []
        self.terminals = {}         # net -> list of (column, y0, y1, kind)
        self.warnings = []

    # ---- helpers ------------------------------------------------------------

    def add(self, shape):
        self.shapes.append(shape)
        return shape

    def spacing(self, layer):
        return {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b",
                "Via1": "V1.b", "Metal2": "M2.b"}.get(layer)

    def track_y(self, net):
        for track in self.stick.tracks:
            if track.net == net:
                return track
        return None

    def row_span(self, row, width):
        if row == "n":
            return self.t.n_bottom, self.t.n_bottom + width
        return self.t.p_top - width, self.t.p_top

    # ---- devices ------------------------------------------------------------

    def draw_devices(self, columns, chains):
        r = self.r
        for index, chain in enumerate(chains):
            y0, y1 = self.row_span(chain.row, chain.width)
            edge = r("Cnt.a") // 2 + r("Cnt.c")
            self.add(Shape("Activ", chain.nets[0], y0, y1, chain.columns[0], -edge,
                           chain.columns[-1], edge, owner=index))

        for c, column in enumerate(columns):
            if column.kind == "diff":
                for row, piece in column.rows.items():
                    if piece.contact:
                        self.draw_contacts(c, row, piece, chains[piece.chain])
            else:
                self.draw_gate(c, column, chains)

    def draw_contacts(self, c, row, piece, chain):
        r = self.r
        size, space = r("Cnt.a"), r("Cnt.b")
        bottom, count, stack = _contact_stack(*self.row_span(row, chain.width), r)
        for i in range(count):
            yc = bottom + i * (size + space)
            self.add(_column_shape("Cont", piece.net, c, size // 2, yc, yc + size, tag="diff"))
        top = bottom + stack
        pad = self.add(_column_shape("Metal1", piece.net, c, r("M1.a") // 2,
                                     bottom - r("M1.c1"), top + r("M1.c1")))
        if piece.net == RAILS[row]:
            if row == "n":
                pad.y0 = 0
            else:
                pad.y1 = HEIGHT
        elif piece.net in RAILS.values():
            raise StickError(f"{self.stick.where(self.stick.cell_line)}: {piece.net} diffusion in row {row} "
                             f"cannot reach its rail")
        else:
            self.terminals.setdefault(piece.net, []).append((c, pad.y0, pad.y1, "diff"))

    def draw_gate(self, c, column, chains):
        r = self.r
        pad_half = r("Cnt.a") // 2 + r("Cnt.d")
        devices = column.rows
        joined = len(devices) == 2 and devices["p"].g == devices["n"].g

        for row, device in devices.items():
            width, length = drawn_size(device)
            y0, y1 = self.row_span(row, width)
            pad = self.pad_position(row, device.g, joined)
            left, right = halves(length, r("grid"))
            if row == "n":
                bottom, top = y0 - r("Gat.c"), pad
            else:
                bottom, top = pad, y1 + r("Gat.c")
            chain = next(i for i, ch in enumerate(chains) if ch.row == row and c > ch.columns[0] and c < ch.columns[-1])
            self.add(Shape("GatPoly", device.g, bottom, top, c, left, c, right, owner=chain, tag="gate"))
            if joined and row == "n":
                continue
            self.draw_pad(c, device.g, pad, (min(left, -pad_half), max(right, pad_half)), chain)

    def pad_position(self, row, net, joined):
        t = self.t
        track = self.track_y(net)
        y = track.index * TRACK_PITCH if track else None
        if joined:
            if track and track.layer == "metal1" and t.pad_n <= y <= t.pad_p:
                return y
            return t.pad_n
        return t.pad_n if row == "n" else t.pad_p

    def draw_pad(self, c, net, y, span, chain):
        r = self.r
        pad_half = r("Cnt.a") // 2 + r("Cnt.d")
        self.add(Shape("GatPoly", net, y - pad_half, y + pad_half, c, span[0], c, span[1], owner=chain, tag="pad"))
        self.add(_column_shape("Cont", net, c, r("Cnt.a") // 2, y - r("Cnt.a") // 2, y + r("Cnt.a") // 2,
                               tag="poly"))
        metal = self.add(_column_shape("Metal1", net, c, r("Cnt.a") // 2 + r("M1.c1"),
                                       y - r("M1.a") // 2, y + r("M1.a") // 2, tag="gatepad"))
        self.terminals.setdefault(net, []).append((c, metal.y0, metal.y1, "gate"))

    # ---- routing ------------------------------------------------------------

    def conflicts(self, layer, column, y0, y1, net):
        rule = self.spacing(layer)
        space = self.r(rule)
        found = []
        for shape in self.shapes:
            if shape.layer != layer or not shape.covers(column):
                continue
            gap = max(shape.y0, y0) - min(shape.y1, y1)
            if shape.net != net and gap < space:
                found.append(shape)
        return found

    def close_notches(self):
        """Bridge same-net pieces of one column that sit closer than their spacing."""
        for layer in ("Metal1", "Metal2"):
            space = self.r(self.spacing(layer))
            groups = {}
            for shape in self.shapes:
                if shape.layer == layer and shape.c0 == shape.c1:
                    groups.setdefault((shape.net, shape.c0), []).append(shape)
            for (net, column), group in groups.items():
                group.sort(key=lambda shape: shape.y0)
                top = group[0]
                for shape in group[1:]:
                    gap = shape.y0 - top.y1
                    if 0 < gap < space:
                        half = min(top.dx1, shape.dx1)
                        self.add(_column_shape(layer, net, column, half, top.y1, shape.y0))
                    if shape.y1 > top.y1:
                        top = shape

    def via(self, column, y, net, landing="vertical"):
        """Via1 with its Metal1 landing; Metal2 is drawn by the caller."""
        r = self.r
        half = r("V1.a") // 2
        side = half + r("V1.c")
        end = half + r("V1.c1")
        if landing == "vertical":
            m1 = _column_shape("Metal1", net, column, side, y - end, y + end, tag="landing")
        else:
            m1 = _column_shape("Metal1", net, column, end, y - side, y + side, tag="landing")
        return [m1, _column_shape("Via1", net, column, half, y - half, y + half)]

    def reach(self, net, column, y0, y1, target, track_layer):
        """Join a terminal's Metal1 (y0..y1) to the track at y = target."""
        r = self.r
        if y0 <= target <= y1:
            if track_layer == "metal2":
                for shape in self.via(column, target, net):
                    self.add(shape)
            return
        # Metal1 all the way
        end = target + (r("V1.a") // 2 + r("V1.c1") if track_layer == "metal2" else r("M1.a") // 2) * (1 if target > y1 else -1)
        low, high = (y1, end) if target > y1 else (end, y0)
        trial = [_column_shape("Metal1", net, column, r("M1.a") // 2, low, high)]
        if track_layer == "metal2":
            trial += self.via(column, target, net)
        if not self.blocked(trial, column, net):
            for shape in trial:
                self.add(shape)
            return
        # Metal2 from a via on the terminal
        start = min(max(target, y0 + r("V1.a") // 2 + r("V1.c1")), y1 - r("V1.a") // 2 - r("V1.c1"))
        if y1 - y0 < r("V1.a") + 2 * r("V1.c1"):
            start = (y0 + y1) // 2
        trial = self.via(column, start, net)
        low, high = sorted((start, target))
        cap = r("V1.a") // 2 + r("M2.c1")
        trial.append(_column_shape("Metal2", net, column, r("M2.a") // 2, low - cap, high + cap))
        if track_layer == "metal1":
            trial += self.via(column, target, net, landing="horizontal")
        if not self.blocked(trial, column, net):
            for shape in trial:
                self.add(shape)
            return
        track = self.track_y(net)
        line = track.line if track else self.stick.cell_line
        raise StickError(f"{self.stick.where(line)}: {net}: column {self.columns[column].name} cannot reach "
                         f"y = {target / 1000:.2f} um on metal1 or metal2 without crossing another net")

    def blocked(self, trial, column, net):
        for shape in trial:
            if shape.layer in ("Metal1", "Metal2", "Via1") and self.conflicts(shape.layer, column, shape.y0, shape.y1, net):
                return True
        return False

    def route(self):
        r = self.r
        placed_tracks = []
        for net, terminals in sorted(self.terminals.items()):
            track = self.track_y(net)
            columns = sorted({c for c, *_ in terminals})
            if track is None:
                if len(columns) == 1:
                    self.join_column(net, terminals)
                elif len(terminals) > 1:
                    self.warnings.append(f"{net}: terminals in several columns and no track; drawn open")
                continue
            y = track.index * TRACK_PITCH
            layer = "Metal1" if track.layer == "metal1" else "Metal2"
            half = (r("M1.a") if layer == "Metal1" else r("M2.a")) // 2
            shape = Shape(layer, net, y - half, y + half, columns[0], 0, columns[-1], 0, tag="track")
            for other in placed_tracks:
                if other.layer == layer and other.y0 == shape.y0 and not (other.c1 < shape.c0 or shape.c1 < other.c0):
                    raise StickError(f"{self.stick.where(track.line)}: tracks of {other.net} and {net} overlap "
                                     f"on {track.layer} {track.index}")
            placed_tracks.append(self.add(shape))

        for net, terminals in sorted(self.terminals.items()):
            track = self.track_y(net)
            if track is None:
                continue
            y = track.index * TRACK_PITCH
            for column, y0, y1, kind in terminals:
                self.reach(net, column, y0, y1, y, track.layer)

        # track ends cover the outermost Metal1 or via
        for shape in placed_tracks:
            left = [s for s in self.shapes if s.net == shape.net and s.c0 == shape.c0 and s.c1 == s.c0
                    and s.layer in (shape.layer, "Via1") and s.y0 < shape.y1 and s.y1 > shape.y0]
            right = [s for s in self.shapes if s.net == shape.net and s.c0 == shape.c1 and s.c1 == s.c0
                     and s.layer in (shape.layer, "Via1") and s.y0 < shape.y1 and s.y1 > shape.y0]
            shape.dx0 = min([s.dx0 - (r("M2.c1") if s.layer == "Via1" else 0) for s in left] + [-r("M1.a") // 2])
            shape.dx1 = max([s.dx1 + (r("M2.c1") if s.layer == "Via1" else 0) for s in right] + [r("M1.a") // 2])

    def join_column(self, net, terminals):
        ordered = sorted(terminals, key=lambda term: term[1])
        for (c, a0, a1, _), (_, b0, b1, _) in zip(ordered, ordered[1:]):
            if b0 <= a1:
                continue
            self.reach(net, c, b0, b1, a1 - self.r("M1.a") // 2, "metal1")

    def pin_strips(self):
        """Input pins with one gate terminal get a Metal1 strip toward their rail."""
        r = self.r
        for net, terminals in self.terminals.items():
            if net not in self.netlist.ports or self.track_y(net) or len(terminals) != 1:
                continue
            column, y0, y1, kind = terminals[0]
            if kind != "gate":
                continue
            low = self.t.rail_half + r("M1.b")
            if y0 < HEIGHT // 2:
                self.add(_column_shape("Metal1", net, column, r("M1.a") // 2, low, y1, tag="pin"))
            else:
                self.add(_column_shape("Metal1", net, column, r("M1.a") // 2, y0, HEIGHT - low, tag="pin"))

    # ---- placement ----------------------------------------------------------

    def rule_between(self, a, b):
        if a.layer == b.layer:
            if a.layer == "GatPoly" and a.owner is not None and a.owner == b.owner and a.net == b.net and a.c0 == b.c0:
                return None
            return self.spacing(a.layer)
        pair = {a.layer, b.layer}
        if pair == {"Cont", "GatPoly"}:
            contact = a if a.layer == "Cont" else b
            return "Cnt.f" if contact.tag == "diff" else None
        if pair == {"GatPoly", "Activ"}:
            poly = a if a.layer == "GatPoly" else b
            active = b if poly is a else a
            if poly.owner == active.owner:
                return None
            return "Gat.d"
        return None

    def place(self, count):
        r = self.r
        constraints = {j: [] for j in range(count)}
        for i, a in enumerate(self.shapes):
            for b in self.shapes[i + 1:]:
                rule = self.rule_between(a, b)
                if rule is None:
                    continue
                space = r(rule)
                gap = max(a.y0, b.y0) - min(a.y1, b.y1)
                if gap >= space:
                    continue
                if a.c1 < b.c0:
                    first, second = a, b
                elif b.c1 < a.c0:
                    first, second = b, a
                else:
                    if a.net == b.net and a.layer == b.layer:
                        continue
                    if a.layer != b.layer:
                        continue
                    raise CompileError(f"{self.stick.where(self.stick.cell_line)}: {a.layer} of {a.net} and "
                                       f"{b.net} closer than {rule} in column {self.columns[a.c0].name} "
                                       f"({a.y0}..{a.y1} and {b.y0}..{b.y1} nm)")
                value = space + first.dx1 - second.dx0
                constraints[second.c0].append((first.c1, value, rule, (first.layer, second.layer)))

        band = self.t.band
        x = [0] * count
        binding = [None] * count
        for j in range(count):
            best = max([band - s.dx0 for s in self.shapes if s.c0 == j] + [x[j - 1] if j else band])
            why = None
            for i, value, rule, layers in constraints[j]:
                if x[i] + value > best:
                    best, why = x[i] + value, (i, rule, layers, value)
                elif x[i] + value == best and why is None:
                    why = (i, rule, layers, value)
            x[j] = snap(best, r("grid"))
            binding[j] = why
        return x, binding

    # ---- output -------------------------------------------------------------

    def compile(self) -> Cell:
        _check_devices(self.stick, self.netlist, self.rules)
        chains = _chains(self.stick, self.netlist, self.rules)
        self.columns = _columns(self.stick, self.netlist, chains)
        self.draw_devices(self.columns, chains)
        self.route()
        self.pin_strips()
        self.close_notches()
        self.fix_area()
        x, binding = self.place(len(self.columns))

        right = max(x[s.c1] + s.dx1 for s in self.shapes)
        width = -(-(right + self.t.band) // SITE_WIDTH) * SITE_WIDTH
        cell = Cell(name=self.netlist.cell, width=width, height=HEIGHT, warnings=self.warnings)
        self.track_rects = []
        for s in self.shapes:
            rect = Rect(s.layer, x[s.c0] + s.dx0, s.y0, x[s.c1] + s.dx1, s.y1, s.net)
            cell.rects.append(rect)
            if s.tag == "track":
                self.track_rects.append(rect)
        for j, why in enumerate(binding):
            if why is not None:
                i, rule, layers, value = why
                space = self.r(rule)
                drawn = x[j] - x[i] - (value - space)
                cell.gaps.append(Gap(rule, layers, space, drawn, f"{self.columns[i].name}-{self.columns[j].name}"))
        self.frame(cell)
        self.pins(cell)
        return cell

    def fix_area(self):
        """Stretch short Metal1 and Metal2 pieces along their column to the minimum area."""
        r = self.r
        for layer, area_rule, width_rule in (("Metal1", "M1.d", "M1.a"), ("Metal2", "M2.d", "M2.a")):
            need, width = r(area_rule), r(width_rule)
            pieces = {}
            for s in self.shapes:
                if s.layer == layer and s.c0 == s.c1:
                    pieces.setdefault((s.net, s.c0), []).append(s)
            for (net, column), group in pieces.items():
                spans = [s for s in self.shapes if s.layer == layer and s.net == net and s.c0 != s.c1]
                if any(s.covers(column) for s in spans) or net in RAILS.values():
                    continue
                area = _union_area([(s.dx0, s.y0, s.dx1, s.y1) for s in group])
                if area >= need:
                    continue
                extra = snap(-(-(need - area) // width), r("grid"))
                low = min(s.y0 for s in group)
                high = max(s.y1 for s in group)
                # grow toward the row the piece sits in, else the other way
                ends = [(high, high + extra), (low - extra, low)]
                if (low + high) // 2 < HEIGHT // 2:
                    ends.reverse()
                for y0, y1 in ends:
                    if not self.conflicts(layer, column, y0, y1, net):
                        self.add(_column_shape(layer, net, column, width // 2, y0, y1))
                        break
                else:
                    raise CompileError(f"{self.stick.where(self.stick.cell_line)}: {layer} of {net} in column "
                                       f"{self.columns[column].name} is under the {area_rule} area and cannot grow")

    def frame(self, cell):
        t = self.t
        w = cell.width
        cell.rects.append(Rect("Metal1", 0, -t.rail_half, w, t.rail_half, "VSS"))
        cell.rects.append(Rect("Metal1", 0, HEIGHT - t.rail_half, w, HEIGHT + t.rail_half, "VDD"))
        cell.rects.append(Rect("NWell", -t.nwell_ext, t.well_y, w + t.nwell_ext, t.nwell_top))
        cell.rects.append(Rect("pSD", -t.psd_ext, t.well_y, w + t.psd_ext, HEIGHT))

    def pins(self, cell):
        directions = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
        for net in self.netlist.ports:
            use = {"VDD": "POWER", "VSS": "GROUND", "CLK": "CLOCK"}.get(net, "SIGNAL")
            rects = [rect for rect in cell.rects if rect.net == net and rect.layer == "Metal1"]
            if net in RAILS.values():
                rail = next(rect for rect in rects if rect.x0 == 0 and rect.x1 == cell.width)
                chosen = [rail]
            else:
                tracks = [rect for rect in self.track_rects if rect.net == net and rect.layer == "Metal1"]
                chosen = tracks or ([max(rects, key=lambda rect: (rect.y1 - rect.y0, rect.x0))] if rects else [])
            if not chosen:
                raise CompileError(f"{self.stick.where(self.stick.cell_line)}: port {net} has no Metal1 to pin")
            for rect in chosen:
                cell.pins.append(Pin(net, "Metal1", rect, directions[self.netlist.directions[net]], use))


# ------------------------------------------------------------------------------
# tap
# ------------------------------------------------------------------------------

def compile_tap(stick, netlist, rules) -> Cell:
    r = rules.dbu
    t = template(rules)
    if netlist.devices:
        raise StickError(f"{stick.where(stick.cell_line)}: a tap holds no devices")
    width = 2 * SITE_WIDTH
    cell = Cell(name=netlist.cell, width=width, height=HEIGHT, physical_only=True)

    # pSD of the common band, wide enough for pSD.a alone, and the n+ tie clear of it
    grid = r("grid")
    strip = snap(max(r("pSD.a"), t.band + t.psd_ext), grid) - t.psd_ext
    cell.rects.append(Rect("pSD", -t.psd_ext, t.well_y, strip, HEIGHT))
    cell.rects.append(Rect("pSD", width - strip, t.well_y, width + t.psd_ext, HEIGHT))
    x0 = snap(strip + r("pSD.d1"), grid)
    x1 = width - x0

    def tie(row, net):
        y0, y1 = (t.n_bottom, t.n_top) if row == "n" else (t.p_bottom, t.p_top)
        cell.rects.append(Rect("Activ", x0, y0, x1, y1, net))
        size, space = r("Cnt.a"), r("Cnt.b")
        bottom, count, stack = _contact_stack(y0, y1, r)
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
    cell.rects.append(Rect("Metal1", 0, -t.rail_half, width, t.rail_half, "VSS"))
    cell.rects.append(Rect("Metal1", 0, HEIGHT - t.rail_half, width, HEIGHT + t.rail_half, "VDD"))
    cell.rects.append(Rect("NWell", -t.nwell_ext, t.well_y, width + t.nwell_ext, t.nwell_top))
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        rail = next(rect for rect in cell.rects if rect.net == net and rect.x0 == 0 and rect.x1 == width)
        cell.pins.append(Pin(net, "Metal1", rail, "INOUT", use))
    return cell


def _is_tap(stick):
    return all(slot.device in (None, "tie") for row in ("p", "n") for slot in stick.slots[row])


def compile_cell(stick: Stick, netlist, rules) -> Cell:
    if stick.cell != netlist.cell:
        raise StickError(f"{stick.where(stick.cell_line)}: stick diagram of {stick.cell}, netlist of {netlist.cell}")
    if _is_tap(stick):
        return compile_tap(stick, netlist, rules)
    return Compiler(stick, netlist, rules).compile()


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def gap_record(cell):
    lines = [f"# {'rule':8} {'min_nm':>6} {'drawn_nm':>8} {'state':5} {'layers':16} columns"]
    for gap in cell.gaps:
        state = "min" if gap.at_minimum else "over"
        lines.append(f"  {gap.rule:8} {gap.value:6d} {gap.drawn:8d} {state:5} {'/'.join(gap.layers):16} {gap.where}")
    return "".join(line + "\n" for line in lines)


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
    parser.add_argument("--writer", default="auto", choices=("auto", "klayout", "gdstk"),
                        help="GDS writer; auto takes klayout.db when it imports")
    args = parser.parse_args(argv)

    # one output set, written whole or not at all
    outputs = [Path(name) for name in (args.gds, args.lef, args.gaps) if name]
    if len({path.resolve() for path in outputs}) != len(outputs):
        print("lustick.compile: --gds, --lef and --gaps must name three different files", file=sys.stderr)
        return 2

    def discard():
        for path in outputs:
            path.unlink(missing_ok=True)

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
