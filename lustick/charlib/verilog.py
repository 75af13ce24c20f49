# ==============================================================================
# lustick/charlib/verilog.py : behavioural models timed from one Liberty file
# ==============================================================================

import re
from pathlib import Path

from ..files import write_text
from .libparse import ParseError, read, table

# the table entry that a specify delay takes: the middle slew and load
MIDDLE = 2


class VerilogError(Exception):
    pass


def expression(function):
    """A Liberty function as a Verilog expression."""
    if not re.fullmatch(r"[\w\s()!&|^*+']+", function):
        raise VerilogError(f"function '{function}' holds an operator this writer does not know")
    if re.search(r"[\w)]\s+[\w(!]", function):
        raise VerilogError(f"function '{function}': an AND written as a space is not written")
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    if "'" in text:
        raise VerilogError(f"function '{function}': postfix negation is not written")
    return text


def middle(group, name):
    rows = table(group.child(name))
    row = rows[min(MIDDLE, len(rows) - 1)]
    return row[min(MIDDLE, len(row) - 1)]


def picoseconds(value_ns):
    return f"{value_ns:.4f}"


def module(cell, library_path):
    pins = cell.children("pin")
    ports = [pin.names[0] for pin in pins if pin.attributes.get("direction") in ("input", "output")]
    inputs = [pin.names[0] for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.names[0] for pin in pins if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise VerilogError(f"{cell.names[0]}: no output pin")
    name = cell.names[0]

    lines = [
        f"// {name}: behavioural model, written by lustick/charlib/verilog.py",
        f"// from {library_path}; each specify delay is its table's middle entry.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        "",
    ]
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        function = pin.attributes.get("function")
        if function is None:
            raise VerilogError(f"{name}/{pin.names[0]}: no function")
        lines.append(f"  assign {pin.names[0]} = {expression(function)};")

    lines += ["", "  specify"]
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        rise = fall = None
        related = set()
        for timing in pin.children("timing"):
            related.add(timing.attributes.get("related_pin"))
            if timing.children("cell_rise"):
                rise = middle(timing, "cell_rise")
            if timing.children("cell_fall"):
                fall = middle(timing, "cell_fall")
        if len(related) != 1 or rise is None or fall is None:
            raise VerilogError(f"{name}/{pin.names[0]}: needs one related pin with a rise and a fall delay")
        lines.append(f"    ({related.pop()} => {pin.names[0]}) = ({picoseconds(rise)}, {picoseconds(fall)});")
    for pin in pins:
        if pin.attributes.get("direction") != "input":
            continue
        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type")
            clock = timing.attributes.get("related_pin")
            if kind == "setup_rising":
                value = table(timing.child("fall_constraint"))[0]
                lines.append(f"    $setup(negedge {pin.names[0]}, posedge {clock}, "
                             f"{picoseconds(value[len(value) // 2])});")
            elif kind == "hold_falling":
                value = table(timing.child("rise_constraint"))[0]
                lines.append(f"    $hold(negedge {clock}, posedge {pin.names[0]}, "
                             f"{picoseconds(value[len(value) // 2])});")
            else:
                raise VerilogError(f"{name}/{pin.names[0]}: no Verilog form for {kind}")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(library_path, folder):
    try:
        library = read(library_path)
    except ParseError as error:
        raise VerilogError(str(error)) from None
    written = []
    for cell in library.children("cell"):
        if cell.attributes.get("is_physical_only") == "true":
            continue
        path = Path(folder) / f"{cell.names[0]}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            write_text(path, module(cell, library_path))
        except ParseError as error:
            raise VerilogError(str(error)) from None
        written.append(path)
    if not written:
        raise VerilogError(f"{library_path}: no cell with logic")
    return written
