# ==============================================================================
# tests/test_stages.py : compiler stages on hand-made shapes
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from lustick import stick
from lustick.area import fix_area
from lustick.compile import compile_cell
from lustick.netlist import parse_spice, read_spice
from lustick.notch import close_notches
from lustick.place import place
from lustick.route import Routing, Terminal, reach, route, strap
from lustick.rules import USED, RuleError, Rules
from lustick.shapes import Shape, column_shape, union_area
from lustick.tables import AREA, DIRECTION, SPACING, TRACK_LAYERS, WIDTH, named
from lustick.template import CompileError, band_width, frame, m2_tracks, next_m2_track, rail, template

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules" / "sg13g2.json"
CASES = ROOT / "tests" / "cases" / "stick"
TAP = ROOT / "cells" / "lustick_tap" / "lustick_tap.stk"
TAP_NETLIST = ".SUBCKT lustick_tap VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n"


@pytest.fixture(scope="module")
def rules():
    return Rules.load(TABLE)


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------

def placed(rules, shapes, aligned=(), names=None):
    count = max(shape.c1 for shape in shapes) + 1
    return place(shapes, count, rules, template(rules).band, aligned, names)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("push, rule", [(0, "M2.b"), (100, "M1.b")])
def test_placement_takes_the_larger_spacing(rules, order, push, rule):
    # column 2 is held off column 0 by Metal2 (0.21 um) and column 1 by Metal1 (0.18 um);
    # a wide piece in column 1 pushes it right until Metal1 binds
    shapes = [Shape("Metal2", "a", 0, 200, 0, -100, 0, 100),
              Shape("Metal1", "b", 0, 200, 1, -80, 1, 80 + push),
              Shape("Metal2", "c", 0, 200, 2, -100, 2, 100),
              Shape("Metal1", "d", 0, 200, 2, -80, 2, 80)]
    if order:
        shapes.reverse()
    x, binding = placed(rules, shapes)
    band = template(rules).band
    assert x[0] == x[1] == band + 100
    assert x[2] == {"M2.b": x[0] + 100 + 210 + 100, "M1.b": x[1] + 80 + push + 180 + 80}[rule]
    assert x[2] > {"M2.b": x[1] + 80 + push + 180 + 80, "M1.b": x[0] + 100 + 210 + 100}[rule]
    assert binding[2][1] == rule


@pytest.mark.parametrize("half, track", [(130, 240), (135, 720), (610, 720), (615, 1200)])
def test_aligned_column_moves_right_onto_a_metal2_track(rules, half, track):
    # unaligned, column 0 sits at band + half; column 1 keeps M2.b from it
    shapes = [Shape("Metal2", "a", 0, 200, 0, -half, 0, half),
              Shape("Metal2", "b", 0, 200, 1, -100, 1, 100)]
    free, _ = placed(rules, shapes)
    x, _ = placed(rules, shapes, aligned={0})
    assert free[0] <= x[0] == track < free[0] + 480
    assert x[1] == x[0] + half + 210 + 100


@pytest.mark.parametrize("gap, fails", [(175, True), (180, False)])
def test_other_nets_in_one_column(rules, gap, fails):
    shapes = [Shape("Metal1", "a", 0, 900, 0, -80, 2, 80),
              Shape("Metal1", "b", 900 + gap, 1200, 1, -80, 1, 80)]
    names = ["D0", "G0", "D1"]
    if fails:
        with pytest.raises(CompileError, match=r"^Metal1 of a and b closer than M1.b in column G0 "):
            placed(rules, shapes, names=names)
    else:
        assert placed(rules, shapes, names=names)[1] == [None] * 3
    shapes[1].net = "a"
    placed(rules, shapes, names=names)


# ------------------------------------------------------------------------------
# minimum area
# ------------------------------------------------------------------------------

def grown(rules, height, layer="Metal2", half=100):
    shapes = [Shape(layer, "a", 1000, 1000 + height, 0, -half, 0, half)]
    shapes += fix_area(shapes, rules)
    return union_area([(s.dx0, s.y0, s.dx1, s.y1) for s in shapes])


def test_metal2_piece_at_its_minimum_area_is_kept(rules):
    assert grown(rules, 720) == 200 * 720 == rules.dbu("M2.d")


def test_metal2_piece_just_under_its_area_grows(rules):
    assert 200 * 715 < rules.dbu("M2.d") <= grown(rules, 715)


def test_metal1_piece_at_and_under_its_area(rules):
    assert fix_area([Shape("Metal1", "a", 1000, 1500, 0, -90, 0, 90)], rules) == []
    assert 180 * 500 == rules.dbu("M1.d")
    assert 180 * 495 < rules.dbu("M1.d") <= grown(rules, 495, "Metal1", 90)


@pytest.mark.parametrize("column, net, y, left", [(1, "a", 1000, True), (3, "a", 1000, False),
                                                  (1, "b", 2500, False)])
def test_piece_under_a_run_of_its_net_is_left_alone(rules, column, net, y, left):
    shapes = [Shape("Metal2", net, y, y + 200, 0, -100, 2, 100),
              Shape("Metal2", "a", 1000, 1100, column, -100, column, 100)]
    assert (fix_area(shapes, rules) == []) == left


def test_piece_clear_of_a_run_in_its_column_grows(rules):
    shapes = [Shape("Metal2", "a", 2500, 2700, 0, -100, 2, 100),
              Shape("Metal2", "a", 1000, 1100, 1, -100, 1, 100)]
    assert fix_area(shapes, rules)


def test_apart_pieces_of_one_net_each_grow(rules):
    shapes = [Shape("Metal2", "a", 500, 1000, 0, -100, 0, 100),
              Shape("Metal2", "a", 2000, 2500, 0, -100, 0, 100)]
    assert len(fix_area(shapes, rules)) == 2


@pytest.mark.parametrize("low, high, ends", [
    (1000, 1500, (780, 1000)),
    (1425, 1925, (1205, 1425)),
    (1430, 1930, (1930, 2150)),
    (2000, 2500, (2500, 2720)),
])
def test_piece_grows_toward_its_own_row(rules, low, high, ends):
    # 500 nm of Metal2 lacks 220 nm of length
    extension, = fix_area([Shape("Metal2", "a", low, high, 0, -100, 0, 100)], rules)
    assert (extension.y0, extension.y1) == ends


@pytest.mark.parametrize("below, above, ends", [
    (575, 1925, None),
    (570, 1925, (780, 1000)),
    (575, 1930, (1500, 1720)),
])
def test_boxed_in_piece_cannot_grow(rules, below, above, ends):
    shapes = [Shape("Metal2", "a", 1000, 1500, 0, -100, 0, 100),
              Shape("Metal2", "b", -200, below, 0, -100, 0, 100),
              Shape("Metal2", "b", above, 2700, 0, -100, 0, 100)]
    if ends is None:
        with pytest.raises(CompileError, match=r"^Metal2 of a in column D0 is under the M2.d area and cannot grow"):
            fix_area(shapes, rules, ["D0"])
    else:
        extension, = fix_area(shapes, rules, ["D0"])
        assert (extension.y0, extension.y1) == ends


# ------------------------------------------------------------------------------
# notches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("layer, space", [("Metal1", 180), ("Metal2", 210)])
def test_notch_just_under_the_spacing_is_bridged(rules, order, layer, space):
    assert rules.dbu(SPACING[layer]) == space
    for gap, count in ((space - 5, 1), (space, 0), (0, 0)):
        pieces = [column_shape(layer, "a", 0, 100, 0, 400), column_shape(layer, "a", 0, 80, 400 + gap, 800)]
        if order:
            pieces.reverse()
        bridges = close_notches(pieces, rules)
        assert len(bridges) == count, gap
        if count:
            bridge, = bridges
            assert (bridge.layer, bridge.net, bridge.c0, bridge.c1) == (layer, "a", 0, 0)
            assert (bridge.y0, bridge.y1, bridge.dx0, bridge.dx1) == (400, 400 + gap, -80, 80)
        pieces[order].net = "b"
        assert close_notches(pieces, rules) == []


@pytest.mark.parametrize("order", [0, 1])
def test_notch_under_a_run_of_the_net_is_bridged(rules, order):
    for gap, count in ((175, 1), (180, 0)):
        shapes = [Shape("Metal1", "a", 1600, 1760, 0, -80, 2, 80),
                  column_shape("Metal1", "a", 1, 105, 1600 - gap - 500, 1600 - gap)]
        if order:
            shapes.reverse()
        bridges = close_notches(shapes, rules)
        assert [(b.c0, b.y0, b.y1, b.dx0, b.dx1) for b in bridges] == [(1, 1600 - gap, 1600, -105, 105)][:count]


# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------

def routing(rules, shapes=(), wide=(), text="cell x\n"):
    parsed = stick.parse(text, "x.stk")
    return Routing(shapes=list(shapes), rules=rules, names=["D0", "G0", "D1", "G1", "D2"],
                   tracks={track.net: track for track in parsed.tracks}, where=parsed.where,
                   cell_line=parsed.cell_line, wide=frozenset(wide))


@pytest.mark.parametrize("other", [
    None,
    Shape("Metal1", "B", 1000, 1160, 1, -500, 2, 500),
    Shape("Metal1", "A", 1000, 1160, 0, -500, 2, 500),
], ids=["empty", "other net beside", "own net across"])
def test_metal1_straight_up_when_free(rules, other):
    board = routing(rules, [other] if other else [])
    line, = reach(board, "A", 0, 400, 600, 1680, "metal1")
    assert (line.layer, line.c0, line.c1, line.y0, line.y1, line.dx0, line.dx1) == \
        ("Metal1", 0, 0, 600, 1760, -80, 80)
    assert board.shapes[-1] is line


def test_metal2_jumper_over_another_net(rules):
    board = routing(rules, [Shape("Metal1", "B", 1000, 1160, 0, -500, 2, 500)])
    drawn = reach(board, "A", 0, 400, 600, 1680, "metal1")
    assert [shape.layer for shape in drawn] == ["Metal1", "Via1", "Metal2", "Metal1", "Via1"]
    jumper = drawn[2]
    assert jumper.single and jumper.c0 == 0 and jumper.y1 - jumper.y0 > jumper.dx1 - jumper.dx0
    for cut in (drawn[1], drawn[4]):
        assert jumper.y0 < cut.y0 and cut.y1 < jumper.y1
    assert {(cut.y0 + cut.y1) // 2 for cut in (drawn[1], drawn[4])} == {500, 1680}
    assert len(board.shapes) == 1 + 5


@pytest.mark.parametrize("index, crosses", [(3, True), (4, False)])
def test_track_across_another_nets_pad_is_refused(rules, index, crosses):
    pad = Shape("Metal1", "B", 1180, 1340, 1, -130, 1, 130, tag="gatepad")
    board = routing(rules, [pad], text=f"cell x\ntrack A metal1 {index}\n")
    y = index * 420
    terminals = {"A": [Terminal(0, y - 80, y + 80, "diff"), Terminal(2, y - 80, y + 80, "diff")]}
    if crosses:
        with pytest.raises(stick.StickError, match=r"^x.stk:2: A: metal1 3 crosses the Metal1 of B in column G0$"):
            route(board, terminals)
    else:
        assert [track.net for track in route(board, terminals)] == ["A"]


def test_via_on_a_terminal_that_spans_a_metal2_track(rules):
    drawn = reach(routing(rules), "A", 0, 600, 1200, 840, "metal2")
    assert [shape.layer for shape in drawn] == ["Metal1", "Via1"]
    landing, cut = drawn
    assert (cut.y0 + cut.y1) // 2 == 840 and landing.y1 - landing.y0 > landing.dx1 - landing.dx0


def test_blocked_via_on_a_spanning_terminal_is_refused(rules):
    # B's Metal1 lies within M1.b of every landing the terminal offers
    other = Shape("Metal1", "B", 700, 980, 0, -500, 0, 500)
    board = routing(rules, [other])
    with pytest.raises(stick.StickError, match=r"^x\.stk:1: A: column D0 cannot land a Via1 on its track at "
                                               r"y = 0\.84 um without crossing the Metal1 of B$"):
        reach(board, "A", 0, 600, 1200, 840, "metal2")
    assert board.shapes == [other]


def test_via_landing_turned_beside_another_track(rules):
    # track 5 of B lies 170 nm below the long side of an upright landing at 2520
    board = routing(rules, [Shape("Metal1", "B", 1995, 2205, 0, -500, 2, 500, tag="track")])
    landing, cut = reach(board, "A", 0, 2410, 3010, 2520, "metal2")
    assert (cut.y0 + cut.y1) // 2 == 2520
    assert landing.dx1 - landing.dx0 > landing.y1 - landing.y0
    assert landing.y0 - 2205 >= rules.dbu("M1.b")


def test_via_lower_on_the_terminal_below_the_rail(rules):
    # a landing at 2940 either way comes within M1.b of the VDD rail
    rail = Shape("Metal1", "VDD", 3220, 3500, 0, 0, 4, 0, tag="rail")
    drawn = reach(routing(rules, [rail]), "A", 0, 2410, 3010, 2940, "metal2")
    assert [shape.layer for shape in drawn] == ["Metal1", "Via1", "Metal2"]
    landing, cut, jumper = drawn
    assert (cut.y0 + cut.y1) // 2 == 2410 + 145
    assert rail.y0 - landing.y1 >= rules.dbu("M1.b")
    assert jumper.y0 < cut.y0 and jumper.y1 >= 2940 + 145


@pytest.mark.parametrize("wide, width", [((), 160), (("A",), 210)])
def test_wide_net_takes_a_via1_landing(rules, wide, width):
    line, = reach(routing(rules, wide=wide), "A", 0, 400, 600, 1680, "metal1")
    assert line.dx1 - line.dx0 == width
    assert rules.dbu("V1.a") + 2 * rules.dbu("V1.c") == 210 and rules.dbu("M1.a") == 160


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("index, columns, overlap", [(4, (1, 3), True), (4, (3, 4), False), (3, (1, 3), False)])
def test_tracks_of_two_nets_on_one_layer(rules, order, index, columns, overlap):
    board = routing(rules, text=f"cell x\ntrack A metal1 4\ntrack B metal1 {index}\n")
    y = index * 420
    terminals = {"A": [Terminal(0, 1600, 1760, "diff"), Terminal(2, 1600, 1760, "diff")],
                 "B": [Terminal(column, y - 80, y + 80, "diff") for column in columns]}
    if order:
        terminals = dict(reversed(terminals.items()))
    if overlap:
        with pytest.raises(stick.StickError, match=r"^x.stk:3: tracks of A and B overlap on metal1 4$"):
            route(board, terminals)
    else:
        assert [track.net for track in route(board, terminals)] == ["A", "B"]


# ------------------------------------------------------------------------------
# tables and template
# ------------------------------------------------------------------------------

def test_every_table_rule_is_used_and_in_the_rule_table(rules):
    assert named() <= set(USED)
    assert named() <= set(json.loads(TABLE.read_text())["rules"])
    for layer in TRACK_LAYERS.values():
        assert {layer} <= set(DIRECTION) & set(WIDTH) & set(SPACING) & set(AREA)


@pytest.mark.parametrize("name", ["M2.d", "V1.c1"])
def test_rule_table_without_a_table_rule_is_refused(tmp_path, name):
    document = json.loads(TABLE.read_text())
    del document["rules"][name]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(document))
    with pytest.raises(RuleError, match=rf"rule {name} is missing"):
        Rules.load(path)


@pytest.mark.parametrize("name, value, band", [(None, None, 110), ("Act.b", 0.235, 120), ("M2.b", 0.235, 120)])
def test_band_is_half_the_largest_spacing(rules, name, value, band):
    table = rules
    if name:
        table = Rules(rules.path, rules.kit, {**rules.rules, name: {**rules.rules[name], "value": value}})
    largest = max(table.dbu(rule) for rule in SPACING.values())
    assert band_width(table) == math.ceil(largest / 2 / 5) * 5 == band


def test_tap_and_logic_share_rails_and_well(rules):
    tap = compile_cell(stick.read(TAP), parse_spice(TAP_NETLIST, "tap.spice"), rules)
    logic = compile_cell(stick.read(CASES / "inv.stk"), read_spice(CASES / "inv.spice"), rules)
    for net in ("VSS", "VDD"):
        assert (rail(tap, net).y0, rail(tap, net).y1) == (rail(logic, net).y0, rail(logic, net).y1)

    def well(rects):
        return {(rect.y0, rect.y1) for rect in rects if rect.layer == "NWell"}

    assert well(tap.rects) == well(logic.rects) == well(frame(template(rules), 1920, psd=False))
    for psd, layers in ((False, ["Metal1", "Metal1", "NWell"]), (True, ["Metal1", "Metal1", "NWell", "pSD"])):
        assert [rect.layer for rect in frame(template(rules), 960, psd)] == layers


@pytest.mark.parametrize("width, tracks", [(960, [240, 720]), (720, [240]), (240, [])])
def test_metal2_tracks(width, tracks):
    assert m2_tracks(width) == tracks


@pytest.mark.parametrize("x, track", [(0, 240), (240, 240), (241, 720), (720, 720), (721, 1200)])
def test_next_metal2_track(x, track):
    assert next_m2_track(x) == track


# ------------------------------------------------------------------------------
# stick layers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["metal3", "Metal1", "via1"])
def test_unknown_track_layer_is_refused(layer):
    with pytest.raises(stick.StickError, match=rf"^x.stk:2: {layer}: not a track layer"):
        stick.parse(f"cell a\ntrack Y {layer} 2\n", "x.stk")


# ------------------------------------------------------------------------------
# straps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_pads_in_neighbouring_gate_columns_are_strapped(rules, order):
    ends = [Terminal(1, 2020, 2180, "gate"), Terminal(3, 2020, 2180, "gate")]
    if order:
        ends.reverse()
    board = routing(rules)
    groups = strap(board, "a", ends, 2940)
    assert [[end.column for end in group] for group in groups] == [[1, 3]]
    link, = board.shapes
    assert (link.layer, link.c0, link.c1, link.y0, link.y1) == ("Metal1", 1, 3, 2020, 2180)


@pytest.mark.parametrize("ends", [
    [Terminal(1, 2020, 2180, "gate"), Terminal(3, 2025, 2185, "gate")],
    [Terminal(1, 2020, 2180, "gate"), Terminal(3, 2020, 2180, "diff")],
    [Terminal(1, 2020, 2180, "gate"), Terminal(4, 2020, 2180, "gate")],
])
def test_unlike_terminals_are_not_strapped(rules, ends):
    board = routing(rules)
    assert len(strap(board, "a", ends, 2940)) == 2 and not board.shapes


def test_strap_never_crosses_another_net(rules):
    ends = [Terminal(1, 2020, 2180, "gate"), Terminal(3, 2020, 2180, "gate")]
    for gap, count in ((175, 2), (180, 1)):
        other = column_shape("Metal1", "b", 2, 80, 2180 + gap, 2800)
        board = routing(rules, [other])
        assert len(strap(board, "a", ends, 2940)) == count


def test_pads_on_their_track_are_not_strapped(rules):
    ends = [Terminal(1, 1600, 1760, "gate"), Terminal(3, 1600, 1760, "gate")]
    board = routing(rules)
    assert len(strap(board, "a", ends, 1680)) == 2 and not board.shapes



def test_pin_on_a_one_column_track_gets_points(rules):
    cases = ROOT / "tests" / "cases" / "stick"
    cell = compile_cell(stick.read(cases / "inv_track.stk"), read_spice(cases / "inv.spice"), rules)
    assert len(cell.access["Y"]) >= 2
    assert {point.x for point in cell.access["Y"]} <= set(m2_tracks(cell.width))
