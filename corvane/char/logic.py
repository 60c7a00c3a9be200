"""Cell functions and their timing arcs."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class LogicError(ValueError):
    pass


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:]}' in function '{text}'")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class Function:
    """A Liberty function of the inputs: ! binds first, then &, ^ and |."""

    def __init__(self, text):
        self.text = text
        self.words = tokens(text)
        if not self.words:
            raise LogicError("empty function")
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.words):
            raise LogicError(f"unexpected '{self.words[self.at]}' in function '{text}'")
        self.inputs = sorted({word for word in self.words if re.match(r"[A-Za-z_]", word)})

    def peek(self):
        return self.words[self.at] if self.at < len(self.words) else None

    def take(self):
        word = self.peek()
        if word is None:
            raise LogicError(f"function '{self.text}' ends too early")
        self.at += 1
        return word

    def either(self):
        node = self.exclusive()
        while self.peek() == "|":
            self.take()
            node = ("|", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("^", node, self.both())
        return node

    def both(self):
        node = self.single()
        while self.peek() == "&":
            self.take()
            node = ("&", node, self.single())
        return node

    def single(self):
        word = self.take()
        if word == "!":
            return ("!", self.single())
        if word == "(":
            node = self.either()
            if self.take() != ")":
                raise LogicError(f"unbalanced parentheses in '{self.text}'")
            return node
        if word in ("0", "1"):
            return ("const", int(word))
        if re.match(r"[A-Za-z_]", word):
            return ("pin", word)
        raise LogicError(f"unexpected '{word}' in function '{self.text}'")

    def __call__(self, levels):
        return self.evaluate(self.tree, levels)

    def evaluate(self, node, levels):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "pin":
            if node[1] not in levels:
                raise LogicError(f"no level given for {node[1]}")
            return levels[node[1]]
        if kind == "!":
            return 1 - self.evaluate(node[1], levels)
        left, right = self.evaluate(node[1], levels), self.evaluate(node[2], levels)
        return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


@dataclass(frozen=True)
class Arc:
    """One related pin to one output, for one output edge, with the side states that make it."""

    output: str
    related: str
    output_rises: bool
    cases: tuple  # ((side levels as (pin, level) pairs), input rises)
    sense: str


def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def arcs(functions, inputs):
    """Every arc of the cell, with each side state that sensitises it."""
    found = []
    for output, function in functions.items():
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise LogicError(f"{output} = {function.text} names {sorted(unknown)}, which are no inputs")
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            flips = []
            for side in states(others):
                low = function(side | {related: 0})
                high = function(side | {related: 1})
                if low != high:
                    flips.append((tuple(sorted(side.items())), high > low))
            if not flips:
                continue
            positive = {rising for _, rising in flips}
            sense = ("positive_unate" if positive == {True} else
                     "negative_unate" if positive == {False} else "non_unate")
            for output_rises in (True, False):
                cases = []
                for side, positive_case in flips:
                    # input edge that moves the output this way in this side state
                    cases.append((side, output_rises == positive_case))
                found.append(Arc(output, related, output_rises, tuple(cases), sense))
    return found
