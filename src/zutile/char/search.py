"""The least passing offset by bisection on signed offsets (setup and hold, architecture
section 9): both bracket ends checked first, then halving stopped by count.

Pure: the test of an offset is a callable (offset -> passed), so the search runs the same
over ngspice or over a made-up curve. Offsets and the bracket share one unit. Widths are
compared in whole steps of a grid, GRID steps to one bracket, so a width that a change of
unit left a few ulps over bracket times 2 ** n (4096.000000000001 ps from ns) counts as that
width and needs n halvings, not n + 1.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

GRID = 2 ** 20  # grid steps in one bracket: the one tolerance of the search, half a step


class SearchError(RuntimeError):
    """A search that cannot bracket, or whose bracket cannot shrink in the steps allowed."""


@dataclass(frozen=True)
class Found:
    offset: float                             # the least offset seen to pass
    width: float                              # the last bracket: offset less the failing end
    steps: int                                # halvings, the two end checks not counted
    trace: tuple[tuple[float, bool], ...]     # every offset tried, in order, and its verdict


def steps_needed(width: float, bracket: float) -> int:
    """Halvings that bring `width` down to `bracket` or below, both counted in whole grid
    steps (width rounded to the nearest step)."""
    ratio = width / bracket
    if not ratio < 2.0 ** 60:  # also NaN; past this the count is no search's
        raise SearchError(f"a bracket of {width:g} is not within 2**60 times {bracket:g}")
    steps, n = round(ratio * GRID), 0
    while steps > GRID << n:
        n += 1
    return n


def least_passing(passes: Callable[[float], bool], fail_at: float, pass_at: float,
                  bracket: float, max_steps: int) -> Found:
    """The least offset between fail_at and pass_at that passes, to within `bracket`.

    A larger offset is the easier one (more setup, more hold), so pass_at must exceed
    fail_at. pass_at must pass and fail_at must fail, else there is no bracket and the
    search stops with SearchError; so does a bracket that max_steps halvings cannot bring
    to `bracket`, before anything is run. The answer is always an offset that was run and
    passed, never one inferred between runs.
    """
    for name, value in (("fail_at", fail_at), ("pass_at", pass_at), ("bracket", bracket)):
        if not math.isfinite(value):
            raise SearchError(f"{name} {value!r} is not a finite number")
    if bracket <= 0:
        raise SearchError(f"bracket {bracket!r} must be positive")
    if pass_at <= fail_at:
        raise SearchError(f"the passing end {pass_at:g} must lie above the failing end {fail_at:g}")
    need = steps_needed(pass_at - fail_at, bracket)
    if need > max_steps:
        raise SearchError(f"a bracket of {pass_at - fail_at:g} needs {need} halvings to reach "
                          f"{bracket:g}, more than the {max_steps} allowed")
    trace = []

    def judge(offset: float) -> bool:
        verdict = passes(offset)
        if not isinstance(verdict, bool):
            raise SearchError(f"the test of offset {offset:g} gave {verdict!r}, not a verdict")
        trace.append((offset, verdict))
        return verdict

    if not judge(pass_at):
        raise SearchError(f"no bracket: the passing end {pass_at:g} fails")
    if judge(fail_at):
        raise SearchError(f"no bracket: the failing end {fail_at:g} passes")
    for _ in range(need):
        mid = 0.5 * (fail_at + pass_at)
        if judge(mid):
            pass_at = mid
        else:
            fail_at = mid
    return Found(pass_at, pass_at - fail_at, need, tuple(trace))
