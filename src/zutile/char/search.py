"""The least passing offset by bisection on signed offsets (setup and hold, architecture
section 9): both bracket ends checked first, then halving stopped by count.

Pure: the test of an offset is a callable (offset -> passed), so the search runs the same
over ngspice or over a made-up curve. Several bits searched in one run each (zt_mbff4_1)
go in lockstep. A first bracket may be seeded from a figure expected near the answer
(design review T4): it lies on the full search's grid, so on a curve that passes above one
offset and fails below it, it ends on the same offset as the full search, in fewer runs
when the seed is near and more when far. Where the seeds come from is the caller's: a
timing probe on the schematics at the slow corner found zt_tgff_1's setup 200 to 300 ps
above zt_mbff4_1's and its hold about 380 ps below, too far to seed it, while one cell's
setup moved by 9 to 15 ps between neighbouring grid points (*zt_hv characterisation*). Offsets and the bracket share one unit. Widths are
compared in whole steps of a grid, GRID steps to one bracket, so a width that a change of
unit left a few ulps over bracket times 2 ** n (4096.000000000001 ps from ns) counts as that
width and needs n halvings, not n + 1.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Generator, Sequence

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
                  bracket: float, max_steps: int, seed: float | None = None,
                  seed_steps: int = 0) -> Found:
    """The least offset between fail_at and pass_at that passes, to within `bracket`.

    A larger offset is the easier one (more setup, more hold), so pass_at must exceed
    fail_at. pass_at must pass and fail_at must fail, else there is no bracket and the
    search stops with SearchError; so does a bracket that max_steps halvings cannot bring
    to `bracket`, before anything is run. The answer is always an offset that was run and
    passed, never one inferred between runs.

    With a seed (a figure expected near the answer), the first bracket is 2 ** seed_steps
    steps of the full bracket's last grid wide around it (see `seeded_ends`), and the full
    ends are run only if the seeded ones turn out wrong.
    """
    gen = search(fail_at, pass_at, bracket, max_steps, seed, seed_steps)
    offset = next(gen)
    while True:
        verdict = passes(offset)
        try:
            offset = gen.send(verdict)
        except StopIteration as stop:
            return stop.value


def lockstep(passes_all: Callable[[tuple[float, ...]], tuple[bool, ...]],
             brackets: Sequence[tuple[float, float]], bracket: float, max_steps: int,
             seeds: Sequence[float | None] | None = None, seed_steps: int = 0) -> list[Found]:
    """One search per bit, advanced together: each call of passes_all is one run with one
    offset per bit and gives one verdict per bit (the bits of zt_mbff4_1 in one transient,
    architecture section 9). brackets: (fail_at, pass_at) per bit; seeds: a seed or None
    per bit. A bit whose search has ended rides along at its found offset, its verdict
    unread, until the last bit ends. Any bit's error stops all of them, naming the bit."""
    seeds = [None] * len(brackets) if seeds is None else list(seeds)
    if not brackets or len(seeds) != len(brackets):
        raise SearchError(f"{len(brackets)} brackets and {len(seeds)} seeds: need one of "
                          "each per bit, and at least one bit")
    gens = [search(lo, hi, bracket, max_steps, sd, seed_steps)
            for (lo, hi), sd in zip(brackets, seeds)]
    offsets, found = [], [None] * len(gens)
    for k, gen in enumerate(gens):
        try:
            offsets.append(next(gen))
        except SearchError as exc:
            raise SearchError(f"bit {k}: {exc}") from None
    while any(f is None for f in found):
        verdicts = passes_all(tuple(offsets))
        if not (isinstance(verdicts, tuple) and len(verdicts) == len(gens)):
            raise SearchError(f"a run of {len(gens)} bits gave {verdicts!r}, not one verdict "
                              "per bit")
        for k, gen in enumerate(gens):
            if found[k] is not None:
                continue
            try:
                offsets[k] = gen.send(verdicts[k])
            except StopIteration as stop:
                found[k] = stop.value
                offsets[k] = stop.value.offset
            except SearchError as exc:
                raise SearchError(f"bit {k}: {exc}") from None
    return found


def seeded_ends(seed: float, fail_at: float, pass_at: float, need: int,
                seed_steps: int) -> tuple[int, int]:
    """The seeded first bracket as grid indices n (offset fail_at + n (pass_at - fail_at) /
    2 ** need): 2 ** seed_steps steps wide, centred on the grid point nearest the seed,
    moved inside 0 .. 2 ** need. On the full search's grid, so that bisection inside it
    meets the same offsets as the full search would."""
    top, width = 2 ** need, 2 ** seed_steps
    n = round((seed - fail_at) / (pass_at - fail_at) * top)
    lo = min(max(n - width // 2, 0), top - width)
    return lo, lo + width


def search(fail_at: float, pass_at: float, bracket: float, max_steps: int,
           seed: float | None = None, seed_steps: int = 0
           ) -> Generator[float, bool, Found]:
    """The search as a generator: it yields each offset to run, is sent its verdict, and
    returns the Found. least_passing and lockstep drive it."""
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
    if seed is not None:
        if not math.isfinite(seed):
            raise SearchError(f"seed {seed!r} is not a finite number")
        if not (isinstance(seed_steps, int) and 0 <= seed_steps):
            raise SearchError(f"seed_steps {seed_steps!r} must be a whole number >= 0")
    trace = []

    def judged(offset: float, verdict) -> bool:
        if not isinstance(verdict, bool):
            raise SearchError(f"the test of offset {offset:g} gave {verdict!r}, not a verdict")
        trace.append((offset, verdict))
        return verdict

    top = 2 ** need
    at = lambda n: fail_at if n == 0 else pass_at if n == top else \
        fail_at + (pass_at - fail_at) * n / top
    if seed is None or seed_steps >= need:
        lo, hi = 0, top
        if not judged(pass_at, (yield pass_at)):
            raise SearchError(f"no bracket: the passing end {pass_at:g} fails")
        if judged(fail_at, (yield fail_at)):
            raise SearchError(f"no bracket: the failing end {fail_at:g} passes")
    else:
        lo, hi = seeded_ends(seed, fail_at, pass_at, need, seed_steps)
        width = hi - lo
        # The upper end must pass: while it fails, it becomes the failing end and the
        # bracket moves up, twice as far each time, until it passes or the full end fails.
        moved = False
        while not judged(at(hi), (yield at(hi))):
            if hi == top:
                raise SearchError(f"no bracket: the passing end {pass_at:g} fails")
            lo, hi, width, moved = hi, min(hi + width, top), 2 * width, True
        # After a move up, the lower end is the upper end that failed: not run again.
        width = hi - lo
        while not moved and judged(at(lo), (yield at(lo))):
            if lo == 0:
                raise SearchError(f"no bracket: the failing end {fail_at:g} passes")
            lo, hi, width = max(lo - width, 0), lo, 2 * width
    fail_off, pass_off, steps = at(lo), at(hi), 0
    while hi - lo > 1:
        # A width cut at an end of the full bracket need not be a power of two: its
        # midpoint is then the grid point below the middle, not the middle.
        mid_n = (lo + hi) // 2
        mid = 0.5 * (fail_off + pass_off) if 2 * mid_n == lo + hi else at(mid_n)
        if judged(mid, (yield mid)):
            hi, pass_off = mid_n, mid
        else:
            lo, fail_off = mid_n, mid
        steps += 1
    return Found(pass_off, pass_off - fail_off, steps, tuple(trace))
