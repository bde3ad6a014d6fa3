"""Boolean functions of cell outputs, as the CDL's ``*.FUNCTION`` pragma writes them.

Liberty-style expressions over input pins: ``!`` (not), ``&`` (and), ``^`` (xor), ``|`` (or),
parentheses and the constants ``0`` and ``1``.  Precedence is Liberty's: inversion first, then
XOR, then AND, then OR.  Read by a small recursive-descent parser (never ``eval``): a cell's
netlist is text from anywhere.

Everything here is pure: an ``Expr`` is a frozen tree; evaluation, truth tables, unateness and
the sensitizing values of the other inputs for a timing arc are computed from it by
enumeration (cells have a handful of inputs).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import PinchError


class FunctionError(PinchError):
    """A function text that does not parse; the message gives the column."""


@dataclass(frozen=True)
class Expr:
    op: str                   # "var", "const", "!", "&", "^", "|"
    args: tuple = ()          # operands of "!", "&", "^", "|"
    name: str = ""            # of a "var"
    value: int = 0            # of a "const"

    def __str__(self) -> str:
        return to_text(self)


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&^|()]))")
_BINARY = ("|", "&", "^")          # lowest to highest precedence
_RANK = {"|": 1, "&": 2, "^": 3, "!": 4, "var": 5, "const": 5}


def _tokens(text: str) -> list[tuple[str, str, int]]:
    out, pos = [], 0
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = _TOKEN.match(text, pos)
        if not m:
            col = pos + len(text[pos:]) - len(text[pos:].lstrip())
            raise FunctionError(f"unexpected '{text[col]}' at column {col + 1} of '{text}'")
        kind = m.lastgroup
        out.append((kind, m.group(kind), m.start(kind)))
        pos = m.end()
    return out


def parse_function(text: str) -> Expr:
    """The Expr of ``text``; FunctionError (with the column) on a syntax error."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", "", len(text))

    def fail(what):
        kind, val, col = peek()
        got = "the end" if kind == "end" else f"'{val}'"
        raise FunctionError(f"{what}, found {got} at column {col + 1} of '{text}'")

    def binary(level):
        nonlocal pos
        if level == len(_BINARY):
            return unary()
        op = _BINARY[level]
        args = [binary(level + 1)]
        while peek()[0] == "op" and peek()[1] == op:
            pos += 1
            args.append(binary(level + 1))
        return args[0] if len(args) == 1 else Expr(op, tuple(args))

    def unary():
        nonlocal pos
        kind, val, _ = peek()
        if kind == "op" and val == "!":
            pos += 1
            return Expr("!", (unary(),))
        if kind == "name":
            pos += 1
            return Expr("var", name=val)
        if kind == "const":
            pos += 1
            return Expr("const", value=int(val))
        if kind == "op" and val == "(":
            pos += 1
            e = binary(0)
            if peek()[:2] != ("op", ")"):
                fail("expected ')'")
            pos += 1
            return e
        fail("expected a pin name, 0, 1, '!' or '('")

    if not toks:
        raise FunctionError("empty function")
    e = binary(0)
    if pos != len(toks):
        fail("expected an operator or the end")
    return e


def to_text(e: Expr) -> str:
    """Liberty text with the fewest parentheses; parse_function(to_text(e)) == e."""
    if e.op == "var":
        return e.name
    if e.op == "const":
        return str(e.value)
    if e.op == "!":
        (a,) = e.args
        inner = to_text(a)
        return f"!{inner}" if _RANK[a.op] >= _RANK["!"] else f"!({inner})"
    parts = []
    for a in e.args:
        t = to_text(a)
        # an operand of the same operator is bracketed so the tree comes back as written
        parts.append(t if _RANK[a.op] > _RANK[e.op] else f"({t})")
    return e.op.join(parts)


def variables(e: Expr) -> tuple[str, ...]:
    """Pin names in order of first appearance."""
    if e.op == "var":
        return (e.name,)
    seen: dict = {}
    for a in e.args:
        seen.update(dict.fromkeys(variables(a)))
    return tuple(seen)


def evaluate(e: Expr, values: dict) -> int:
    """0 or 1 for the input ``values`` ({pin: 0/1 or bool}); KeyError on a missing pin."""
    if e.op == "var":
        return 1 if values[e.name] else 0
    if e.op == "const":
        return e.value
    vals = [evaluate(a, values) for a in e.args]
    if e.op == "!":
        return 1 - vals[0]
    if e.op == "&":
        return int(all(vals))
    if e.op == "|":
        return int(any(vals))
    return sum(vals) % 2


def states(inputs) -> list[dict]:
    """Every input state, binary counting with the first input as the lowest bit."""
    inputs = tuple(inputs)
    return [{p: (k >> i) & 1 for i, p in enumerate(inputs)} for k in range(2 ** len(inputs))]


def gray(inputs) -> list[dict]:
    """Every input state once, neighbours differing in one input (reflected Gray code, the
    first input the fastest): 0, 1 for one input; 00, 10, 11, 01 (A, EN) for two."""
    inputs = tuple(inputs)
    return [{p: ((k ^ (k >> 1)) >> i) & 1 for i, p in enumerate(inputs)}
            for k in range(2 ** len(inputs))]


def truth_table(e: Expr, inputs) -> list[tuple[dict, int]]:
    return [(s, evaluate(e, s)) for s in states(inputs)]


def unateness(e: Expr, inputs, pin: str) -> str | None:
    """"positive", "negative" or "non" unate in ``pin``; None if the output does not depend
    on it."""
    up = down = False
    others = [p for p in inputs if p != pin]
    for s in states(others):
        lo, hi = evaluate(e, {**s, pin: 0}), evaluate(e, {**s, pin: 1})
        up |= hi > lo
        down |= hi < lo
    if up and down:
        return "non"
    return "positive" if up else "negative" if down else None


def sensitizing(e: Expr, inputs, pin: str) -> dict | None:
    """Values of the other inputs under which the output follows ``pin`` (the first in
    binary order), or None if there are none."""
    others = [p for p in inputs if p != pin]
    for s in states(others):
        if evaluate(e, {**s, pin: 0}) != evaluate(e, {**s, pin: 1}):
            return s
    return None


def constant_under(e: Expr, inputs, fixed: dict) -> int | None:
    """The output's value when ``fixed`` holds whatever the other inputs do, else None."""
    free = [p for p in inputs if p not in fixed]
    vals = {evaluate(e, {**s, **fixed}) for s in states(free)}
    return vals.pop() if len(vals) == 1 else None


def when(state: dict, inputs=None) -> str:
    """Liberty ``when`` text of an input state: ``!A``, ``A&!EN``."""
    pins = tuple(inputs) if inputs is not None else tuple(state)
    return "&".join(p if state[p] else f"!{p}" for p in pins)


__all__ = ["Expr", "FunctionError", "parse_function", "to_text", "variables", "evaluate",
           "states", "gray", "truth_table", "unateness", "sensitizing", "constant_under",
           "when"]
