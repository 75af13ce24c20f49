# ==============================================================================
# lustick/geometry.py : drawn shapes of a cell, in database units
# ==============================================================================

from dataclasses import dataclass, field

# 1 dbu = 1 nm; writers alone turn it into microns
DBU_PER_UM = 1000


def um(value: int) -> float:
    return value / DBU_PER_UM


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    rect: Rect
    direction: str
    use: str


@dataclass(frozen=True)
class Gap:
    """The spacing rule that placed a column, and the distance drawn under it."""
    rule: str
    layers: tuple
    value: int
    drawn: int
    where: str

    @property
    def at_minimum(self):
        return self.drawn == self.value


@dataclass
class Cell:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    gaps: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
    access: dict = field(default_factory=dict)     # pin -> access points
    runs: list = field(default_factory=list)       # horizontal Metal2 tracks, with reasons
    site: str = "lustick_site"
    physical_only: bool = False
    lef_class: str = "CORE"


def snap(value, grid, up=True):
    """VALUE moved onto the drawing grid, up or down."""
    return -(-value // grid) * grid if up else value // grid * grid


def halves(length, grid):
    """Left and right offsets of a shape LENGTH wide about a column on the grid."""
    left = snap(length // 2, grid, up=False)
    return -left, length - left
