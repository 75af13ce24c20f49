# ==============================================================================
# lustick/charlib/read.py : points that the decks of benches.py echo
# ==============================================================================

import math
from pathlib import Path


class ReadError(Exception):
    pass


def read_points(path, rows, columns, names, states=None):
    """Every 'point I J [state K] NAME VALUE ...' line of an ngspice log.

    Each of ROWS x COLUMNS points (x STATES where given) must appear exactly
    once with every name of NAMES and a finite value, else the run is refused.
    Returns {(i, j): {name: value}} or, with states, {(i, j, k): {...}}.
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise ReadError(f"{path}: {error.strerror or error}") from None

    points = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "point":
            continue
        where = f"{path}:{number}"
        try:
            key = [int(words[1]), int(words[2])]
            rest = words[3:]
            if states is not None:
                if rest[:1] != ["state"]:
                    raise ValueError("no state")
                key.append(int(rest[1]))
                rest = rest[2:]
            if len(rest) % 2:
                raise ValueError("a name without a value")
            values = {rest[k]: float(rest[k + 1]) for k in range(0, len(rest), 2)}
        except (IndexError, ValueError):
            raise ReadError(f"{where}: cannot read '{line.strip()}'") from None
        key = tuple(key)
        limits = (rows, columns) + ((states,) if states is not None else ())
        if any(not 0 <= index < limit for index, limit in zip(key, limits)):
            raise ReadError(f"{where}: point {' '.join(map(str, key))} is off the {'x'.join(map(str, limits))} grid")
        if key in points:
            raise ReadError(f"{where}: point {' '.join(map(str, key))} twice")
        missing = [name for name in names if name not in values]
        if missing:
            raise ReadError(f"{where}: no {', '.join(missing)}")
        bad = [name for name in names if not math.isfinite(values[name])]
        if bad:
            raise ReadError(f"{where}: {', '.join(bad)} is not a number")
        points[key] = values

    expected = rows * columns * (states if states is not None else 1)
    if len(points) != expected:
        raise ReadError(f"{path}: {len(points)} of {expected} points")
    return points


def grid(points, name, rows, columns, scale=1.0):
    """A rows x columns table of NAME, each value times SCALE."""
    return [[points[(i, j)][name] * scale for j in range(columns)] for i in range(rows)]


def worst_of_states(points, name, rows, columns, states, scale=1.0):
    """A rows x columns table of the greatest NAME over the states of each point."""
    return [[max(points[(i, j, k)][name] for k in range(states)) * scale for j in range(columns)]
            for i in range(rows)]
