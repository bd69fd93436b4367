"""Boolean functions in Liberty syntax."""

import itertools
import re

TOKEN = re.compile(r"[A-Za-z_]\w*|\S")
PRECEDENCE = {"|": 1, "+": 1, "^": 2, "&": 3, "*": 3}


class FunctionError(ValueError):
    pass


def tokens(text: str) -> list[str]:
    found = TOKEN.findall(text)
    for word in found:
        if not re.fullmatch(r"[A-Za-z_]\w*|[01!&|^*+()']", word):
            raise FunctionError(f"unexpected {word!r} in function {text!r}")
    return found


class Function:
    """A parsed function that evaluates on a dict of pin values."""

    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise FunctionError("empty function")
        self.position = 0
        self.tree = self.expression(0)
        if self.position != len(self.items):
            raise FunctionError(f"trailing {self.items[self.position]!r} in function {text!r}")

    def peek(self) -> str | None:
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self) -> str:
        word = self.peek()
        if word is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return word

    def expression(self, level: int):
        left = self.unary()
        while (word := self.peek()) in PRECEDENCE and PRECEDENCE[word] > level:
            self.take()
            right = self.expression(PRECEDENCE[word])
            left = ({"+": "|", "*": "&"}.get(word, word), left, right)
        return left

    def unary(self):
        word = self.take()
        if word == "!":
            node = ("!", self.unary())
        elif word == "(":
            node = self.expression(0)
            if self.take() != ")":
                raise FunctionError(f"unbalanced brackets in function {self.text!r}")
        elif word in "01":
            node = ("const", word == "1")
        elif re.fullmatch(r"[A-Za-z_]\w*", word):
            node = ("pin", word)
        else:
            raise FunctionError(f"unexpected {word!r} in function {self.text!r}")
        while self.peek() == "'":
            self.take()
            node = ("!", node)
        return node

    @property
    def pins(self) -> list[str]:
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

    def __call__(self, values: dict[str, bool]) -> bool:
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"no value for pin {node[1]} of {self.text!r}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "!":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left and right, "|": left or right, "^": left != right}[kind]

        return walk(self.tree)


def states(pins: list[str]):
    """Every assignment of the pins, first pin as the most significant bit."""
    for bits in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, bits))


def sensitising(function: Function, inputs: list[str], pin: str) -> list[tuple[dict[str, bool], str]]:
    """Side states in which the output follows the pin, each with its sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = function({**side, pin: False})
        high = function({**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def condition(side: dict[str, bool]) -> str:
    """A Liberty when string for a side state."""
    return " & ".join(name if value else f"!{name}" for name, value in side.items())
