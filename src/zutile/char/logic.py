"""Liberty functions: parse, evaluate, and find each input's sensitising side state and sense."""

from __future__ import annotations

import itertools
import re
from typing import Callable

TOKEN = re.compile(r"\s*([A-Z][A-Z0-9_]*|[01]|[!&|^()])")

Env = dict[str, bool]


class LogicError(ValueError):
    """A function that does not parse, or an arc this characteriser does not handle yet."""


def parse(text: str) -> Callable[[Env], bool]:
    """A Liberty function ('!', '^', '&', '|', parentheses; that precedence) as a callable."""
    tokens, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LogicError(f"function {text!r}: cannot read at {text[pos:]!r}")
        tokens.append(m.group(1))
        pos = m.end()
    if not tokens:
        raise LogicError("empty function")
    fn, rest = _or(tokens)
    if rest:
        raise LogicError(f"function {text!r}: unexpected {rest[0]!r}")
    return fn


def _binary(sub, op: str, combine):
    def parse_level(tokens):
        left, rest = sub(tokens)
        while rest and rest[0] == op:
            right, rest = sub(rest[1:])
            left = (lambda a, b: lambda env: combine(a(env), b(env)))(left, right)
        return left, rest
    return parse_level


def _factor(tokens):
    if not tokens:
        raise LogicError("function ends too early")
    head, rest = tokens[0], tokens[1:]
    if head == "!":
        inner, rest = _factor(rest)
        return (lambda env: not inner(env)), rest
    if head == "(":
        inner, rest = _or(rest)
        if not rest or rest[0] != ")":
            raise LogicError("unbalanced parenthesis")
        return inner, rest[1:]
    if head in ("0", "1"):
        return (lambda env: head == "1"), rest
    if head[0].isalpha():
        return (lambda env: env[head]), rest
    raise LogicError(f"unexpected {head!r}")


_xor = _binary(_factor, "^", lambda a, b: a != b)
_and = _binary(_xor, "&", lambda a, b: a and b)
_or = _binary(_and, "|", lambda a, b: a or b)


def arc(function: str, inputs: tuple[str, ...], pin: str) -> tuple[Env, str]:
    """The one side state that lets `pin` switch the output, and the sense.

    Sense is 'positive_unate' or 'negative_unate'. A pin that no side state sensitises, one
    with several side states (whose slowest would need a `when` search) and a non-unate pin
    are not handled yet and raise LogicError.
    """
    fn = parse(function)
    others = [p for p in inputs if p != pin]
    found = []
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = fn({**side, pin: False}), fn({**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    if not found:
        raise LogicError(f"{function}: {pin} never switches the output")
    if len({sense for _, sense in found}) > 1:
        raise LogicError(f"{function}: {pin} is not unate; such arcs are not characterised yet")
    if len(found) > 1:
        raise LogicError(f"{function}: {pin} switches the output in {len(found)} side states; "
                         "the slowest needs a `when` search, not written yet")
    return found[0]


def states(inputs: tuple[str, ...]) -> list[Env]:
    """Every input vector, A=0 first, in a fixed order."""
    return [dict(zip(inputs, v)) for v in itertools.product((False, True), repeat=len(inputs))]
