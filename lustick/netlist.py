# ==============================================================================
# lustick/netlist.py : Hdl21 cell sources to LVS-ready SPICE
# ==============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from itertools import takewhile
from pathlib import Path

from .files import write_text

REPO_ROOT = Path(__file__).resolve().parents[1]

# Hdl21 interpreter
HDL21_PYTHON_VARIABLE = "LUSTICK_HDL21_PYTHON"
HDL21_PYTHON_DEFAULT  = REPO_ROOT / ".venv-hdl21" / "bin" / "python"
HDL21_TIMEOUT_S       = 120

# kit devices
MODELS     = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng", "m")
POWER      = ("VDD", "VSS")
NM_PER_UM  = Decimal(1000)

# pin directions
PININFO_CODE = {"input": "I", "output": "O", "inout": "B"}
DIRECTION_OF = {code: direction for direction, code in PININFO_CODE.items()}


# ==============================================================================
# Netlist data
# ==============================================================================

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # um
    l: float  # um
    ng: int
    m: int


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    directions: dict[str, str]
    devices: dict[str, Device]


class NetlistError(Exception):
    pass


# ==============================================================================
# Values
# ==============================================================================

def parse_um(text: str, what: str) -> float:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise NetlistError(f"{what}={text} is not a number of um") from None
    if not value.is_finite() or value <= 0:
        raise NetlistError(f"{what}={text} must be a positive number of um")

    # Float sums such as 0.1 + 0.2 reach Hdl21 with a tail of digits, so the
    # value is snapped to the 1 nm step when it lies within 1e-6 nm of it.
    nm = value * NM_PER_UM
    whole = nm.to_integral_value()
    if abs(nm - whole) > Decimal("1e-6"):
        raise NetlistError(f"{what}={text} is not a whole number of nm")
    return float(whole / NM_PER_UM)


def parse_count(text: str, what: str) -> int:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise NetlistError(f"{what}={text} is not an integer") from None
    if not value.is_finite() or value != value.to_integral_value() or value < 1:
        raise NetlistError(f"{what}={text} must be an integer of at least 1")
    return int(value)


def format_um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ==============================================================================
# Normalised SPICE
# ==============================================================================

PARAMETER_PATTERN = re.compile(r"([A-Za-z_]\w*)=(\S+)")


def render(netlist: Netlist, source: str) -> str:
    pininfo = " ".join(f"{port}:{PININFO_CODE[netlist.directions[port]]}"
                       for port in netlist.ports)
    lines = [
        f"* {netlist.cell}: schematic written by lustick/netlist.py from {source}",
        f".SUBCKT {netlist.cell} {' '.join(netlist.ports)}",
        f"*.PININFO {pininfo}",
    ]
    for device in netlist.devices.values():
        lines.append(
            f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model}"
            f" w={format_um(device.w)} l={format_um(device.l)} ng={device.ng} m={device.m}"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def parse_device(tokens: list) -> Device:
    if len(tokens) < 6 or len(tokens[0]) < 2 or any("=" in token for token in tokens[:6]):
        raise NetlistError("garbled device line, expected X<name> d g s b <model> w= l= ng= m=")
    name, d, g, s, b, model = tokens[:6]
    if model not in MODELS:
        raise NetlistError(f"unknown model {model} on {name}, expected one of {' '.join(MODELS)}")

    values = {}
    for token in tokens[6:]:
        match = PARAMETER_PATTERN.fullmatch(token)
        if not match:
            raise NetlistError(f"garbled parameter {token}")
        key, value = match.group(1).lower(), match.group(2)
        if key not in PARAMETERS:
            raise NetlistError(f"unknown parameter {key}")
        if key in values:
            raise NetlistError(f"parameter {key} given twice")
        values[key] = value
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise NetlistError(f"missing parameter {' '.join(missing)}")

    lengths = {}
    for key in ("w", "l"):
        if not values[key].lower().endswith("u"):
            raise NetlistError(f"{key}={values[key]} must be in um with the u suffix")
        lengths[key] = parse_um(values[key][:-1], key)
    return Device(
        name=name[1:], model=model, d=d, g=g, s=s, b=b,
        w=lengths["w"], l=lengths["l"],
        ng=parse_count(values["ng"], "ng"), m=parse_count(values["m"], "m"),
    )


def is_pininfo(line: str) -> bool:
    tokens = line.split()
    return bool(tokens) and tokens[0].upper() == "*.PININFO"


def spice_statements(text: str, origin: str, pininfo: bool = True) -> tuple[list, int]:
    # A + line is joined to the last statement with one space, and blank and
    # * lines in between are passed over, as ngspice does (inpcom.c,
    # inp_stitch_continuation_lines). ngspice takes *.PININFO for a comment,
    # but it is a statement here, so a + line after it continues the pin list.
    statements = []
    number = 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or (line.startswith("*") and not (pininfo and is_pininfo(line))):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{origin}:{number}: continuation line with no statement before it")
            start, joined = statements[-1]
            statements[-1] = (start, f"{joined} {line[1:].strip()}".rstrip())
            continue
        statements.append((number, line))
    return statements, max(number, 1)


def parse_spice(text: str, origin: str) -> Netlist:
    cell = None
    ports = []
    directions = None
    devices = {}
    ended = False
    statements, last = spice_statements(text, origin)

    # Errors name the line where the statement starts, also when the fault
    # lies on one of its + lines.
    for number, line in statements:
        tokens = line.split()
        keyword = tokens[0].upper()
        try:
            if ended:
                raise NetlistError("text after .ENDS")

            # subcircuit header
            if keyword == ".SUBCKT":
                if cell is not None:
                    raise NetlistError("second .SUBCKT, one cell per file")
                if len(tokens) < 2:
                    raise NetlistError(".SUBCKT without a cell name")
                cell, ports = tokens[1], tokens[2:]
                if len(set(ports)) != len(ports):
                    raise NetlistError("a port is listed twice")
                continue
            if cell is None:
                raise NetlistError(f"expected .SUBCKT, found {tokens[0]}")

            # pin directions
            if keyword == "*.PININFO":
                if directions is not None:
                    raise NetlistError("second *.PININFO line")
                if devices:
                    raise NetlistError("*.PININFO must come before the devices")
                directions = {}
                for token in tokens[1:]:
                    port, _, code = token.partition(":")
                    if code not in DIRECTION_OF or port in directions:
                        raise NetlistError(f"garbled pin {token}")
                    directions[port] = DIRECTION_OF[code]
                if set(directions) != set(ports):
                    raise NetlistError("*.PININFO names other pins than .SUBCKT")
                directions = {port: directions[port] for port in ports}
                continue

            # devices
            if keyword.startswith("X"):
                device = parse_device(tokens)
                if device.name in devices:
                    raise NetlistError(f"instance X{device.name} given twice")
                devices[device.name] = device
                continue

            if keyword == ".ENDS":
                if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell):
                    raise NetlistError(f".ENDS does not close {cell}")
                if directions is None:
                    raise NetlistError("no *.PININFO line in the subcircuit")
                ended = True
                continue

            raise NetlistError(f"garbled line: {line}")
        except NetlistError as error:
            raise NetlistError(f"{origin}:{number}: {error}") from None

    if cell is None:
        raise NetlistError(f"{origin}:{last}: no .SUBCKT in the file")
    if not ended:
        raise NetlistError(f"{origin}:{last}: file ends before .ENDS")
    return Netlist(cell=cell, ports=ports, directions=directions, devices=devices)


def read_spice(path) -> Netlist:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None
    return parse_spice(text, str(path))


# ==============================================================================
# Hdl21 side
# ==============================================================================

# Runs in the Hdl21 venv with -I. The cell's own prints are sent to stderr to
# keep stdout for the JSON answer. A failure is answered on stdout as well,
# with the file and line taken from the exception itself (the deepest frame in
# the cell source, or the place a SyntaxError names) rather than scraped from
# the traceback text.
DRIVER = """
import contextlib, importlib.util, io, json, os, sys, traceback

sys.dont_write_bytecode = True
source, cell = sys.argv[1:3]
answer = sys.stdout


def place(error):
    if isinstance(error, SyntaxError):
        return error.filename, error.lineno
    line = None
    for frame in traceback.extract_tb(error.__traceback__):
        if os.path.realpath(frame.filename) == os.path.realpath(source):
            line = frame.lineno
    return (source, line) if line else (None, None)


def fail(file, line, error):
    file = os.path.realpath(file) if file else None
    json.dump({"failure": {"file": file, "line": line, "error": " ".join(error.split())}}, answer)
    sys.exit(1)


try:
    with contextlib.redirect_stdout(sys.stderr):
        import hdl21 as h
        spec = importlib.util.spec_from_file_location(cell, source)
        namespace = importlib.util.module_from_spec(spec)
        sys.modules[cell] = namespace
        spec.loader.exec_module(namespace)
        module = getattr(namespace, cell, None)
        if not isinstance(module, h.Module):
            fail(source, None, f"defines no Hdl21 module named {cell}")
        spice = io.StringIO()
        h.netlist(module, spice, fmt="spice")
except Exception as error:
    message = error.msg if isinstance(error, SyntaxError) else str(error)
    fail(*place(error), f"{type(error).__name__}: {message}")

ports = [[name, signal.direction.name.lower(), signal.width] for name, signal in module.ports.items()]
json.dump({"module": module.name, "ports": ports, "spice": spice.getvalue()}, answer)
"""


def hdl21_python() -> Path:
    setting = os.environ.get(HDL21_PYTHON_VARIABLE)
    python = Path(setting) if setting else HDL21_PYTHON_DEFAULT
    if not python.is_file():
        raise NetlistError(f"Hdl21 interpreter {python} does not exist (set {HDL21_PYTHON_VARIABLE})")
    if not os.access(python, os.X_OK):
        raise NetlistError(f"Hdl21 interpreter {python} is not executable")
    return python


def run_hdl21(source: Path, cell: str) -> dict:
    python = hdl21_python()
    try:
        result = subprocess.run(
            [str(python), "-I", "-c", DRIVER, str(source), cell],
            capture_output=True, text=True, timeout=HDL21_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise NetlistError(f"Hdl21 took longer than {HDL21_TIMEOUT_S} s") from None
    except OSError as error:
        raise NetlistError(f"cannot run Hdl21 interpreter {python} ({error})") from None

    try:
        answer = json.loads(result.stdout)
    except ValueError:
        answer = None
    if isinstance(answer, dict) and "failure" in answer:
        raise NetlistError(hdl21_failure(answer["failure"]))

    # no answer from the driver, such as a crash of the interpreter
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        reason = lines[-1].strip() if lines else f"exit status {result.returncode}"
        raise NetlistError(f"Hdl21 failed: {reason}")
    try:
        return {
            "module": str(answer["module"]),
            "ports":  list(answer["ports"]),
            "spice":  str(answer["spice"]),
        }
    except (KeyError, TypeError):
        raise NetlistError("Hdl21 driver returned no readable answer") from None


def hdl21_failure(failure) -> str:
    try:
        file, line, error = failure["file"], failure["line"], str(failure["error"])
    except (KeyError, TypeError):
        return "Hdl21 driver returned no readable answer"
    if not file:
        return f"Hdl21 failed: {error}"
    if not line:
        return f"{source_label(Path(file))}: {error}"
    return f"{source_label(Path(file))}:{line}: {error}"


def hdl21_statements(text: str) -> list:
    statements, _ = spice_statements(text, "Hdl21 netlist", pininfo=False)
    return [line for _, line in statements]


def hdl21_device(statement: str) -> Device:
    # vlsirtools puts a SPICE prefix before every instance name, x for subcircuits
    tokens = list(takewhile(lambda token: "=" not in token, statement.split()))
    instance = tokens[0] if tokens else statement
    if not instance.lower().startswith("x"):
        raise NetlistError(f"instance {instance} is not a kit subcircuit call")
    name = instance[1:]
    if len(tokens) != 6:
        raise NetlistError(f"instance {name} has {len(tokens) - 2} terminals, expected d g s b")
    model = tokens[5]
    if model not in MODELS:
        raise NetlistError(f"instance {name} uses {model}, lustick cells take {' '.join(MODELS)} only")

    values = {}
    for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", statement):
        values[key.lower()] = value.strip("'")
    unknown = sorted(set(values) - set(PARAMETERS))
    missing = [key for key in PARAMETERS if key not in values]
    if unknown or missing:
        raise NetlistError(f"instance {name} has parameters {' '.join(sorted(values))}, expected w l ng m")

    try:
        return Device(
            name=name, model=model,
            d=tokens[1], g=tokens[2], s=tokens[3], b=tokens[4],
            w=parse_um(values["w"], "w"), l=parse_um(values["l"], "l"),
            ng=parse_count(values["ng"], "ng"), m=parse_count(values["m"], "m"),
        )
    except NetlistError as error:
        raise NetlistError(f"instance {name}: {error} (ihp-hdl21 takes w and l as plain numbers of um)") from None


def hdl21_netlist(answer: dict, cell: str) -> Netlist:
    if answer["module"] != cell:
        raise NetlistError(f"Hdl21 named the module {answer['module']}")

    # ports and directions
    declared = []
    directions = {}
    for name, direction, width in answer["ports"]:
        if width != 1:
            raise NetlistError(f"port {name} is {width} bits wide, cells take scalar ports only")
        if direction not in PININFO_CODE:
            raise NetlistError(f"port {name} has no direction, declare it with h.Input, h.Output or h.Inout")
        declared.append(name)
        directions[name] = direction
    for rail in POWER:
        if directions.get(rail) != "inout":
            raise NetlistError(f"{rail} must be an inout port")
    ports = [name for name in declared if directions[name] == "input"]
    ports += [name for name in declared if directions[name] == "output"]
    ports += [name for name in declared if directions[name] == "inout" and name not in POWER]
    ports += list(POWER)

    # subcircuit body
    statements = hdl21_statements(answer["spice"])
    headers = [line.split() for line in statements if line.upper().startswith(".SUBCKT")]
    if [tokens[1] for tokens in headers] != [cell]:
        others = " ".join(tokens[1] for tokens in headers if tokens[1] != cell)
        raise NetlistError(f"cell must be flat with one subcircuit, Hdl21 also wrote {others or 'nothing'}")
    if headers[0][2:] != declared:
        raise NetlistError(f"Hdl21 subcircuit ports {' '.join(headers[0][2:])} differ from the module ports")
    devices = {}
    for statement in statements:
        keyword = statement.split()[0].upper()
        if keyword in (".SUBCKT", ".ENDS"):
            continue
        if keyword.startswith("."):
            raise NetlistError(f"unexpected Hdl21 statement {statement}")
        device = hdl21_device(statement)
        devices[device.name] = device
    return Netlist(cell=cell, ports=ports, directions={port: directions[port] for port in ports}, devices=devices)


# ==============================================================================
# Build and write
# ==============================================================================

def source_label(source: Path) -> str:
    resolved = source.resolve()
    try:
        return resolved.relative_to(REPO_ROOT).as_posix()
    except ValueError:
        return resolved.as_posix()


def build(source: Path) -> str:
    if source.suffix != ".py":
        raise NetlistError(f"{source} is not a Python source")
    if not source.is_file():
        raise NetlistError(f"{source} does not exist")
    cell = source.stem
    netlist = hdl21_netlist(run_hdl21(source, cell), cell)
    text = render(netlist, source_label(source))

    # The file must read back into the same netlist before it is written.
    if parse_spice(text, cell) != netlist:
        raise NetlistError("rendered schematic does not read back into the same netlist")
    return text


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, text)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m lustick.netlist",
        description="Write the LVS schematic of a cell from its Hdl21 source.",
    )
    parser.add_argument("source", type=Path, help="cells/NAME/NAME.py")
    parser.add_argument("-o", "--output", type=Path, required=True, help="build/netlist/NAME.spice")
    arguments = parser.parse_args(argv)

    cell = arguments.source.stem
    try:
        write_atomic(arguments.output, build(arguments.source))
    except NetlistError as error:
        print(f"lustick.netlist: {cell}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lustick.netlist: {cell}: cannot write {arguments.output} ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
