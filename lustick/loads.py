# ==============================================================================
# lustick/loads.py : load limits from a cell's source
# ==============================================================================

import argparse
import ast
import operator
import sys
from pathlib import Path

from .files import write_text

LIMIT_NAME   = "MAX_CAPACITANCE_FF"
WIRE_NAME    = "WIRE_FF"
FF           = 1e-15

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"max": max, "min": min}


class LoadError(Exception):
    pass


# ==============================================================================
# Source reading
# ==============================================================================

def _value(node, names, where):
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise LoadError(f"{where}: {node.id} is not a number defined above")
        return names[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_value(node.operand, names, where)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, names, where), _value(node.right, names, where))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
            and node.args and not node.keywords):
        return FUNCTIONS[node.func.id](*(_value(arg, names, where) for arg in node.args))
    raise LoadError(f"{where}: only numbers, names, + - * / and max() or min() may give a load")


def _parse(path):
    path = Path(path)
    try:
        return path, ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    except (OSError, SyntaxError, UnicodeDecodeError) as error:
        raise LoadError(f"{path}: {error}") from None


def _assignments(tree):
    for statement in tree.body:
        if (isinstance(statement, ast.Assign) and len(statement.targets) == 1
                and isinstance(statement.targets[0], ast.Name)):
            yield statement.targets[0].id, statement


def read_constants(path):
    """Module-level numbers of a cell source whose names end in _FF.

    The source is parsed, not run, because it imports Hdl21 from its own venv.
    """
    path, tree = _parse(path)
    names = {}
    for name, statement in _assignments(tree):
        if name.endswith("_FF") and name != LIMIT_NAME:
            names[name] = _value(statement.value, names, f"{path}:{statement.lineno}")
    return names


def read_limits(path):
    """Output max_capacitance in fF, and the wire share, from a cell source."""
    path, tree = _parse(path)
    names = {}
    limits = None
    for name, statement in _assignments(tree):
        where = f"{path}:{statement.lineno}"
        if name == LIMIT_NAME:
            if not isinstance(statement.value, ast.Dict):
                raise LoadError(f"{where}: {LIMIT_NAME} must be a dict of output name to fF")
            limits = {}
            for key, node in zip(statement.value.keys, statement.value.values):
                if not (isinstance(key, ast.Constant) and isinstance(key.value, str)):
                    raise LoadError(f"{where}: {LIMIT_NAME} keys must be port names")
                limits[key.value] = _value(node, names, where)
        elif name.endswith("_FF"):
            names[name] = _value(statement.value, names, where)

    if limits is None:
        raise LoadError(f"{path}: no {LIMIT_NAME}")
    if not limits:
        raise LoadError(f"{path}: {LIMIT_NAME} is empty")
    for port, value in limits.items():
        if not value > 0:
            raise LoadError(f"{path}: {LIMIT_NAME}[{port!r}] = {value:g} fF is not positive")
    if WIRE_NAME not in names or not names[WIRE_NAME] > 0:
        raise LoadError(f"{path}: no positive {WIRE_NAME}")
    return limits, names[WIRE_NAME]


# ==============================================================================
# Bench parameters
# ==============================================================================

def parameter_name(port):
    return "cload_" + port.lower()


def bench_parameters(source):
    limits, wire = read_limits(source)
    lines = [f"* load limits of {Path(source).stem}, written by lustick/loads.py from {source}"]
    for port, value in limits.items():
        lines.append(f".param {parameter_name(port):<12} = {value * FF:.6g}")
    lines.append(f".param {'cwire':<12} = {wire * FF:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lustick.loads",
                                     description="Write a cell's output load limits as ngspice parameters.")
    parser.add_argument("source", help="cells/NAME/NAME.py")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = bench_parameters(args.source)
    except LoadError as error:
        print(f"lustick.loads: {error}", file=sys.stderr)
        return 1
    write_text(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
