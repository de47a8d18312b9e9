"""Logical effort on a path with branches: equal stage effort, sizes, best stage count.

A path is a list of stages from input to output. Each stage has a logical effort g, a
parasitic delay p (in units of tau), a fixed off-path capacitance at its output, and
shares: (later stage, fraction) pairs saying which part of a later stage's input
capacitance hangs on this stage's output. The next stage is not implied; a plain chain
lists (i + 1, 1.0) for stage i. The last stage drives the path's load as well.

A stage may stand for several equal copies (the four bits of zt_mbff4_1 behind one clock
pair): copies is how many. Copies of a later stage spread evenly over the copies of the
stage that drives them, so stage i carries copies_j / copies_i of stage j's share; the
count of a later stage must be a whole multiple of the earlier one's. Only one copy lies on
the path whose delay is solved; the others are its branches.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

STEPS = 200  # bisection steps on log f; far more than double precision needs
F_BRACKET = (1e-3, 1e3)  # stage efforts outside this are no design; finding none is an error
BEST_N_LIMIT = 100


class EffortError(ValueError):
    """A path that cannot be sized: bad stage data, no bracket for f."""


@dataclass(frozen=True)
class Stage:
    name: str
    g: float
    p: float
    fixed: float = 0.0
    shares: tuple[tuple[int, float], ...] = field(default_factory=tuple)
    copies: int = 1


@dataclass(frozen=True)
class Sizing:
    f: float  # stage effort, equal for every stage
    caps: tuple[float, ...]  # input capacitance of each stage
    loads: tuple[float, ...]  # capacitance each stage drives

    @property
    def n(self) -> int:
        return len(self.caps)

    @property
    def path_effort(self) -> float:
        return self.f ** self.n


def _check(stages: list[Stage], c_in: float, c_load: float) -> None:
    if not stages:
        raise EffortError("a path needs one or more stages")
    for name, value in (("input capacitance", c_in), ("load", c_load)):
        if not (math.isfinite(value) and value > 0):
            raise EffortError(f"{name} must be a positive number, got {value}")
    for i, s in enumerate(stages):
        if not (math.isfinite(s.g) and s.g > 0 and math.isfinite(s.p) and s.p >= 0):
            raise EffortError(f"stage {s.name}: g must be positive and p not negative")
        if not (math.isfinite(s.fixed) and s.fixed >= 0):
            raise EffortError(f"stage {s.name}: off-path capacitance must not be negative")
        if not (isinstance(s.copies, int) and s.copies >= 1):
            raise EffortError(f"stage {s.name}: copies must be a whole number >= 1, "
                              f"got {s.copies!r}")
        for j, share in s.shares:
            if not (i < j < len(stages)) or not (0 < share <= 1):
                raise EffortError(f"stage {s.name}: share ({j}, {share}) is not a later "
                                  "stage and a fraction in (0, 1]")
            if stages[j].copies % s.copies:
                raise EffortError(f"stage {s.name}: {stages[j].copies} copies of "
                                  f"{stages[j].name} do not spread evenly over its "
                                  f"{s.copies}")


def backward(stages: list[Stage], c_load: float, f: float) -> Sizing:
    """Sizes from the load back to the input for a trial stage effort f: C_i = g_i load_i / f."""
    n = len(stages)
    caps = [0.0] * n
    loads = [0.0] * n
    for i in range(n - 1, -1, -1):
        s = stages[i]
        load = s.fixed + sum(share * caps[j] * (stages[j].copies // s.copies)
                             for j, share in s.shares)
        if i == n - 1:
            load += c_load
        loads[i] = load
        caps[i] = s.g * load / f
    return Sizing(f, tuple(caps), tuple(loads))


def solve(stages: list[Stage], c_in: float, c_load: float, steps: int = STEPS) -> Sizing:
    """The equal stage effort f whose backward sweep gives the first stage c_in, by bisection.

    The first stage's capacitance falls as f rises (each stage divides by f), so one
    crossing exists when the bracket holds it.
    """
    _check(stages, c_in, c_load)
    lo, hi = F_BRACKET
    if not (backward(stages, c_load, lo).caps[0] >= c_in >= backward(stages, c_load, hi).caps[0]):
        raise EffortError(f"no stage effort in [{lo}, {hi}] gives input capacitance {c_in}")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if mid in (lo, hi):
            break  # the bracket is one float wide
        if backward(stages, c_load, mid).caps[0] > c_in:
            lo = mid
        else:
            hi = mid
    return backward(stages, c_load, math.sqrt(lo * hi))


def best_stage_count(path_effort: float, pinv: float, limit: int = BEST_N_LIMIT) -> int:
    """The whole N >= 1 that minimises N F^(1/N) + N pinv (delay in tau, inverters added)."""
    if not (math.isfinite(path_effort) and path_effort > 0 and math.isfinite(pinv) and pinv >= 0):
        raise EffortError(f"F = {path_effort}, pinv = {pinv}: F must be positive, pinv not negative")
    cost = lambda n: n * path_effort ** (1.0 / n) + n * pinv
    # The cost is convex in N, so the first rise marks the least.
    for n in range(1, limit):
        if cost(n + 1) >= cost(n):
            return n
    raise EffortError(f"no best stage count below {limit} for F = {path_effort}")
