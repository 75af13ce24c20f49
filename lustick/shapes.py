# ==============================================================================
# lustick/shapes.py : shapes tied to columns before placement
# ==============================================================================

from dataclasses import dataclass

from lustick.tables import SPACING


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

    @property
    def single(self):
        return self.c0 == self.c1


def column_shape(layer, net, column, half_x, y0, y1, owner=None, tag=""):
    return Shape(layer, net, y0, y1, column, -half_x, column, half_x, owner, tag)


def conflicts(shapes, rules, layer, column, y0, y1, net):
    """Shapes of other nets on LAYER in COLUMN closer to y0..y1 than their spacing."""
    space = rules.dbu(SPACING[layer])
    return [shape for shape in shapes
            if shape.layer == layer and shape.covers(column) and shape.net != net
            and max(shape.y0, y0) - min(shape.y1, y1) < space]


def union_area(boxes):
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
