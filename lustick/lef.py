# ==============================================================================
# lustick/lef.py : LEF macros and site for lustick cells
# ==============================================================================

from .antenna import diffusion_areas, gate_area
from .boxes import area, difference
from .files import write_text
from .geometry import DBU_PER_UM
from .layout import pin_metal

HEADER = ('VERSION 5.8 ;\n'
          'BUSBITCHARS "[]" ;\n'
          'DIVIDERCHAR "/" ;\n')
FOOTER = "END LIBRARY\n"

CLASSES    = ("CORE", "CORE WELLTAP", "CORE SPACER")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES       = ("SIGNAL", "CLOCK", "POWER", "GROUND")
RAILS      = ("VDD", "VSS")
PIN_LAYERS = ("Metal1", "Metal2")
OBS_LAYERS = ("Metal1", "Via1", "Metal2")


# ==============================================================================
# Numbers and names
# ==============================================================================

def microns(dbu):
    """Whole dbu as microns, at most three decimals and no trailing zeros."""
    if isinstance(dbu, bool) or int(dbu) != dbu:
        raise ValueError(f"{dbu!r} is not a whole number of dbu")
    dbu = int(dbu)
    whole, part = divmod(abs(dbu), DBU_PER_UM)
    sign = "-" if dbu < 0 else ""
    if part == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{part:03d}".rstrip("0")


def square_microns(nm2):
    """Whole nm2 as um2, exact, with no trailing zeros."""
    if isinstance(nm2, bool) or int(nm2) != nm2 or nm2 < 0:
        raise ValueError(f"{nm2!r} is not a whole, non-negative number of nm2")
    whole, part = divmod(int(nm2), DBU_PER_UM ** 2)
    if part == 0:
        return f"{whole}"
    return f"{whole}.{part:06d}".rstrip("0")


def _coords(box):
    return " ".join(microns(v) for v in box)


def _rect(box):
    return f"RECT {_coords(box)} ;"


def _name(text, what):
    if not text or any(c.isspace() or c in ";#\"" for c in text):
        raise ValueError(f"{what} name {text!r} cannot be written to LEF")
    return text


def _box(rect):
    box = (rect.x0, rect.y0, rect.x1, rect.y1)
    if any(isinstance(v, bool) or int(v) != v for v in box):
        raise ValueError(f"{rect.layer} rect {box} is not on whole dbu")
    return tuple(int(v) for v in box)


# ==============================================================================
# Pins
# ==============================================================================

def _pin_nets(cell):
    """Net to direction, use and (layer, box) list, in first-seen order."""
    nets = {}
    for pin in cell.pins:
        net = _name(pin.net, f"cell {cell.name} pin")
        what = f"cell {cell.name} pin {net}"
        layer = pin_metal(pin)
        if not pin.direction:
            raise ValueError(f"{what}: no direction")
        direction = str(pin.direction).upper()
        if direction not in DIRECTIONS:
            raise ValueError(f"{what}: direction {pin.direction!r} is not one of "
                             f"{', '.join(DIRECTIONS)}")
        use = str(pin.use or "").upper()
        if use not in USES:
            raise ValueError(f"{what}: use {pin.use!r} is not one of {', '.join(USES)}")

        entry = nets.setdefault(net, {"direction": direction, "use": use, "shapes": []})
        if (entry["direction"], entry["use"]) != (direction, use):
            raise ValueError(f"{what}: shapes disagree, {entry['direction']} "
                             f"{entry['use']} against {direction} {use}")
        shape = (layer, _box(pin.rect))
        if shape not in entry["shapes"]:
            entry["shapes"].append(shape)
    return nets


def _check_pins_on_metal(cell, nets, metal):
    for net, entry in nets.items():
        for layer, box in entry["shapes"]:
            outside = difference([box], metal[layer])
            if outside:
                raise ValueError(f"cell {cell.name} pin {net}: {layer} pin "
                                 f"{_coords(box)} reaches past the drawn "
                                 f"{layer} by {area(outside)} nm2")


# ==============================================================================
# Antenna figures
# ==============================================================================

def _antenna_lines(cell, nets):
    """Net to the antenna lines of its pin, for inputs and outputs."""
    if cell.physical_only:
        return {}
    diffusion = None
    lines = {}
    for net, entry in nets.items():
        layer = entry["shapes"][0][0]
        what = f"cell {cell.name} pin {net}"
        if entry["direction"] == "INPUT":
            try:
                gate = gate_area(cell.rects, net)
            except ValueError as error:
                raise ValueError(f"{what}: {error}") from None
            if gate == 0:
                raise ValueError(f"{what}: input reaches no gate, so it has "
                                 f"no antenna gate area")
            lines[net] = ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {square_microns(gate)} LAYER {layer} ;"]
        elif entry["direction"] == "OUTPUT":
            if diffusion is None:
                try:
                    diffusion = diffusion_areas(cell.rects)
                except ValueError as error:
                    raise ValueError(f"cell {cell.name}: {error}") from None
            if not diffusion.get(net):
                raise ValueError(f"{what}: output contacts no diffusion, so it "
                                 f"has no antenna diffusion area")
            lines[net] = [f"    ANTENNADIFFAREA {square_microns(diffusion[net])} "
                          f"LAYER {layer} ;"]
    return lines


# ==============================================================================
# Blocks
# ==============================================================================

def macro_lef(cell):
    """One MACRO block, without the LEF header or END LIBRARY."""
    name = _name(cell.name, "cell")
    if cell.width <= 0 or cell.height <= 0:
        raise ValueError(f"cell {name}: outline {cell.width} x {cell.height} is empty")
    site = _name(cell.site, f"cell {name} site")
    if cell.lef_class not in CLASSES:
        raise ValueError(f"cell {name}: class {cell.lef_class!r} is not one of {', '.join(CLASSES)}")
    nets = _pin_nets(cell)

    drawn = {layer: [_box(r) for r in cell.rects if r.layer == layer]
             for layer in OBS_LAYERS}
    _check_pins_on_metal(cell, nets, drawn)
    antenna = _antenna_lines(cell, nets)

    lines = [f"MACRO {name}",
             f"  CLASS {cell.lef_class} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {microns(cell.width)} BY {microns(cell.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]

    # pin ports
    for net, entry in nets.items():
        lines += [f"  PIN {net}",
                  f"    DIRECTION {entry['direction']} ;",
                  f"    USE {entry['use']} ;"]
        lines += antenna.get(net, [])
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in PIN_LAYERS:
            boxes = [box for shape_layer, box in entry["shapes"] if shape_layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_rect(box)}" for box in boxes]
        lines += ["    END", f"  END {net}"]

    # obstructions
    pinned = {layer: [box for entry in nets.values()
                      for shape_layer, box in entry["shapes"]
                      if shape_layer == layer]
              for layer in OBS_LAYERS}
    blocks = []
    for layer in OBS_LAYERS:
        if not drawn[layer]:
            continue
        boxes = difference(drawn[layer], pinned[layer])
        if boxes:
            blocks.append(f"    LAYER {layer} ;")
            blocks += [f"      {_rect(box)}" for box in boxes]
    if blocks:
        lines += ["  OBS", *blocks, "  END"]

    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def cell_lef(cell):
    return HEADER + "\n" + macro_lef(cell) + "\n" + FOOTER


def site_lef(width_dbu=480, height_dbu=3360, name="lustick_site"):
    name = _name(name, "site")
    if width_dbu <= 0 or height_dbu <= 0:
        raise ValueError(f"site {name}: size {width_dbu} x {height_dbu} is empty")
    block = (f"SITE {name}\n"
             f"  CLASS CORE ;\n"
             f"  SYMMETRY Y ;\n"
             f"  SIZE {microns(width_dbu)} BY {microns(height_dbu)} ;\n"
             f"END {name}\n")
    return HEADER + "\n" + block + "\n" + FOOTER


# ==============================================================================
# File
# ==============================================================================

def write_lef(text, path):
    if not isinstance(text, str) or not text.rstrip().endswith("END LIBRARY"):
        raise ValueError(f"{path}: text does not end in END LIBRARY, "
                         f"so it is not a whole LEF file")
    write_text(path, text, encoding="ascii")


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m lustick.lef")
    parser.add_argument("what", choices=["site"])
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        write_lef("# lustick_site.lef: generated by lustick/lef.py\n" + site_lef(), args.output)
    except (ValueError, OSError) as error:
        print(f"lustick.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
