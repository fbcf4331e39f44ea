"""Boolean functions of a cell, written as Liberty writes them: ! & | ^, parentheses, 0 and 1."""

import itertools
import re

from birow.errors import BirowError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class Function:
    """A parsed expression. tree is (op, operands...) with op one of not, and, or, xor, pin, const."""

    def __init__(self, tree, text):
        self.tree = tree
        self.text = text

    @property
    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def value(self, levels):
        def walk(node):
            op = node[0]
            if op == "pin":
                return levels[node[1]]
            if op == "const":
                return node[1]
            if op == "not":
                return 1 - walk(node[1])
            values = [walk(child) for child in node[1:]]
            if op == "and":
                return int(all(values))
            if op == "or":
                return int(any(values))
            return sum(values) % 2

        return walk(self.tree)

    def liberty(self):
        return _write(self.tree, {"not": "!", "and": "&", "or": "|", "xor": "^"})

    def verilog(self):
        return _write(self.tree, {"not": "~", "and": "&", "or": "|", "xor": "^"})


def _write(node, symbols):
    op = node[0]
    if op == "pin":
        return node[1]
    if op == "const":
        return f"1'b{node[1]}" if symbols["not"] == "~" else str(node[1])
    if op == "not":
        return symbols["not"] + _write(node[1], symbols)
    return "(" + f" {symbols[op]} ".join(_write(child, symbols) for child in node[1:]) + ")"


def parse(text, where):
    """Parse text; where names the file and field for an error."""
    tokens = []
    at = 0
    text = str(text)
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise BirowError(where[0], f"field '{where[1]}': cannot read {text[at:].strip()!r} in {text!r}")
        tokens.append(match.group(1) and ("pin", match.group(1)) or match.group(2) and ("const", int(match.group(2)))
                      or ("op", match.group(3)))
        at = match.end()
    position = 0

    def fail(message):
        raise BirowError(where[0], f"field '{where[1]}': {message} in {text!r}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    # lowest binding first: | then ^ then &, as Liberty reads them
    def level(ops):
        if not ops:
            return unary()
        op, name = ops[0]
        operands = [level(ops[1:])]
        while peek() == ("op", op):
            take()
            operands.append(level(ops[1:]))
        return operands[0] if len(operands) == 1 else (name, *operands)

    def unary():
        token = peek()
        if token is None:
            fail("the expression ends early")
        take()
        if token == ("op", "!"):
            return ("not", unary())
        if token == ("op", "("):
            inner = level(ORDER)
            if take_if(")") is None:
                fail("a '(' is not closed")
            return inner
        if token[0] in ("pin", "const"):
            return token
        fail(f"unexpected {token[1]!r}")

    def take_if(symbol):
        if peek() == ("op", symbol):
            return take()
        return None

    ORDER = [("|", "or"), ("^", "xor"), ("&", "and")]
    if not tokens:
        fail("empty")
    tree = level(ORDER)
    if position != len(tokens):
        fail(f"unexpected {tokens[position][1]!r}")
    return Function(tree, text)


def states(pins):
    """Every assignment of 0 and 1 to pins, in counting order."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
