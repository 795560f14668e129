"""Liberty Boolean functions"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


class LogicError(ValueError):
    pass


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot read {text!r} at column {position + 1}")
        tokens.append(match.group("name") or match.group("const") or match.group("op"))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


class Expression:
    """Parsed function: or of xor of and of (possibly negated) factors."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError("empty function")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"unexpected {self._tokens[self._position]!r} in {text!r}")

    # Recursive descent, precedence: ! and ' bind tightest, then & * and juxtaposition, ^, | +
    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
                node = ("and", node, self._unary())
            elif token is not None and (token in ("!", "(", "0", "1") or token[0].isalpha() or token[0] == "_"):
                node = ("and", node, self._unary())
            else:
                return node

    def _unary(self):
        token = self._take()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"missing ')' in {self.text!r}")
        elif token in ("0", "1"):
            node = ("const", token == "1")
        elif token[0].isalpha() or token[0] == "_":
            node = ("var", token)
        else:
            raise LogicError(f"unexpected {token!r} in {self.text!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def variables(self):
        found = []

        def walk(node):
            if node[0] == "var":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def evaluate(self, values):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "var":
                if node[1] not in values:
                    raise LogicError(f"no value for {node[1]} in {self.text!r}")
                return bool(values[node[1]])
            if kind == "not":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            if kind == "and":
                return left and right
            if kind == "or":
                return left or right
            return left != right

        return walk(self.tree)

    def unateness(self, pin):
        """positive, negative, non or none: how the function depends on one pin."""
        others = [name for name in self.variables() if name != pin]
        rises = falls = False
        for combination in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, combination))
            low = self.evaluate({**values, pin: False})
            high = self.evaluate({**values, pin: True})
            rises |= high and not low
            falls |= low and not high
        if rises and falls:
            return "non"
        if rises:
            return "positive"
        if falls:
            return "negative"
        return "none"


def assignments(pins):
    """Every 0/1 assignment of the pins, first pin slowest."""
    for combination in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, combination))


def when_text(values, order):
    return "&".join(name if values[name] else "!" + name for name in order)
