# ==============================================================================
# lustick/area.py : short metal pieces grown to minimum area
# ==============================================================================

from lustick.geometry import snap
from lustick.shapes import column_shape, conflicts, union_area
from lustick.tables import AREA, WIDTH
from lustick.template import HEIGHT, RAILS, CompileError


def fix_area(shapes, rules, names=None):
    """Extensions that bring every short single-column metal piece to its area rule.

    A piece is grown along its column toward the row it sits in, else the other
    way. A net's run across several columns already meets the rule, so pieces it
    covers are left alone.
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
            spans = [s for s in drawn if s.layer == layer and s.net == net and not s.single]
            if any(s.covers(column) for s in spans) or net in RAILS.values():
                continue
            area = union_area([(s.dx0, s.y0, s.dx1, s.y1) for s in group])
            if area >= need:
                continue
            extra = snap(-(-(need - area) // width), r("grid"))
            low = min(s.y0 for s in group)
            high = max(s.y1 for s in group)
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
