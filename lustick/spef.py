# ==============================================================================
# lustick/spef.py : a routed block's SPEF as a SPICE subcircuit
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .erc import ErcError, parse_netlist
from .files import write_text

# supply pins the Verilog leaves out, and the block nodes they join
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

# a D_NET with no *RES entry ties each of its nodes to the net node through
# this resistor, so every pin keeps its own node; ngspice warns about 0 ohm
# resistors, so a zero in *RES is written as this value as well
SHORT_OHMS = 1e-3

# a coupling capacitor listed in both of its nets is written once
MIRROR_TOLERANCE = 1e-6

C_UNITS = {"PF": 1e-12, "FF": 1e-15}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
T_UNITS = {"NS": 1e-9, "PS": 1e-12}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
UNITS   = {"*C_UNIT": C_UNITS, "*R_UNIT": R_UNITS, "*T_UNIT": T_UNITS, "*L_UNIT": L_UNITS}

HEADER_STRINGS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION")
DIRECTIONS     = ("I", "O", "B")
GROUND_NAMES   = ("0", "gnd")

# tokens
NUMBER  = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
KEYWORD = re.compile(r"\*[A-Z][A-Z0-9_]*")
INDEX   = re.compile(r"\*(\d+)")
TOKEN   = re.compile(r'\s+|//[^\n]*|"(?:[^"\\\n]|\\.)*"|(?:\\.|[^\s"\\/]|/(?!/))+')


class SpefError(Exception):
    pass


def _read(path, what):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else str(error)
        raise SpefError(f"{path}: cannot read the {what} file ({reason})") from None
    if not text.strip():
        raise SpefError(f"{path}: empty {what} file")
    return text


def _excerpt(text, position):
    return text[position:].split("\n", 1)[0][:30]


# ==============================================================================
# SPEF
# ==============================================================================

@dataclass
class Element:
    nodes: tuple   # one or two (name, suffix) pairs, suffix None for a bare name
    value: float   # ohms or farads
    line: int


@dataclass
class DNet:
    name: str
    line: int
    ports: list = field(default_factory=list)         # (port, line)
    pins: list = field(default_factory=list)          # (instance, pin, cell or None, line)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    sections: list = field(default_factory=list)


@dataclass
class Spef:
    path: Path
    design: str = None
    ports: dict = field(default_factory=dict)         # port -> line
    nets: dict = field(default_factory=dict)          # name -> DNet, in file order


def _spef_lines(text, path):
    """The tokens of each line that holds any, with the line number."""
    position = 0
    line = 1
    current, tokens = None, []
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise SpefError(f"{path}:{line}: cannot read '{_excerpt(text, position)}'")
        token = match.group()
        if not (token[0].isspace() or token.startswith("//")):
            if line != current:
                if tokens:
                    yield current, tokens
                current, tokens = line, []
            tokens.append(token)
        line += token.count("\n")
        position = match.end()
    if position != len(text):
        raise SpefError(f"{path}:{line}: cannot read '{_excerpt(text, position)}'")
    if tokens:
        yield current, tokens


class _SpefReader:
    """Entries are read one a line, as OpenRCX writes them."""

    def __init__(self, path):
        self.path = Path(path)
        self.spef = Spef(self.path)
        self.names = {}
        self.scales = {}
        self.divider, self.delimiter = "/", ":"
        self.bus = ("[", "]")
        self.section = None
        self.net = None
        self.started = False

    def where(self, line):
        return f"{self.path}:{line}"

    def garbled(self, line, tokens):
        return SpefError(f"{self.where(line)}: cannot read '{' '.join(tokens)[:60]}'")

    # names

    def expand(self, token, line):
        match = INDEX.match(token)
        if not match:
            return token
        rest = token[match.end():]
        if rest and rest[0] not in (self.delimiter, self.divider):
            raise SpefError(f"{self.where(line)}: cannot read the name '{token}'")
        if match.group(1) not in self.names:
            raise SpefError(f"{self.where(line)}: *{match.group(1)} is not in the *NAME_MAP")
        return self.names[match.group(1)] + rest

    def plain(self, raw, line):
        characters = []
        index = 0
        while index < len(raw):
            character = raw[index]
            if character == "\\":
                characters.append(raw[index + 1])
                index += 2
                continue
            characters.append({self.bus[0]: "[", self.bus[1]: "]", self.divider: "/"}.get(character, character))
            index += 1
        if not characters:
            raise SpefError(f"{self.where(line)}: empty name")
        return "".join(characters)

    def node(self, token, line):
        """A node as (name, suffix), split at the last unescaped delimiter."""
        raw = self.expand(token, line)
        cut = None
        index = 0
        while index < len(raw):
            if raw[index] == "\\":
                index += 2
                continue
            if raw[index] == self.delimiter:
                cut = index
            index += 1
        if cut is None:
            return self.plain(raw, line), None
        return self.plain(raw[:cut], line), self.plain(raw[cut + 1:], line)

    def name(self, token, line):
        name, suffix = self.node(token, line)
        if suffix is not None:
            raise SpefError(f"{self.where(line)}: '{token}' is a pin, a name was expected")
        return name

    # values

    def value(self, token, unit, line):
        if not NUMBER.fullmatch(token):
            if all(NUMBER.fullmatch(part) for part in token.split(":")) and token.count(":") == 2:
                raise SpefError(f"{self.where(line)}: min:typ:max value '{token}' is not read; "
                                "extract one corner a file")
            raise SpefError(f"{self.where(line)}: '{token}' is not a number")
        value = float(token)
        if value < 0 or not math.isfinite(value):
            raise SpefError(f"{self.where(line)}: value {token} is negative or not finite")
        if unit not in self.scales:
            raise SpefError(f"{self.where(line)}: no {unit} before this value")
        return value * self.scales[unit]

    # statements

    def header(self, keyword, arguments, line):
        if self.net is not None or self.spef.nets:
            raise SpefError(f"{self.where(line)}: {keyword} after the first *D_NET")
        strings = [argument for argument in arguments if argument.startswith('"')]
        if keyword in HEADER_STRINGS or keyword == "*DESIGN_FLOW":
            if len(strings) != len(arguments) or not arguments or (keyword != "*DESIGN_FLOW" and len(arguments) != 1):
                raise SpefError(f"{self.where(line)}: {keyword} takes a quoted string")
            if keyword == "*DESIGN":
                self.spef.design = arguments[0][1:-1]
        elif keyword in ("*DIVIDER", "*DELIMITER"):
            if len(arguments) != 1 or len(arguments[0]) != 1:
                raise SpefError(f"{self.where(line)}: {keyword} takes one character")
            if keyword == "*DIVIDER":
                self.divider = arguments[0]
            else:
                self.delimiter = arguments[0]
        elif keyword == "*BUS_DELIMITER":
            characters = "".join(arguments)
            if not 1 <= len(characters) <= 2 or len(arguments) > 2 or any(len(argument) > 2 for argument in arguments):
                raise SpefError(f"{self.where(line)}: *BUS_DELIMITER takes one or two characters")
            self.bus = (characters[0], characters[-1] if len(characters) == 2 else characters[0])
        elif keyword in UNITS:
            units = UNITS[keyword]
            if len(arguments) != 2 or not NUMBER.fullmatch(arguments[0]) or arguments[1].upper() not in units:
                raise SpefError(f"{self.where(line)}: {keyword} must be a number and one of "
                                f"{', '.join(units)}, not '{' '.join(arguments)}'")
            self.scales[keyword] = float(arguments[0]) * units[arguments[1].upper()]
        else:
            raise SpefError(f"{self.where(line)}: unknown header {keyword}")

    def begin_net(self, arguments, line):
        if self.net is not None:
            raise SpefError(f"{self.where(line)}: *D_NET inside *D_NET {self.net.name} (line {self.net.line})")
        for unit in ("*C_UNIT", "*R_UNIT"):
            if unit not in self.scales:
                raise SpefError(f"{self.where(line)}: no {unit} before the first *D_NET")
        if len(arguments) != 2:
            raise SpefError(f"{self.where(line)}: *D_NET takes a net and its total capacitance")
        name = self.name(arguments[0], line)
        if name in self.spef.nets:
            raise SpefError(f"{self.where(line)}: second *D_NET {name} (first at line {self.spef.nets[name].line})")
        self.value(arguments[1], "*C_UNIT", line)
        self.net = DNet(name, line)
        self.section = None

    def begin_section(self, keyword, arguments, line):
        if self.net is None:
            raise SpefError(f"{self.where(line)}: {keyword} outside a *D_NET")
        if arguments:
            raise self.garbled(line, [keyword, *arguments])
        order = ["*CONN", "*CAP", "*RES"]
        if self.net.sections and order.index(keyword) <= order.index(self.net.sections[-1]):
            raise SpefError(f"{self.where(line)}: {keyword} out of order in *D_NET {self.net.name}")
        self.net.sections.append(keyword)
        self.section = keyword

    def end_net(self, arguments, line):
        if self.net is None:
            raise SpefError(f"{self.where(line)}: *END outside a *D_NET")
        if arguments:
            raise self.garbled(line, ["*END", *arguments])
        self.spef.nets[self.net.name] = self.net
        self.net = None
        self.section = None

    def statement(self, line, tokens):
        keyword, arguments = tokens[0], tokens[1:]
        if not self.started:
            if keyword != "*SPEF":
                raise SpefError(f"{self.where(line)}: not a SPEF file, *SPEF expected first")
            self.started = True
        if keyword in HEADER_STRINGS or keyword in UNITS or keyword in (
                "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER"):
            self.header(keyword, arguments, line)
        elif keyword in ("*NAME_MAP", "*PORTS"):
            if self.net is not None or self.spef.nets or arguments:
                raise self.garbled(line, tokens)
            self.section = keyword
        elif keyword == "*D_NET":
            self.begin_net(arguments, line)
        elif keyword in ("*CONN", "*CAP", "*RES"):
            self.begin_section(keyword, arguments, line)
        elif keyword == "*END":
            self.end_net(arguments, line)
        else:
            raise SpefError(f"{self.where(line)}: section {keyword} is unknown or not read")

    def entry(self, line, tokens):
        section = self.section
        if section == "*NAME_MAP":
            match = INDEX.fullmatch(tokens[0])
            if len(tokens) != 2 or not match:
                raise self.garbled(line, tokens)
            if match.group(1) in self.names:
                raise SpefError(f"{self.where(line)}: *{match.group(1)} is mapped twice")
            self.names[match.group(1)] = tokens[1]
        elif section == "*PORTS":
            if len(tokens) != 2 or tokens[1] not in DIRECTIONS:
                raise self.garbled(line, tokens)
            self.spef.ports[self.name(tokens[0], line)] = line
        elif section == "*CONN":
            self.connection(line, tokens)
        elif section in ("*CAP", "*RES"):
            counts = (3, 4) if section == "*CAP" else (4,)
            if len(tokens) not in counts or not tokens[0].isdigit():
                raise self.garbled(line, tokens)
            nodes = tuple(self.node(token, line) for token in tokens[1:-1])
            unit = "*C_UNIT" if section == "*CAP" else "*R_UNIT"
            element = Element(nodes, self.value(tokens[-1], unit, line), line)
            (self.net.capacitors if section == "*CAP" else self.net.resistors).append(element)
        else:
            raise self.garbled(line, tokens)

    def connection(self, line, tokens):
        kind = tokens[0]
        if kind == "*N":
            # an internal node's coordinates carry nothing electrical
            if len(tokens) != 5 or tokens[2] != "*C" or not all(NUMBER.fullmatch(token) for token in tokens[3:]):
                raise self.garbled(line, tokens)
            self.node(tokens[1], line)
            return
        # the driving cell (*D) is the one attribute OpenRCX writes
        if kind not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            raise self.garbled(line, tokens)
        if tokens[3:] and (kind == "*P" or len(tokens) != 5 or tokens[3] != "*D"):
            raise self.garbled(line, tokens)
        cell = self.plain(tokens[4], line) if tokens[3:] else None
        name, suffix = self.node(tokens[1], line)
        if kind == "*P":
            if suffix is not None:
                raise SpefError(f"{self.where(line)}: *P {tokens[1]} names a pin, not a port")
            self.net.ports.append((name, line))
        else:
            if suffix is None:
                raise SpefError(f"{self.where(line)}: *I {tokens[1]} has no pin")
            self.net.pins.append((name, suffix, cell, line))

    def read(self, text):
        for line, tokens in _spef_lines(text, self.path):
            if KEYWORD.fullmatch(tokens[0]) and not (self.section == "*CONN" and tokens[0] in ("*P", "*I", "*N")):
                self.statement(line, tokens)
            elif not self.started:
                raise SpefError(f"{self.where(line)}: not a SPEF file, *SPEF expected first")
            else:
                self.entry(line, tokens)
        if self.net is not None:
            raise SpefError(f"{self.path}: ends inside *D_NET {self.net.name} (line {self.net.line})")
        if not self.spef.nets:
            raise SpefError(f"{self.path}: no *D_NET")
        return self.spef


def read_spef(path):
    return _SpefReader(path).read(_read(path, "SPEF"))


# ==============================================================================
# Structural Verilog
# ==============================================================================

def _net(module, instance, pin):
    """The net bit on a pin, None when the pin is left open."""
    parts = instance.pins[pin]
    if not parts:
        return None
    kind, name, span, line = parts[0]
    where = f"{module.path}:{line}"
    if len(parts) > 1 or (span is not None and span[0] != span[1]):
        raise SpefError(f"{where}: connection of {instance.name}.{pin} is wider than one bit")
    if kind == "constant":
        raise SpefError(f"{where}: connection '{name}' of {instance.name}.{pin} is not read")
    if name not in module.ranges:
        raise SpefError(f"{where}: net {name} is not declared")
    if span is None:
        if module.ranges[name] is not None:
            raise SpefError(f"{where}: whole bus {name} on a pin is not read")
        return name
    bit = f"{name}[{span[0]}]"
    if module.ranges[name] is None or bit not in module.bits(name):
        raise SpefError(f"{where}: {bit} is not a declared bus bit")
    return bit


def read_verilog(path, top):
    """The top module of a flat netlist with one net bit or none on each pin."""
    try:
        modules = parse_netlist(_read(path, "Verilog"), path)
    except ErcError as error:
        raise SpefError(str(error)) from None
    if top not in modules:
        raise SpefError(f"{path}: no module {top} (modules: {', '.join(modules)})")

    module = modules[top]
    if module.assigns:
        raise SpefError(f"{path}:{module.assigns[0][0]}: 'assign' is not read")
    for instance in module.instances:
        if instance.cell in modules:
            raise SpefError(f"{path}:{instance.line}: {instance.name} is a {instance.cell} module; "
                            "hierarchical netlists are not read")
        for pin in instance.pins:
            _net(module, instance, pin)
    return module


# ==============================================================================
# Cell ports
# ==============================================================================

def read_cell_ports(paths):
    """Port order of every .subckt in the given SPICE files."""
    ports = {}
    for path in paths:
        path = Path(path)
        lines = _read(path, "SPICE").splitlines()
        found = 0
        for number, text in enumerate(lines, 1):
            if not text.lower().startswith(".subckt"):
                continue
            words = text.split()[1:]
            following = number
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            if not words:
                raise SpefError(f"{path}:{number}: .subckt without a name")
            cell, names = words[0], []
            for word in words[1:]:
                if word.lower() == "params:" or "=" in word:
                    break
                names.append(word)
            if cell in ports and ports[cell] != names:
                raise SpefError(f"{path}:{number}: {cell} is declared again with other ports")
            ports[cell] = names
            found += 1
        if not found:
            raise SpefError(f"{path}: no .subckt line")
    return ports


# ==============================================================================
# Nodes
# ==============================================================================

def _spice(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _describe(key):
    kind = key[0]
    if kind == "net":
        return f"net {key[1]}"
    return f"{'pin' if kind == 'pin' else 'node'} {key[1]}:{key[2]}"


class _Nodes:
    """SPICE node names, refused when two nodes would share one."""

    def __init__(self):
        self.owners = {}

    def __call__(self, key):
        if key[0] == "net":
            text = _spice(key[1])
        else:
            text = f"{_spice(key[1])}__{_spice(key[2])}"
        # ngspice folds case
        lower = text.lower()
        if lower in GROUND_NAMES:
            raise SpefError(f"{_describe(key)} would become the ground node {text}")
        owner = self.owners.setdefault(lower, key)
        if owner != key:
            raise SpefError(f"{_describe(owner)} and {_describe(key)} would both become SPICE node {text}")
        return text


class _Joins:
    """Union-find over the nodes of one net."""

    def __init__(self):
        self.parent = {}

    def root(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


# ==============================================================================
# Block
# ==============================================================================

@dataclass
class Block:
    name: str
    ports: list
    lines: list
    nets: int = 0
    direct: int = 0
    resistors: int = 0
    shorts: int = 0
    capacitors: int = 0
    couplings: int = 0
    mirrored: int = 0
    farads: float = 0.0
    instances: int = 0
    left_out: dict = field(default_factory=dict)
    open_pins: int = 0


def _value(number):
    return f"{number:.9g}"


class _Builder:

    def __init__(self, spef, module, cells, supplies):
        self.spef, self.module, self.cells, self.supplies = spef, module, cells, supplies
        self.ports = [bit for port in module.ports for bit in module.bits(port)]
        self.nets = {bit for name in module.ranges for bit in module.bits(name)}
        self.instances = {instance.name: instance for instance in module.instances}
        self.pins = {instance.name: {pin: _net(module, instance, pin) for pin in instance.pins}
                     for instance in module.instances}
        self.nodes = _Nodes()
        self.net_pins = {}
        for instance, pins in self.pins.items():
            for pin, net in pins.items():
                if net is not None:
                    self.net_pins.setdefault(net, []).append((instance, pin))
        self.couplings = {}
        self.foreign = []
        self.owned = {}

    def where(self, line):
        return f"{self.spef.path}:{line}"

    def locate(self, node, line):
        """The node key and the net that owns it."""
        name, suffix = node
        verilog = self.module.path
        if suffix is None:
            if name in self.nets:
                return ("net", name), name
            raise SpefError(f"{self.where(line)}: {name} is no net or port of {verilog}")
        pins = self.pins.get(name)
        internal = suffix.isdigit() and name in self.nets
        if pins is not None and suffix in pins:
            if internal:
                raise SpefError(f"{self.where(line)}: {name}:{suffix} is both a pin and a node of net {name}")
            net = pins[suffix]
            if net is None:
                raise SpefError(f"{self.where(line)}: pin {name}:{suffix} is left open in {verilog}")
            key = ("pin", name, suffix) if net in self.spef.nets else ("net", net)
            return key, net
        if internal:
            return ("internal", name, suffix), name
        if pins is not None:
            raise SpefError(f"{self.where(line)}: instance {name} has no pin {suffix} connected in {verilog}")
        raise SpefError(f"{self.where(line)}: {name}:{suffix} is on no instance or net of {verilog}")

    def own(self, dnet, node, line):
        key, net = self.locate(node, line)
        if net != dnet.name:
            raise SpefError(f"{self.where(line)}: {_describe(key)} is on net {net}, not on {dnet.name}")
        return key

    def connections(self, dnet):
        """The port and pin nodes of a D_NET, checked against the Verilog."""
        keys = []
        for port, line in dnet.ports:
            if port not in self.ports:
                raise SpefError(f"{self.where(line)}: {port} is no port of {self.module.path}")
            if port != dnet.name:
                raise SpefError(f"{self.where(line)}: port {port} is not on net {dnet.name}")
            keys.append(("net", port))
        if dnet.name in self.ports and not dnet.ports:
            raise SpefError(f"{self.where(dnet.line)}: port {dnet.name} is not in the *CONN of its *D_NET")

        listed = set()
        for instance, pin, cell, line in dnet.pins:
            key = self.own(dnet, (instance, pin), line)
            if (instance, pin) in listed:
                raise SpefError(f"{self.where(line)}: pin {instance}:{pin} twice")
            listed.add((instance, pin))
            verilog_cell = self.instances[instance].cell
            if cell is not None and cell != verilog_cell:
                raise SpefError(f"{self.where(line)}: {instance} is a {cell} here but a {verilog_cell} "
                                f"in {self.module.path}")
            keys.append(key)
        for instance, pin in self.net_pins.get(dnet.name, []):
            if (instance, pin) not in listed:
                line = self.instances[instance].line
                raise SpefError(f"{self.where(dnet.line)}: pin {instance}:{pin} of net {dnet.name} "
                                f"({self.module.path}:{line}) is not in the *CONN")
        return keys

    def coupling(self, dnet, element, first, second):
        """True when the capacitor is the mirror of one already written."""
        entries = self.couplings.setdefault(frozenset((first, second)), [])
        others = [entry for entry in entries if entry["net"] != dnet.name and not entry["mirrored"]]
        for entry in others:
            if math.isclose(entry["value"], element.value, rel_tol=MIRROR_TOLERANCE):
                entry["mirrored"] = True
                return True
        if others:
            entry = others[0]
            raise SpefError(f"{self.where(element.line)}: coupling {_describe(first)} to {_describe(second)} "
                            f"is {element.value:g} F here but {entry['value']:g} F at line {entry['line']}")
        entries.append({"net": dnet.name, "value": element.value, "line": element.line, "mirrored": False})
        return False

    def dnet(self, dnet, block):
        if dnet.name not in self.nets:
            raise SpefError(f"{self.where(dnet.line)}: net {dnet.name} is not in {self.module.path}")
        lines = [f"* D_NET {dnet.name}"]
        joins = _Joins()
        owned = set(self.connections(dnet))

        resistors = []
        for element in dnet.resistors:
            first, second = (self.own(dnet, node, element.line) for node in element.nodes)
            if first == second:
                raise SpefError(f"{self.where(element.line)}: resistor from {_describe(first)} to itself")
            owned.update((first, second))
            joins.join(first, second)
            ohms = element.value
            if ohms == 0:
                ohms = SHORT_OHMS
                block.shorts += 1
            resistors.append((first, second, ohms))

        # The *D_NET total is not compared with the *CAP sum, because a coupling
        # capacitor may be listed in only one of its two nets.
        capacitors = []
        for element in dnet.capacitors:
            located = [self.locate(node, element.line) for node in element.nodes]
            mine = [key for key, net in located if net == dnet.name]
            if not mine:
                raise SpefError(f"{self.where(element.line)}: no node of this capacitor is on net {dnet.name}")
            owned.update(mine)
            if len(located) == 1:
                capacitors.append((located[0][0], None, element.value))
                continue
            if located[0][0] == located[1][0]:
                raise SpefError(f"{self.where(element.line)}: capacitor from {_describe(located[0][0])} to itself")
            self.foreign += [(key, net, element.line) for key, net in located if net != dnet.name]
            if len(mine) == 1 and self.coupling(dnet, element, located[0][0], located[1][0]):
                block.mirrored += 1
                continue
            capacitors.append((located[0][0], located[1][0], element.value))

        # no *RES: a star of shorts on the net node
        net_node = ("net", dnet.name)
        if not dnet.resistors:
            for key in sorted(owned - {net_node}):
                resistors.append((key, net_node, SHORT_OHMS))
                block.shorts += 1
        else:
            roots = {}
            for key in sorted(owned):
                roots.setdefault(joins.root(key), key)
            if len(roots) > 1:
                first, second = list(roots.values())[:2]
                raise SpefError(f"{self.where(dnet.line)}: in *D_NET {dnet.name}, {_describe(first)} and "
                                f"{_describe(second)} are not joined through *RES")
        self.owned[dnet.name] = owned

        for first, second, ohms in resistors:
            block.resistors += 1
            lines.append(f"R{block.resistors} {self.nodes(first)} {self.nodes(second)} {_value(ohms)}")
        for first, second, farads in capacitors:
            block.capacitors += 1
            block.farads += farads
            other = "0" if second is None else self.nodes(second)
            if second is not None:
                block.couplings += 1
            lines.append(f"C{block.capacitors} {self.nodes(first)} {other} {_value(farads)}")
        block.nets += 1
        block.lines += lines

    def instance(self, instance, block):
        ports = self.cells.get(instance.cell)
        pins = self.pins[instance.name]
        if ports is None:
            signals = [pin for pin, net in pins.items() if net is not None and pin not in self.supplies]
            if signals:
                raise SpefError(f"{self.module.path}:{instance.line}: cell {instance.cell} of {instance.name} has "
                                f"no subcircuit, and pin {signals[0]} carries a signal")
            block.left_out[instance.cell] = block.left_out.get(instance.cell, 0) + 1
            return
        for pin in pins:
            if pin not in ports:
                raise SpefError(f"{self.module.path}:{instance.line}: {instance.cell} has no port {pin} "
                                f"(its subcircuit has {' '.join(ports)})")
        nodes = []
        for port in ports:
            net = pins.get(port)
            if net is not None:
                key = ("pin", instance.name, port) if net in self.spef.nets else ("net", net)
            elif port in self.supplies and port not in pins:
                key = ("net", self.supplies[port])
            else:
                key = ("pin", instance.name, port)
                block.open_pins += 1
            nodes.append(self.nodes(key))
        block.instances += 1
        block.lines.append(f"X{_spice(instance.name)} {' '.join(nodes)} {instance.cell}")

    def build(self, ports):
        module = self.module
        globals_ = [node for node in dict.fromkeys(self.supplies.values()) if node not in self.ports]
        order = list(ports) if ports is not None else self.ports + globals_
        if sorted(order) != sorted(self.ports + globals_):
            raise SpefError(f"port order '{' '.join(order)}' must hold exactly "
                            f"{' '.join(self.ports + globals_)}")
        if self.spef.design is not None and self.spef.design != module.name:
            raise SpefError(f"{self.spef.path}: *DESIGN is {self.spef.design}, not {module.name}")
        for port in self.spef.ports:
            if port not in self.ports:
                raise SpefError(f"{self.where(self.spef.ports[port])}: {port} is no port of {module.path}")

        block = Block(module.name, [self.nodes(("net", port)) for port in order], [])
        for dnet in self.spef.nets.values():
            self.dnet(dnet, block)
        used = set(self.net_pins) | set(self.ports)
        for key, net, line in self.foreign:
            if net in self.spef.nets:
                reached = key in self.owned[net]
            else:
                reached = key[0] == "net" and net in used
            if not reached:
                raise SpefError(f"{self.where(line)}: coupling node {_describe(key)} of net {net} "
                                "is on no other element")
        block.direct = len(used - set(self.spef.nets))

        block.lines.append("* instances")
        names = {}
        for instance in module.instances:
            element = f"X{_spice(instance.name)}".lower()
            if names.setdefault(element, instance.name) != instance.name:
                raise SpefError(f"{module.path}:{instance.line}: instances {names[element]} and "
                                f"{instance.name} would both become {element}")
            self.instance(instance, block)
        return block


def build(spef, module, cells, supplies=None, ports=None):
    """The block subcircuit of a read SPEF, Verilog module and cell port lists."""
    return _Builder(spef, module, cells, SUPPLIES if supplies is None else supplies).build(ports)


def text(block, header=()):
    lines = [*(f"* {line}" for line in header), f".subckt {block.name} {' '.join(block.ports)}",
             *block.lines, f".ends {block.name}"]
    return "\n".join(lines) + "\n"


def summary(block):
    left_out = ", ".join(f"{cell} {count}" for cell, count in sorted(block.left_out.items()))
    return (f"{block.name}: {block.nets} D_NETs, {block.direct} nets wired directly, "
            f"{block.resistors} resistors ({block.shorts} shorts), {block.capacitors} capacitors "
            f"({block.couplings} coupling, {block.mirrored} mirror copies dropped), "
            f"{block.farads * 1e15:.4f} fF in total, {block.instances} instances, "
            f"{sum(block.left_out.values())} physical-only left out{f' ({left_out})' if left_out else ''}, "
            f"{block.open_pins} pins open")


def write(spef_path, verilog_path, top, cell_paths, output, supplies=None, ports=None):
    spef = read_spef(spef_path)
    module = read_verilog(verilog_path, top)
    block = build(spef, module, read_cell_ports(cell_paths), supplies, ports)
    header = [f"{top}: routed wiring of {spef_path} and instances of {verilog_path}, written by lustick/spef.py",
              f"cells from {' '.join(str(path) for path in cell_paths)}"]
    write_text(output, text(block, header))
    return block


# ==============================================================================
# Command line
# ==============================================================================

def _supplies(pairs):
    if not pairs:
        return None
    supplies = {}
    for pair in pairs:
        pin, _, node = pair.partition("=")
        if not pin or not node:
            raise SpefError(f"--supply {pair}: PIN=NODE expected")
        supplies[pin] = node
    return supplies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustick.spef",
                                     description="Write a routed block's SPEF and Verilog as one SPICE subcircuit.")
    parser.add_argument("spef", type=Path)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--top", required=True, help="the Verilog module, and the subcircuit name")
    parser.add_argument("--cells", type=Path, nargs="+", required=True, help="SPICE files of the cells")
    parser.add_argument("--supply", action="append", metavar="PIN=NODE",
                        help="a supply pin and its block node; default VDD=VDD and VSS=VSS")
    parser.add_argument("--ports", help="subcircuit port order, separated by spaces")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        block = write(args.spef, args.verilog, args.top, args.cells, args.output,
                      _supplies(args.supply), args.ports.split() if args.ports else None)
    except SpefError as error:
        print(f"lustick.spef: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lustick.spef: cannot write {args.output} ({error.strerror})", file=sys.stderr)
        return 1
    print(f"lustick.spef: {summary(block)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
