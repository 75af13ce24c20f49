# ==============================================================================
# lustick/template.py : vertical plan, rails, wells and edge band
# ==============================================================================

from dataclasses import dataclass

from lustick.geometry import Rect, snap
from lustick.stick import StickError
from lustick.tables import SPACING

# ------------------------------------------------------------------------------
# library numbers, in nm
# ------------------------------------------------------------------------------

HEIGHT        = 3360
SITE_WIDTH    = 480
TRACK_PITCH   = 420
TRACKS        = range(1, 8)
CLK_TRACK     = 4
PAD_TRACK_N   = 3
PAD_TRACK_P   = 5
RAIL_WIDTH    = 280
M2_OFFSET     = 240
M2_PITCH      = 480

RAILS = {"n": "VSS", "p": "VDD"}

# rules that hold a tall P finger's active above the NWell and pSD edge
TALL_RULES = ("NW.c", "pSD.c", "pSD.i")


class CompileError(StickError):
    pass


@dataclass(frozen=True)
class Template:
    """Vertical plan of every row cell, worked out from the rule table."""
    rail_half: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    pad_n: int
    pad_p: int
    well_y: int
    band: int
    nwell_ext: int
    psd_ext: int
    nwell_top: int
    tall_bottom: int
    tall_rule: str

    def row_span(self, row, width):
        if row == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    @property
    def row_width(self):
        return self.n_top - self.n_bottom

    @property
    def tall_width(self):
        return self.p_top - self.tall_bottom

    def is_tall(self, row, width):
        return row == "p" and width > self.row_width

    def in_channel(self, y):
        return self.pad_n <= y <= self.pad_p


def band_width(rules):
    """Half the largest spacing of the layers drawn near a cell side."""
    r = rules.dbu
    return snap(max(r(rule) for rule in SPACING.values()) // 2, r("grid"))


def template(rules) -> Template:
    r = rules.dbu
    grid = r("grid")
    pad_half = r("Cnt.a") // 2 + r("Cnt.d")

    # Rails must not be wider than M1.e_w, or the first track would need M1.e.
    rail_half = RAIL_WIDTH // 2
    if RAIL_WIDTH > r("M1.e_w") or rail_half + r("M1.b") > TRACK_PITCH - r("M1.a") // 2 or rail_half % grid:
        raise CompileError(f"template: a {RAIL_WIDTH} nm rail does not fit M1.e_w = {r('M1.e_w')} nm, "
                           f"M1.b = {r('M1.b')} nm to the first track and the {grid} nm grid")
    first_contact = rail_half + r("M1.b") + r("M1.c1")
    n_bottom = first_contact - r("Cnt.c")

    pad_n = PAD_TRACK_N * TRACK_PITCH
    n_top = min(pad_n - r("Cnt.a") // 2 - r("Cnt.e"),
                pad_n - pad_half - r("Gat.d"),
                pad_n - r("M1.a") // 2 - r("M1.b") - r("M1.c1") + r("Cnt.c"))
    pad_p = PAD_TRACK_P * TRACK_PITCH
    p_top = HEIGHT - n_bottom
    p_bottom = HEIGHT - n_top
    if p_bottom - pad_p < pad_n - n_top:
        raise CompileError("template: P row does not mirror the N row")

    # well and implant edge midway between the rows
    well_y = snap((n_top + p_bottom) // 2, grid, up=False)
    low = max(n_top + r("NW.d"), n_top + r("pSD.j"))
    high = min(p_bottom - r("NW.c"), p_bottom - r("pSD.i"))
    if not low <= well_y <= high:
        raise CompileError(f"template: no room for the NWell edge between {low} and {high} nm")

    # A P finger wider than the row runs down across the channel, as far as the
    # fixed edge allows, and its gate pad sits below it.
    tall_rule = max(TALL_RULES, key=r)
    tall_bottom = snap(well_y + r(tall_rule), grid)
    if pad_n + max(pad_half + r("Gat.d"), r("Cnt.a") // 2 + r("Cnt.e")) > tall_bottom:
        raise CompileError(f"template: the N pad track at {pad_n} nm does not fit under a tall finger "
                           f"from {tall_bottom} nm")

    band = band_width(rules)
    return Template(
        rail_half=rail_half, n_bottom=n_bottom, n_top=n_top, p_bottom=p_bottom, p_top=p_top,
        pad_n=pad_n, pad_p=pad_p, well_y=well_y, band=band,
        nwell_ext=r("NW.c") - band, psd_ext=r("pSD.c") - band,
        nwell_top=p_top + r("NW.c"), tall_bottom=tall_bottom, tall_rule=tall_rule)


# ------------------------------------------------------------------------------
# frame of a row cell
# ------------------------------------------------------------------------------

def frame(t: Template, width, psd=True):
    """Rails, NWell and pSD over a cell WIDTH wide; the tap draws its own pSD."""
    rects = [Rect("Metal1", 0, -t.rail_half, width, t.rail_half, "VSS"),
             Rect("Metal1", 0, HEIGHT - t.rail_half, width, HEIGHT + t.rail_half, "VDD"),
             Rect("NWell", -t.nwell_ext, t.well_y, width + t.nwell_ext, t.nwell_top)]
    if psd:
        rects.append(Rect("pSD", -t.psd_ext, t.well_y, width + t.psd_ext, HEIGHT))
    return rects


def rail(cell, net):
    return next(rect for rect in cell.rects
                if rect.net == net and rect.layer == "Metal1" and rect.x0 == 0 and rect.x1 == cell.width)


# ------------------------------------------------------------------------------
# Metal2 tracks
# ------------------------------------------------------------------------------

def m2_tracks(width):
    """x of every Metal2 routing track inside a cell WIDTH wide."""
    return list(range(M2_OFFSET, width, M2_PITCH))


def next_m2_track(x):
    return M2_OFFSET + -(-(x - M2_OFFSET) // M2_PITCH) * M2_PITCH
