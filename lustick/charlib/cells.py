# ==============================================================================
# lustick/charlib/cells.py : what characterisation needs of each cell
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..loads import LoadError, read_limits

FF = 1e-15


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    discharge: dict          # input levels, 1 high, under which this output falls


@dataclass(frozen=True)
class DynamicCell:
    """A DyCML or H-DyCML gate: data pairs in, a pair out, CLK in and CLKO out."""

    name: str
    ports: tuple             # subcircuit order
    clock: str
    completion: str
    pairs: tuple             # (true, complement) data inputs
    outputs: tuple
    legal: str
    pin_bench: str           # prints NAME_ff, the charge over swing of each input
    supplies: tuple = ("VDD", "VSS")
    area_um2: float = 0.0
    max_capacitance_ff: dict = field(default_factory=dict)

    @property
    def data_pins(self):
        return tuple(pin for pair in self.pairs for pin in pair)

    def output(self, name):
        for output in self.outputs:
            if output.name == name:
                return output
        raise CellError(f"{self.name}: no output {name}")

    def falling_output(self, pin):
        """The output that falls while PIN sits low, the other inputs at their pair's other level."""
        for output in self.outputs:
            if output.discharge.get(pin) == 0:
                return output
        raise CellError(f"{self.name}: no output falls while {pin} is low")


# ==============================================================================
# Cells
# ==============================================================================

BUFFER = DynamicCell(
    name       = "lustick_dycml_buf_1",
    ports      = ("A", "A_N", "CLK", "CLKO", "Y", "Y_N", "VDD", "VSS"),
    clock      = "CLK",
    completion = "CLKO",
    pairs      = (("A", "A_N"),),
    outputs    = (
        Output("Y",   "(A | !CLK)",   {"A": 0, "A_N": 1}),
        Output("Y_N", "(A_N | !CLK)", {"A": 1, "A_N": 0}),
    ),
    legal      = "A ^ A_N",
    pin_bench  = "benches/buf_pins.sp",
)

CELLS = {cell.name: cell for cell in (BUFFER,)}
PHYSICAL = ("lustick_tap", "lustick_fill_1", "lustick_fill_2", "lustick_fill_4")


# ==============================================================================
# Values read from the cell's own views
# ==============================================================================

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


def lef_area(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise CellError(f"{path}: {error.strerror or error}") from None
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise CellError(f"{path}: {len(sizes)} SIZE lines, expected one")
    width, height = (float(value) for value in sizes[0])
    return width * height


def subcircuit_ports(path, name):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise CellError(f"{path}: {error.strerror or error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CellError(f"{path}: no .subckt {name}")


def load(name, root="."):
    """The cell's description with its area and output limits, checked against its netlist."""
    if name not in CELLS:
        raise CellError(f"{name}: not a characterised cell; known: {', '.join(CELLS)}")
    cell = CELLS[name]
    root = Path(root)

    ports = subcircuit_ports(root / "build" / "netlist" / f"{name}.spice", name)
    if ports != cell.ports:
        raise CellError(f"{name}: the netlist's ports are {' '.join(ports)}, "
                        f"not {' '.join(cell.ports)}")

    try:
        limits, _ = read_limits(root / "cells" / name / f"{name}.py")
    except LoadError as error:
        raise CellError(str(error)) from None
    outputs = [output.name for output in cell.outputs] + [cell.completion]
    missing = [port for port in outputs if port not in limits]
    if missing:
        raise CellError(f"{name}: no max_capacitance for {', '.join(missing)}")

    area = lef_area(root / "build" / "lef" / f"{name}.lef")
    return DynamicCell(**{**cell.__dict__, "area_um2": area,
                          "max_capacitance_ff": {port: limits[port] for port in outputs}})
