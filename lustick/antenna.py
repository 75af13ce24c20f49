# ==============================================================================
# lustick/antenna.py : gate and diffusion areas per net
# ==============================================================================

from .boxes import area, difference

GATE      = "GatPoly"
DIFFUSION = "Activ"
CONTACT   = "Cont"


# ==============================================================================
# Shapes
# ==============================================================================

def _boxes(rects, layer, net=None):
    return [(r.x0, r.y0, r.x1, r.y1) for r in rects
            if r.layer == layer and (net is None or r.net == net)]


def _overlap(first, second):
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


def _joined(first, second):
    """True when the boxes overlap or share an edge of some length."""
    x_overlap = min(first[2], second[2]) - max(first[0], second[0])
    y_overlap = min(first[3], second[3]) - max(first[1], second[1])
    return (x_overlap >= 0 and y_overlap > 0) or (x_overlap > 0 and y_overlap >= 0)


# ==============================================================================
# Gate area
# ==============================================================================

def gate_area(rects, net):
    """Gate poly of the net over any diffusion, in nm2.

    Diffusion is taken whatever its net, because a strip shared by several
    devices carries the net of its first device only.
    """
    poly = _boxes(rects, GATE, net)
    active = _boxes(rects, DIFFUSION)
    if not poly or not active:
        return 0

    outside = difference(poly, active)
    inside = difference(poly, outside)
    return area(inside) if inside else 0


# ==============================================================================
# Diffusion area
# ==============================================================================

def diffusion_pieces(rects):
    """Connected pieces of diffusion less gate poly, as lists of boxes.

    Pieces that meet only at a corner are kept apart.
    """
    active = _boxes(rects, DIFFUSION)
    if not active:
        return []
    boxes = difference(active, _boxes(rects, GATE))

    # union-find over touching boxes
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, first in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            if _joined(first, boxes[j]):
                parent[root(j)] = root(i)

    pieces = {}
    for index, box in enumerate(boxes):
        pieces.setdefault(root(index), []).append(box)
    return list(pieces.values())


def _piece_net(piece, contacts):
    nets = set()
    for box, net in contacts:
        if not any(_overlap(box, part) for part in piece):
            continue
        if difference([box], piece):
            raise ValueError(f"Cont {box} of net {net or '(none)'} lies partly "
                             f"off its diffusion")
        if not net:
            raise ValueError(f"Cont {box} on diffusion has no net")
        nets.add(net)
    if len(nets) > 1:
        first, second, *_ = sorted(nets)
        raise ValueError(f"diffusion piece at {min(piece)} is contacted by nets "
                         f"{first} and {second}")
    return nets.pop() if nets else None


def diffusion_areas(rects):
    """Net to diffusion area in nm2, over every contacted piece."""
    contacts = [((r.x0, r.y0, r.x1, r.y1), r.net) for r in rects if r.layer == CONTACT]
    areas = {}
    for piece in diffusion_pieces(rects):
        net = _piece_net(piece, contacts)
        if net is not None:
            areas[net] = areas.get(net, 0) + area(piece)
    return areas


def diff_area(rects, net):
    return diffusion_areas(rects).get(net, 0)
