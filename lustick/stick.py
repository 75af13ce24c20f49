# ==============================================================================
# lustick/stick.py : stick diagram reader
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from lustick.tables import DIRECTION, TRACK_LAYERS

ROWS = ("p", "n")


class StickError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    """One gate position of a row: a device finger, a tie, or nothing."""
    device: str | None
    line: int


@dataclass(frozen=True)
class Track:
    net: str
    layer: str
    index: int
    line: int
    reason: str = ""


@dataclass
class Stick:
    path: str
    cell: str
    cell_line: int
    slots: dict = field(default_factory=dict)    # row -> list of Slot
    breaks: dict = field(default_factory=dict)   # row -> set of gate indices k, break between k-1 and k
    tracks: list = field(default_factory=list)
    sites: int | None = None                     # width of a fill cell, in sites
    sites_line: int = 0

    def where(self, line):
        return f"{self.path}:{line}"


# ------------------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------------------

def _row_tokens(stick, row, words, line):
    slots = stick.slots.setdefault(row, [])
    breaks = stick.breaks.setdefault(row, set())
    for word in words:
        if word == "|":
            breaks.add(len(slots))
        elif word == ".":
            slots.append(Slot(None, line))
        elif word.isidentifier():
            slots.append(Slot(word, line))
        else:
            raise StickError(f"{stick.where(line)}: {word}: not a device name, '.' or '|'")


def _track(stick, words, line):
    """track NET LAYER INDEX, and 'because REASON' where the layer runs the other way."""
    where = stick.where(line)
    if len(words) < 3 or not words[2].isdigit():
        raise StickError(f"{where}: expected 'track NET LAYER INDEX'")
    net, layer, index, rest = words[0], words[1], int(words[2]), words[3:]
    if layer not in TRACK_LAYERS:
        raise StickError(f"{where}: {layer}: not a track layer, which are {', '.join(TRACK_LAYERS)}")
    earlier = next((track for track in stick.tracks if track.net == net), None)
    if earlier is not None:
        raise StickError(f"{where}: {net}: second track line, the first is on line {earlier.line}")

    # A track against its layer's direction must say why it is needed.
    reason = ""
    if DIRECTION[TRACK_LAYERS[layer]] == "horizontal":
        if rest:
            raise StickError(f"{where}: {' '.join(rest)}: unexpected after a {layer} track")
    elif len(rest) < 2 or rest[0] != "because":
        raise StickError(f"{where}: a horizontal {layer} track needs 'because REASON' after its index")
    else:
        reason = " ".join(rest[1:])
    return Track(net, layer, index, line, reason)


def _width(stick, words, line):
    """width SITES, the whole width of a fill cell."""
    where = stick.where(line)
    if stick.sites is not None:
        raise StickError(f"{where}: width: second width line, the first is on line {stick.sites_line}")
    if len(words) != 1:
        raise StickError(f"{where}: {' '.join(['width', *words])}: expected 'width SITES'")
    if not (words[0].isascii() and words[0].isdigit()) or int(words[0]) == 0:
        raise StickError(f"{where}: {words[0]}: not a whole number of sites above zero")
    stick.sites, stick.sites_line = int(words[0]), line


def parse(text: str, path: str = "<stick>") -> Stick:
    stick = None
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, rest = words[0], words[1:]

        if keyword == "cell":
            if stick is not None or len(rest) != 1:
                raise StickError(f"{path}:{number}: one 'cell NAME' line is expected first")
            stick = Stick(path=path, cell=rest[0], cell_line=number)
            continue
        if stick is None:
            raise StickError(f"{path}:{number}: {keyword}: 'cell NAME' must come first")

        if keyword in ROWS or keyword == "track":
            statements.append((number, keyword))
        if keyword in ROWS:
            _row_tokens(stick, keyword, rest, number)
        elif keyword == "track":
            stick.tracks.append(_track(stick, rest, number))
        elif keyword == "width":
            _width(stick, rest, number)
        else:
            raise StickError(f"{path}:{number}: {keyword}: unknown statement")

    if stick is None:
        raise StickError(f"{path}: no 'cell' line")

    # A fill cell is given by its width alone.
    if stick.sites is not None and statements:
        line, keyword = statements[0]
        raise StickError(f"{stick.where(line)}: {keyword}: a cell given by 'width' holds no rows or tracks")

    width = max((len(s) for s in stick.slots.values()), default=0)
    for row in ROWS:
        slots = stick.slots.setdefault(row, [])
        stick.breaks.setdefault(row, set())
        slots.extend(Slot(None, stick.cell_line) for _ in range(width - len(slots)))
    return stick


def read(path) -> Stick:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StickError(f"{path}: cannot read: {error.strerror}") from None
    if data.startswith(b"\xef\xbb\xbf"):
        raise StickError(f"{path}: starts with a UTF-8 byte-order mark; save it without one")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise StickError(f"{path}:{line}: not UTF-8 text") from None
    return parse(text, str(path))
