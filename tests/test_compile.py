# ==============================================================================
# tests/test_compile.py : template, edge bands and recorded gaps
# ==============================================================================

import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from lustick import layout, lef, stick
from lustick.compile import compile_cell
from lustick.template import HEIGHT, SITE_WIDTH, template
from lustick.netlist import read_spice
from lustick.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
LIBRARY = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())
CASE_CELLS = ["inv", "nand", "tall_cap"]
PATCH = ROOT / "tests" / "faults" / "spacing_step.patch"
BAND = ROOT / "tests" / "cases" / "band" / "reference.txt"
BUFFER = "lustick_dycml_buf_1"
FILLS = {"lustick_fill_1": 1, "lustick_fill_2": 2, "lustick_fill_4": 4}


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules" / "sg13g2.json")


@pytest.fixture(scope="module")
def cells(rules, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    built = {}
    for name in LIBRARY:
        source = ROOT / "cells" / name / f"{name}.py"
        netlist = folder / f"{name}.spice"
        subprocess.run([sys.executable, "-m", "lustick.netlist", str(source), "-o", str(netlist)],
                       cwd=ROOT, check=True)
        built[name] = compile_cell(stick.read(source.with_suffix(".stk")), read_spice(netlist), rules)
    for name, spice in (("inv", "inv"), ("nand", "nand_open"), ("tall_cap", "tall_cap")):
        built[name] = compile_cell(stick.read(CASES / f"{name}.stk"), read_spice(CASES / f"{spice}.spice"), rules)
    return built


def region(cell, layer):
    found = db.Region()
    for rect in cell.rects:
        if rect.layer == layer:
            found.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return found.merged()


# ------------------------------------------------------------------------------
# cell list
# ------------------------------------------------------------------------------

def test_signoff_judges_every_cell():
    configuration = tomllib.loads((ROOT / "signoff" / "lustick.toml").read_text())
    assert sorted(configuration["library"]["cells"]) == LIBRARY


def test_every_cell_has_its_sources():
    for name in LIBRARY:
        for suffix in (".py", ".stk"):
            assert (ROOT / "cells" / name / f"{name}{suffix}").is_file(), (name, suffix)


def test_make_checks_the_rules_before_it_compiles():
    result = subprocess.run(["make", "-n", "-B", "build/gds/lustick_tap.gds"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    check = next(i for i, line in enumerate(lines) if "lustick.rules check" in line)
    compile_ = next(i for i, line in enumerate(lines) if "lustick.compile" in line)
    assert check < compile_


def test_make_checks_the_rules_against_the_kit_it_is_given(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert (kit / "ihp-sg13g2").is_dir(), f"no ihp-sg13g2 under {kit}"
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    for folder in ("lustick", "cells", "rules"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    empty = tmp_path / "empty"
    empty.mkdir()

    def make(pdk_root):
        tools = [f"PYTHON={sys.executable}", f"HDL21_PYTHON={ROOT / '.venv-hdl21' / 'bin' / 'python'}"]
        return subprocess.run(["make", *tools], cwd=copy, env=dict(os.environ, PDK_ROOT=str(pdk_root)),
                              capture_output=True, text=True, timeout=600)

    # a good build leaves its stamp and layouts
    built = make(kit)
    assert built.returncode == 0, built.stdout + built.stderr
    assert (copy / "build" / "rules.ok").is_file()
    for name in LIBRARY:
        assert (copy / "build" / "gds" / f"{name}.gds").stat().st_size > 0, name

    # the stamp of the real kit does not stand for an empty one
    again = make(empty)
    assert again.returncode != 0, again.stdout
    assert f"{empty}/ihp-sg13g2/" in again.stderr, again.stderr
    assert "lustick.compile" not in again.stdout


# ------------------------------------------------------------------------------
# template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", LIBRARY + CASE_CELLS)
def test_outline_and_rails(cells, rules, name):
    cell = cells[name]
    half = template(rules).rail_half
    assert cell.height == HEIGHT == 3360
    assert cell.width % SITE_WIDTH == 0
    rails = {pin.net: pin.rect for pin in cell.pins if pin.net in ("VDD", "VSS")}
    assert (rails["VSS"].y0, rails["VSS"].y1) == (-half, half)
    assert (rails["VDD"].y0, rails["VDD"].y1) == (HEIGHT - half, HEIGHT + half)
    assert all((r.x0, r.x1) == (0, cell.width) for r in rails.values())


def test_well_and_implant_edges_are_fixed(cells, rules):
    edge = template(rules).well_y
    logic = [name for name in LIBRARY if not cells[name].physical_only]
    assert logic
    for name in logic + CASE_CELLS:
        for layer in ("NWell", "pSD"):
            assert region(cells[name], layer).bbox().bottom == edge, (name, layer)


def test_clock_pin_on_its_track(cells):
    cell = cells["lustick_dycml_buf_1"]
    clock = [pin for pin in cell.pins if pin.net == "CLK"]
    assert {(pin.use, pin.layer) for pin in clock} == {("CLOCK", "Metal1")}
    track = max((pin.rect for pin in clock), key=lambda rect: rect.x1 - rect.x0)
    assert (track.y0 + track.y1) // 2 == 4 * 420
    assert all(0 < pin.rect.x0 and pin.rect.x1 < cell.width for pin in clock)
    assert {point.y for point in cell.access["CLK"]} == {4 * 420}


def test_c1_is_a_pmos_gate_capacitor(tmp_path):
    netlist = tmp_path / "buf.spice"
    subprocess.run([sys.executable, "-m", "lustick.netlist",
                    str(ROOT / "cells/lustick_dycml_buf_1/lustick_dycml_buf_1.py"), "-o", str(netlist)],
                   cwd=ROOT, check=True)
    c1 = read_spice(netlist).devices["c1"]
    assert c1.model == "sg13_lv_pmos"
    assert (c1.d, c1.s, c1.b) == ("VDD", "VDD", "VDD") and c1.g == "dc"


# ------------------------------------------------------------------------------
# edge band: every row cell meets its neighbour alike
# ------------------------------------------------------------------------------

def band(cell, rules, side):
    width = template(rules).band
    outside = 1000
    if side == "left":
        window = db.Box(-outside, -outside, width, HEIGHT + outside)
        shift = db.Trans(0, 0)
    else:
        window = db.Box(cell.width - width, -outside, cell.width + outside, HEIGHT + outside)
        shift = db.Trans(db.Trans.M90, cell.width, 0)
    layers = {rect.layer for rect in cell.rects}
    return {layer: (region(cell, layer) & db.Region(window)).transformed(shift).merged() for layer in layers}


BAND_LAYERS = ("Metal1", "NWell", "pSD")


def reference_band(path=BAND):
    found = {layer: db.Region() for layer in BAND_LAYERS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in found or not all(re.fullmatch(r"-?\d+", w) for w in words[1:]):
            raise ValueError(f"{path}:{number}: expected 'LAYER x0 y0 x1 y1' with LAYER one of {BAND_LAYERS}")
        found[words[0]].insert(db.Box(*(int(word) for word in words[1:])))
    if any(region.is_empty() for region in found.values()):
        raise ValueError(f"{path}: a band layer has no shape")
    return {layer: region.merged() for layer, region in found.items()}


@pytest.mark.parametrize("name", LIBRARY + CASE_CELLS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_edge_band_matches_the_reference(cells, rules, name, side):
    reference = reference_band()
    found = band(cells[name], rules, side)
    held = {layer for layer, shapes in found.items() if not shapes.is_empty()}
    assert held <= set(BAND_LAYERS), held
    for layer in BAND_LAYERS:
        assert (found[layer] ^ reference[layer]).is_empty(), (name, side, layer)


def test_band_check_sees_a_stray_shape(cells, rules):
    from lustick.geometry import Rect
    cell = cells["inv"]
    probe = type(cell)(cell.name, cell.width, cell.height, list(cell.rects))
    probe.rects.append(Rect("Metal1", 20, 1600, 180, 1760, "A"))
    assert not (band(probe, rules, "left")["Metal1"] ^ reference_band()["Metal1"]).is_empty()


def test_band_check_sees_a_shifted_well(cells, rules):
    from lustick.geometry import Rect
    cell = cells["inv"]
    rects = [Rect(r.layer, r.x0, r.y0 + 5, r.x1, r.y1, r.net) if r.layer == "NWell" else r for r in cell.rects]
    probe = type(cell)(cell.name, cell.width, cell.height, rects)
    assert not (band(probe, rules, "left")["NWell"] ^ reference_band()["NWell"]).is_empty()


@pytest.mark.parametrize("text", ["Metal1 0 -140 110\n", "Metal3 0 -140 110 140\n", "Metal1 0 -140 110 1x0\n",
                                  "Metal1 0 -140 110 140\n"])
def test_garbled_reference_band_fails(tmp_path, text):
    path = tmp_path / "band.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="band.txt"):
        reference_band(path)


# ------------------------------------------------------------------------------
# fill cells
# ------------------------------------------------------------------------------

def test_fill_cells_are_in_the_band_check():
    assert set(FILLS) <= set(LIBRARY)


@pytest.mark.parametrize("name, sites", FILLS.items())
def test_fill_size(cells, name, sites):
    cell = cells[name]
    assert (cell.width, cell.height) == (sites * SITE_WIDTH, HEIGHT)
    assert cell.physical_only and cell.lef_class == "CORE SPACER"
    assert not cell.gaps and not cell.access


@pytest.mark.parametrize("name", FILLS)
def test_fill_holds_only_rails_well_and_implant(cells, rules, name):
    cell = cells[name]
    t = template(rules)
    assert {rect.layer for rect in cell.rects} == {"Metal1", "NWell", "pSD"}
    for layer in ("Activ", "GatPoly", "Cont", "nSD", "Via1", "Metal2"):
        assert region(cell, layer).is_empty(), layer

    # full width, at the same heights as the buffer
    expected = {
        "NWell": db.Box(-t.nwell_ext, t.well_y, cell.width + t.nwell_ext, t.nwell_top),
        "pSD":   db.Box(-t.psd_ext, t.well_y, cell.width + t.psd_ext, HEIGHT),
    }
    for layer, box in expected.items():
        assert (region(cell, layer) ^ db.Region(box)).is_empty(), layer
        logic = region(cells[BUFFER], layer).bbox()
        assert (box.bottom, box.top) == (logic.bottom, logic.top), layer
    rails = region(cell, "Metal1")
    assert rails.count() == 2
    assert {(box.left, box.right) for box in (polygon.bbox() for polygon in rails.each())} == {(0, cell.width)}


@pytest.mark.parametrize("name, sites", FILLS.items())
def test_fill_lef(cells, name, sites):
    text = lef.cell_lef(cells[name])
    lines = text.splitlines()
    assert "  CLASS CORE SPACER ;" in lines
    assert f"  SIZE {lef.microns(sites * SITE_WIDTH)} BY 3.36 ;" in lines
    assert "  SYMMETRY X Y ;" in lines and "  SITE lustick_site ;" in lines
    assert lines.count("    SHAPE ABUTMENT ;") == 2
    assert "  OBS" not in lines


# ------------------------------------------------------------------------------
# rows of placed cells
# ------------------------------------------------------------------------------

ROWS = [(BUFFER, "lustick_fill_1", BUFFER), (BUFFER, "lustick_fill_2", BUFFER),
        ("lustick_tap", "lustick_fill_4", BUFFER)]


def placed_row(cells, names, flips):
    """Layer regions and length of cells placed left to right, each mirrored about its middle where flipped."""
    found = {}
    x = 0
    for name, flipped in zip(names, flips):
        cell = cells[name]
        shift = db.Trans(db.Trans.M90, x + cell.width, 0) if flipped else db.Trans(x, 0)
        for rect in cell.rects:
            box = db.Box(rect.x0, rect.y0, rect.x1, rect.y1).transformed(shift)
            found.setdefault(rect.layer, db.Region()).insert(box)
        x += cell.width
    return {layer: shapes.merged() for layer, shapes in found.items()}, x


def row_faults(row, length, rules):
    """Width and spacing faults of the row's NWell and pSD, and breaks in its rails."""
    r = rules.dbu
    half = template(rules).rail_half
    faults = []
    for layer, width, space in (("NWell", "NW.a", "NW.b"), ("pSD", "pSD.a", "pSD.b")):
        if not row[layer].width_check(r(width)).is_empty():
            faults.append(width)
        if not row[layer].space_check(r(space)).is_empty():
            faults.append(space)
    for y in (0, HEIGHT):
        rail = db.Region(db.Box(0, y - half, length, y + half))
        if not (rail - row["Metal1"]).is_empty():
            faults.append(f"rail at {y}")
    return faults


@pytest.mark.parametrize("names", ROWS, ids=lambda names: names[1])
@pytest.mark.parametrize("flips", list(itertools.product((0, 1), repeat=3)),
                         ids=lambda flips: "".join("RF"[f] for f in flips))
def test_fill_closes_the_gap_in_a_row(cells, rules, names, flips):
    row, length = placed_row(cells, names, flips)
    assert row_faults(row, length, rules) == []
    assert row["NWell"].count() == 1

    # pSD runs unbroken over the fill and both seams
    t = template(rules)
    start = cells[names[0]].width
    seams = db.Region(db.Box(start - t.band, t.well_y, start + cells[names[1]].width + t.band, HEIGHT))
    assert (seams - row["pSD"]).is_empty()


@pytest.mark.parametrize("sites", [1, 2])
def test_row_check_sees_an_empty_gap(cells, rules, sites):
    from lustick.geometry import Cell
    cells = dict(cells, gap=Cell("gap", sites * SITE_WIDTH, HEIGHT))
    row, length = placed_row(cells, (BUFFER, "gap", BUFFER), (0, 0, 0))
    assert row_faults(row, length, rules) == ["NW.b", "rail at 0", f"rail at {HEIGHT}"]


def stacked_taps(cells, offset, neighbours=()):
    """pSD of a tap and, on the next row, a flipped tap OFFSET to the side, sharing the VDD rail.

    NEIGHBOURS are cells placed left and right of each tap in its own row.
    """
    tap = cells["lustick_tap"]
    row = [(name, -cells[name].width) for name in neighbours[:1]] + [("lustick_tap", 0)]
    row += [(name, tap.width) for name in neighbours[1:]]
    below, above = db.Region(), db.Region()
    for name, x in row:
        for rect in cells[name].rects:
            if rect.layer == "pSD":
                box = db.Box(rect.x0 + x, rect.y0, rect.x1 + x, rect.y1)
                below.insert(box)
                above.insert(box.transformed(db.Trans(db.Trans.M0, offset, 2 * HEIGHT)))
    return (below + above).merged()


def psd_faults(psd, rules):
    r = rules.dbu
    return [rule for rule, check in (("pSD.a", psd.width_check(r("pSD.a"))), ("pSD.b", psd.space_check(r("pSD.b"))))
            if not check.is_empty()]


# tapcell staggers the taps of neighbouring rows, which put two taps' pSD
# corner to corner on the shared rail before the tap had its VDD strip
@pytest.mark.parametrize("sites", [0, 1, 2, 3])
def test_staggered_taps_in_filled_rows(cells, rules, sites):
    psd = stacked_taps(cells, sites * SITE_WIDTH, ("lustick_fill_1", "lustick_fill_1"))
    assert psd_faults(psd, rules) == []


@pytest.mark.parametrize("sites", [0, 1, pytest.param(2, marks=pytest.mark.xfail(
    strict=True, reason="two taps alone, exactly corner to corner, leave a 0.14 um neck of pSD "
                        "across the rail; in a filled row the neighbours' pSD closes it")), 3])
def test_staggered_taps_alone(cells, rules, sites):
    psd = stacked_taps(cells, sites * SITE_WIDTH)
    assert psd_faults(psd, rules) == []


def test_tap_tie_clears_its_vdd_strip(cells, rules):
    tap = cells["lustick_tap"]
    strip = min(rect.y0 for rect in tap.rects if rect.layer == "pSD" and rect.x1 - rect.x0 > tap.width)
    tie = max(rect.y1 for rect in tap.rects if rect.layer == "Activ")
    assert strip - tie == rules.dbu("pSD.d1")
    assert HEIGHT - strip == rules.dbu("pSD.a")


# ------------------------------------------------------------------------------
# recorded gaps and the spacing fault
# ------------------------------------------------------------------------------

def patched_rule():
    found = re.findall(r'^\+.*rule == "([A-Za-z0-9.]+)"', PATCH.read_text(), re.M)
    assert len(found) == 1, "the spacing fault must lower exactly one rule"
    return found[0]


def test_fault_rule_sets_a_drawn_gap(cells, rules):
    rule = patched_rule()
    multi_finger = [name for name in LIBRARY if cells[name].gaps]
    assert "lustick_dycml_buf_1" in multi_finger
    for name in multi_finger:
        at_minimum = [gap for gap in cells[name].gaps if gap.rule == rule and gap.drawn == rules.dbu(rule)]
        assert at_minimum, f"{rule} sets no gap drawn at its minimum in {name}"


def contact_to_gate(cell, limit):
    """Horizontal distances below LIMIT from a diffusion contact to a gate, measured on the drawn shapes."""
    contacts = region(cell, "Cont") & region(cell, "Activ")
    pairs = contacts.separation_check(region(cell, "GatPoly"), limit, False, db.Metrics.Projection)
    return sorted(pair.distance() for pair in pairs.each())


def test_recorded_cnt_f_is_drawn_at_exactly_its_minimum(cells, rules):
    cell = cells["lustick_dycml_buf_1"]
    value = rules.dbu("Cnt.f")
    measured = contact_to_gate(cell, value + 5)
    assert measured and min(measured) == value
    assert not contact_to_gate(cell, value)


def test_gap_record_agrees_with_the_drawing(cells, rules):
    cell = cells["lustick_dycml_buf_1"]
    recorded = sorted(gap.drawn for gap in cell.gaps if gap.rule == "Cnt.f")
    measured = contact_to_gate(cell, rules.dbu("Cnt.f") + 200)
    assert recorded and recorded[0] == measured[0]
    assert len([d for d in recorded if d == recorded[0]]) <= len([d for d in measured if d == measured[0]])


def test_fault_patch_applies_to_a_copy(tmp_path):
    shutil.copytree(ROOT / "lustick", tmp_path / "lustick")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


# ------------------------------------------------------------------------------
# writers and helpers
# ------------------------------------------------------------------------------

def test_both_writers_give_the_same_buffer(cells, tmp_path):
    cell = cells["lustick_dycml_buf_1"]
    layout.write_gds(cell, tmp_path / "k.gds", writer="klayout")
    layout.write_gds(cell, tmp_path / "g.gds", writer="gdstk")
    assert layout.read_shapes(tmp_path / "k.gds", cell.name) == layout.read_shapes(tmp_path / "g.gds", cell.name)


# ------------------------------------------------------------------------------
# antenna figures
# ------------------------------------------------------------------------------

def lef_figures(cell):
    text = lef.cell_lef(cell)
    figures = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        found = re.search(r"ANTENNA(GATE|DIFF)AREA ([0-9.]+) LAYER Metal1", body)
        if found:
            figures[pin] = (found[1], found[2])
    return figures


def test_buffer_gate_areas_by_hand(cells):
    # A drives m3 alone, 0.7 x 0.13 um. CLK drives m1 and mgp2 (1.4 um each), m5, m6, mckp, mckn,
    # mckp2, mgn2a and mgn2b (0.7 um each) and mckn2 (0.3 um).
    figures = lef_figures(cells["lustick_dycml_buf_1"])
    assert figures["A"] == ("GATE", "0.091")
    assert figures["A_N"] == ("GATE", "0.091")
    assert figures["CLK"] == ("GATE", f"{(2 * 1.4 + 7 * 0.7 + 0.3) * 0.13:g}")
    assert {pin for pin, (kind, _) in figures.items() if kind == "DIFF"} == {"CLKO", "Y", "Y_N"}


def test_buffer_gate_areas_follow_the_netlist(cells, tmp_path):
    netlist = tmp_path / "buf.spice"
    source = ROOT / "cells" / "lustick_dycml_buf_1" / "lustick_dycml_buf_1.py"
    subprocess.run([sys.executable, "-m", "lustick.netlist", str(source), "-o", str(netlist)], cwd=ROOT, check=True)
    devices = read_spice(netlist).devices.values()
    figures = lef_figures(cells["lustick_dycml_buf_1"])
    for pin in ("A", "A_N", "CLK"):
        by_hand = sum(round(d.w * 1000) * round(d.l * 1000) for d in devices if d.g == pin)
        assert round(float(figures[pin][1]) * 1e6) == by_hand
