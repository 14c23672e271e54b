import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&*|+^()]))")


class LogicError(Exception):
    pass


class Function:
    """A Liberty function or `when` string: ! & * | + ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"'{text}': unexpected '{self.tokens[self.position][1]}'")
        self.names = sorted(self._names(self.tree))

    @staticmethod
    def _tokens(text):
        tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise LogicError(f"'{text}': cannot read '{text[position:]}'")
            name, constant, operator = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            else:
                tokens.append(("operator", operator))
            position = match.end()
        if not tokens:
            raise LogicError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise LogicError(f"'{self.text}': ends too early")
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("operator", "|"), ("operator", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in (("operator", "&"), ("operator", "*")):
            self._take()
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == ("operator", "^"):
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        kind, value = self._take()
        if (kind, value) == ("operator", "!"):
            return ("not", self._not())
        if (kind, value) == ("operator", "("):
            node = self._or()
            if self._take() != ("operator", ")"):
                raise LogicError(f"'{self.text}': unbalanced parenthesis")
            return node
        if kind in ("name", "constant"):
            return (kind, value)
        raise LogicError(f"'{self.text}': unexpected '{value}'")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LogicError(f"'{self.text}': no value for {node[1]}")
            return int(values[node[1]])
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

    def assignments(self):
        """Every assignment of its names that makes it true."""
        found = []
        for bits in itertools.product((0, 1), repeat=len(self.names)):
            values = dict(zip(self.names, bits))
            if self(values):
                found.append(values)
        return found


def states(names, fixed=None):
    fixed = fixed or {}
    free = [name for name in names if name not in fixed]
    for bits in itertools.product((0, 1), repeat=len(free)):
        values = dict(fixed)
        values.update(zip(free, bits))
        yield values
