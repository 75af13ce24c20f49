# ==============================================================================
# lustick/charlib/ngspice.py : one ngspice run of a deck at a corner
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT          = "ihp-sg13g2"
MODEL_LIB    = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT    = "libs.tech/ngspice/.spiceinit"
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")

# ngspice exits 0 after a failed measure, an unknown vector or a line it could
# not read and ignored, so its own words decide. The decks here run without a
# single warning, so any warning fails the run.
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*warning\b", re.IGNORECASE),
    re.compile(r"\bfailed!\s*$"),
    re.compile(r"is not available or has zero length"),
    re.compile(r"^\s*no simulations run", re.IGNORECASE),
)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    folder: Path
    values: dict


# ==============================================================================
# Corners and kit files
# ==============================================================================

def read_corners(path):
    """The [[corner]] tables of a signoff limits file, in their order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    corners = []
    for index, table in enumerate(data.get("corner", []), 1):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]),
                            float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{path}: corner {index} has no usable {error}") from None
        if corner.process not in PROCESSES:
            raise RunError(f"{path}: corner {corner.name} has process {corner.process}, "
                           f"not one of {', '.join(PROCESSES)}")
        corners.append(corner)
    if not corners:
        raise RunError(f"{path}: no [[corner]] table")
    return corners


def kit_file(relative, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT / relative
    if not path.is_file():
        raise RunError(f"{path}: no such kit file")
    return path


# ==============================================================================
# Deck
# ==============================================================================

def deck(body, corner, cells, root, params=None, pdk_root=None, header=None):
    """BODY, a bench deck as signoff takes it, with the models, corner and cells put in front.

    HEADER, a file of models, temperature and vdd such as signoff's, stands in
    for the project's own lines where it is given.
    """
    lines = body.splitlines()
    if not lines:
        raise RunError("empty deck")
    head = [f"* {lines[0].lstrip('* ').strip()} at {corner.name}"]
    if header is not None:
        if not Path(header).is_file():
            raise RunError(f"{header}: no such header")
        head.append(f".include {Path(header).resolve()}")
    else:
        models = kit_file(MODEL_LIB, pdk_root)
        head += [
            f".lib {models} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
        ]
    for name, value in (params or {}).items():
        head.append(f".param {name}={value}")
    for cell in cells:
        if not Path(cell).is_file():
            raise RunError(f"{cell}: no such netlist")
        head.append(f".include {Path(cell).resolve()}")
    text = "\n".join(lines[1:]).replace("$ROOT", str(Path(root).resolve()))
    return "\n".join(head) + "\n" + text + "\n"


# ==============================================================================
# Run
# ==============================================================================

def failure(output):
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            return line.strip()
    return None


def read_values(output):
    """Every 'name = number' that ngspice printed, by lower-case name."""
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        values[match.group(1).lower()] = value
    return values


def run(body, folder, corner, cells, root, expect=(), params=None, pdk_root=None, header=None):
    """Run BODY at CORNER in FOLDER with one thread, and return the values it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(body, corner, cells, root, params, pdk_root, header))

    # The kit's .spiceinit loads the PSP model through $PDK, which must name this kit.
    init = kit_file(SPICEINIT, pdk_root).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)

    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    log = folder / "run.log"
    if result.returncode != 0:
        raise RunError(f"{log}: ngspice exited with {result.returncode}")
    bad = failure(output)
    if bad:
        raise RunError(f"{log}: {bad}")
    values = read_values(result.stdout)
    for name in expect:
        if name.lower() not in values:
            raise RunError(f"{log}: ngspice printed no {name}")
        if not math.isfinite(values[name.lower()]):
            raise RunError(f"{log}: {name} is {values[name.lower()]}")
    return Run(folder, values)
