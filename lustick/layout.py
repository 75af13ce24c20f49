# ==============================================================================
# lustick/layout.py : GDS writer, klayout.db with gdstk fallback
# ==============================================================================

import datetime
from pathlib import Path

from .files import replacing
from .geometry import DBU_PER_UM
from .layers import LAYERS, PIN_LAYER, TEXT_LAYER

LIBRARY   = "lustick"
WRITERS   = ("klayout", "gdstk", "auto")

# gdstk stamps the clock time unless given a date, and klayout writes zeros
# once told to drop timestamps; both keep equal cells at equal bytes
STAMP = datetime.datetime(2000, 1, 1)


# ==============================================================================
# Shapes to draw
# ==============================================================================

def _layer(name, what):
    if name not in LAYERS:
        raise ValueError(f"{what}: unknown layer {name!r}; "
                         f"known layers are {', '.join(sorted(LAYERS))}")
    return LAYERS[name]


def _coord(value, what):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{what}: coordinate {value!r} is not a whole dbu")
    return int(value)


def pin_metal(pin):
    """Metal layer of a pin, after checking that its rect sits on it."""
    if pin.layer not in PIN_LAYER:
        raise ValueError(f"pin {pin.net}: layer {pin.layer!r} is not one of "
                         f"{', '.join(PIN_LAYER)}")
    if pin.rect.layer not in (pin.layer, PIN_LAYER[pin.layer]):
        raise ValueError(f"pin {pin.net}: rect on {pin.rect.layer!r} but pin "
                         f"on {pin.layer!r}")
    return pin.layer


def _box(rect, what):
    return tuple(_coord(v, what) for v in (rect.x0, rect.y0, rect.x1, rect.y1))


def drawing(cell):
    """Boxes and texts of a cell as GDS numbers, checked, in drawing order."""
    if not cell.name:
        raise ValueError("cell has no name")
    what = f"cell {cell.name}"
    width = _coord(cell.width, what)
    height = _coord(cell.height, what)
    if width <= 0 or height <= 0:
        raise ValueError(f"{what}: outline {cell.width} x {cell.height} is empty")
    if not cell.rects:
        raise ValueError(f"{what}: no rectangles to draw")

    boxes = []
    for rect in cell.rects:
        boxes.append((_layer(rect.layer, what), _box(rect, what)))

    texts = []
    for pin in cell.pins:
        metal = pin_metal(pin)
        x0, y0, x1, y1 = _box(pin.rect, f"{what} pin {pin.net}")
        boxes.append((_layer(PIN_LAYER[metal], what), (x0, y0, x1, y1)))
        texts.append((_layer(TEXT_LAYER[metal], what),
                      ((x0 + x1) // 2, (y0 + y1) // 2), pin.net))
    for label in cell.labels:
        if not label.text:
            raise ValueError(f"{what}: label at ({label.x}, {label.y}) has no text")
        texts.append((_layer(label.layer, what),
                      (_coord(label.x, what), _coord(label.y, what)), label.text))

    boxes.append((_layer("prBoundary", what), (0, 0, width, height)))

    # identical duplicates only; overlapping shapes stay as drawn
    return list(dict.fromkeys(boxes)), list(dict.fromkeys(texts))


# ==============================================================================
# Writers
# ==============================================================================

def _klayout_available():
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        return False
    return True


def _write_klayout(name, boxes, texts, path):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 1 / DBU_PER_UM
    top = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(*box))
    for (layer, datatype), (x, y), text in texts:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Text(text, x, y))

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = LIBRARY
    options.gds2_user_units = 1.0
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def _write_gdstk(name, boxes, texts, path):
    import gdstk

    library = gdstk.Library(LIBRARY, unit=1e-6, precision=1 / DBU_PER_UM * 1e-6)
    top = library.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        top.add(gdstk.rectangle((x0 / DBU_PER_UM, y0 / DBU_PER_UM),
                                (x1 / DBU_PER_UM, y1 / DBU_PER_UM),
                                layer=layer, datatype=datatype))
    for (layer, datatype), (x, y), text in texts:
        top.add(gdstk.Label(text, (x / DBU_PER_UM, y / DBU_PER_UM),
                            layer=layer, texttype=datatype))
    library.write_gds(str(path), timestamp=STAMP)


def chosen_writer(writer):
    """The writer that WRITER stands for, once it is known to work here."""
    if writer not in WRITERS:
        raise ValueError(f"unknown GDS writer {writer!r}, use one of {', '.join(WRITERS)}")
    if writer == "auto":
        return "klayout" if _klayout_available() else "gdstk"
    if writer == "klayout" and not _klayout_available():
        raise ValueError("GDS writer 'klayout' needs klayout.db, which does not import here, "
                         "so use gdstk or auto")
    return writer


def write_gds(cell, path, writer="klayout"):
    writer = chosen_writer(writer)
    boxes, texts = drawing(cell)
    emit = _write_klayout if writer == "klayout" else _write_gdstk

    with replacing(path) as temporary:
        emit(cell.name, boxes, texts, temporary)


# ==============================================================================
# Reader
# ==============================================================================

def merged_boxes(region):
    """Sorted (x0, y0, x1, y1) slabs of a merged Manhattan klayout Region."""
    import klayout.db as kdb

    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_simple):
            if not piece.is_box():
                raise ValueError(f"shape {polygon} is not Manhattan")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def read_shapes(path, cellname):
    """Layer name to merged boxes, then (x, y, text) labels, of one GDS cell."""
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS file: {error}") from None
    if not layout.has_cell(cellname):
        found = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise ValueError(f"{path}: no cell {cellname!r}; cells found: {found}")
    if abs(layout.dbu * DBU_PER_UM - 1) > 1e-9:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected "
                         f"{1 / DBU_PER_UM} um")

    names = {number: name for name, number in LAYERS.items()}
    top = layout.cell(cellname)
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        boxes = merged_boxes(kdb.Region(top.begin_shapes_rec(index)))
        texts = sorted((t.x, t.y, t.string)
                       for t in kdb.Texts(top.begin_shapes_rec(index)).each())
        if boxes or texts:
            shapes[name] = boxes + texts
    return shapes
