# ==============================================================================
# lustick/route.py : terminals joined on tracks and along columns
# ==============================================================================

from dataclasses import dataclass, field

from lustick.shapes import Shape, column_shape, conflicts
from lustick.stick import StickError
from lustick.tables import TRACK_LAYERS, WIDTH, landing
from lustick.template import HEIGHT, TRACK_PITCH


@dataclass(frozen=True)
class Terminal:
    column: int
    y0: int
    y1: int
    kind: str                       # "diff" or "gate"


@dataclass
class Routing:
    """What the router works on: the shapes so far and the cell's names."""
    shapes: list
    rules: object
    names: list                     # column names
    tracks: dict                    # net -> stick Track
    where: object                   # line -> "file:line"
    cell_line: int
    wide: frozenset = frozenset()   # nets whose Metal1 must take a Via1
    warnings: list = field(default_factory=list)

    def add(self, shape):
        self.shapes.append(shape)
        return shape

    def metal1_half(self, net):
        r = self.rules.dbu
        return landing_width(self.rules) // 2 if net in self.wide else r("M1.a") // 2


def landing_width(rules):
    """Narrow side of a Via1 landing on Metal1."""
    return 2 * landing(rules, "Via1", "Metal1")[0]


# ==============================================================================
# Vias and trial shapes
# ==============================================================================

def via(rules, column, y, net, orientation="vertical"):
    """Via1 with its Metal1 landing; the caller draws the Metal2."""
    half = rules.dbu(WIDTH["Via1"]) // 2
    side, end = landing(rules, "Via1", "Metal1")
    if orientation == "vertical":
        metal = column_shape("Metal1", net, column, side, y - end, y + end, tag="landing")
    else:
        metal = column_shape("Metal1", net, column, end, y - side, y + side, tag="landing")
    return [metal, column_shape("Via1", net, column, half, y - half, y + half)]


def crossings(shapes, rules, trials, column, net):
    """Layer and net of each other net's shape that the trials come too close to, once each."""
    found = {}
    for trial in trials:
        for shape in trial:
            if shape.layer in ("Metal1", "Metal2", "Via1"):
                for other in conflicts(shapes, rules, shape.layer, column, shape.y0, shape.y1, net):
                    found.setdefault((other.layer, other.net), None)
    return list(found)


def blocked(shapes, rules, trial, column, net):
    return bool(crossings(shapes, rules, [trial], column, net))


def net_line(routing, net):
    """Stick line of NET's track, else of the cell."""
    track = routing.tracks.get(net)
    return track.line if track else routing.cell_line


def reach(routing, net, column, y0, y1, target, track_layer):
    """Join a terminal's Metal1 (y0..y1) to a track at y = TARGET.

    Metal1 along the column is tried first, then Metal2 from a via on the
    terminal. Returns the shapes drawn.
    """
    rules = routing.rules
    r = rules.dbu
    side1, below = landing(rules, "Via1", "Metal1")
    side2, above = landing(rules, "Via1", "Metal2")
    if y0 <= target <= y1:
        if track_layer == "metal1":
            return []
        # A via on the track itself, its landing turned across the column where
        # the long side comes too close to another net, else a via at an end of
        # the terminal with Metal2 up or down to the track (a Metal2 track over
        # a P terminal, for example, whose landing would touch the VDD rail).
        trials = [via(rules, column, target, net, orientation) for orientation in ("vertical", "horizontal")]
        for start in (y0 + below, y1 - below):
            low, high = sorted((start, target))
            trials.append(via(rules, column, start, net)
                          + [column_shape("Metal2", net, column, r("M2.a") // 2, low - above, high + above,
                                          tag="jumper")])
        trial = next((trial for trial in trials if not blocked(routing.shapes, rules, trial, column, net)), None)
        if trial is None:
            crossed = " and ".join(f"the {layer} of {other}"
                                   for layer, other in crossings(routing.shapes, rules, trials, column, net))
            raise StickError(f"{routing.where(net_line(routing, net))}: {net}: column {routing.names[column]} "
                             f"cannot land a Via1 on its track at y = {target / 1000:.2f} um without "
                             f"crossing {crossed}")
        for shape in trial:
            routing.add(shape)
        return trial

    # Metal1 all the way
    up = 1 if target > y1 else -1
    end = target + up * (below if track_layer == "metal2" else r("M1.a") // 2)
    low, high = (y1, end) if up > 0 else (end, y0)
    trial = [column_shape("Metal1", net, column, routing.metal1_half(net), low, high)]
    if track_layer == "metal2":
        trial += via(rules, column, target, net)
    if not blocked(routing.shapes, rules, trial, column, net):
        for shape in trial:
            routing.add(shape)
        return trial

    # Metal2 from a via on the terminal
    # The start via and the Metal2 end at a Metal1 track may each be turned
    # across the column. A turned via sits closer to the terminal's end and a
    # turned Metal2 end keeps M2.b from a Metal2 track just beyond it. At a
    # Metal2 track the jumper stops flush with the track, which closes it.
    for turned_start in (False, True):
        reach_in = side1 if turned_start else below
        start = min(max(target, y0 + reach_in), y1 - reach_in)
        if y1 - y0 < 2 * reach_in:
            start = (y0 + y1) // 2
        for turned_end in (False, True) if track_layer == "metal1" else (False,):
            trial = via(rules, column, start, net, orientation="horizontal" if turned_start else "vertical")
            start_end = side2 if turned_start else above
            if turned_start:
                trial.append(column_shape("Metal2", net, column, above, start - side2, start + side2, tag="landing"))
            if track_layer == "metal2":
                target_end = r("M2.a") // 2
            elif turned_end:
                target_end = side2
                trial.append(column_shape("Metal2", net, column, above, target - side2, target + side2, tag="landing"))
            else:
                target_end = above
            if start > target:
                low, high = target - target_end, start + start_end
            else:
                low, high = start - start_end, target + target_end
            trial.append(column_shape("Metal2", net, column, r("M2.a") // 2, low, high, tag="jumper"))
            if track_layer == "metal1":
                trial += via(rules, column, target, net, orientation="horizontal")
            if not blocked(routing.shapes, rules, trial, column, net):
                for shape in trial:
                    routing.add(shape)
                return trial

    raise StickError(f"{routing.where(net_line(routing, net))}: {net}: column {routing.names[column]} "
                     f"cannot reach y = {target / 1000:.2f} um on metal1 or metal2 without crossing another net")


# ==============================================================================
# Nets
# ==============================================================================

def track_shape(routing, net, track, columns):
    r = routing.rules.dbu
    layer = TRACK_LAYERS[track.layer]
    half = routing.metal1_half(net) if layer == "Metal1" else r(WIDTH[layer]) // 2
    y = track.index * TRACK_PITCH
    return Shape(layer, net, y - half, y + half, columns[0], 0, columns[-1], 0, tag="track")


def join_column(routing, net, terminals):
    ordered = sorted(terminals, key=lambda term: term.y0)
    for low, high in zip(ordered, ordered[1:]):
        if high.y0 <= low.y1:
            continue
        reach(routing, net, low.column, high.y0, high.y1, low.y1 - routing.metal1_half(net), "metal1")


def route(routing, terminals):
    """Draw every net's track and join its terminals to it. Returns the tracks."""
    r = routing.rules.dbu
    placed = []
    for net, ends in sorted(terminals.items()):
        track = routing.tracks.get(net)
        columns = sorted({end.column for end in ends})
        if track is None:
            if len(columns) == 1:
                join_column(routing, net, ends)
            elif len(ends) > 1:
                routing.warnings.append(f"{net}: terminals in several columns and no track; drawn open")
            continue
        shape = track_shape(routing, net, track, columns)
        for other in placed:
            if other.layer == shape.layer and other.y0 < shape.y1 and shape.y0 < other.y1 \
                    and not (other.c1 < shape.c0 or shape.c1 < other.c0):
                raise StickError(f"{routing.where(track.line)}: tracks of {other.net} and {net} overlap "
                                 f"on {track.layer} {track.index}")
        for column in range(shape.c0, shape.c1 + 1):
            crossed = conflicts(routing.shapes, routing.rules, shape.layer, column, shape.y0, shape.y1, net)
            if crossed:
                raise StickError(f"{routing.where(track.line)}: {net}: {track.layer} {track.index} crosses the "
                                 f"{shape.layer} of {crossed[0].net} in column {routing.names[column]}")
        placed.append(routing.add(shape))

    for net, ends in sorted(terminals.items()):
        track = routing.tracks.get(net)
        if track is None:
            continue
        y = track.index * TRACK_PITCH
        for group in strap(routing, net, ends, y):
            _reach_one(routing, net, group, y, track.layer)

    # track ends cover the outermost Metal1 or via
    for shape in placed:
        def ends_at(column):
            return [s for s in routing.shapes if s.net == shape.net and s.single and s.c0 == column
                    and s.layer in (shape.layer, "Via1") and s.y0 < shape.y1 and s.y1 > shape.y0]
        shape.dx0 = min([s.dx0 - (r("M2.c1") if s.layer == "Via1" else 0) for s in ends_at(shape.c0)]
                        + [-r("M1.a") // 2])
        shape.dx1 = max([s.dx1 + (r("M2.c1") if s.layer == "Via1" else 0) for s in ends_at(shape.c1)]
                        + [r("M1.a") // 2])
    return placed


def strap(routing, net, ends, target):
    """Terminals grouped where gate pads of one height in neighbouring gate columns are joined on Metal1.

    A group reaches its track once, so a run of fingers needs one jumper, not one each.
    """
    rules = routing.rules
    half = rules.dbu(WIDTH["Metal1"]) // 2
    groups = []
    for end in sorted(ends, key=lambda end: (end.y0, end.column)):
        last = groups[-1][-1] if groups else None
        joinable = (last is not None and end.kind == last.kind == "gate" and (end.y0, end.y1) == (last.y0, last.y1)
                    and not end.y0 <= target <= end.y1 and end.column == last.column + 2)
        if joinable and not conflicts(routing.shapes, rules, "Metal1", last.column + 1, end.y0, end.y1, net):
            routing.add(Shape("Metal1", net, end.y0, end.y1, last.column, -half, end.column, half, tag="strap"))
            groups[-1].append(end)
        else:
            groups.append([end])
    return groups


def _reach_one(routing, net, group, target, track_layer):
    """Reach the track from the first terminal of GROUP that can."""
    for end in group:
        try:
            return reach(routing, net, end.column, end.y0, end.y1, target, track_layer)
        except StickError as error:
            failure = error
    raise failure


def pin_strips(routing, terminals, ports, template):
    """An input with one gate terminal and no track gets a Metal1 strip toward its rail."""
    r = routing.rules.dbu
    strips = []
    for net, ends in sorted(terminals.items()):
        if net not in ports or net in routing.tracks or len(ends) != 1 or ends[0].kind != "gate":
            continue
        end = ends[0]
        low = template.rail_half + r("M1.b")
        half = routing.metal1_half(net)
        if end.y0 < HEIGHT // 2:
            strip = column_shape("Metal1", net, end.column, half, low, end.y1, tag="pin")
        else:
            strip = column_shape("Metal1", net, end.column, half, end.y0, HEIGHT - low, tag="pin")
        strips.append(routing.add(strip))
    return strips
