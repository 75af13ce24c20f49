# ==============================================================================
# lustick/charlib/libparse.py : a small reader of Liberty groups
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.DOTALL)


class ParseError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)     # simple: value; complex: list of values
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise ParseError(f"{self.kind} ({', '.join(self.names)}): {len(found)} {label} groups, expected one")
        return found[0]


def _tokens(text, path):
    position = 0
    line = 1
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise ParseError(f"{path}:{line}: cannot read '{text[position:match.start()][:20]}'")
        token = match.group()
        if not (token.isspace() or token == "\\\n" or token.startswith("/*") or token.startswith("//")):
            yield token, line
        line += token.count("\n")
        position = match.end()
    if position != len(text):
        raise ParseError(f"{path}:{line}: cannot read the rest")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, path="<liberty>"):
    tokens = list(_tokens(text, path))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise ParseError(f"{path}: ends inside a group")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise ParseError(f"{path}:{line}: '{expected}' expected, '{token}' found")
        index += 1
        return token, line

    def statements(group, top):
        while True:
            if index >= len(tokens):
                if top:
                    return
                raise ParseError(f"{path}: group {group.kind} is not closed")
            token, line = tokens[index]
            if token == "}":
                if top:
                    raise ParseError(f"{path}:{line}: '}}' with no group open")
                take()
                return
            name, line = take()
            mark, _ = take()
            if mark == ":":
                value, _ = take()
                take(";")
                group.attributes[name] = _unquote(value)
            elif mark == "(":
                values = []
                while index < len(tokens) and tokens[index][0] != ")":
                    value, _ = take()
                    if value != ",":
                        values.append(_unquote(value))
                take(")")
                after, _ = take()
                if after == "{":
                    child = Group(name, values)
                    group.groups.append(child)
                    statements(child, False)
                elif after == ";":
                    group.attributes[name] = values
                else:
                    raise ParseError(f"{path}:{line}: '{{' or ';' expected after {name} (...)")
            else:
                raise ParseError(f"{path}:{line}: ':' or '(' expected after {name}")

    root = Group("file", [])
    statements(root, True)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise ParseError(f"{path}: {len(libraries)} library groups, expected one")
    return libraries[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ParseError(f"{path}: {error}") from None
    return parse(text, str(path))


def table(group):
    """The values of a table group as rows of floats."""
    values = group.attributes.get("values")
    if values is None:
        raise ParseError(f"{group.kind} ({', '.join(group.names)}): no values")
    try:
        return [[float(word) for word in text.split(",")] for text in values]
    except ValueError:
        raise ParseError(f"{group.kind}: values that are not numbers") from None
