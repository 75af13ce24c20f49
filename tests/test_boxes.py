# ==============================================================================
# tests/test_boxes.py : box sets against klayout regions
# ==============================================================================

import random

import klayout.db as kdb
import pytest

from lustick.boxes import area, decompose, difference, union

SEED = 2026
DRAWS = 200


# ==============================================================================
# Reference and draws
# ==============================================================================

def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(*box))
    return result


def random_boxes(rng, low, high):
    boxes = []
    for _ in range(rng.randint(low, high)):
        x0 = rng.randrange(-10, 40) * 5
        y0 = rng.randrange(-10, 40) * 5
        boxes.append((x0, y0, x0 + rng.randrange(1, 14) * 5, y0 + rng.randrange(1, 14) * 5))
    return boxes


HAND = [
    ([(0, 0, 10, 30)],                  [(0, 20, 40, 30)]),
    ([(0, 0, 10, 10)],                  [(10, 0, 20, 10)]),
    ([(0, 0, 10, 10)],                  [(0, 10, 10, 20)]),
    ([(0, 0, 10, 10)],                  [(10, 10, 20, 20)]),
    ([(0, 0, 30, 30)],                  [(10, 10, 20, 20)]),
    ([(10, 10, 20, 20)],                [(0, 0, 30, 30)]),
    ([(0, 10, 30, 20)],                 [(10, 0, 20, 30)]),
    ([(0, 0, 10, 10)],                  [(50, 50, 60, 60)]),
    ([(0, 0, 10, 10)],                  [(0, 0, 10, 10)]),
    ([(-150, -150, 960, 150)],          [(0, -150, 960, 150)]),
    ([(0, 0, 40, 10), (0, 0, 10, 40)],  [(5, 5, 35, 35)]),
    ([(0, 0, 100, 100)],                [(0, 0, 10, 10), (90, 0, 100, 10),
                                         (0, 90, 10, 100), (90, 90, 100, 100)]),
]

DRAWN = [(random_boxes(random.Random(SEED + n), 1, 8),
          random_boxes(random.Random(-SEED - n), 1, 6)) for n in range(DRAWS)]


def check_decomposition(rects, reference):
    """Sorted, positive, non-overlapping, maximal and covering the reference."""
    assert rects == sorted(rects)
    assert all(x0 < x1 and y0 < y1 for x0, y0, x1, y1 in rects)
    assert (region(rects) ^ reference).is_empty()
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects) == reference.area()
    for one in rects:
        for other in rects:
            same_rows = one[1::2] == other[1::2]
            same_columns = one[0::2] == other[0::2]
            assert not (same_rows and one[2] == other[0]), (one, other)
            assert not (same_columns and one[3] == other[1]), (one, other)


# ==============================================================================
# Against klayout
# ==============================================================================

@pytest.mark.parametrize("first, second", HAND + DRAWN,
                         ids=[f"hand-{n}" for n in range(len(HAND))]
                         + [f"draw-{n}" for n in range(DRAWS)])
def test_matches_klayout(first, second):
    ours = region(first)
    theirs = region(second)
    assert area(first + second) == (ours + theirs).merged().area()
    assert area(first) == ours.merged().area()

    check_decomposition(decompose(first), ours.merged())
    check_decomposition(union(first, second), (ours + theirs).merged())
    check_decomposition(difference(first, second), (ours - theirs).merged())
    check_decomposition(difference(second, first), (theirs - ours).merged())


def test_draws_are_varied():
    assert len(DRAWN) == DRAWS
    assert sum(1 for first, second in DRAWN if len(first) > 1) > 150
    assert sum(1 for first, second in DRAWN if (region(first) & region(second)).is_empty()) > 10
    assert sum(1 for first, second in DRAWN
               if not (region(first) & region(second)).is_empty()) > 50


def test_order_of_input_does_not_matter():
    for first, second in DRAWN[:40]:
        shuffled = list(first)
        random.Random(SEED).shuffle(shuffled)
        assert decompose(shuffled) == decompose(first)
        assert union(second, shuffled) == union(first, second)


# ==============================================================================
# Worked shapes
# ==============================================================================

@pytest.mark.parametrize("boxes, expected", [
    ([(0, 0, 10, 30), (0, 20, 40, 30)],         [(0, 0, 10, 20), (0, 20, 40, 30)]),
    ([(0, 0, 10, 10), (10, 0, 20, 10)],         [(0, 0, 20, 10)]),
    ([(0, 0, 10, 10), (0, 10, 10, 20)],         [(0, 0, 10, 20)]),
    ([(0, 0, 10, 10), (10, 10, 20, 20)],        [(0, 0, 10, 10), (10, 10, 20, 20)]),
    ([(0, 10, 30, 20), (10, 0, 20, 30)],        [(0, 10, 30, 20), (10, 0, 20, 10),
                                                 (10, 20, 20, 30)]),
    ([(0, 0, 10, 10), (0, 0, 10, 10)],          [(0, 0, 10, 10)]),
])
def test_decompose_worked(boxes, expected):
    assert decompose(boxes) == expected
    assert decompose(list(reversed(boxes))) == expected


def test_difference_worked():
    assert difference([(0, 0, 30, 30)], [(10, 10, 20, 20)]) == [
        (0, 0, 30, 10), (0, 10, 10, 20), (0, 20, 30, 30), (20, 10, 30, 20)]
    assert difference([(0, 0, 10, 10)], [(0, 0, 10, 10)]) == []
    assert difference([(0, 0, 10, 10)], [(-5, -5, 15, 15)]) == []
    assert difference([(0, 0, 10, 10)], [(10, 0, 20, 10)]) == [(0, 0, 10, 10)]


def test_difference_with_nothing_to_remove():
    assert difference([(0, 0, 10, 10), (5, 0, 20, 10)], []) == [(0, 0, 20, 10)]
    assert difference(iter([(0, 0, 10, 10)]), iter([])) == [(0, 0, 10, 10)]


def test_area_counts_overlap_once():
    assert area([(0, 0, 10, 10)]) == 100
    assert area([(0, 0, 10, 10), (5, 5, 15, 15)]) == 175
    assert area([(0, 0, 10, 10), (0, 0, 10, 10)]) == 100
    assert area([(-150, -150, 960, 150)]) == 1110 * 300


# ==============================================================================
# Least and greatest, both orders
# ==============================================================================

@pytest.mark.parametrize("boxes, expected", [
    ([(0, 0, 30, 10), (10, 0, 20, 10)],         [(0, 0, 30, 10)]),
    ([(0, 0, 20, 10), (10, 0, 30, 10)],         [(0, 0, 30, 10)]),
    ([(0, 0, 20, 10), (0, 0, 30, 10)],          [(0, 0, 30, 10)]),
    ([(0, 0, 30, 10), (0, 0, 10, 20)],          [(0, 0, 30, 10), (0, 10, 10, 20)]),
])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_run_ends_take_the_greatest(boxes, expected, order):
    if order == "reversed":
        boxes = list(reversed(boxes))
    assert decompose(boxes) == expected
    assert union(boxes[:1], boxes[1:]) == expected


@pytest.mark.parametrize("cuts, expected", [
    ([(0, 0, 15, 10), (20, 0, 25, 10)],         [(15, 0, 20, 10), (25, 0, 30, 10)]),
    ([(0, 0, 15, 10), (0, 0, 12, 10)],          [(15, 0, 30, 10)]),
    ([(12, 0, 18, 10), (14, 0, 16, 10)],        [(10, 0, 12, 10), (18, 0, 30, 10)]),
    ([(25, 0, 40, 10), (28, 0, 35, 10)],        [(10, 0, 25, 10)]),
])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_nested_and_overlapping_cuts(cuts, expected, order):
    if order == "reversed":
        cuts = list(reversed(cuts))
    assert difference([(10, 0, 30, 10)], cuts) == expected


def test_one_cut_across_two_runs():
    runs = [(0, 0, 10, 10), (20, 0, 30, 10)]
    assert difference(runs, [(5, 0, 25, 10)]) == [(0, 0, 5, 10), (25, 0, 30, 10)]
    assert difference(list(reversed(runs)), [(5, 0, 25, 10)]) == [(0, 0, 5, 10),
                                                                   (25, 0, 30, 10)]


# ==============================================================================
# Refusals
# ==============================================================================

GOOD = [(0, 0, 10, 10)]

GARBLED = [
    pytest.param(None,                  "expected a list of boxes",  id="none"),
    pytest.param(7,                     "expected a list of boxes",  id="number"),
    pytest.param("0 0 10 10",           "expected a list of boxes",  id="text"),
    pytest.param([],                    "no boxes given",            id="empty"),
    pytest.param([(0, 0, 0, 10)],       "has no area",               id="no-width"),
    pytest.param([(0, 0, 10, 0)],       "has no area",               id="no-height"),
    pytest.param([(10, 0, 0, 10)],      "is inverted",               id="inverted-x"),
    pytest.param([(0, 10, 10, 0)],      "is inverted",               id="inverted-y"),
    pytest.param([(0, 0, 10.5, 10)],    "not a whole dbu",           id="half-dbu"),
    pytest.param([(0, 0, 10.0, 10)],    "not a whole dbu",           id="float"),
    pytest.param([(0, 0, "10", 10)],    "not a whole dbu",           id="string"),
    pytest.param([(0, 0, True, 10)],    "not a whole dbu",           id="bool"),
    pytest.param([(0, 0, 10)],          r"not an \(x0, y0, x1, y1\) box", id="three"),
    pytest.param([GOOD[0], "box"],      r"not an \(x0, y0, x1, y1\) box", id="word"),
]

# an empty cut is a normal difference, tested above
GARBLED_CUTS = [param for param in GARBLED if param.id != "empty"]


@pytest.mark.parametrize("boxes, message", GARBLED)
def test_single_input_refusals(boxes, message):
    with pytest.raises(ValueError, match=f"decompose: .*{message}"):
        decompose(boxes)
    with pytest.raises(ValueError, match=message):
        area(boxes)


@pytest.mark.parametrize("boxes, message", GARBLED)
def test_first_input_refusals(boxes, message):
    with pytest.raises(ValueError, match=f"union, first: .*{message}"):
        union(boxes, GOOD)
    with pytest.raises(ValueError, match=f"difference, first: .*{message}"):
        difference(boxes, GOOD)


@pytest.mark.parametrize("boxes, message", GARBLED)
def test_second_input_refusals(boxes, message):
    with pytest.raises(ValueError, match=f"union, second: .*{message}"):
        union(GOOD, boxes)


@pytest.mark.parametrize("boxes, message", GARBLED_CUTS)
def test_cut_refusals(boxes, message):
    with pytest.raises(ValueError, match=f"difference, second: .*{message}"):
        difference(GOOD, boxes)
