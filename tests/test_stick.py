# ==============================================================================
# tests/test_stick.py : stick reader and the compiler's refusals
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lustick import stick
from lustick.compile import compile_cell, pad_position
from lustick.route import Routing, reach
from lustick.shapes import Shape
from lustick.netlist import parse_spice, read_spice
from lustick.rules import Rules
from lustick.template import template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
BUFFER = ROOT / "cells" / "lustick_dycml_buf_1" / "lustick_dycml_buf_1.stk"


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules" / "sg13g2.json")


@pytest.fixture(scope="module")
def buffer_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist") / "lustick_dycml_buf_1.spice"
    subprocess.run([sys.executable, "-m", "lustick.netlist", str(BUFFER.with_suffix(".py")), "-o", str(out)],
                   cwd=ROOT, check=True)
    return read_spice(out)


def edited(old, new):
    text = BUFFER.read_text()
    assert old in text
    return stick.parse(text.replace(old, new, 1), "edited.stk")


def refusal(sticks, netlist, rules):
    with pytest.raises(stick.StickError) as error:
        compile_cell(sticks, netlist, rules)
    return str(error.value)


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def test_reader_aligns_rows():
    parsed = stick.read(BUFFER)
    assert parsed.cell == "lustick_dycml_buf_1"
    assert len(parsed.slots["p"]) == len(parsed.slots["n"]) == 27
    assert parsed.breaks["n"] == {8, 12, 14, 17, 19, 23}
    assert parsed.breaks["p"] == {2, 4, 8, 12, 14, 17, 19, 20, 23}
    assert [t.net for t in parsed.tracks][:2] == ["Y", "Y_N"]
    assert [(t.net, t.layer) for t in parsed.tracks if t.reason] == [("det", "metal2"), ("dc", "metal2")]


@pytest.mark.parametrize("text, message", [
    ("p m1\n", "'cell NAME' must come first"),
    ("cell a\ncell b\n", "one 'cell NAME' line"),
    ("cell a\nq m1\n", "q: unknown statement"),
    ("cell a\np m1 m-2\n", "m-2: not a device name"),
    ("cell a\ntrack Y metal3 2\n", "metal3: not a track layer, which are metal1, metal2"),
    ("cell a\ntrack Y metal2 two\n", "expected 'track NET LAYER INDEX'"),
    ("cell a\ntrack Y metal2 2\n", "a horizontal metal2 track needs 'because REASON'"),
    ("cell a\ntrack Y metal2 2 because\n", "a horizontal metal2 track needs 'because REASON'"),
    ("cell a\ntrack Y metal2 2 since it must\n", "a horizontal metal2 track needs 'because REASON'"),
    ("cell a\ntrack Y metal1 2 because it must\n", "because it must: unexpected after a metal1 track"),
    ("# nothing\n", "no 'cell' line"),
])
def test_reader_refuses_garbled_lines(text, message):
    with pytest.raises(stick.StickError, match=message):
        stick.parse(text, "garbled.stk")


def test_reader_names_file_and_line():
    with pytest.raises(stick.StickError, match=r"^garbled.stk:3: "):
        stick.parse("cell a\n\nq\n", "garbled.stk")


def test_missing_file():
    with pytest.raises(stick.StickError, match="cannot read"):
        stick.read(CASES / "absent.stk")


# ------------------------------------------------------------------------------
# refusals against the netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("m8 m6 m5 m7", "m8 m9 m5 m7", "edited.stk:9: m9: no such device in lustick_dycml_buf_1"),
    ("m8 m6 m5 m7", "m8 .  m5 m7", "edited.stk:7: m6: device of lustick_dycml_buf_1 missing from the stick diagram"),
    # after m4 and m1 the run stands at dc, which m3 lacks
    ("m4 m1 m1 m3", "m4 m1 m3 m1", "edited.stk:10: m1 m3: shared diffusion joins dc to tail/Y_N"),
    ("c1 c1 |", "c1 .  |", "edited.stk:9: c1: 1 fingers drawn, the netlist has ng=2"),
    ("track tail    metal1  3", "track tial    metal1  3", "edited.stk:16: tial: no such net in lustick_dycml_buf_1"),
    ("track tail    metal1  3", "track tail    metal1  8", "edited.stk:16: track 8 is not an inner track"),
    ("track tail    metal1  3", "track tail    metal1  4", "edited.stk:16: tracks of CLK and tail overlap on metal1 4"),
    ("track Y_N     metal1  5", "track Y_N     metal1  3", "edited.stk:13: Y: metal1 3 crosses the Metal1 of Y_N"),
    ("track CLK     metal1  4", "track CLK     metal1  3", "edited.stk:7: CLK must lie on metal1 track 4"),
    ("cell lustick_dycml_buf_1", "cell lustick_other",
     "edited.stk:7: stick diagram of lustick_other, netlist of lustick_dycml_buf_1"),
])
def test_refusal(buffer_netlist, rules, old, new, message):
    assert refusal(edited(old, new), buffer_netlist, rules).startswith(message)


def test_device_in_wrong_row(buffer_netlist, rules):
    text = BUFFER.read_text().replace(" mckp |", " SWAP |", 1).replace(" mckn |", " mckp |", 1)
    text = text.replace(" SWAP |", " mckn |", 1)
    message = refusal(stick.parse(text, "edited.stk"), buffer_netlist, rules)
    assert message.startswith("edited.stk:9: mckn: a sg13_lv_nmos cannot sit in row p")


def test_unreachable_track(rules):
    # Metal1 and Metal2 of other nets both cross the column below the track
    synthetic = stick.parse("cell x\ntrack Y metal2 6 because test\n", "synthetic.stk")
    shapes = [Shape("Metal1", "a", 1600, 1760, 0, -500, 0, 500, tag="track"),
              Shape("Metal2", "b", 1580, 1780, 0, -500, 0, 500, tag="track")]
    routing = Routing(shapes=shapes, rules=rules, names=["D0"], tracks={t.net: t for t in synthetic.tracks},
                      where=synthetic.where, cell_line=synthetic.cell_line)
    with pytest.raises(stick.StickError, match=r"^synthetic.stk:2: Y: column D0 cannot reach y = 2.52 um"):
        reach(routing, "Y", 0, 400, 1000, 2520, "metal2")
    assert len(shapes) == 2


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

def inverter(**sizes):
    """The inv case with mn given other sizes, such as w="0.295u"."""
    text = (CASES / "inv.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xmn "))
    changed = line
    for key, value in sizes.items():
        changed = re.sub(rf" {key}=\S+", f" {key}={value}", changed)
    return parse_spice(text.replace(line, changed), "inv.spice")


def drawn(cell, layer, net=None):
    return [rect for rect in cell.rects if rect.layer == layer and (net is None or rect.net == net)]


def n_active(cell):
    return [rect for rect in drawn(cell, "Activ") if rect.y1 < 1680]


def test_finger_width_at_the_row_limit(rules):
    cell = compile_cell(stick.read(CASES / "inv.stk"), read_spice(CASES / "inv_720.spice"), rules)
    heights = {rect.y1 - rect.y0 for rect in drawn(cell, "Activ")}
    assert heights == {720}


def test_finger_width_past_the_row_limit(rules):
    with pytest.raises(stick.StickError, match=r"inv\.stk:3: mp: finger width 725 nm exceeds the row's 720 nm"):
        compile_cell(stick.read(CASES / "inv.stk"), read_spice(CASES / "inv_725.spice"), rules)


def resized(case, device, **sizes):
    """The netlist of CASE with DEVICE given other sizes, such as w="1.075u"."""
    text = (CASES / f"{case}.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
    changed = line
    for key, value in sizes.items():
        changed = re.sub(rf" {key}=\S+", f" {key}={value}", changed)
    return parse_spice(text.replace(line, changed), f"{case}.spice")


def test_normal_width_finger_keeps_its_row(rules):
    t = template(rules)
    cell = compile_cell(stick.read(CASES / "tall_cap.stk"), read_spice(CASES / "tall_cap.spice"), rules)
    normal = [(rect.y0, rect.y1) for rect in drawn(cell, "Activ") if rect.y1 - rect.y0 <= t.row_width]
    assert sorted(normal) == [(t.n_bottom, t.n_bottom + 700), (t.p_top - 700, t.p_top)]
    pads = [rect for rect in drawn(cell, "Cont", "A")]
    assert pads and all((rect.y0 + rect.y1) // 2 == t.pad_n for rect in pads)


def test_tall_finger_at_the_limit(rules):
    t = template(rules)
    cell = compile_cell(stick.read(CASES / "tall_cap.stk"), read_spice(CASES / "tall_cap.spice"), rules)
    bottom = t.well_y + rules.dbu("NW.c")
    assert t.p_top - bottom == t.tall_width == 1070
    (active,) = [rect for rect in drawn(cell, "Activ") if rect.y1 - rect.y0 > t.row_width]
    assert (active.y0, active.y1) == (bottom, t.p_top)

    # gate pad below the active, on Y's track 4
    under = [rect for rect in drawn(cell, "Cont", "Y") if active.x0 < rect.x0 and rect.x1 < active.x1]
    assert [(rect.y0 + rect.y1) // 2 for rect in under] == [4 * 420]
    pad = max(rect.y1 for rect in drawn(cell, "GatPoly", "Y")
              if rect.y1 < active.y0 and active.x0 < rect.x0 and rect.x1 < active.x1)
    assert pad <= active.y0 - rules.dbu("Gat.d")

    # the NWell and pSD edges stay where every row cell has them
    for layer in ("NWell", "pSD"):
        assert min(rect.y0 for rect in drawn(cell, layer)) == t.well_y


def test_tall_finger_past_the_limit(rules):
    with pytest.raises(stick.StickError, match=r"tall_cap\.stk:3: mc: finger width 1075 nm exceeds the 1070 nm "
                                               r"of a tall P finger, whose active keeps NW\.c = 310 nm inside"):
        compile_cell(stick.read(CASES / "tall_cap.stk"), resized("tall_cap", "mc", w="1.075u"), rules)


def test_tall_finger_over_an_n_device(rules):
    with pytest.raises(stick.StickError, match=r"inv\.stk:3: mp: finger width 1070 nm exceeds the row's 720 nm, "
                                               r"and a tall finger needs an empty N slot, but mn sits below it"):
        compile_cell(stick.read(CASES / "inv.stk"), resized("inv", "mp", w="1.07u"), rules)


def test_tall_n_finger_is_refused(rules):
    with pytest.raises(stick.StickError, match=r"inv\.stk:4: mn: finger width 1070 nm exceeds the row's 720 nm$"):
        compile_cell(stick.read(CASES / "inv.stk"), resized("inv", "mn", w="1.07u"), rules)


@pytest.mark.parametrize("index, pad", [(3, 1260), (4, 1680), (5, 1260), (None, 1260)])
def test_tall_pad_on_its_track_or_the_n_pad_track(rules, index, pad):
    t = template(rules)
    highest = t.tall_bottom - rules.dbu("Cnt.a") // 2 - rules.dbu("Cnt.d") - rules.dbu("Gat.d")
    track = stick.Track("Y", "metal1", index, 1) if index else None
    assert pad_position(t, "p", False, True, track, highest) == pad


def test_track_across_a_tall_column_is_refused(rules):
    text = (CASES / "tall_cap.stk").read_text().replace("track Y metal1 4", "track Y metal1 5")
    with pytest.raises(stick.StickError, match=r"^tall_cap\.stk:5: Y: metal1 5 crosses the Metal1 of VDD "
                                               r"in column D1R"):
        compile_cell(stick.parse(text, "tall_cap.stk"), read_spice(CASES / "tall_cap.spice"), rules)


def test_finger_just_wide_enough_for_a_contact(rules):
    cell = compile_cell(stick.read(CASES / "inv.stk"), inverter(w="0.3u"), rules)
    (active,) = n_active(cell)
    assert active.y1 - active.y0 == rules.dbu("Cnt.a") + 2 * rules.dbu("Cnt.c") == 300
    contacts = [rect for rect in drawn(cell, "Cont") if active.y0 <= rect.y0 and rect.y1 <= active.y1
                and active.x0 <= rect.x0 and rect.x1 <= active.x1]
    assert contacts
    for contact in contacts:
        assert contact.y0 - active.y0 >= rules.dbu("Cnt.c") and active.y1 - contact.y1 >= rules.dbu("Cnt.c")


def test_finger_too_narrow_for_a_contact(rules):
    with pytest.raises(stick.StickError,
                       match=r"inv\.stk:4: mn: finger width 295 nm is below Cnt\.a \+ 2 x Cnt\.c = 300 nm"):
        compile_cell(stick.read(CASES / "inv.stk"), inverter(w="0.295u"), rules)


@pytest.mark.parametrize("length", ["0.13u", "0.135u"])
def test_gate_length_drawn_whole_and_on_the_grid(rules, length):
    cell = compile_cell(stick.read(CASES / "inv.stk"), inverter(l=length), rules)
    (active,) = n_active(cell)
    gates = [rect for rect in drawn(cell, "GatPoly") if rect.y0 < active.y0 and rect.y1 > active.y1]
    assert len(gates) == 1
    (gate,) = gates
    assert gate.x1 - gate.x0 == round(float(length[:-1]) * 1000)
    assert gate.x0 % rules.dbu("grid") == 0 and gate.x1 % rules.dbu("grid") == 0


@pytest.mark.parametrize("sizes, message", [
    (dict(l="0.125u"), r"inv\.stk:4: mn: gate length 125 nm is below Gat\.a = 130 nm"),
    (dict(l="0.133u"), r"inv\.stk:4: mn: gate length 133 nm is not a whole number of 5 nm grid steps"),
    (dict(l="0.132u"), r"inv\.stk:4: mn: gate length 132 nm is not a whole number of 5 nm grid steps"),
    (dict(w="0.702u"), r"inv\.stk:4: mn: finger width w/ng = 702 nm is off the 5 nm grid"),
    (dict(m="2"), r"inv\.stk:4: mn: m=2, but only m=1 is drawn"),
])
def test_device_refusals(rules, sizes, message):
    with pytest.raises(stick.StickError, match=message):
        compile_cell(stick.read(CASES / "inv.stk"), inverter(**sizes), rules)


def test_second_track_line_for_one_net():
    with pytest.raises(stick.StickError, match=r"^twice.stk:4: Y: second track line, the first is on line 3"):
        stick.parse("cell inv\np mp\ntrack Y metal2 5 because test\ntrack Y metal1 6\n", "twice.stk")


@pytest.mark.parametrize("data, message", [
    (b"\xef\xbb\xbfcell inv\np mp\nn mn\n", r"bom\.stk: starts with a UTF-8 byte-order mark"),
    (b"cell inv\np mp\nn m\xe9n\n", r"bom\.stk:3: not UTF-8 text"),
])
def test_stick_file_encoding(tmp_path, data, message):
    path = tmp_path / "bom.stk"
    path.write_bytes(data)
    with pytest.raises(stick.StickError, match=message):
        stick.read(path)


def test_open_net_is_drawn_and_reported(rules):
    cell = compile_cell(stick.read(CASES / "chain_open.stk"), read_spice(CASES / "chain_open.spice"), rules)
    assert any(w.startswith("mid: terminals in several columns") for w in cell.warnings)
    assert any(rect.net == "mid" and rect.layer == "Metal1" for rect in cell.rects)


def test_open_output_has_no_pin_access(rules):
    with pytest.raises(stick.StickError, match=r"nand_open.stk:2: pin access: Y has 0 of the 2 Via1 points"):
        compile_cell(stick.read(CASES / "nand_open.stk"), read_spice(CASES / "nand_open.spice"), rules)


def test_uncontacted_series_node(rules):
    cell = compile_cell(stick.read(CASES / "nand.stk"), read_spice(CASES / "nand_open.spice"), rules)
    assert not cell.warnings
    assert not any(rect.net == "mid" and rect.layer == "Cont" for rect in cell.rects)


# ------------------------------------------------------------------------------
# fill cells
# ------------------------------------------------------------------------------

FILL_NETLIST = ".SUBCKT lustick_fill_2 VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n"


def test_fill_width_in_sites():
    parsed = stick.read(ROOT / "cells" / "lustick_fill_4" / "lustick_fill_4.stk")
    assert (parsed.cell, parsed.sites, parsed.sites_line) == ("lustick_fill_4", 4, 4)
    assert parsed.slots == {"p": [], "n": []} and not parsed.tracks


@pytest.mark.parametrize("text, message", [
    ("cell f\nwidth\n", "fill.stk:2: width: expected 'width SITES'"),
    ("cell f\nwidth 2 sites\n", "fill.stk:2: width 2 sites: expected 'width SITES'"),
    ("cell f\nwidth 0\n", "fill.stk:2: 0: not a whole number of sites above zero"),
    ("cell f\nwidth 1.5\n", "fill.stk:2: 1.5: not a whole number of sites above zero"),
    ("cell f\nwidth -1\n", "fill.stk:2: -1: not a whole number of sites above zero"),
    ("cell f\nwidth two\n", "fill.stk:2: two: not a whole number of sites above zero"),
    ("cell f\nwidth 2\n\nwidth 2\n", "fill.stk:4: width: second width line, the first is on line 2"),
    ("cell f\nwidth 2\np . .\n", "fill.stk:3: p: a cell given by 'width' holds no rows or tracks"),
    ("cell f\nn tie\nwidth 1\n", "fill.stk:2: n: a cell given by 'width' holds no rows or tracks"),
    ("cell f\nwidth 4\ntrack VDD metal1 1\n", "fill.stk:3: track: a cell given by 'width' holds no rows or tracks"),
    ("width 2\ncell f\n", "fill.stk:1: width: 'cell NAME' must come first"),
])
def test_malformed_fill_is_refused(text, message):
    with pytest.raises(stick.StickError, match=f"^{re.escape(message)}$"):
        stick.parse(text, "fill.stk")


def test_fill_with_devices_is_refused(rules):
    fill = stick.parse("cell inv\nwidth 2\n", "fill.stk")
    assert refusal(fill, read_spice(CASES / "inv.spice"), rules) == \
        "fill.stk:2: a fill cell holds no devices, but inv has mp, mn"


# ------------------------------------------------------------------------------
# command line writes nothing half
# ------------------------------------------------------------------------------

def test_cli_failure_leaves_no_files(tmp_path):
    bad = tmp_path / "bad.stk"
    bad.write_text(BUFFER.read_text().replace("m8 m6 m5 m7", "m8 m9 m5 m7", 1))
    netlist = tmp_path / "buf.spice"
    subprocess.run([sys.executable, "-m", "lustick.netlist", str(BUFFER.with_suffix(".py")), "-o", str(netlist)],
                   cwd=ROOT, check=True)
    gds, lef = tmp_path / "out.gds", tmp_path / "out.lef"
    result = subprocess.run([sys.executable, "-m", "lustick.compile", str(bad), str(netlist),
                             "--gds", str(gds), "--lef", str(lef)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "m9: no such device" in result.stderr
    assert not gds.exists() and not lef.exists()
    assert set(p.name for p in tmp_path.iterdir()) == {"bad.stk", "buf.spice"}



@pytest.fixture(scope="module")
def buffer_spice(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("spice") / "buf.spice"
    subprocess.run([sys.executable, "-m", "lustick.netlist", str(BUFFER.with_suffix(".py")), "-o", str(netlist)],
                   cwd=ROOT, check=True)
    return netlist


def compile_command(stick_path, netlist, **outputs):
    command = [sys.executable, "-m", "lustick.compile", str(stick_path), str(netlist)]
    for option, path in outputs.items():
        command += [f"--{option}", str(path)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_malformed_fill_file_is_refused_by_the_compiler(tmp_path):
    netlist = tmp_path / "lustick_fill_2.spice"
    netlist.write_text(FILL_NETLIST)
    gds, lef = tmp_path / "out.gds", tmp_path / "out.lef"
    result = compile_command("tests/cases/stick/fill_rows.stk", netlist, gds=gds, lef=lef)
    assert result.returncode == 1
    assert result.stderr == ("lustick.compile: tests/cases/stick/fill_rows.stk:5: p: "
                             "a cell given by 'width' holds no rows or tracks\n")
    assert not gds.exists() and not lef.exists()


def test_failed_compile_removes_an_earlier_output_set(tmp_path, buffer_spice):
    outputs = {"gds": tmp_path / "out.gds", "lef": tmp_path / "out.lef", "gaps": tmp_path / "out.txt"}
    assert compile_command(BUFFER, buffer_spice, **outputs).returncode == 0
    assert all(path.stat().st_size > 0 for path in outputs.values())

    bad = tmp_path / "bad.stk"
    bad.write_text(BUFFER.read_text().replace("m8 m6 m5 m7", "m8 m9 m5 m7", 1))
    result = compile_command(bad, buffer_spice, **outputs)
    assert result.returncode == 1 and "m9: no such device" in result.stderr
    assert not any(path.exists() for path in outputs.values())


def test_failed_lef_write_removes_the_fresh_gds(tmp_path, buffer_spice):
    gds, lef = tmp_path / "out.gds", tmp_path / "absent" / "out.lef"
    result = compile_command(BUFFER, buffer_spice, gds=gds, lef=lef)
    assert result.returncode == 1
    assert f"{lef}: No such file or directory" in result.stderr
    assert ".tmp" not in result.stderr
    assert not gds.exists()


def test_error_names_the_real_output_path(tmp_path, buffer_spice):
    gds = tmp_path / "absent" / "out.gds"
    result = compile_command(BUFFER, buffer_spice, gds=gds)
    assert result.returncode == 1
    assert f"lustick.compile: {gds}: No such file or directory" in result.stderr
    assert ".tmp" not in result.stderr


@pytest.mark.parametrize("option", ["lef", "gaps"])
def test_output_equal_to_the_gds_is_refused(tmp_path, buffer_spice, option):
    gds = tmp_path / "out.gds"
    gds.write_text("earlier run\n")
    same = tmp_path / "." / "out.gds"
    result = compile_command(BUFFER, buffer_spice, **{"gds": gds, option: same})
    assert result.returncode == 2
    assert "must name different files" in result.stderr

    # refused before compiling, and still no earlier output survives
    assert not gds.exists()
