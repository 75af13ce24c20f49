# ==============================================================================
# lustick/area.py : short metal pieces grown to minimum area
# ==============================================================================

from lustick.geometry import snap
from lustick.shapes import column_shape, conflicts, union_area
from lustick.tables import AREA, WIDTH
from lustick.template import HEIGHT, RAILS, CompileError


def stacks(pieces):
    """Pieces of one column grouped where they touch or overlap in y."""
    groups = []
    for piece in sorted(pieces, key=lambda shape: (shape.y0, shape.y1)):
        if groups and piece.y0 <= max(shape.y1 for shape in groups[-1]):
            groups[-1].append(piece)
        else:
            groups.append([piece])
    return groups


def fix_area(shapes, rules, names=None):
    """Extensions that bring every short single-column metal stack to its area rule.

    A stack is grown along its column toward the row it sits in, else the other
    way. A stack that touches a run of its net across several columns already
    meets the rule through it, so it is left alone.
    """
    r = rules.dbu
    drawn = list(shapes)
    added = []
    for layer, area_rule in AREA.items():
        need, width = r(area_rule), r(WIDTH[layer])
        pieces = {}
        for shape in drawn:
            if shape.layer == layer and shape.single:
                pieces.setdefault((shape.net, shape.c0), []).append(shape)
        for (net, column), group in pieces.items():
            if net in RAILS.values():
                continue
            runs = [s for s in drawn if s.layer == layer and s.net == net and not s.single and s.covers(column)]
            for stack in stacks(group):
                low = min(s.y0 for s in stack)
                high = max(s.y1 for s in stack)
                if any(run.y0 <= high and low <= run.y1 for run in runs):
                    continue
                area = union_area([(s.dx0, s.y0, s.dx1, s.y1) for s in stack])
                if area >= need:
                    continue
                extra = snap(-(-(need - area) // width), r("grid"))
                ends = [(high, high + extra), (low - extra, low)]
                if (low + high) // 2 < HEIGHT // 2:
                    ends.reverse()
                for y0, y1 in ends:
                    if not conflicts(drawn, rules, layer, column, y0, y1, net):
                        grown = column_shape(layer, net, column, width // 2, y0, y1)
                        drawn.append(grown)
                        added.append(grown)
                        break
                else:
                    where = names[column] if names else column
                    raise CompileError(f"{layer} of {net} in column {where} is under the {area_rule} area "
                                       f"and cannot grow")
    return added
