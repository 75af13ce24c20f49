# ==============================================================================
# lustick/tables.py : rule names by layer and layer pair
# ==============================================================================

# ------------------------------------------------------------------------------
# track layers
# ------------------------------------------------------------------------------

# Stick-file layer name to drawn layer, lowest first. A track layer is added
# here with its cut and its rows below; the compiler reads nothing else.
TRACK_LAYERS = {
    "metal1": "Metal1",
    "metal2": "Metal2",
}

# preferred direction in the kit's tech LEF; stick tracks are horizontal
DIRECTION = {
    "Metal1": "horizontal",
    "Metal2": "vertical",
}

CUTS = {
    ("Metal1", "Metal2"): "Via1",
}

# ------------------------------------------------------------------------------
# one layer
# ------------------------------------------------------------------------------

WIDTH = {
    "Activ":   "Act.a",
    "GatPoly": "Gat.a",
    "Cont":    "Cnt.a",
    "Metal1":  "M1.a",
    "Via1":    "V1.a",
    "Metal2":  "M2.a",
}

SPACING = {
    "Activ":   "Act.b",
    "GatPoly": "Gat.b",
    "Cont":    "Cnt.b",
    "Metal1":  "M1.b",
    "Via1":    "V1.b",
    "Metal2":  "M2.b",
}

AREA = {
    "Metal1": "M1.d",
    "Metal2": "M2.d",
}

# ------------------------------------------------------------------------------
# layer pairs
# ------------------------------------------------------------------------------

# spacing between two layers, either order
PAIR_SPACING = {
    ("Cont", "GatPoly"):  "Cnt.f",
    ("GatPoly", "Activ"): "Gat.d",
}

# (inner, outer) to the rules for the two short sides and the two long ends
ENCLOSURE = {
    ("Via1", "Metal1"): ("V1.c", "V1.c1"),
    ("Via1", "Metal2"): ("M2.c", "M2.c1"),
}


def pair_spacing(first, second):
    return PAIR_SPACING.get((first, second)) or PAIR_SPACING.get((second, first))


def track_layer(name):
    """Drawn layer of a stick-file track layer, or None when it is unknown."""
    return TRACK_LAYERS.get(name)


def cut_above(layer):
    for (below, above), cut in CUTS.items():
        if below == layer:
            return cut, above
    return None


def named():
    """Every rule name the tables hold."""
    names = set(WIDTH.values()) | set(SPACING.values()) | set(AREA.values())
    names |= set(PAIR_SPACING.values())
    for rules in ENCLOSURE.values():
        names |= set(rules)
    return names


def landing(rules, cut, metal):
    """Half sizes (short side, long side) of METAL enclosing one CUT, in nm."""
    r = rules.dbu
    half = r(WIDTH[cut]) // 2
    side, end = ENCLOSURE[(cut, metal)]
    return half + r(side), half + r(end)
