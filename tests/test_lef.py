# ==============================================================================
# tests/test_lef.py : LEF text, coverage of metal, OpenROAD read
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lustick.geometry import Cell, Pin, Rect
from lustick.lef import cell_lef, microns, site_lef, write_lef

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
METALS = ("Metal1", "Via1", "Metal2")


# ==============================================================================
# Hand-built cell
# ==============================================================================

def small_cell(**changes):
    rects = [
        Rect("Activ",   100,  400,  860,  900),
        Rect("GatPoly", 170,  250,  300, 1050, "CLK"),
        Rect("GatPoly", 430,  250,  530, 1050, "A"),
        Rect("Cont",    620,  570,  780,  730, "Y"),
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
    fields = dict(name="lustick_small", width=960, height=3360, rects=rects, pins=pins)
    fields.update(changes)
    return Cell(**fields)


def tap_cell():
    rects = [Rect("Metal1", 0, -150, 480, 150, "VSS"),
             Rect("Metal1", 0, 3210, 480, 3510, "VDD"),
             Rect("Metal1", 160, 150, 320, 700, "VSS")]
    pins = [Pin("VDD", "Metal1", rects[1], "INOUT", "POWER"),
            Pin("VSS", "Metal1", rects[0], "INOUT", "GROUND")]
    return Cell("lustick_tap", 480, 3360, rects=rects, pins=pins, physical_only=True,
                lef_class="CORE WELLTAP")


def fill_cell():
    rects = [Rect("Metal1", 0, -140, 960, 140, "VSS"),
             Rect("Metal1", 0, 3220, 960, 3500, "VDD"),
             Rect("NWell", -200, 1680, 1160, 3370),
             Rect("pSD", -70, 1680, 1030, 3360)]
    pins = [Pin("VDD", "Metal1", rects[1], "INOUT", "POWER"),
            Pin("VSS", "Metal1", rects[0], "INOUT", "GROUND")]
    return Cell("lustick_fill_2", 960, 3360, rects=rects, pins=pins, physical_only=True,
                lef_class="CORE SPACER")


# ==============================================================================
# LEF parsing for the checks
# ==============================================================================

def sections(text):
    """(section, layer) to dbu boxes, where section is a pin name or OBS."""
    found = {}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"] and section:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = tuple(round(float(w) * 1000) for w in words[1:5])
            found.setdefault((section, layer), []).append(box)
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == section:
            section = layer = None
        elif words == ["END"] and section == "OBS":
            section = layer = None
    return found


def pin_block(text, net):
    match = re.search(rf"^  PIN {net}\n(.*?)^  END {net}\n", text, re.M | re.S)
    assert match, f"no PIN {net}"
    return match.group(1)


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(*box))
    return result


# ==============================================================================
# Macro text
# ==============================================================================

def test_macro_frame():
    text = cell_lef(small_cell())
    assert text.startswith('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END lustick_small\n\nEND LIBRARY\n")
    for line in ["MACRO lustick_small", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                 "  FOREIGN lustick_small 0 0 ;", "  SIZE 0.96 BY 3.36 ;",
                 "  SYMMETRY X Y ;", "  SITE lustick_site ;"]:
        assert line in text.splitlines()
    assert text.count("MACRO ") == 1


def test_tap_is_a_welltap():
    text = cell_lef(tap_cell())
    assert "  CLASS CORE WELLTAP ;" in text.splitlines()
    assert "  SIZE 0.48 BY 3.36 ;" in text.splitlines()


def test_fill_is_a_spacer():
    text = cell_lef(fill_cell())
    lines = text.splitlines()
    assert "  CLASS CORE SPACER ;" in lines
    assert "  SIZE 0.96 BY 3.36 ;" in lines
    assert "  SYMMETRY X Y ;" in lines and "  SITE lustick_site ;" in lines
    for net in ("VDD", "VSS"):
        assert "    SHAPE ABUTMENT ;" in pin_block(text, net).splitlines()
    assert "ANTENNA" not in text and "  OBS" not in text


def test_unknown_class_fails():
    with pytest.raises(ValueError, match="class 'CORE FILLER' is not one of"):
        cell_lef(replace(fill_cell(), lef_class="CORE FILLER"))


def test_pin_directions_and_uses():
    text = cell_lef(small_cell())
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["A", "Y", "CLK", "VDD", "VSS"]
    wanted = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
              "CLK": ("INPUT", "CLOCK"), "VDD": ("INOUT", "POWER"),
              "VSS": ("INOUT", "GROUND")}
    for net, (direction, use) in wanted.items():
        block = pin_block(text, net)
        assert f"    DIRECTION {direction} ;" in block
        assert f"    USE {use} ;" in block
        assert ("SHAPE ABUTMENT" in block) == (net in ("VDD", "VSS"))
        assert block.count("    PORT\n") == 1


def test_antenna_lines():
    text = cell_lef(small_cell())
    wanted = {"A":   ["    ANTENNAMODEL OXIDE1 ;",
                      "      ANTENNAGATEAREA 0.05 LAYER Metal1 ;"],
              "CLK": ["    ANTENNAMODEL OXIDE1 ;",
                      "      ANTENNAGATEAREA 0.065 LAYER Metal2 ;"],
              "Y":   ["    ANTENNADIFFAREA 0.165 LAYER Metal1 ;"],
              "VDD": [], "VSS": []}
    for net, lines in wanted.items():
        block = pin_block(text, net).splitlines()
        assert [line for line in block if "ANTENNA" in line] == lines, net
        assert block[2:2 + len(lines)] == lines, net
    assert "ANTENNA" not in cell_lef(tap_cell())


def test_antenna_layer_follows_the_first_port_shape():
    cell = small_cell()
    cell.pins[1:4] = [cell.pins[3], cell.pins[1], cell.pins[2]]
    block = pin_block(cell_lef(cell), "Y")
    assert "    ANTENNADIFFAREA 0.165 LAYER Metal2 ;" in block.splitlines()


def test_pins_without_gate_or_diffusion_fail():
    cell = small_cell(rects=[r for r in small_cell().rects if r.net != "CLK"
                             or r.layer != "GatPoly"])
    with pytest.raises(ValueError, match="cell lustick_small pin CLK: input reaches no gate"):
        cell_lef(cell)
    cell = small_cell(rects=[r for r in small_cell().rects if r.layer != "Cont"])
    with pytest.raises(ValueError, match="cell lustick_small pin Y: output contacts no diffusion"):
        cell_lef(cell)


def test_several_pins_of_one_net_share_a_port():
    found = sections(cell_lef(small_cell()))
    assert found[("Y", "Metal1")] == [(620, 500, 780, 900), (620, 1000, 780, 1500)]
    assert found[("Y", "Metal2")] == [(560, 1050, 780, 1350)]


def test_lowercase_direction_and_use_are_accepted():
    cell = small_cell()
    cell.pins[0] = replace(cell.pins[0], direction="input", use="signal")
    assert cell_lef(cell) == cell_lef(small_cell())


# ==============================================================================
# Obstructions
# ==============================================================================

def test_obs_shapes():
    found = sections(cell_lef(small_cell()))
    assert found[("OBS", "Metal1")] == [(180, 1600, 340, 1840), (180, 1840, 700, 2000),
                                       (620, 900, 780, 1000)]
    assert found[("OBS", "Via1")] == [(630, 1130, 770, 1270)]
    assert found[("OBS", "Metal2")] == [(780, 1050, 900, 1350)]


@pytest.mark.parametrize("cell", [small_cell(), tap_cell(), fill_cell()], ids=["small", "tap", "fill"])
def test_pins_and_obs_cover_the_metal_exactly(cell):
    found = sections(cell_lef(cell))
    for layer in METALS:
        drawn = region((r.x0, r.y0, r.x1, r.y1) for r in cell.rects if r.layer == layer)
        pins = region(box for (section, on), boxes in found.items()
                      if on == layer and section != "OBS" for box in boxes)
        obs = region(found.get(("OBS", layer), []))
        assert ((pins + obs) ^ drawn).is_empty(), layer
        assert (pins & obs).is_empty(), layer


def test_output_does_not_follow_rect_order():
    cell = small_cell()
    shuffled = replace(cell, rects=list(reversed(cell.rects)))
    assert cell_lef(shuffled) == cell_lef(cell)


def test_pin_flush_with_metal_passes_and_one_nm_past_fails():
    flush = small_cell()
    flush.pins[0] = replace(flush.pins[0], rect=Rect("Metal1", 180, 1200, 340, 2000))
    assert "RECT 0.18 1.2 0.34 2 ;" in pin_block(cell_lef(flush), "A")

    past = small_cell()
    past.pins[0] = replace(past.pins[0], rect=Rect("Metal1", 180, 1199, 340, 1600))
    with pytest.raises(ValueError, match="pin A: Metal1 pin .* reaches past the drawn Metal1"):
        cell_lef(past)


def test_pin_past_the_metal_names_the_area_outside():
    past = small_cell()
    past.pins[0] = replace(past.pins[0], rect=Rect("Metal1", 170, 1190, 340, 1600))
    with pytest.raises(ValueError, match=r"pin A: .* by 5700 nm2$"):
        cell_lef(past)


def test_pin_on_a_layer_with_no_drawn_metal_fails_whole():
    cell = small_cell(rects=[r for r in small_cell().rects if r.layer != "Metal2"])
    with pytest.raises(ValueError, match=r"pin Y: Metal2 pin .* by 66000 nm2$"):
        cell_lef(cell)


def test_obs_layers_without_metal_are_left_out():
    text = cell_lef(tap_cell())
    assert "    LAYER Metal1 ;" in text.split("  OBS\n")[1]
    assert "LAYER Via1" not in text and "LAYER Metal2" not in text


# ==============================================================================
# Numbers
# ==============================================================================

@pytest.mark.parametrize("dbu, text", [
    (480, "0.48"), (3360, "3.36"), (1000, "1"), (0, "0"), (1, "0.001"),
    (-5, "-0.005"), (-150, "-0.15"), (1010, "1.01"), (999, "0.999"),
    (1001, "1.001"), (12345678, "12345.678"),
])
def test_microns(dbu, text):
    assert microns(dbu) == text


def test_half_dbu_fails():
    with pytest.raises(ValueError, match="not a whole number of dbu"):
        microns(100.5)


def test_every_number_is_clean():
    text = cell_lef(small_cell()) + cell_lef(tap_cell()) + cell_lef(fill_cell()) + site_lef()
    lines = text.splitlines()
    for antenna, decimals in ((False, 3), (True, 6)):
        picked = "\n".join(line for line in lines if ("ANTENNA" in line) == antenna)
        numbers = re.findall(r"(?<![\w.])-?\d[\d.]*", picked)
        assert numbers
        for number in numbers:
            assert re.fullmatch(rf"-?(0|[1-9]\d*)(\.\d{{0,{decimals - 1}}}[1-9])?",
                                number), number


# ==============================================================================
# Refusals
# ==============================================================================

@pytest.mark.parametrize("layer", ["GatPoly", "Via1", "Metal1.pin"])
def test_pin_on_other_layer_fails(layer):
    cell = small_cell()
    cell.pins[0] = Pin("A", layer, Rect(layer, 180, 1200, 340, 1600), "INPUT", "SIGNAL")
    with pytest.raises(ValueError, match=f"pin A: layer '{re.escape(layer)}' is not one of"):
        cell_lef(cell)


def test_pin_rect_on_other_layer_than_its_pin_fails():
    cell = small_cell()
    cell.pins[0] = replace(cell.pins[0], rect=Rect("Metal2", 180, 1200, 340, 1600))
    with pytest.raises(ValueError, match="pin A: rect on 'Metal2' but pin on 'Metal1'"):
        cell_lef(cell)


@pytest.mark.parametrize("direction", ["", None])
def test_pin_without_direction_fails(direction):
    cell = small_cell()
    cell.pins[0] = replace(cell.pins[0], direction=direction)
    with pytest.raises(ValueError, match="pin A: no direction"):
        cell_lef(cell)


def test_pin_with_unknown_direction_or_use_fails():
    cell = small_cell()
    cell.pins[0] = replace(cell.pins[0], direction="INPUTS")
    with pytest.raises(ValueError, match="direction 'INPUTS' is not one of"):
        cell_lef(cell)
    cell = small_cell()
    cell.pins[0] = replace(cell.pins[0], use="")
    with pytest.raises(ValueError, match="use '' is not one of"):
        cell_lef(cell)


@pytest.mark.parametrize("first, second", [("OUTPUT", "INOUT"), ("INOUT", "OUTPUT")])
def test_disagreeing_pins_of_one_net_fail(first, second):
    cell = small_cell()
    cell.pins[1] = replace(cell.pins[1], direction=first)
    cell.pins[2] = replace(cell.pins[2], direction=second)
    cell.pins[3] = replace(cell.pins[3], direction=second)
    with pytest.raises(ValueError, match=f"pin Y: shapes disagree, {first} SIGNAL "
                                         f"against {second} SIGNAL"):
        cell_lef(cell)


def test_name_with_space_fails():
    with pytest.raises(ValueError, match="cell name 'two words' cannot be written"):
        cell_lef(small_cell(name="two words"))


def test_empty_outline_fails():
    with pytest.raises(ValueError, match="outline 0 x 3360 is empty"):
        cell_lef(small_cell(width=0))


# ==============================================================================
# Site and file
# ==============================================================================

def test_site_text():
    assert site_lef() == ('VERSION 5.8 ;\n'
                          'BUSBITCHARS "[]" ;\n'
                          'DIVIDERCHAR "/" ;\n'
                          '\n'
                          'SITE lustick_site\n'
                          '  CLASS CORE ;\n'
                          '  SYMMETRY Y ;\n'
                          '  SIZE 0.48 BY 3.36 ;\n'
                          'END lustick_site\n'
                          '\n'
                          'END LIBRARY\n')
    assert "  SIZE 0.96 BY 3.78 ;" in site_lef(960, 3780, "wide").splitlines()


def test_write_lef(tmp_path):
    write_lef(cell_lef(small_cell()), tmp_path / "small.lef")
    assert (tmp_path / "small.lef").read_text() == cell_lef(small_cell())
    assert (tmp_path / "small.lef").stat().st_mode & 0o777 == 0o644
    assert list(tmp_path.iterdir()) == [tmp_path / "small.lef"]


@pytest.mark.parametrize("text", ["", "MACRO x\nEND x\n", None])
def test_write_lef_refuses_a_partial_file(tmp_path, text):
    with pytest.raises(ValueError, match="not a whole LEF file"):
        write_lef(text, tmp_path / "small.lef")
    assert list(tmp_path.iterdir()) == []


# ==============================================================================
# OpenROAD
# ==============================================================================

def openroad_read(tmp_path, cell_text, master):
    """Read kit tech, site and cell LEF into OpenROAD and return its output."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH, so the LEF read check cannot run")
    if not KIT_LEF.is_file():
        pytest.fail(f"kit tech LEF not found at {KIT_LEF}")
    write_lef(site_lef(), tmp_path / "site.lef")
    (tmp_path / "cell.lef").write_text(cell_text)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {{{KIT_LEF}}}\n"
        f"read_lef {{{tmp_path / 'site.lef'}}}\n"
        f"read_lef {{{tmp_path / 'cell.lef'}}}\n"
        f"set master [[ord::get_db] findMaster {master}]\n"
        "puts \"MASTER [$master getWidth] [$master getHeight] [$master getType] "
        "[[$master getSite] getName]\"\n"
        "foreach term [$master getMTerms] {\n"
        "    puts \"MTERM [$term getName] [$term getIoType] [$term getSigType]\"\n"
        "}\n"
        "odb::write_lef [[ord::get_db] findLib cell] read_back.lef\n")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    output = run.stdout + run.stderr
    return run.returncode, output


def complaints(output):
    return [line for line in output.splitlines()
            if "error" in line.lower() or "WARNING" in line]


def test_openroad_reads_the_cell(tmp_path):
    code, output = openroad_read(tmp_path, cell_lef(small_cell()), "lustick_small")
    assert code == 0, output
    assert complaints(output) == [], output
    assert "MASTER 960 3360 CORE lustick_site" in output.splitlines()
    terms = sorted(line for line in output.splitlines() if line.startswith("MTERM"))
    assert terms == ["MTERM A INPUT SIGNAL", "MTERM CLK INPUT CLOCK",
                     "MTERM VDD INOUT POWER", "MTERM VSS INOUT GROUND",
                     "MTERM Y OUTPUT SIGNAL"]
    read_back = (tmp_path / "read_back.lef").read_text()
    assert re.findall(r"ANTENNA(?:GATE|DIFF)AREA \S+ LAYER \w+", read_back) == [
        "ANTENNAGATEAREA 0.05 LAYER Metal1", "ANTENNADIFFAREA 0.165 LAYER Metal1",
        "ANTENNAGATEAREA 0.065 LAYER Metal2"]


def test_openroad_reads_the_tap(tmp_path):
    code, output = openroad_read(tmp_path, cell_lef(tap_cell()), "lustick_tap")
    assert code == 0, output
    assert complaints(output) == [], output
    assert "MASTER 480 3360 CORE_WELLTAP lustick_site" in output.splitlines()


def test_openroad_reads_the_fill(tmp_path):
    code, output = openroad_read(tmp_path, cell_lef(fill_cell()), "lustick_fill_2")
    assert code == 0, output
    assert complaints(output) == [], output
    assert "MASTER 960 3360 CORE_SPACER lustick_site" in output.splitlines()
    terms = sorted(line for line in output.splitlines() if line.startswith("MTERM"))
    assert terms == ["MTERM VDD INOUT POWER", "MTERM VSS INOUT GROUND"]


@pytest.mark.parametrize("broken", [
    ("LAYER Via1 ;", "LAYER Metal9 ;"),
    ("SIZE 0.96 BY 3.36 ;", "SIZE 0.96 BY ;"),
], ids=["unknown-layer", "syntax"])
def test_openroad_complaints_are_caught(tmp_path, broken):
    text = cell_lef(small_cell()).replace(*broken)
    code, output = openroad_read(tmp_path, text, "lustick_small")
    assert code != 0 or complaints(output)
