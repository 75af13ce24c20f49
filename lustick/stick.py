# ==============================================================================
# lustick/stick.py : stick diagram reader
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

ROWS = ("p", "n")
LAYERS = ("metal1", "metal2")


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


@dataclass
class Stick:
    path: str
    cell: str
    cell_line: int
    slots: dict = field(default_factory=dict)    # row -> list of Slot
    breaks: dict = field(default_factory=dict)   # row -> set of gate indices k, break between k-1 and k
    tracks: list = field(default_factory=list)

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


def parse(text: str, path: str = "<stick>") -> Stick:
    stick = None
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

        if keyword in ROWS:
            _row_tokens(stick, keyword, rest, number)
        elif keyword == "track":
            if len(rest) != 3 or rest[1] not in LAYERS or not rest[2].isdigit():
                raise StickError(f"{path}:{number}: expected 'track NET metal1|metal2 INDEX'")
            earlier = next((track for track in stick.tracks if track.net == rest[0]), None)
            if earlier is not None:
                raise StickError(f"{path}:{number}: {rest[0]}: second track line, the first is on line {earlier.line}")
            stick.tracks.append(Track(rest[0], rest[1], int(rest[2]), number))
        else:
            raise StickError(f"{path}:{number}: {keyword}: unknown statement")

    if stick is None:
        raise StickError(f"{path}: no 'cell' line")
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
