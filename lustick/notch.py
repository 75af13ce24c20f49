# ==============================================================================
# lustick/notch.py : same-net notches closed along a column
# ==============================================================================

from lustick.shapes import column_shape
from lustick.tables import SPACING

LAYERS = ("Metal1", "Metal2")


def close_notches(shapes, rules):
    """Bridges for same-net pieces of one column that sit closer than their spacing.

    A run of the net across several columns counts as a piece of every column it
    covers, and the bridge takes the width of the narrower single-column piece.
    """
    bridges = []
    for layer in LAYERS:
        space = rules.dbu(SPACING[layer])
        groups = {}
        for shape in shapes:
            if shape.layer == layer and shape.single:
                groups.setdefault((shape.net, shape.c0), []).append(shape)
        for (net, column), group in groups.items():
            runs = [s for s in shapes if s.layer == layer and s.net == net and not s.single and s.covers(column)]
            group = sorted(group + runs, key=lambda shape: (shape.y0, shape.y1))
            top = group[0]
            for shape in group[1:]:
                gap = shape.y0 - top.y1
                if 0 < gap < space:
                    ends = [s for s in (top, shape) if s.single]
                    half = min(min(s.dx1, -s.dx0) for s in ends)
                    bridges.append(column_shape(layer, net, column, half, top.y1, shape.y0))
                if shape.y1 > top.y1:
                    top = shape
    return bridges
