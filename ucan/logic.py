"""Boolean functions in Liberty's syntax: parsing, evaluation and the Verilog form."""

import itertools
import re

# Liberty writes AND as & or *, OR as | or +, XOR as ^ and NOT as a leading !
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&*|+^()]))")


class LogicError(Exception):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:]}' in function '{text}'")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        else:
            tokens.append(("operator", {"*": "&", "+": "|"}.get(operator, operator)))
        position = match.end()
    return tokens


class _Parser:
    """Precedence as in Liberty and OpenSTA, from loosest: |, &, ^, then !."""

    LEVELS = ("|", "&", "^")

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self._binary(0)
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected '{self.tokens[self.position][1]}' in function '{self.text}'")
        return tree

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _binary(self, level):
        if level == len(self.LEVELS):
            return self._unary()
        operator = self.LEVELS[level]
        terms = [self._binary(level + 1)]
        while self._peek() == ("operator", operator):
            self.position += 1
            terms.append(self._binary(level + 1))
        return terms[0] if len(terms) == 1 else (operator, *terms)

    def _unary(self):
        kind, value = self._peek()
        if kind is None:
            raise LogicError(f"function '{self.text}' ends early")
        self.position += 1
        if (kind, value) == ("operator", "!"):
            return ("!", self._unary())
        if (kind, value) == ("operator", "("):
            tree = self._binary(0)
            if self._peek() != ("operator", ")"):
                raise LogicError(f"missing ')' in function '{self.text}'")
            self.position += 1
            return tree
        if kind in ("name", "constant"):
            return (kind, value)
        raise LogicError(f"unexpected '{value}' in function '{self.text}'")


def parse(text):
    return _Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, state):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in state:
            raise LogicError(f"no value for pin {tree[1]}")
        return int(bool(state[tree[1]]))
    if kind == "constant":
        return tree[1]
    values = [evaluate(branch, state) for branch in tree[1:]]
    if kind == "!":
        return 1 - values[0]
    if kind == "&":
        return int(all(values))
    if kind == "|":
        return int(any(values))
    return sum(values) % 2


def verilog(tree, top=True):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "!":
        return "~" + verilog(tree[1], top=False)
    text = f" {kind} ".join(verilog(branch, top=False) for branch in tree[1:])
    return text if top else f"({text})"


def states(pins):
    """Every assignment of the pins, the first pin as the most significant bit."""
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def circuit(start, successors):
    """Closed walk from start that takes every edge of a balanced, connected digraph exactly once
    (Hierholzer), each node's edges in the order that successors gives them."""
    unused, stack, path = {}, [start], []
    while stack:
        here = stack[-1]
        if here not in unused:
            unused[here] = list(reversed(successors(here)))
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return path


def walk(count):
    """States (as bit tuples) of a closed walk through every one-input change of every state."""
    path = circuit(0, lambda state: [state ^ (1 << bit) for bit in range(count)])
    return [tuple((state >> (count - 1 - bit)) & 1 for bit in range(count)) for state in path]


def when(state):
    """Liberty's when for one state of the named pins, as the kit writes it (!A&B)."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sdf_cond(state):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())
