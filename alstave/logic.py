import itertools
import re
from functools import lru_cache

from alstave import AlstaveError

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!'&*|+^()])|(?P<const>[01]))")


def _tokens(text):
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise AlstaveError(f"function {text!r}: not understood at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    return tokens


class _Parser:
    """Liberty's function grammar: ! and ' invert, ^ is xor, & * or a space is and, | + is or."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, why):
        raise AlstaveError(f"function {self.text!r}: {why}")

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            kind, value = self.peek()
            if value in ("&", "*"):
                self.take()
            elif not (kind in ("name", "const") or value in ("!", "(")):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        kind, value = self.take()
        if value == "!":
            tree = ("not", self.unary())
        elif value == "(":
            tree = self.either()
            if self.take()[1] != ")":
                self.fail("unbalanced parentheses")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value == "1")
        else:
            self.fail(f"unexpected {value!r}" if value else "ends early")
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree


@lru_cache(maxsize=None)
def parse(text):
    """The expression tree of a Liberty function, as nested tuples."""
    return _Parser(text).parse()


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def _value(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _value(tree[1], levels)
    left, right = _value(tree[1], levels), _value(tree[2], levels)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def evaluate(text, levels):
    """The value of a Liberty function for a dict of pin levels (0 or 1, or bools)."""
    tree = parse(text)
    missing = sorted(names(tree) - set(levels))
    if missing:
        raise AlstaveError(f"function {text!r}: no level for {', '.join(missing)}")
    return int(_value(tree, {pin: bool(level) for pin, level in levels.items()}))


def sensitising_states(function, inputs, related, sense, when=""):
    """Levels of the other inputs under which a change of related moves the output in the
    arc's sense, and that its when allows, as tuples of (pin, level)."""
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = tuple(zip(others, levels))
        if when and not evaluate(when, dict(state)):
            continue
        low = evaluate(function, dict(state) | {related: 0})
        high = evaluate(function, dict(state) | {related: 1})
        if low == high:
            continue
        if sense == "positive_unate" and not high:
            continue
        if sense == "negative_unate" and high:
            continue
        states.append(state)
    return states


def slowest(delays):
    """The state with the largest delay, from a dict of state to delay; ties go to the first."""
    if not delays:
        raise AlstaveError("no side state to choose from")
    return max(delays, key=lambda state: delays[state])
