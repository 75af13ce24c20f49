# ==============================================================================
# tests/test_access.py : Via1 access points of signal pins
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lustick import access, stick
from lustick.compile import compile_cell
from lustick.geometry import Cell, Pin, Rect
from lustick.netlist import read_spice
from lustick.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "access"
BUFFER = ROOT / "cells" / "lustick_dycml_buf_1" / "lustick_dycml_buf_1.py"

M2_SPACE  = 210                     # M2.b
V1_SPACE  = 220                     # V1.b
M2_END    = 145                     # V1.a / 2 + M2.c1
M2_HALF   = 100                     # M2.a / 2
CUT_HALF  = 95                      # V1.a / 2
M1_END    = 145                     # V1.a / 2 + V1.c1
M1_SIDE   = 105                     # V1.a / 2 + V1.c


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules" / "sg13g2.json")


def pin(x0, y0, x1, y1, net="A", use="SIGNAL"):
    return Pin(net, "Metal1", Rect("Metal1", x0, y0, x1, y1, net), "INPUT", use)


def cell(pins, rects=(), width=1920):
    return Cell("hand", width, 3360, rects=list(rects), pins=list(pins))


def places(found, net="A"):
    return {(point.x, point.y) for point in found[net]}


def case(name, rules):
    return compile_cell(stick.read(CASES / f"{name}.stk"), read_spice(CASES / f"{name}.spice"), rules)


# A 210 nm column on x = 720 from y = 420 to 2940 has its points at 630 .. 2730.
COLUMN = (615, 420, 825, 2940)


def test_rule_values(rules):
    r = rules.dbu
    assert (r("M2.b"), r("V1.b"), r("M2.a") // 2, r("V1.a") // 2) == (M2_SPACE, V1_SPACE, M2_HALF, CUT_HALF)
    assert (r("V1.a") // 2 + r("M2.c1"), r("V1.a") // 2 + r("V1.c1"), r("V1.a") // 2 + r("V1.c")) \
        == (M2_END, M1_END, M1_SIDE)


# ------------------------------------------------------------------------------
# Metal1 enclosure
# ------------------------------------------------------------------------------

def test_vertical_pin_on_its_track(rules):
    found = access.points(cell([pin(*COLUMN)]), rules)
    assert places(found) == {(720, y) for y in range(630, 2731, 210)}
    assert {(point.landing, point.exit) for point in found["A"]} == {("vertical", "both")}


@pytest.mark.parametrize("x0, x1", [(620, 830), (610, 820), (615, 820), (620, 825)])
def test_vertical_pin_off_track_or_narrow(rules, x0, x1):
    assert access.points(cell([pin(x0, 420, x1, 2940)]), rules) == {"A": []}


@pytest.mark.parametrize("x0, x1, tracks", [
    (0,   1920, [240, 720, 1200, 1680]),
    (95,  1825, [240, 720, 1200, 1680]),
    (100, 1825, [720, 1200, 1680]),
    (95,  1820, [240, 720, 1200]),
])
def test_horizontal_pin_at_each_enclosed_track(rules, x0, x1, tracks):
    found = access.points(cell([pin(x0, 1575, x1, 1785)]), rules)
    assert sorted(found["A"], key=lambda point: point.x) == [
        access.Point(x, 1680, "horizontal", "both") for x in tracks]


@pytest.mark.parametrize("y0", [1470, 1680, 1580, 1570])
def test_horizontal_pin_off_the_half_track_grid(rules, y0):
    assert access.points(cell([pin(0, y0, 1920, y0 + 210)]), rules) == {"A": []}


def test_pin_in_pieces_counts_their_union(rules):
    pieces = [pin(615, 420, 825, 1680), pin(615, 1680, 825, 2940)]
    whole = access.points(cell([pin(*COLUMN)]), rules)
    assert access.points(cell(pieces), rules) == whole
    assert access.points(cell(pieces[::-1]), rules) == whole


# ------------------------------------------------------------------------------
# Metal2 and Via1 of the cell
# ------------------------------------------------------------------------------

def above(gap):
    """Metal2 of B across the track, GAP above the landing of the point at 1680."""
    bottom = 1680 + M2_END + gap
    return Rect("Metal2", 0, bottom, 1920, bottom + 200, "B")


def below(gap):
    top = 1680 - M2_END - gap
    return Rect("Metal2", 0, top - 200, 1920, top, "B")


def exits(rules, rects):
    found = access.points(cell([pin(*COLUMN)], rects), rules)
    return {point.y: point.exit for point in found["A"]}


def test_metal2_at_spacing_above_leaves_the_way_down(rules):
    assert exits(rules, [above(M2_SPACE)])[1680] == "down"
    assert 1890 not in exits(rules, [above(M2_SPACE)])


def test_metal2_inside_spacing_above_blocks(rules):
    found = exits(rules, [above(M2_SPACE - 5)])
    assert 1680 not in found and found[1470] == "down"


def test_metal2_at_spacing_below_leaves_the_way_up(rules):
    assert exits(rules, [below(M2_SPACE)])[1680] == "up"
    assert 1470 not in exits(rules, [below(M2_SPACE)])


def test_metal2_inside_spacing_below_blocks(rules):
    found = exits(rules, [below(M2_SPACE - 5)])
    assert 1680 not in found and found[1890] == "up"


@pytest.mark.parametrize("first, second", [(above(M2_SPACE), below(M2_SPACE - 5)),
                                           (above(M2_SPACE - 5), below(M2_SPACE))])
def test_metal2_order_does_not_matter(rules, first, second):
    assert exits(rules, [first, second]) == exits(rules, [second, first])
    assert 1680 not in exits(rules, [first, second])
    assert set(exits(rules, [first, second]).values()) == {"up", "down"}


@pytest.mark.parametrize("gap, kept", [(M2_SPACE, True), (M2_SPACE - 5, False)])
def test_metal2_beside_the_track(rules, gap, kept):
    right = 720 + M2_HALF + gap
    left = 720 - M2_HALF - gap
    assert (exits(rules, [Rect("Metal2", right, 0, right + 200, 3360, "B")]) != {}) is kept
    assert (exits(rules, [Rect("Metal2", left - 200, 0, left, 3360, "B")]) != {}) is kept


@pytest.mark.parametrize("net, gap, kept", [
    ("B", V1_SPACE,     True),
    ("B", V1_SPACE - 5, False),
    ("A", V1_SPACE - 5, True),          # own net, left to the Metal2 check
])
def test_via1_beside_the_cut(rules, net, gap, kept):
    x0 = 720 + CUT_HALF + gap
    via = Rect("Via1", x0, 1680 - CUT_HALF, x0 + 190, 1680 + CUT_HALF, net)
    assert (1680 in exits(rules, [via])) is kept


# ------------------------------------------------------------------------------
# supplies and garbled input
# ------------------------------------------------------------------------------

def test_supply_pins_have_no_entry(rules):
    rails = [pin(0, -140, 1920, 140, "VSS", "GROUND"), pin(0, 3220, 1920, 3500, "VDD", "POWER")]
    assert access.points(cell(rails), rules) == {}
    assert list(access.points(cell(rails + [pin(*COLUMN)]), rules)) == ["A"]


def test_cell_without_pins_has_no_entry(rules):
    assert access.points(cell([]), rules) == {}


def test_pin_on_another_layer_gets_no_points(rules):
    # An entry with no points, which compile_logic then refuses.
    odd = Pin("A", "Metal9", Rect("Metal9", *COLUMN, "A"), "INPUT", "SIGNAL")
    assert access.points(cell([odd]), rules) == {"A": []}


@pytest.mark.parametrize("box", [(825, 420, 615, 2940), (615, 2940, 825, 420), (615, 420, 615, 2940)])
def test_inverted_pin_raises(rules, box):
    with pytest.raises(ValueError, match="empty rectangle"):
        access.points(cell([pin(*box)]), rules)


# ------------------------------------------------------------------------------
# case cells
# ------------------------------------------------------------------------------

def test_covered_pin_is_refused(rules):
    with pytest.raises(stick.StickError, match=r"pin access: A has 0 of the 2 Via1 points") as error:
        case("covered", rules)
    assert "Y has" not in str(error.value)


def test_covered_pin_is_blocked_by_metal2_alone(rules, monkeypatch):
    monkeypatch.setattr(access, "MINIMUM", 0)
    covered = case("covered", rules)
    assert covered.access["A"] == []
    bare = Cell(covered.name, covered.width, covered.height, pins=covered.pins,
                rects=[rect for rect in covered.rects if rect.layer != "Metal2"])
    assert places(access.points(bare, rules)) == {(1200, 1260), (1680, 1260), (2160, 1260)}


def test_free_pins_have_points(rules):
    found = case("free", rules).access
    assert sorted(found) == ["A", "Y"]
    assert all(len(points) >= access.MINIMUM for points in found.values())
    assert places(found) == {(720, 1260), (1200, 1260)}


def test_record_agrees_with_the_cell(rules, tmp_path):
    gds, record = tmp_path / "free.gds", tmp_path / "free.txt"
    result = subprocess.run([sys.executable, "-m", "lustick.compile", str(CASES / "free.stk"),
                             str(CASES / "free.spice"), "--gds", str(gds), "--access", str(record)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    counts = re.findall(r"^pin (\S+) (\d+) points on (\d+) tracks$", record.read_text(), re.M)
    expected = case("free", rules).access
    assert counts == [(net, str(len(points)), str(len({point.x for point in points})))
                      for net, points in expected.items()]


def test_refused_cell_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lustick.compile", str(CASES / "covered.stk"),
                             str(CASES / "covered.spice"), "--gds", str(tmp_path / "covered.gds"),
                             "--lef", str(tmp_path / "covered.lef"), "--access", str(tmp_path / "covered.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "pin access: A has 0 of the 2" in result.stderr
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# buffer, checked again with klayout.db
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def buffer(rules, tmp_path_factory):
    netlist = tmp_path_factory.mktemp("access") / "lustick_dycml_buf_1.spice"
    subprocess.run([sys.executable, "-m", "lustick.netlist", str(BUFFER), "-o", str(netlist)],
                   cwd=ROOT, check=True)
    return compile_cell(stick.read(BUFFER.with_suffix(".stk")), read_spice(netlist), rules)


def region(rects):
    return db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects]).merged()


def inside(box, shapes):
    return (db.Region(box) - shapes).is_empty()


def clear(box, keepout):
    return (db.Region(box) & keepout).is_empty()


def second_opinion(cell, net):
    """Access points of NET worked out with klayout regions alone."""
    metal1 = region([rect for rect in cell.rects if rect.layer == "Metal1" and rect.net == net])
    metal2 = region([rect for rect in cell.rects if rect.layer == "Metal2"]).sized(M2_SPACE)
    vias = region([rect for rect in cell.rects if rect.layer == "Via1" and rect.net != net]).sized(V1_SPACE)
    landings = {"horizontal": (M1_END, M1_SIDE), "vertical": (M1_SIDE, M1_END)}
    found = set()
    for x in range(240, cell.width, 480):
        for y in range(210, 3360, 210):
            landing = next((name for name, (dx, dy) in landings.items()
                            if inside(db.Box(x - dx, y - dy, x + dx, y + dy), metal1)), None)
            if landing is None or not clear(db.Box(x - CUT_HALF, y - CUT_HALF, x + CUT_HALF, y + CUT_HALF), vias):
                continue
            up = clear(db.Box(x - M2_HALF, y - M2_END, x + M2_HALF, 3360), metal2)
            down = clear(db.Box(x - M2_HALF, 0, x + M2_HALF, y + M2_END), metal2)
            if up or down:
                found.add((x, y, landing, "both" if up and down else "up" if up else "down"))
    return found


def test_buffer_pins_have_points(buffer):
    assert sorted(buffer.access) == ["A", "A_N", "CLK", "CLKO", "Y", "Y_N"]
    for net, points in buffer.access.items():
        assert len(points) >= access.MINIMUM, net


@pytest.mark.parametrize("net", ["A", "A_N", "CLK", "CLKO", "Y", "Y_N"])
def test_buffer_points_agree_with_klayout(buffer, net):
    points = {(point.x, point.y, point.landing, point.exit) for point in buffer.access[net]}
    assert points == second_opinion(buffer, net)
