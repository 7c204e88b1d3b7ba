# Liberty boolean functions
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", int(constant)))
        elif symbol.strip():
            if symbol not in "!&|^()":
                raise FunctionError(f"unknown symbol {symbol!r} in {text!r}")
            out.append(("op", symbol))
        position = match.end()
    return out


class Parser:
    """Precedence as Liberty's, loosest first: |, &, ^, !."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, value):
        if self.peek() == ("op", value):
            self.index += 1
            return True
        return False

    def parse(self):
        if not self.items:
            raise FunctionError("empty function")
        tree = self.either()
        if self.index != len(self.items):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.take("|"):
            tree = ("|", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.take("&"):
            tree = ("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.unary()
        while self.take("^"):
            tree = ("^", tree, self.unary())
        return tree

    def unary(self):
        if self.take("!"):
            return ("!", self.unary())
        if self.take("("):
            tree = self.either()
            if not self.take(")"):
                raise FunctionError(f"missing ')' in {self.text!r}")
            return tree
        kind, value = self.peek()
        if kind in ("name", "const"):
            self.index += 1
            return (kind, value)
        raise FunctionError(f"expected a pin or a constant in {self.text!r}")


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "name":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return int(values[tree[1]])
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def states(pins):
    """Every assignment of pins, the first pin slowest."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def condition(values):
    """A Liberty when string: 'A&!B'."""
    return "&".join(name if bit else "!" + name for name, bit in values.items())


def sdf_condition(when):
    """A when string 'A&!B' as SDF and Verilog write it: '(A == 1'b1) && (B == 1'b0)'."""
    parts = []
    for term in when.split("&"):
        name = term.lstrip("!")
        parts.append(f"({name} == 1'b{0 if term.startswith('!') else 1})")
    return " && ".join(parts)


def sensitised(tree, pin, inputs):
    """Side states in which pin moves the output, each with its sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = evaluate(tree, {**side, pin: 0})
        high = evaluate(tree, {**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def held(trees, pin, inputs):
    """Side states in which pin toggles and no output of trees moves."""
    others = [name for name in inputs if name != pin]
    return [side for side in states(others)
            if all(evaluate(tree, {**side, pin: 0}) == evaluate(tree, {**side, pin: 1}) for tree in trees)]
