# ----------------------------------------------------------------------------
# function.py    Liberty Boolean function parser
# ----------------------------------------------------------------------------

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise FunctionError(f"unexpected character {symbol!r} in function {text!r}")
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    # Precedence, lowest first: | +, ^, & * and juxtaposition, prefix !, postfix '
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

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in function {self.text!r}")
        return node

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.parse_not())

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"missing ')' in function {self.text!r}")
            return node
        raise FunctionError(f"unexpected {value!r} in function {self.text!r}")


def _evaluate(node, values):
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise FunctionError(f"pin {node[1]} has no value")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def _names(node, found):
    if node[0] == "var":
        found.add(node[1])
    for child in node[1:]:
        if isinstance(child, tuple):
            _names(child, found)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.inputs = sorted(_names(self.tree, set()))

    def __call__(self, **values):
        return _evaluate(self.tree, values)
