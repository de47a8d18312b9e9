"""Setup and hold of one D edge two ways, on the same verdict: bisection, and a two-level
sweep (architecture section 10, design review F3 and F9). Pure: the verdicts come from
callables, so both run the same over ngspice or over a made-up push-out curve.

Both start from the same bracket, whose ends are checked first: setup fails with D's 50%
as late as Q's nominal 50% (the master has long closed) and hold passes there; the other
end lies WIDTH_PS away. Bisection halves it MAX_STEPS times, to BRACKET_PS; its answer is
the last offset that passed, at most BRACKET_PS above the crossing x. The sweep runs a
fixed coarse grid from the failing end in COARSE_PS steps, then a FINE_PS grid inside the
coarse pair that brackets the crossing, and interpolates Clk-Q linearly between the last
failing and the first passing point to where it equals the limit (architecture section
10). So the two differ by about BRACKET_PS on a smooth push-out curve; a gap near the 2 ps
rows means verdicts that flip back and forth near x, or a curve far from straight over
FINE_PS, which the rows then bound.

A flip-flop of several bits runs the bits' searches together (architecture section 9: one
transient each, one offset per bit): `lockstep` drives one search per bit, each the same
bisect or sweep as a lone bit's, and answers each round of their questions with one call
that runs every bit at its own offset. So each bit's answer is what its search alone would
give on the same verdicts.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Any, Callable, Sequence

from ..char.search import Found, SearchError, least_passing
from .flopwave import PUSHOUT

BRACKET_PS = 0.1
MAX_STEPS = 14
WIDTH_PS = BRACKET_PS * 2 ** MAX_STEPS      # 1638.4 ps
COARSE_PS = 20.0
FINE_PS = 1.0
COARSE_POINTS = math.ceil(WIDTH_PS / COARSE_PS) + 1   # 83: the last one at or past the pass end
FINE_POINTS = round(COARSE_PS / FINE_PS) - 1          # 19 inside the coarse pair


# A judged offset: (offset ps, passed, Clk-Q ps or None where Q made no crossing).
Point = tuple[float, bool, "float | None"]


@dataclass(frozen=True)
class Sweep:
    offset: float                 # where Clk-Q, interpolated, meets the limit
    first_pass: float             # the least swept offset that passes
    coarse: tuple[Point, ...]     # every coarse offset, its verdict and Clk-Q
    fine: tuple[Point, ...]

    @property
    def runs(self) -> int:
        return len(self.coarse) + len(self.fine)


def ends(kind: str, nominal_ps: float) -> tuple[float, float]:
    """(failing end, passing end) of the bracket, in ps."""
    if not nominal_ps > 0:
        raise SearchError(f"nominal Clk-Q {nominal_ps!r} ps is not a positive number")
    if kind == "setup":
        return -nominal_ps, WIDTH_PS - nominal_ps
    if kind == "hold":
        return nominal_ps - WIDTH_PS, nominal_ps
    raise SearchError(f"no such constraint: {kind!r}")


def bisect(passes: Callable[[float], bool], kind: str, nominal_ps: float) -> Found:
    """The least passing offset by bisection, both bracket ends checked first."""
    fail_at, pass_at = ends(kind, nominal_ps)
    return least_passing(passes, fail_at, pass_at, BRACKET_PS, MAX_STEPS)


def sweep(judge: Callable[[Sequence[float]], list], kind: str, nominal_ps: float) -> Sweep:
    """The offset where Clk-Q meets (1 + PUSHOUT) x nominal, on the two-level grid.

    `judge` takes a list of offsets and returns (passed, Clk-Q or None) for each, so a
    caller may run them side by side. The grid's first point must fail and its last pass,
    else there is no crossing to sweep; the points either side of the crossing must both
    have a Clk-Q, the failing one over the limit and the passing one at or under it, else
    there is nothing to interpolate (SearchError, naming them).
    """
    fail_at, _ = ends(kind, nominal_ps)
    grid = [fail_at + COARSE_PS * k for k in range(COARSE_POINTS)]
    coarse = _judged(judge, grid)
    if coarse[0][1]:
        raise SearchError(f"no crossing: the sweep's failing end {grid[0]:g} ps passes")
    if not coarse[-1][1]:
        raise SearchError(f"no crossing: the sweep's passing end {grid[-1]:g} ps fails")
    k = next(i for i, point in enumerate(coarse) if point[1])
    inner = [grid[k - 1] + FINE_PS * j for j in range(1, FINE_POINTS + 1)]
    fine = _judged(judge, inner)
    points = sorted([coarse[k - 1], *fine, coarse[k]])
    first = next(i for i, point in enumerate(points) if point[1])
    (x0, _, q0), (x1, _, q1) = points[first - 1], points[first]
    limit = (1 + PUSHOUT) * nominal_ps
    if q0 is None or q1 is None or not q0 > limit >= q1:
        raise SearchError(f"the sweep cannot interpolate between {x0:g} ps (Clk-Q {q0}) "
                          f"and {x1:g} ps (Clk-Q {q1}) to the limit {limit:g} ps")
    x = x0 + (x1 - x0) * (q0 - limit) / (q0 - q1)
    return Sweep(x, x1, tuple(coarse), tuple(fine))


def _judged(judge: Callable[[Sequence[float]], list], offsets: list[float]) -> list[Point]:
    got = judge(offsets)
    ok = len(got) == len(offsets) and all(
        isinstance(g, tuple) and len(g) == 2 and isinstance(g[0], bool)
        and (g[1] is None or isinstance(g[1], float)) for g in got)
    if not ok:
        raise SearchError(f"the sweep's judge gave {got!r} for {len(offsets)} offsets")
    return [(o, passed, q) for o, (passed, q) in zip(offsets, got)]


class _Asked(BaseException):
    # Unwinds a search at its first unanswered question; a BaseException so that no
    # `except Exception` on the way can take it for a failure.
    pass


def lockstep(searches: Sequence[Callable[[Callable], Any]],
             answer: Callable[[list], list]) -> list:
    """Run the searches side by side and return their results, in order.

    Each search is a callable taking `ask` and calling ask(question) for each answer it
    needs (an offset for bisect, a list of offsets for sweep). In each round every search
    is replayed on the answers it has had so far, up to its next question; then one call
    answer(questions), one question from each search, returns their answers in order. A
    search must ask the same questions again on the same answers; all must ask in each
    round or all finish (they run the same counts); else SearchError. An error of any
    search stops them all.
    """
    n = len(searches)
    if n == 0:
        raise SearchError("lockstep of no searches")
    had: list[list[tuple[Any, Any]]] = [[] for _ in range(n)]
    while True:
        questions, results = [], []
        for i, search in enumerate(searches):
            replay = _Replay(had[i], i)
            try:
                results.append(search(replay.ask))
            except _Asked:
                questions.append(replay.question)
        if not questions:
            return results
        if results:
            raise SearchError(f"the searches fell out of step: {len(results)} of {n} "
                              f"finished while {len(questions)} still ask")
        got = answer(questions)
        if not isinstance(got, list) or len(got) != n:
            raise SearchError(f"{n} questions got the answers {got!r}")
        for i in range(n):
            had[i].append((questions[i], got[i]))


class _Replay:
    """One search's `ask` in one round: the answers it had, then its next question."""

    def __init__(self, had: list[tuple[Any, Any]], index: int):
        self.had, self.index, self.k, self.question = had, index, 0, None

    def ask(self, question):
        if self.k < len(self.had):
            before, reply = self.had[self.k]
            if not _same(before, question):
                raise SearchError(f"search {self.index} asked {question!r} where it asked "
                                  f"{before!r} before: not a replay")
            self.k += 1
            return reply
        self.question = question
        raise _Asked()


def _same(a, b) -> bool:
    return list(a) == list(b) if isinstance(a, (list, tuple)) else a == b
