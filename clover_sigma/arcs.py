import itertools
import re
from dataclasses import dataclass

from .errors import InputError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class Expression:
    """A Liberty boolean function or when condition."""

    def __init__(self, text, where=""):
        self.text = text.strip().strip('"')
        self.where = where
        self.tokens = self._tokens()
        self.position = 0
        self.tree = self._or() if self.tokens else ("const", True)
        if self.position != len(self.tokens):
            self._fail("unexpected text")

    def _fail(self, reason):
        raise InputError(f"{self.where}: cannot read '{self.text}': {reason}")

    def _tokens(self):
        tokens = []
        for name, constant, other in _TOKEN.findall(self.text):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("const", constant == "1"))
            elif other.strip():
                if other not in "!'&*|+^()":
                    self._fail(f"unknown operator {other}")
                tokens.append(("op", other))
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._unary())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                node = ("and", node, self._unary())   # juxtaposition is AND
            else:
                return node

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                self._fail("unbalanced parentheses")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        else:
            self._fail("missing operand")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    @property
    def names(self):
        found = []

        def walk(node):
            if node[0] == "name":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "name":
                if node[1] not in levels:
                    self._fail(f"no level for {node[1]}")
                return bool(levels[node[1]])
            if kind == "not":
                return not value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return value(self.tree)


@dataclass(frozen=True)
class Segment:
    """One side state of one timing group: the related pin rises, then falls."""
    pin: str
    related_pin: str
    group_index: int
    side: tuple              # ((pin, level), ...) of every other input
    output_on_rise: str      # "rise" or "fall": the output edge when the related pin rises

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.related_pin}->{self.pin} [{side}]" if side else f"{self.related_pin}->{self.pin}"


def segments(cell):
    """Every side state that each combinational timing group allows, in a fixed order."""
    found = []
    inputs = cell.inputs
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        function = Expression(pin.function, f"{cell.source}:{pin.line} {cell.name}/{pin.name} function")
        for index, group in enumerate(pin.timing):
            if group.timing_type != "combinational":
                continue
            where = f"{cell.source}:{pin.line} {cell.name}/{pin.name} from {group.related_pin}"
            when = Expression(group.when or "1", f"{where} when")
            others = [name for name in inputs if name != group.related_pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if not when(side | {group.related_pin: 0}):
                    continue
                low = function(side | {group.related_pin: 0})
                high = function(side | {group.related_pin: 1})
                if low == high:
                    continue
                if group.timing_sense == "positive_unate" and not high:
                    continue
                if group.timing_sense == "negative_unate" and high:
                    continue
                found.append(Segment(pin.name, group.related_pin, index, tuple(side.items()), "rise" if high else "fall"))
            if not any(segment.group_index == index and segment.pin == pin.name for segment in found):
                raise InputError(f"{where}: no side state sensitises this timing group")
    return found
