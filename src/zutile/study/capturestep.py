"""How the between-points bench steps a flip-flop's capture runs ([flop] of
spec/between.toml): ngspice's tolerances and largest step as make lib's [flop] keys say
them, and a finer step in each capture's window, where a slow clock edge meets D; and the
first bracket of its searches seeded at the table's value (*zt_hv characterisation*,
"Flip-flop time step").

ngspice has one largest step for a whole run but ends a step at each corner of a PWL
source; so a source at 0 V on a node of its own, its corners at most capture_step_ps apart
across the window, caps the step there and leaves the quiet rest of the run to the rule.
"""

from __future__ import annotations

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..char.constraint import Case
from ..char.settings import Settings

KEYS = ("reltol", "trtol", "step_share", "step_min_ps", "step_max_ps", "capture_step_ps",
        "capture_tail_ns", "seed_steps")


class StepsError(ValueError):
    """A missing, garbled or out-of-range key of the bench's steps, named with its key."""


@dataclass(frozen=True)
class Steps:
    reltol: float
    trtol: float
    step_share: float        # largest step: this share of the run's longest ramp, ...
    step_min_ps: float       # ... between these bounds
    step_max_ps: float
    capture_step_ps: float   # largest step in the capture's window
    capture_tail_ns: float   # the window's end past Q's 50% at the push-out limit
    seed_steps: int          # a seeded search's first bracket: bracket_ps x 2 ** seed_steps


def load(path: Path, section: str = "flop") -> Steps:
    """[section] of the points file: every key of KEYS, each checked."""
    try:
        table = tomllib.loads(Path(path).read_text()).get(section)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise StepsError(f"{path}: cannot read: {exc}") from None
    if not isinstance(table, dict):
        raise StepsError(f"{path}: no [{section}] table")
    got = {}
    for key in KEYS:
        value = table.get(key)
        kind = int if key == "seed_steps" else (int, float)
        if value is None:
            raise StepsError(f"{path}: key {section}.{key} is missing")
        if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value):
            raise StepsError(f"{path}: key {section}.{key}: {value!r} has the wrong type")
        got[key] = value
    s = Steps(*(float(got[k]) if k != "seed_steps" else got[k] for k in KEYS))
    checks = [
        (0 < s.reltol <= 0.01, "reltol must lie in (0, 0.01]"),
        (1 <= s.trtol <= 7, "trtol must lie in [1, 7]"),
        (0 < s.step_share <= 1, "step_share must lie in (0, 1]"),
        (0 < s.step_min_ps <= s.step_max_ps <= 1000,
         "need 0 < step_min_ps <= step_max_ps <= 1000"),
        (0 < s.capture_step_ps <= s.step_min_ps,
         "need 0 < capture_step_ps <= step_min_ps (the window's step is the finer)"),
        (0 < s.capture_tail_ns <= 10, "capture_tail_ns must lie in (0, 10]"),
        (0 <= s.seed_steps <= 30, "seed_steps must be 0 to 30"),
    ]
    for ok, why in checks:
        if not ok:
            raise StepsError(f"{path}: [{section}]: {why}")
    return s


def apply(st: Settings, s: Steps) -> Settings:
    """The settings with the flip-flop runs' tolerances, step rule and seed steps the
    bench's; the search's grid and verdict stay make lib's."""
    return dataclasses.replace(st, flop=dataclasses.replace(
        st.flop, reltol=s.reltol, capture_reltol=s.reltol, trtol=s.trtol,
        step_share=s.step_share,
        step_min_ps=s.step_min_ps, step_max_ps=s.step_max_ps, seed_steps=s.seed_steps))


def window_ns(group: list[Case], offsets_ns: list[float], pushout_share: float,
              tail_ns: float) -> tuple[float, float]:
    """The capture's window (ns): from the start of the first of the capturing CLK edge and
    the D edges at the offsets, to the last of their ends and of Q's 50% at the push-out
    limit of the largest nominal, plus tail_ns."""
    c = group[0]
    t50, rc, rd = c.clock50_ns, c.clock_ramp_ns, c.data_ramp_ns
    moves = [t50 - o if c.kind == "setup" else t50 + o for o in offsets_ns]
    limit = t50 + (1 + pushout_share) * max(g.nominal_ns for g in group)
    start = min(t50 - rc / 2, min(moves) - rd / 2)
    end = max(t50 + rc / 2, max(moves) + rd / 2, limit) + tail_ns
    return start, end


def breakpoints(start_ns: float, end_ns: float, step_ps: float) -> list[str]:
    """The source that caps the step: 0 V from t = 0, a corner every step_ps at most from
    start_ns to end_ns."""
    if not 0 < start_ns < end_ns:
        raise ValueError(f"capture window {start_ns:g} to {end_ns:g} ns: must lie after 0")
    n = max(1, math.ceil((end_ns - start_ns) * 1000 / step_ps - 1e-9))
    corners = [f"{start_ns + k * (end_ns - start_ns) / n:.6f}n 0" for k in range(n + 1)]
    rows = [" ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    return ["vbrk brk 0 pwl(0 0", *(f"+ {r}" for r in rows), "+ )"]


def add_window(body: str, group: list[Case], offsets_ns: list[float], s: Steps,
               pushout_share: float) -> str:
    """A capture run's deck (make lib's, zutile.char.constraint) with the window's source
    before its control block."""
    if body.count("\n.control\n") != 1:
        raise ValueError("the deck has no single .control block")
    lines = breakpoints(*window_ns(group, offsets_ns, pushout_share, s.capture_tail_ns),
                        s.capture_step_ps)
    return body.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n")
