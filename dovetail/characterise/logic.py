"""Liberty function strings: evaluation, unateness and sensitising states."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol.strip():
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    # Liberty precedence: ' and ! bind tightest, then ^, then & (or juxtaposition), then |.
    # The result is a nested tuple tree that evaluate() walks.

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"cannot read function {self.text!r}")
        return tree

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        terms = [self._and()]
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            terms.append(self._and())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def _and(self):
        terms = [self._xor()]
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                terms.append(self._xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                terms.append(self._xor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", *terms)

    def _xor(self):
        terms = [self._unary()]
        while self._peek() == ("op", "^"):
            self._take()
            terms.append(self._unary())
        return terms[0] if len(terms) == 1 else ("xor", *terms)

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return node
        raise FunctionError(f"cannot read function {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def evaluate(tree, state):
    kind = tree[0]
    if kind == "pin":
        try:
            return bool(state[tree[1]])
        except KeyError:
            raise FunctionError(f"no value for pin {tree[1]}") from None
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    values = [evaluate(child, state) for child in tree[1:]]
    if kind == "and":
        return all(values)
    if kind == "or":
        return any(values)
    result = False
    for value in values:
        result ^= value
    return result


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    found = set()
    for child in tree[1:]:
        found |= pins_of(child)
    return found


def states(names):
    """Every assignment of the named inputs, first input as the high bit."""
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def sensitising(function, pin, inputs):
    """Side states of the other inputs under which `pin` moves the output, with the sense."""
    tree = parse(function)
    side_names = [name for name in inputs if name != pin]
    found = []
    for side in states(side_names):
        low = evaluate(tree, {**side, pin: False})
        high = evaluate(tree, {**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def timing_sense(function, pin, inputs):
    senses = {sense for _, sense in sensitising(function, pin, inputs)}
    if not senses:
        raise FunctionError(f"pin {pin} never moves the output of {function!r}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """A Liberty when string for a state, e.g. "A&!B"."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def to_verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return f"~{to_verilog(tree[1])}"
    operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    return "(" + operator.join(to_verilog(child) for child in tree[1:]) + ")"
