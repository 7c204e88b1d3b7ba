# Liberty reader
import math
import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} {name or ''} groups")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)


def lex(text):
    position = 0
    line = 1
    items = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        position = match.end()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            items.append((token, line))
        line += token.count("\n")
    return items


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    items = lex(text)
    index = 0

    def expect(value):
        nonlocal index
        if index >= len(items) or items[index][0] != value:
            found = items[index] if index < len(items) else ("end of file", "-")
            raise LibertyError(f"line {found[1]}: expected {value!r}, found {found[0]!r}")
        index += 1

    def statement(parent):
        nonlocal index
        name, line = items[index]
        index += 1
        if index < len(items) and items[index][0] == ":":
            index += 1
            value = []
            while index < len(items) and items[index][0] != ";":
                value.append(unquote(items[index][0]))
                index += 1
            expect(";")
            parent.attributes[name] = " ".join(value)
            return
        expect("(")
        args = []
        while index < len(items) and items[index][0] != ")":
            if items[index][0] != ",":
                args.append(unquote(items[index][0]))
            index += 1
        expect(")")
        if index < len(items) and items[index][0] == "{":
            index += 1
            group = Group(name, args)
            while index < len(items) and items[index][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if index < len(items) and items[index][0] == ";":
                index += 1
            parent.attributes.setdefault(name, args)

    top = Group("file", [])
    while index < len(items):
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("not one library group")
    return top.groups[0]


def numbers(text):
    try:
        values = [float(v) for v in re.split(r"[,\s]+", text.strip()) if v]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:40]!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise LibertyError(f"a value is not finite: {text[:40]!r}")
    return values


def read_table(group):
    """(index_1, index_2, values as rows) of a table group."""
    index_1 = numbers(group.get("index_1", [""])[0])
    index_2 = numbers(group.get("index_2", [""])[0])
    rows = [numbers(r) for r in group.get("values", [])]
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise LibertyError(f"{group.kind}: table of {len(rows)} rows does not fit its indices")
    for index in (index_1, index_2):
        if not index or any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{group.kind}: an index does not rise")
    return index_1, index_2, rows


def lookup(table, x, y):
    """Bilinear interpolation in (index_1, index_2, rows); no extrapolation."""
    index_1, index_2, rows = table
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise LibertyError(f"point ({x}, {y}) lies outside the table")

    def bracket(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
