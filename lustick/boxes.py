# ==============================================================================
# lustick/boxes.py : Manhattan box sets in whole dbu
# ==============================================================================

from numbers import Integral


# ==============================================================================
# Input checks
# ==============================================================================

def _coordinate(value, box, what):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{what}: box {box!r} has coordinate {value!r}, "
                         f"which is not a whole dbu")
    return int(value)


def _checked(boxes, what, allow_empty=False):
    if boxes is None or isinstance(boxes, (str, bytes)):
        raise ValueError(f"{what}: expected a list of boxes, got {boxes!r}")
    try:
        boxes = list(boxes)
    except TypeError:
        raise ValueError(f"{what}: expected a list of boxes, got {boxes!r}") from None
    if not boxes and not allow_empty:
        raise ValueError(f"{what}: no boxes given")

    result = []
    for box in boxes:
        if isinstance(box, (str, bytes)) or not hasattr(box, "__len__") or len(box) != 4:
            raise ValueError(f"{what}: {box!r} is not an (x0, y0, x1, y1) box")
        x0, y0, x1, y1 = (_coordinate(value, box, what) for value in box)
        if x0 > x1 or y0 > y1:
            raise ValueError(f"{what}: box {box!r} is inverted, "
                             f"x0 and y0 must be below x1 and y1")
        if x0 == x1 or y0 == y1:
            raise ValueError(f"{what}: box {box!r} has no area")
        result.append((x0, y0, x1, y1))
    return result


# ==============================================================================
# Runs along x
# ==============================================================================

def _runs(spans):
    """Sorted, disjoint runs covering the spans, touching spans joined."""
    runs = []
    for start, end in sorted(spans):
        if runs and start <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], end)
        else:
            runs.append([start, end])
    return [tuple(run) for run in runs]


def _cut_runs(runs, cuts):
    """Parts of the runs not covered by the cuts, both sorted and disjoint."""
    result = []
    index = 0
    for start, end in runs:
        while index < len(cuts) and cuts[index][1] <= start:
            index += 1
        probe = index
        while probe < len(cuts) and cuts[probe][0] < end:
            cut_start, cut_end = cuts[probe]
            if cut_start > start:
                result.append((start, cut_start))
            start = cut_end
            probe += 1
        if start < end:
            result.append((start, end))
    return result


def _slab_spans(boxes, bottom, top):
    return [(x0, x1) for x0, y0, x1, y1 in boxes if y0 <= bottom and y1 >= top]


# ==============================================================================
# Sweep
# ==============================================================================

def _sweep(kept, removed):
    """Boxes covering the kept set less the removed set.

    Each slab between two neighbouring y edges is cut into maximal x runs,
    and a run of the same x span in the slab above extends its box upward.
    """
    edges = sorted({y for x0, y0, x1, y1 in kept + removed for y in (y0, y1)})

    result = []
    open_boxes = {}
    for bottom, top in zip(edges, edges[1:]):
        runs = _cut_runs(_runs(_slab_spans(kept, bottom, top)),
                         _runs(_slab_spans(removed, bottom, top)))

        # join equal runs, close the others
        carried = {}
        for run in runs:
            carried[run] = open_boxes.pop(run, bottom)
        for (x0, x1), y0 in open_boxes.items():
            result.append((x0, y0, x1, bottom))
        open_boxes = carried

    for (x0, x1), y0 in open_boxes.items():
        result.append((x0, y0, x1, edges[-1]))
    return sorted(result)


# ==============================================================================
# Operations
# ==============================================================================

def decompose(boxes):
    """Sorted, non-overlapping boxes covering exactly the given boxes."""
    return _sweep(_checked(boxes, "decompose"), [])


def union(first, second):
    return _sweep(_checked(first, "union, first") + _checked(second, "union, second"), [])


def difference(first, second):
    """Boxes covering the first set less the second.

    The second list can be empty, because a layer often has nothing to take
    away (no pins on Via1), while an empty first list is refused.
    """
    return _sweep(_checked(first, "difference, first"),
                  _checked(second, "difference, second", allow_empty=True))


def area(boxes):
    """Area covered by the boxes in dbu2, overlaps counted once."""
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in decompose(boxes))
