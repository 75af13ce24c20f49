# ==============================================================================
# tests/test_layout.py : GDS writers against each other and klayout
# ==============================================================================

import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from lustick import stick
from lustick.compile import compile_cell
from lustick.geometry import Cell, Label, Pin, Rect
from lustick.layout import read_shapes, write_gds
from lustick.netlist import parse_spice
from lustick.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "layout"


# ==============================================================================
# Hand-built cell
# ==============================================================================

def small_cell(**changes):
    rects = [
        Rect("Activ",   100,  400,  860,  900),
        Rect("GatPoly", 430,  250,  530, 1050),
        Rect("Metal1",    0, -150,  960,  150, "VSS"),
        Rect("Metal1",    0, 3210,  960, 3510, "VDD"),
        Rect("Metal1",  180, 1200,  340, 2000, "A"),
        Rect("Metal1",  180, 1840,  700, 2000, "A"),
        Rect("Metal1",  620,  500,  780, 1500, "Y"),
        Rect("Via1",    630, 1130,  770, 1270, "Y"),
        Rect("Metal2",  560, 1050,  900, 1350, "Y"),
        Rect("Metal2",  100, 2400,  860, 2600, "CLK"),
    ]
    pins = [
        Pin("A",   "Metal1", Rect("Metal1", 180, 1200, 340, 1600), "INPUT",  "SIGNAL"),
        Pin("Y",   "Metal1", Rect("Metal1", 620,  500, 780,  900), "OUTPUT", "SIGNAL"),
        Pin("Y",   "Metal1", Rect("Metal1", 620, 1000, 780, 1500), "OUTPUT", "SIGNAL"),
        Pin("Y",   "Metal2", Rect("Metal2", 560, 1050, 780, 1350), "OUTPUT", "SIGNAL"),
        Pin("CLK", "Metal2", Rect("Metal2", 100, 2400, 860, 2600), "INPUT",  "CLOCK"),
        Pin("VDD", "Metal1", Rect("Metal1",   0, 3210, 960, 3510), "INOUT",  "POWER"),
        Pin("VSS", "Metal1", Rect("Metal1",   0, -150, 960,  150), "INOUT",  "GROUND"),
    ]
    labels = [Label("Metal1.text", 440, 1920, "A")]
    fields = dict(name="lustick_small", width=960, height=3360,
                  rects=rects, pins=pins, labels=labels)
    fields.update(changes)
    return Cell(**fields)


EXPECTED = {
    "Activ":       [(100, 400, 860, 900)],
    "GatPoly":     [(430, 250, 530, 1050)],
    "Metal1":      [(0, -150, 960, 150), (0, 3210, 960, 3510), (180, 1200, 340, 1840),
                    (180, 1840, 700, 2000), (620, 500, 780, 1500)],
    "Metal1.pin":  [(0, -150, 960, 150), (0, 3210, 960, 3510), (180, 1200, 340, 1600),
                    (620, 500, 780, 900), (620, 1000, 780, 1500)],
    "Metal1.text": [(260, 1400, "A"), (440, 1920, "A"), (480, 0, "VSS"),
                    (480, 3360, "VDD"), (700, 700, "Y"), (700, 1250, "Y")],
    "Via1":        [(630, 1130, 770, 1270)],
    "Metal2":      [(100, 2400, 860, 2600), (560, 1050, 900, 1350)],
    "Metal2.pin":  [(100, 2400, 860, 2600), (560, 1050, 780, 1350)],
    "Metal2.text": [(480, 2500, "CLK"), (670, 1200, "Y")],
    "prBoundary":  [(0, 0, 960, 3360)],
}


def raw_boxes(path, cellname, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    shapes = layout.cell(cellname).shapes(index)
    return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top)
                  for s in shapes.each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons))


# ==============================================================================
# Writers
# ==============================================================================

def test_writers_draw_the_same_shapes(tmp_path):
    cell = small_cell()
    write_gds(cell, tmp_path / "k.gds", writer="klayout")
    write_gds(cell, tmp_path / "g.gds", writer="gdstk")

    from_klayout = read_shapes(tmp_path / "k.gds", cell.name)
    from_gdstk = read_shapes(tmp_path / "g.gds", cell.name)
    assert from_klayout == EXPECTED
    assert from_gdstk == EXPECTED


@pytest.mark.parametrize("writer", ["klayout", "gdstk"])
def test_same_cell_same_bytes(tmp_path, writer):
    write_gds(small_cell(), tmp_path / "first.gds", writer=writer)
    # a clock-time stamp would change across this pause
    time.sleep(1.1)
    write_gds(small_cell(), tmp_path / "second.gds", writer=writer)
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


@pytest.mark.parametrize("writer", ["klayout", "gdstk"])
def test_library_and_units(tmp_path, writer):
    write_gds(small_cell(), tmp_path / "cell.gds", writer=writer)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "cell.gds"))
    assert layout.dbu == pytest.approx(0.001)
    assert layout.meta_info_value("libname") == "lustick"
    assert [c.name for c in layout.each_cell()] == ["lustick_small"]
    assert (tmp_path / "cell.gds").stat().st_mode & 0o777 == 0o644


@pytest.mark.parametrize("writer", ["klayout", "gdstk"])
def test_boxes_stay_unmerged_but_duplicates_go(tmp_path, writer):
    cell = small_cell()
    cell.rects.append(Rect("Metal1", 180, 1840, 700, 2000, "A"))
    write_gds(cell, tmp_path / "cell.gds", writer=writer)
    assert raw_boxes(tmp_path / "cell.gds", cell.name, (8, 0)) == [
        (0, -150, 960, 150), (0, 3210, 960, 3510), (180, 1200, 340, 2000),
        (180, 1840, 700, 2000), (620, 500, 780, 1500)]


def test_auto_prefers_klayout(tmp_path):
    write_gds(small_cell(), tmp_path / "auto.gds", writer="auto")
    write_gds(small_cell(), tmp_path / "k.gds", writer="klayout")
    assert (tmp_path / "auto.gds").read_bytes() == (tmp_path / "k.gds").read_bytes()


def test_auto_falls_back_to_gdstk(tmp_path, monkeypatch):
    write_gds(small_cell(), tmp_path / "g.gds", writer="gdstk")
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    write_gds(small_cell(), tmp_path / "auto.gds", writer="auto")
    assert (tmp_path / "auto.gds").read_bytes() == (tmp_path / "g.gds").read_bytes()


# ==============================================================================
# Refusals
# ==============================================================================

@pytest.mark.parametrize("writer", ["klayout", "gdstk"])
def test_unknown_layer_writes_nothing(tmp_path, writer):
    cell = small_cell()
    cell.rects.append(Rect("Metal9", 0, 0, 100, 100))
    with pytest.raises(ValueError, match="unknown layer 'Metal9'"):
        write_gds(cell, tmp_path / "cell.gds", writer=writer)
    assert list(tmp_path.iterdir()) == []


def test_unknown_label_layer_writes_nothing(tmp_path):
    cell = small_cell(labels=[Label("Metal9.text", 0, 0, "A")])
    with pytest.raises(ValueError, match="unknown layer 'Metal9.text'"):
        write_gds(cell, tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_unknown_writer_writes_nothing(tmp_path):
    with pytest.raises(ValueError, match="unknown GDS writer 'magic'"):
        write_gds(small_cell(), tmp_path / "cell.gds", writer="magic")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("changes, message", [
    (dict(rects=[]),   "no rectangles"),
    (dict(width=0),    "outline 0 x 3360 is empty"),
    (dict(height=-1),  "outline 960 x -1 is empty"),
])
def test_empty_cell_writes_nothing(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        write_gds(small_cell(**changes), tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_pin_off_metal_writes_nothing(tmp_path):
    cell = small_cell(pins=[Pin("A", "GatPoly", Rect("GatPoly", 430, 250, 530, 1050),
                                "INPUT", "SIGNAL")])
    with pytest.raises(ValueError, match="pin A: layer 'GatPoly'"):
        write_gds(cell, tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_half_dbu_writes_nothing(tmp_path):
    cell = small_cell()
    cell.rects.append(Rect("Metal1", 0, 0, 100.5, 100))
    with pytest.raises(ValueError, match="not a whole dbu"):
        write_gds(cell, tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(small_cell(), path)
    before = path.read_bytes()
    cell = small_cell()
    cell.rects.append(Rect("Metal9", 0, 0, 100, 100))
    with pytest.raises(ValueError):
        write_gds(cell, path)
    assert path.read_bytes() == before
    assert list(tmp_path.iterdir()) == [path]


# ==============================================================================
# Fill cells
# ==============================================================================

def fill_cell(sites):
    name = f"lustick_fill_{sites}"
    netlist = parse_spice(f".SUBCKT {name} VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n", f"{name}.spice")
    return compile_cell(stick.parse(f"cell {name}\nwidth {sites}\n", f"{name}.stk"), netlist,
                        Rules.load(ROOT / "rules" / "sg13g2.json"))


@pytest.mark.parametrize("writer", ["klayout", "gdstk"])
@pytest.mark.parametrize("sites", [1, 2, 4])
def test_fill_draws_rails_well_and_implant_alone(tmp_path, writer, sites):
    cell = fill_cell(sites)
    width = sites * 480
    write_gds(cell, tmp_path / "fill.gds", writer=writer)
    rails = [(0, -140, width, 140), (0, 3220, width, 3500)]
    assert read_shapes(tmp_path / "fill.gds", cell.name) == {
        "Metal1":      rails,
        "Metal1.pin":  rails,
        "Metal1.text": [(width // 2, 0, "VSS"), (width // 2, 3360, "VDD")],
        "NWell":       [(-200, 1680, width + 200, 3370)],
        "pSD":         [(-70, 1680, width + 70, 3360)],
        "prBoundary":  [(0, 0, width, 3360)],
    }


# ==============================================================================
# Reader
# ==============================================================================

def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such GDS file"):
        read_shapes(tmp_path / "none.gds", "lustick_small")


def test_read_garbled_file():
    with pytest.raises(ValueError, match="not a readable GDS file"):
        read_shapes(CASES / "garbled.gds", "lustick_small")


def test_read_truncated_file(tmp_path):
    write_gds(small_cell(), tmp_path / "cell.gds")
    (tmp_path / "cut.gds").write_bytes((tmp_path / "cell.gds").read_bytes()[:60])
    with pytest.raises(ValueError, match="not a readable GDS file"):
        read_shapes(tmp_path / "cut.gds", "lustick_small")


def test_read_wrong_cell(tmp_path):
    write_gds(small_cell(), tmp_path / "cell.gds")
    with pytest.raises(ValueError, match="no cell 'other'; cells found: lustick_small"):
        read_shapes(tmp_path / "cell.gds", "other")
