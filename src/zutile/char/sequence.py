"""Event sequences of a flip-flop run: which input moves in each slot, the state (CLK, D, Q)
before and after it, and the piecewise-linear sources that play it.

Every slot has the same length: one input ramp, then a settling window. Both inputs use
the run's one ramp, so an edge's 50% point lies half a ramp after its slot starts.
"""

from __future__ import annotations

from dataclasses import dataclass

State = tuple[bool, bool, bool]  # CLK, D, Q

# CLK->Q: the first rising edge stores D = 0, since the power-up state is unknown. Each
# measured edge has D changed two slots (half the four-slot period) before it (design
# review F3), D = 1 then D = 0; the idle slots keep that period.
CLK_Q = (("CLK", "rise"), ("CLK", "fall"), ("D", "rise"), ("", ""),
         ("CLK", "rise"), ("CLK", "fall"), ("D", "fall"), ("", ""),
         ("CLK", "rise"))

# Energy and pin charge: each CLK edge that moves no output, with D equal to Q (both
# levels) and, for the fall, unequal to it; each D edge with CLK high and low. The fall
# after the first rising CLK is the one with D = Q = 0. No CLK edge while D moves.
POWER = (("CLK", "rise"), ("CLK", "fall"),
         ("CLK", "rise"), ("D", "rise"), ("CLK", "fall"), ("D", "fall"), ("D", "rise"),
         ("CLK", "rise"), ("CLK", "fall"), ("CLK", "rise"), ("D", "fall"), ("CLK", "fall"),
         ("CLK", "rise"))


class SequenceError(ValueError):
    """A sequence that moves a pin to the level it already has, or names no known pin."""


@dataclass(frozen=True)
class Slot:
    pin: str                  # "CLK", "D", or "" for a slot where nothing moves
    edge: str                 # "rise" or "fall" ("" when idle)
    before: State | None      # None while Q is not known (before the first rising CLK)
    after: State | None

    @property
    def q_moves(self) -> bool:
        return self.before is not None and self.before[2] != self.after[2]


def slots(events: tuple[tuple[str, str], ...]) -> list[Slot]:
    """The slots of a sequence that starts with CLK and D low and Q unknown."""
    clk, d, q = False, False, None
    out = []
    for pin, edge in events:
        before = None if q is None else (clk, d, q)
        if pin:
            if pin not in ("CLK", "D") or edge not in ("rise", "fall"):
                raise SequenceError(f"event {pin!r} {edge!r}: not a CLK or D rise or fall")
            level = edge == "rise"
            if (clk if pin == "CLK" else d) == level:
                raise SequenceError(f"event {pin} {edge}: {pin} is already {int(level)}")
            if pin == "CLK":
                clk = level
                if clk:
                    q = d  # a rising clock stores D
            else:
                d = level
        elif edge:
            raise SequenceError(f"idle slot with edge {edge!r}")
        out.append(Slot(pin, edge, before, None if q is None else (clk, d, q)))
    return out


def pwl(seq: list[Slot], pin: str, t0_ns: float, length_ns: float, ramp_ns: float,
        vdd: float) -> str:
    """The pwl(...) source of one pin: slot k starts at t0 + k * length; a moving pin ramps
    from the slot's start."""
    level = 0.0
    points = [(0.0, level)]
    for k, s in enumerate(seq):
        if s.pin != pin:
            continue
        t = t0_ns + k * length_ns
        new = vdd if s.edge == "rise" else 0.0
        points += [(t, level), (t + ramp_ns, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in points) + ")"


def when(state: State, clock: str = "CLK", data: str = "D", out: str = "Q",
         pins: str = "CDQ") -> str:
    """The Liberty `when` of a state over the named parts: pins 'CDQ', 'DQ' or 'C'."""
    names = {"C": (clock, state[0]), "D": (data, state[1]), "Q": (out, state[2])}
    return "&".join(n if v else f"!{n}" for n, v in (names[p] for p in pins))
