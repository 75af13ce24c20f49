# ==============================================================================
# tests/test_antenna.py : gate and diffusion areas, LEF antenna lines
# ==============================================================================

import re
from dataclasses import replace

import pytest

from lustick.antenna import diff_area, diffusion_areas, diffusion_pieces, gate_area
from lustick.geometry import Cell, Pin, Rect
from lustick.lef import cell_lef, square_microns


# ==============================================================================
# Hand-built cell
# ==============================================================================

def hand_cell(**changes):
    rects = [
        Rect("Activ",      0,  400, 1100, 1100, "VSS"),
        Rect("GatPoly",  300,  250,  430, 1250, "A"),
        Rect("GatPoly",  570,  250,  700, 1250, "A"),
        Rect("Cont",      80,  670,  240,  830, "Y"),
        Rect("Cont",     460,  670,  540,  830, "VSS"),
        Rect("Cont",     820,  670,  980,  830, "Y"),
        Rect("Metal1",     0, -150, 1100,  150, "VSS"),
        Rect("Metal1",     0, 3210, 1100, 3510, "VDD"),
        Rect("Metal1",   300, 1400,  700, 1560, "A"),
        Rect("Metal1",    80, 1800,  980, 1960, "Y"),
    ]
    pins = [
        Pin("A",   "Metal1", rects[8], "INPUT",  "SIGNAL"),
        Pin("Y",   "Metal1", rects[9], "OUTPUT", "SIGNAL"),
        Pin("VDD", "Metal1", rects[7], "INOUT",  "POWER"),
        Pin("VSS", "Metal1", rects[6], "INOUT",  "GROUND"),
    ]
    fields = dict(name="lustick_hand", width=1100, height=3360, rects=rects, pins=pins)
    fields.update(changes)
    return Cell(**fields)


def pin_block(text, net):
    match = re.search(rf"^  PIN {net}\n(.*?)^  END {net}\n", text, re.M | re.S)
    assert match, f"no PIN {net}"
    return match.group(1)


def without(cell, layer, net):
    return replace(cell, rects=[r for r in cell.rects if (r.layer, r.net) != (layer, net)])


# ==============================================================================
# Hand calculation
# ==============================================================================

def test_hand_calculation():
    cell = hand_cell()
    assert gate_area(cell.rects, "A") == 2 * 700 * 130
    assert diff_area(cell.rects, "Y") == (300 + 400) * 700
    assert diff_area(cell.rects, "VSS") == 140 * 700

    text = cell_lef(cell)
    assert pin_block(text, "A").splitlines()[:4] == [
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.182 LAYER Metal1 ;"]
    assert pin_block(text, "Y").splitlines()[:3] == [
        "    DIRECTION OUTPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNADIFFAREA 0.49 LAYER Metal1 ;"]
    for net in ("VDD", "VSS"):
        assert "ANTENNA" not in pin_block(text, net)


def test_rect_order_does_not_change_the_figures():
    cell = hand_cell()
    reversed_cell = replace(cell, rects=list(reversed(cell.rects)))
    assert cell_lef(reversed_cell) == cell_lef(cell)


# ==============================================================================
# Gate area
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_unequal_fingers_are_summed(order):
    rects = [Rect("Activ",   0, 0, 1000, 700),
             Rect("GatPoly", 100, -200, 230, 900, "A"),
             Rect("GatPoly", 500, -200, 700, 900, "A")][::order]
    assert gate_area(rects, "A") == 700 * (130 + 200)


def test_overlapping_poly_counts_once():
    rects = [Rect("Activ",   0, 0, 1000, 700),
             Rect("GatPoly", 100, -200, 230, 900, "A"),
             Rect("GatPoly", 100, -200, 230, 300, "A")]
    assert gate_area(rects, "A") == 700 * 130


def test_gate_takes_diffusion_of_any_net():
    cell = hand_cell()
    relabelled = [replace(r, net="") if r.layer == "Activ" else r for r in cell.rects]
    assert gate_area(relabelled, "A") == gate_area(cell.rects, "A") == 2 * 700 * 130
    assert gate_area(cell.rects, "Y") == 0


@pytest.mark.parametrize("reach, expected", [(0, 0), (1, 130)])
def test_poly_flush_with_diffusion_is_no_gate(reach, expected):
    rects = [Rect("Activ",   0, 0, 1000, 700),
             Rect("GatPoly", 100, 700 - reach, 230, 1000, "A")]
    assert gate_area(rects, "A") == expected


def test_gate_without_diffusion_is_zero():
    assert gate_area([Rect("GatPoly", 0, 0, 130, 700, "A")], "A") == 0


# ==============================================================================
# Diffusion area
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_pieces_of_one_net_are_summed(order):
    cell = hand_cell()
    assert diffusion_areas(cell.rects[::order]) == {"Y": 700 * 700, "VSS": 140 * 700}


def test_pieces_sharing_an_edge_join_and_corners_stay_apart():
    joined = [Rect("Activ", 0, 0, 300, 700), Rect("Activ", 300, 200, 500, 400)]
    corner = [Rect("Activ", 0, 0, 300, 700), Rect("Activ", 300, 700, 500, 900)]
    assert len(diffusion_pieces(joined)) == 1
    assert len(diffusion_pieces(corner)) == 2

    contact = Rect("Cont", 100, 100, 200, 200, "Y")
    assert diff_area(joined + [contact], "Y") == 300 * 700 + 200 * 200
    assert diff_area(corner + [contact], "Y") == 300 * 700


@pytest.mark.parametrize("shift, fails", [(0, False), (1, True)])
def test_contact_flush_with_the_gate_passes_and_one_nm_over_fails(shift, fails):
    rects = [Rect("Activ",   0, 0, 1000, 700),
             Rect("GatPoly", 300, -200, 430, 900, "A"),
             Rect("Cont",    140 + shift, 270, 300 + shift, 430, "Y")]
    if fails:
        with pytest.raises(ValueError, match="lies partly off its diffusion"):
            diff_area(rects, "Y")
    else:
        assert diff_area(rects, "Y") == 300 * 700


@pytest.mark.parametrize("order", [1, -1])
def test_piece_of_two_nets_fails(order):
    cell = hand_cell()
    rects = cell.rects + [Rect("Cont", 820, 870, 980, 1030, "VSS")]
    with pytest.raises(ValueError, match="contacted by nets VSS and Y"):
        diffusion_areas(rects[::order])


def test_contact_without_net_fails():
    rects = [Rect("Activ", 0, 0, 300, 700), Rect("Cont", 70, 70, 230, 230)]
    with pytest.raises(ValueError, match="on diffusion has no net"):
        diffusion_areas(rects)


def test_uncontacted_diffusion_belongs_to_no_net():
    assert diffusion_areas([Rect("Activ", 0, 0, 300, 700)]) == {}
    assert diffusion_areas([Rect("Cont", 0, 0, 160, 160, "Y")]) == {}


def test_half_nm_fails():
    rects = [Rect("Activ", 0, 0, 300.5, 700), Rect("GatPoly", 100, -200, 230, 900, "A")]
    with pytest.raises(ValueError, match="not a whole dbu"):
        gate_area(rects, "A")


# ==============================================================================
# LEF lines
# ==============================================================================

@pytest.mark.parametrize("nm2, text", [
    (182000, "0.182"), (632400, "0.6324"), (1, "0.000001"), (1000000, "1"),
    (1234567, "1.234567"), (0, "0"),
])
def test_square_microns(nm2, text):
    assert square_microns(nm2) == text


@pytest.mark.parametrize("nm2", [0.5, -1, True])
def test_square_microns_refuses(nm2):
    with pytest.raises(ValueError, match="not a whole, non-negative number of nm2"):
        square_microns(nm2)


def test_clock_input_gets_a_gate_area():
    cell = hand_cell()
    cell.pins[0] = replace(cell.pins[0], use="CLOCK")
    block = pin_block(cell_lef(cell), "A")
    assert "      ANTENNAGATEAREA 0.182 LAYER Metal1 ;" in block.splitlines()


def test_physical_only_cell_gets_no_figures():
    cell = hand_cell(physical_only=True)
    assert "ANTENNA" not in cell_lef(cell)


def test_input_without_gate_fails():
    cell = without(hand_cell(), "GatPoly", "A")
    with pytest.raises(ValueError, match="cell lustick_hand pin A: input reaches no gate"):
        cell_lef(cell)


def test_output_without_diffusion_fails():
    cell = without(hand_cell(), "Cont", "Y")
    with pytest.raises(ValueError, match="cell lustick_hand pin Y: output contacts no diffusion"):
        cell_lef(cell)


def test_lef_names_the_cell_for_a_piece_of_two_nets():
    cell = hand_cell()
    cell.rects.append(Rect("Cont", 460, 870, 540, 1030, "Y"))
    with pytest.raises(ValueError, match="cell lustick_hand: .* contacted by nets VSS and Y"):
        cell_lef(cell)
