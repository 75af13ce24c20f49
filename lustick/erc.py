# ==============================================================================
# lustick/erc.py : signal level check of a block netlist
# ==============================================================================

import argparse
import ast
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO_ROOT   = Path(__file__).resolve().parents[1]
LEVELS_NAME = "PORT_LEVELS"

# level words
INPUTS    = ("in_dycml", "in_cpl", "in_full")
OUTPUTS   = ("out_dycml", "out_full")
SUPPLY    = "supply"
WORDS     = INPUTS + OUTPUTS + (SUPPLY,)
FULL_ONLY = {"in_cpl": "CPL input", "in_full": "full-swing input"}

# Verilog subset
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*"
                   r"|\d+'[bB][01_]+|\d+|[()\[\]{},;.:=#]", re.DOTALL)
SKIPPED    = re.compile(r"\s|//|/\*")
SIMPLE     = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
SIZED      = re.compile(r"(\d+)'[bB]([01_]+)\Z")
DIRECTIONS = ("input", "output", "inout")
KEYWORDS   = DIRECTIONS + ("module", "endmodule", "wire", "assign")
REFUSED    = ("reg", "logic", "tri", "tri0", "tri1", "wand", "wor", "supply0", "supply1", "integer", "real",
              "parameter", "localparam", "defparam", "genvar", "generate", "always", "initial", "assert",
              "function", "task", "specify", "primitive", "macromodule", "begin", "end")


class ErcError(Exception):
    pass


class LevelError(Exception):
    pass


# ==============================================================================
# Port levels of a cell source
# ==============================================================================

def read_levels(path):
    """PORT_LEVELS of a cell source, as port name to level word.

    The source is parsed, not run, because it imports Hdl21 from its own venv.
    Unknown words are kept, so that the check can name the pin that has one.
    """
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    except (OSError, SyntaxError, UnicodeDecodeError, ValueError) as error:
        raise LevelError(f"{path}: {error}") from None

    found = None
    for statement in tree.body:
        if (isinstance(statement, ast.Assign) and len(statement.targets) == 1
                and isinstance(statement.targets[0], ast.Name) and statement.targets[0].id == LEVELS_NAME):
            found = statement
    if found is None:
        raise LevelError(f"{path}: no {LEVELS_NAME}")
    where = f"{path}:{found.lineno}"
    if not isinstance(found.value, ast.Dict):
        raise LevelError(f"{where}: {LEVELS_NAME} must be a dict of port name to level word")

    levels = {}
    for key, value in zip(found.value.keys, found.value.values):
        if not all(isinstance(node, ast.Constant) and isinstance(node.value, str) for node in (key, value)):
            raise LevelError(f"{where}: {LEVELS_NAME} must map port names to level words, both strings")
        if key.value in levels:
            raise LevelError(f"{where}: {LEVELS_NAME} gives {key.value} twice")
        levels[key.value] = value.value
    if not levels:
        raise LevelError(f"{where}: {LEVELS_NAME} is empty")
    return levels


# ==============================================================================
# Verilog reading
# ==============================================================================

@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)       # pin: parts, empty when unconnected


@dataclass
class Module:
    name: str
    path: str
    line: int
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)     # net: (msb, lsb), or None for a scalar
    wires: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)    # (line, left parts, right parts)

    def bits(self, name):
        span = self.ranges[name]
        return [name] if span is None else [f"{name}[{index}]" for index in _span(*span)]


def _span(first, last):
    step = 1 if last >= first else -1
    return range(first, last + step, step)


def _tokens(text, path):
    position = 0
    line = 1
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        token = match.group()
        if not SKIPPED.match(token):
            yield token, line
        line += token.count("\n")
        position = match.end()
    if position != len(text):
        raise ErcError(f"{path}:{line}: cannot read '{text[position:position + 20].splitlines()[0]}'")


class _Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(_tokens(text, path))
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def line(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return self.tokens[-1][1] if self.tokens else 1

    def fail(self, message):
        raise ErcError(f"{self.path}:{self.line()}: {message}")

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            self.fail("the file ends early" + (f", '{expected}' expected" if expected else ""))
        if expected is not None and token != expected:
            self.fail(f"'{expected}' expected, '{token}' found")
        self.index += 1
        return token

    def name(self, what):
        token = self.peek()
        if token is not None and SIMPLE.match(token) and token not in KEYWORDS + REFUSED:
            return self.take()
        if token is not None and token.startswith("\\"):
            return self.take()[1:]
        self.fail(f"{what} expected, '{token}' found" if token else f"the file ends early, {what} expected")

    def integer(self):
        token = self.peek()
        if token is None or not token.isdigit():
            self.fail(f"a number expected, '{token}' found")
        return int(self.take())

    def separator(self):
        if self.peek() != ")":
            self.take(",")
            if self.peek() == ")":
                self.fail("')' found after ','")

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        first = self.integer()
        self.take(":")
        last = self.integer()
        self.take("]")
        return first, last

    # --------------------------------------------------------------------------
    # modules
    # --------------------------------------------------------------------------

    def modules(self):
        modules = {}
        while self.peek() is not None:
            if self.peek() != "module":
                self.fail(f"'module' expected, '{self.peek()}' found")
            module = self.module()
            if module.name in modules:
                raise ErcError(f"{self.path}:{module.line}: module {module.name} is defined twice")
            modules[module.name] = module
        if not modules:
            raise ErcError(f"{self.path}: no module")
        return modules

    def module(self):
        line = self.line()
        self.take("module")
        module = Module(self.name("module name"), self.path, line)

        # header, ANSI or not
        if self.peek() == "(":
            self.take("(")
            direction = span = None
            while self.peek() != ")":
                if self.peek() in DIRECTIONS:
                    direction = self.take()
                    if self.peek() == "wire":
                        self.take()
                    span = self.range()
                port_line = self.line()
                port = self.name("port name")
                if port in module.ports:
                    self.fail(f"port {port} is listed twice")
                module.ports.append(port)
                if direction:
                    self.declare(module, port, direction, span, port_line)
                self.separator()
            self.take(")")
        self.take(";")

        while self.peek() != "endmodule":
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule")
            elif token in DIRECTIONS or token == "wire":
                self.declaration(module)
            elif token == "assign":
                self.assignment(module)
            elif token in REFUSED:
                self.fail(f"'{token}' is outside the structural subset read here")
            else:
                self.instance(module)
        self.take("endmodule")

        for port in module.ports:
            if port not in module.directions:
                raise ErcError(f"{self.path}:{module.line}: port {port} of module {module.name} has no direction")

        # Escaped names lose their backslash, so a net \y[1] next to a bus y is refused, not merged.
        bits = set()
        for name in module.ranges:
            for bit in module.bits(name):
                if bit in bits:
                    raise ErcError(f"{self.path}:{module.line}: {bit} of module {module.name} is both a net "
                                   "and a bus bit")
                bits.add(bit)
        return module

    def declare(self, module, name, kind, span, line):
        where = f"{self.path}:{line}"
        if kind in DIRECTIONS:
            if name in module.directions:
                raise ErcError(f"{where}: {name} is given a direction twice")
            if name not in module.ports:
                raise ErcError(f"{where}: {name} is declared {kind} but is not in the port list of {module.name}")
            module.directions[name] = kind
        else:
            if name in module.wires:
                raise ErcError(f"{where}: wire {name} is declared twice")
            module.wires.add(name)
        if name in module.ranges and module.ranges[name] != span:
            raise ErcError(f"{where}: {name} is declared with two widths")
        module.ranges[name] = span

    def declaration(self, module):
        kind = self.take()
        if kind in DIRECTIONS and self.peek() == "wire":
            self.take()
        span = self.range()
        while True:
            line = self.line()
            self.declare(module, self.name("net name"), kind, span, line)
            if self.peek() != ",":
                break
            self.take(",")
        self.take(";")

    def assignment(self, module):
        self.take("assign")
        while True:
            line = self.line()
            left = self.expression()
            self.take("=")
            right = self.expression()
            module.assigns.append((line, left, right))
            if self.peek() != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module):
        line = self.line()
        cell = self.name("cell name")
        if self.peek() == "#":
            self.fail(f"parameters of {cell} are outside the structural subset read here")
        instance = Instance(cell, self.name("instance name"), line)
        if self.peek() == "[":
            self.fail(f"instance array {instance.name} is outside the structural subset read here")
        if any(other.name == instance.name for other in module.instances):
            self.fail(f"instance {instance.name} is defined twice")

        self.take("(")
        while self.peek() != ")":
            if self.peek() != ".":
                self.fail(f"named connections (.PIN(net)) expected on {instance.name}, '{self.peek()}' found")
            self.take(".")
            pin = self.name("pin name")
            if pin in instance.pins:
                self.fail(f"{instance.name}.{pin} is connected twice")
            self.take("(")
            instance.pins[pin] = [] if self.peek() == ")" else self.expression()
            self.take(")")
            self.separator()
        self.take(")")
        self.take(";")
        module.instances.append(instance)

    def expression(self):
        """Bits of a net expression, most significant first."""
        if self.peek() == "{":
            self.take("{")
            parts = self.expression()
            while self.peek() == ",":
                self.take(",")
                parts += self.expression()
            self.take("}")
            return parts

        token = self.peek()
        line = self.line()
        sized = SIZED.match(token or "")
        if sized:
            width, digits = int(sized.group(1)), sized.group(2).replace("_", "")
            if not 0 < len(digits) <= width:
                self.fail(f"constant {token} does not fit its width")
            self.take()
            return [("constant", f"1'b{digit}", None, line) for digit in digits.rjust(width, "0")]

        name = self.name("net name")
        span = None
        if self.peek() == "[":
            self.take("[")
            first = last = self.integer()
            if self.peek() == ":":
                self.take(":")
                last = self.integer()
            self.take("]")
            span = (first, last)
        return [("net", name, span, line)]


def parse_netlist(text, path):
    """Modules of structural Verilog text, by name."""
    return _Reader(text, str(path)).modules()


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ErcError(f"{path}: {error}") from None
    return parse_netlist(text, path)


# ==============================================================================
# Flattening
# ==============================================================================

@dataclass
class Use:
    instance: str
    cell: str
    pin: str = None
    word: str = None
    key: tuple = None
    problem: str = None


@dataclass
class Net:
    drivers: list = field(default_factory=list)    # (label, word)
    supply: bool = False


@dataclass
class Report:
    top: str
    instances: int
    nets: int
    findings: list


class _Design:
    def __init__(self, modules, roots, path):
        self.modules = modules
        self.roots = [Path(root) for root in roots]
        self.path = path
        self.parent = {}
        self.rank = {}
        self.labels = {}
        self.constants = []
        self.uses = []
        self.levels = {}
        self.cells = 0

    # --------------------------------------------------------------------------
    # nets, joined by union and find
    # --------------------------------------------------------------------------

    def net(self, path, bit):
        key = (path, bit)
        if key not in self.parent:
            self.parent[key] = key
            self.rank[key] = (0, len(path), len(self.rank))
            self.labels[key] = "/".join(path + (bit,))
        return key

    def constant(self, value):
        key = (None, len(self.rank))
        self.parent[key] = key
        self.rank[key] = (1, 0, len(self.rank))
        self.labels[key] = value
        self.constants.append(key)
        return key

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.rank[second] < self.rank[first]:
            first, second = second, first
        self.parent[second] = first

    def resolve(self, module, path, parts):
        keys = []
        for kind, name, span, line in parts:
            if kind == "constant":
                keys.append(self.constant(name))
                continue
            where = f"{self.path}:{line}"
            if name not in module.ranges:
                raise ErcError(f"{where}: {name} is not declared in module {module.name}")
            declared = module.ranges[name]
            if span is None:
                keys += [self.net(path, bit) for bit in module.bits(name)]
                continue
            if declared is None:
                raise ErcError(f"{where}: {name} is a scalar, not a vector")
            for index in _span(*span):
                if index not in _span(*declared):
                    raise ErcError(f"{where}: bit {index} is outside {name}[{declared[0]}:{declared[1]}]")
                keys.append(self.net(path, f"{name}[{index}]"))
        return keys

    # --------------------------------------------------------------------------
    # modules and cells
    # --------------------------------------------------------------------------

    def elaborate(self, module, path=(), stack=()):
        if module.name in stack:
            raise ErcError(f"{self.path}:{module.line}: module {module.name} instantiates itself")
        for bit in (bit for port in module.ports for bit in module.bits(port)):
            self.net(path, bit)

        for line, left, right in module.assigns:
            if any(kind == "constant" for kind, *_ in left):
                raise ErcError(f"{self.path}:{line}: a constant cannot be assigned to")
            left, right = self.resolve(module, path, left), self.resolve(module, path, right)
            if len(left) != len(right):
                raise ErcError(f"{self.path}:{line}: assign of {len(right)} bits to {len(left)}")
            for target, source in zip(left, right):
                self.join(target, source)

        for instance in module.instances:
            if instance.cell in self.modules:
                self.submodule(module, path, stack, instance)
            else:
                self.cell(module, path, instance)

    def submodule(self, module, path, stack, instance):
        inner = self.modules[instance.cell]
        inner_path = path + (instance.name,)
        for pin, parts in instance.pins.items():
            where = f"{self.path}:{instance.line}"
            if pin not in inner.directions:
                raise ErcError(f"{where}: module {inner.name} has no port {pin}")
            if not parts:
                continue
            outer = self.resolve(module, path, parts)
            ports = [self.net(inner_path, bit) for bit in inner.bits(pin)]
            if len(outer) != len(ports):
                raise ErcError(f"{where}: {len(outer)} bits on {instance.name}.{pin}, which has {len(ports)}")
            for port, net in zip(ports, outer):
                self.join(port, net)
        self.elaborate(inner, inner_path, stack + (module.name,))

    def cell_levels(self, cell):
        if cell not in self.levels:
            sources = [root / "cells" / cell / f"{cell}.py" for root in self.roots]
            found = [source for source in sources if SIMPLE.match(cell) and source.is_file()]
            if not found:
                self.levels[cell] = f"no cells/{cell}/{cell}.py in {', '.join(str(root) for root in self.roots)}"
            else:
                try:
                    self.levels[cell] = read_levels(found[0])
                except LevelError as error:
                    self.levels[cell] = str(error)
        return self.levels[cell]

    def cell(self, module, path, instance):
        self.cells += 1
        label = "/".join(path + (instance.name,))
        levels = self.cell_levels(instance.cell)
        if isinstance(levels, str):
            self.uses.append(Use(label, instance.cell, problem=levels))
            return

        keys = {}
        for pin, parts in instance.pins.items():
            bits = self.resolve(module, path, parts)
            if len(bits) > 1:
                raise ErcError(f"{self.path}:{instance.line}: {len(bits)} bits on the one-bit pin {label}.{pin}")
            keys[pin] = bits[0] if bits else None
        for pin, word in levels.items():
            self.uses.append(Use(label, instance.cell, pin, word, keys.get(pin)))
        for pin in keys:
            if pin not in levels:
                self.uses.append(Use(label, instance.cell, pin, key=keys[pin],
                                     problem=f"{pin} is not in {LEVELS_NAME} of {instance.cell}"))

    # --------------------------------------------------------------------------
    # checks
    # --------------------------------------------------------------------------

    def check(self, top):
        nets = {}

        def net_of(key):
            return nets.setdefault(self.find(key), Net())

        for port in top.ports:
            for bit in top.bits(port):
                net = net_of(self.net((), bit))
                if top.directions[port] == "input":
                    net.drivers.append((f"port {bit}", "out_full"))
                elif top.directions[port] == "inout":
                    net.supply = True
        for key in self.constants:
            net_of(key).drivers.append((self.labels[key], "out_full"))
        for use in self.uses:
            if use.key is None:
                continue
            net = net_of(use.key)
            if use.problem or use.word not in WORDS:
                continue
            if use.word in OUTPUTS:
                net.drivers.append((f"{use.instance}.{use.pin}", use.word))
            elif use.word == SUPPLY:
                net.supply = True

        findings = []
        for use in self.uses:
            if use.pin is None:
                findings.append(f"{use.instance} ({use.cell}): {use.problem}")
                continue
            where = f"{use.instance}.{use.pin} ({f'net {self.name(use.key)}' if use.key else 'unconnected'})"
            net = nets[self.find(use.key)] if use.key else None
            if use.problem:
                findings.append(f"{where}: {use.problem}")
            elif use.word not in WORDS:
                findings.append(f"{where}: unknown level word '{use.word}' in {LEVELS_NAME} of {use.cell}")
            elif net is None:
                if use.word in INPUTS:
                    findings.append(f"{where}: input is not connected")
            elif use.word != SUPPLY and net.supply:
                findings.append(f"{where}: signal pin on a supply net")
            elif use.word in INPUTS:
                if not net.drivers:
                    findings.append(f"{where}: input has no driver")
                for driver, word in net.drivers:
                    if word == "out_dycml" and use.word in FULL_ONLY:
                        findings.append(f"{where}: {FULL_ONLY[use.word]} driven by DyCML output {driver}")

        for key, net in nets.items():
            if len(net.drivers) > 1:
                drivers = ", ".join(driver for driver, _ in net.drivers)
                findings.append(f"net {self.name(key)}: {len(net.drivers)} drivers ({drivers})")

        for port in top.ports:
            if top.directions[port] != "output":
                continue
            for bit in top.bits(port):
                net = nets[self.find(self.net((), bit))]
                if not net.drivers and not net.supply:
                    findings.append(f"port {bit} (net {self.name(self.net((), bit))}): output has no driver")
        return nets, findings

    def name(self, key):
        return self.labels[self.find(key)]


def check(netlist, top=None, roots=(REPO_ROOT,)):
    """Level findings of one block. A netlist that cannot be read raises ErcError."""
    path = Path(netlist)
    modules = read_netlist(path)
    if top is None:
        used = {instance.cell for module in modules.values() for instance in module.instances}
        tops = [name for name in modules if name not in used]
        if not tops:
            raise ErcError(f"{path}: every module is instantiated by another, give --top")
        if len(tops) > 1:
            raise ErcError(f"{path}: {len(tops)} modules are not instantiated ({' '.join(tops)}), give --top")
        top = tops[0]
    elif top not in modules:
        raise ErcError(f"{path}: no module {top}, only {' '.join(modules)}")

    design = _Design(modules, roots, path)
    design.elaborate(modules[top])
    if not design.cells:
        raise ErcError(f"{path}: module {top} holds no cells")
    nets, findings = design.check(modules[top])
    return Report(top, design.cells, len(nets), findings)


# ==============================================================================
# Command line
# ==============================================================================

def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustick.erc",
                                     description="Check the signal levels between the cells of a block netlist.")
    parser.add_argument("netlist", help="structural Verilog")
    parser.add_argument("--top", help="module to check, by default the one that no other module instantiates")
    parser.add_argument("--cells", action="append", type=Path, metavar="DIR",
                        help="folder that holds cells/NAME/NAME.py, searched in the order given"
                             " (default: the repository)")
    args = parser.parse_args(argv)

    try:
        report = check(args.netlist, args.top, args.cells or [REPO_ROOT])
    except ErcError as error:
        print(f"erc: {error}", file=sys.stderr)
        print("erc: FAIL")
        return 1

    print(f"erc: {report.top}: {_count(report.instances, 'instance')}, {_count(report.nets, 'net')} checked")
    for finding in report.findings:
        print(f"erc: {finding}")
    print("erc: FAIL" if report.findings else "erc: PASS")
    return 1 if report.findings else 0


if __name__ == "__main__":
    sys.exit(main())
