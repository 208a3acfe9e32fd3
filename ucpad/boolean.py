from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Mapping

from .errors import UcpadError


class ExpressionError(UcpadError):
    """A Liberty boolean expression that cannot be read, or names a pin with no level."""


@dataclass(frozen=True)
class Node:
    op: str                     # pin, const, not, and, or, xor
    args: tuple = ()
    name: str = ""              # pin name, or "0"/"1" for a constant


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)"
                   r"|(?P<const>[01])(?![A-Za-z0-9_\[])"
                   r"|(?P<op>[!'&|^()]))")
BINARY = {"|": "or", "&": "and", "^": "xor"}


def tokens(text: str) -> list[tuple[str, str]]:
    out, at = [], 0
    while at < len(text):
        if text[at:].strip() == "":
            break
        found = TOKEN.match(text, at)
        if not found:
            raise ExpressionError(f"expression {text!r}: cannot read {text[at:].strip()!r}")
        kind = found.lastgroup
        out.append((kind, found.group(kind)))
        at = found.end()
    return out


class _Reader:
    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        self.at = 0

    def peek(self) -> str | None:
        return self.items[self.at][1] if self.at < len(self.items) else None

    def take(self) -> tuple[str, str]:
        if self.at >= len(self.items):
            raise ExpressionError(f"expression {self.text!r} ends early")
        item = self.items[self.at]
        self.at += 1
        return item

    def binary(self, level: int) -> Node:
        # Liberty's precedence: ' and ! bind first, then ^, then &, then |
        order = "|&^"
        if level == len(order):
            return self.unary()
        node = self.binary(level + 1)
        while self.peek() == order[level]:
            self.take()
            node = Node(BINARY[order[level]], (node, self.binary(level + 1)))
        return node

    def unary(self) -> Node:
        kind, value = self.take()
        if value == "!":
            node = Node("not", (self.unary(),))
        elif kind == "name":
            node = Node("pin", name=value)
        elif kind == "const":
            node = Node("const", name=value)
        elif value == "(":
            node = self.binary(0)
            if self.peek() != ")":
                raise ExpressionError(f"expression {self.text!r}: missing ')'")
            self.take()
        else:
            raise ExpressionError(f"expression {self.text!r}: {value!r} where a pin belongs")
        while self.peek() == "'":
            self.take()
            node = Node("not", (node,))
        return node


def parse(text: str) -> Node:
    reader = _Reader(text)
    if not reader.items:
        raise ExpressionError(f"expression {text!r} is empty")
    node = reader.binary(0)
    if reader.peek() is not None:
        raise ExpressionError(f"expression {text!r}: {reader.peek()!r} after a whole "
                              "expression")
    return node


def pins(node: Node) -> set[str]:
    if node.op == "pin":
        return {node.name}
    return set().union(*(pins(arg) for arg in node.args)) if node.args else set()


def value(node: Node, levels: Mapping[str, int]) -> bool:
    if node.op == "pin":
        if node.name not in levels:
            raise ExpressionError(f"pin {node.name} has no level")
        level = levels[node.name]
        if level not in (0, 1):
            raise ExpressionError(f"pin {node.name}: level {level!r} is neither 0 nor 1")
        return level == 1
    if node.op == "const":
        return node.name == "1"
    if node.op == "not":
        return not value(node.args[0], levels)
    left, right = (value(arg, levels) for arg in node.args)
    if node.op == "and":
        return left and right
    if node.op == "or":
        return left or right
    return left != right


def evaluate(text: str, levels: Mapping[str, int]) -> bool:
    """Truth of a Liberty expression (`when`, `function`) at the given pin levels."""
    node = parse(text)
    try:
        return value(node, levels)
    except ExpressionError as exc:
        raise ExpressionError(f"expression {text!r}: {exc}") from None


def literals(text: str) -> dict[str, int]:
    """Pin levels of an expression that is an AND of pins and inverted pins, as a
    leakage_power `when` is; any other form, or a pin set both ways, fails."""
    out: dict[str, int] = {}

    def walk(node: Node):
        if node.op == "and":
            for arg in node.args:
                walk(arg)
            return
        level = 1
        while node.op == "not":
            node, level = node.args[0], 1 - level
        if node.op != "pin":
            raise ExpressionError(f"expression {text!r} is not an AND of pins")
        if out.get(node.name, level) != level:
            raise ExpressionError(f"expression {text!r} sets {node.name} both high and low")
        out[node.name] = level

    walk(parse(text))
    return out
