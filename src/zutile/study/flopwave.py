"""Readings of the flip-flop bench's runs: Clk-Q of one bit's capture, its push-out verdict,
and the charge over swing on CLK and on one bit's D.

A capture stores correctly when Q, which sits at the other level before the capture
edge, crosses 50% once, towards the stored bit, and ends at that rail; it passes when its
Clk-Q (50% CLK to 50% Q) is also at most (1 + PUSHOUT) times the nominal of that Q edge.
A run whose first edge left Q at the wrong level, or whose file is garbled, is an error
(MeasureError), never a verdict.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..char import constraint, measure
from ..char.measure import MeasureError
from .flopdeck import HALF_PERIOD_PS, TC_PS

PUSHOUT = 0.05      # R6.2: setup and hold give a 5% rise in Clk-Q
SETTLED = 0.01      # Q within this share of VDD of a rail counts as at it
# The pins deck's measured edges (50% points, ps): CLK rise and fall with D low, then D
# rise and fall with CLK low; each edge is integrated over the 5 ns around it.
PIN_EDGES_PS = {"clk": (12000.0, 17000.0), "d": (22000.0, 27000.0)}
PIN_HALF_WINDOW_PS = 2500.0


@dataclass(frozen=True)
class Verdict:
    passed: bool
    clk_q_ps: float | None   # Q's 50% crossing towards the stored bit, if it made one
    why: str                 # what failed ("" when it passed)


def _capture(waves: dict, vdd: float, stores: int, q: str) -> tuple[float | None, str]:
    """(Clk-Q in ps, or None, and what went wrong, or "") of the capture edge on the output
    wave `q`, read as make lib reads its setup and hold runs (zutile.char.constraint.capture)."""
    start = (TC_PS - HALF_PERIOD_PS / 2) * 1e-12  # mid low phase, Q long set by the first edge
    try:
        delay, why = constraint.capture(waves["clk"], waves[q], vdd, bool(stores), start,
                                        SETTLED)
    except MeasureError as exc:
        raise MeasureError(f"{q}: {exc}") from None
    return (None if delay is None else delay * 1e12), why


def clk_q(waves: dict, vdd: float, stores: int, q: str = "q") -> float:
    """Clk-Q (ps) of a run that must store cleanly on `q`: a nominal run."""
    delay, why = _capture(waves, vdd, stores, q)
    if why:
        raise MeasureError(f"{q}: the capture did not store {stores}: {why}")
    return delay


def judge(waves: dict, vdd: float, stores: int, nominal_ps: float, q: str = "q") -> Verdict:
    """Whether the capture on `q` stored `stores` within the push-out of its edge's nominal."""
    if not nominal_ps > 0:
        raise MeasureError(f"nominal Clk-Q {nominal_ps!r} ps is not a positive number")
    delay, why = _capture(waves, vdd, stores, q)
    limit = (1 + PUSHOUT) * nominal_ps
    if not why and delay > limit:
        why = f"Clk-Q {delay:.4f} ps is over {limit:.4f} ps"
    return Verdict(not why, delay, why)


def pin_caps(waves: dict, vdd: float, qs: tuple[str, ...] = ("q",)) -> dict[str, float]:
    """Charge into CLK and into the moving D ("d") over its rising edge, and out over its
    falling edge, divided by the swing (fF); every output in `qs` must hold still, so no
    output edge adds to either pin."""
    start = (PIN_EDGES_PS["clk"][0] - PIN_HALF_WINDOW_PS) * 1e-12
    for name in qs:
        q = waves[name]
        if measure.crossings(q, 0.5 * vdd, start) or abs(q[1][-1]) > SETTLED * vdd:
            raise MeasureError(f"{name} moved during the pin-capacitance edges")
    out = {}
    for pin, (rise, fall) in PIN_EDGES_PS.items():
        measure.crossing(waves[pin], 0.5 * vdd, "rise", (rise - PIN_HALF_WINDOW_PS) * 1e-12)
        measure.crossing(waves[pin], 0.5 * vdd, "fall", (fall - PIN_HALF_WINDOW_PS) * 1e-12)
        for edge, t50, sign in (("rise", rise, 1.0), ("fall", fall, -1.0)):
            t0, t1 = ((t50 - PIN_HALF_WINDOW_PS) * 1e-12, (t50 + PIN_HALF_WINDOW_PS) * 1e-12)
            # ngspice's i(vclk) is the current entering the source at its + node, which
            # is the pin's net: the charge into the pin is its negative.
            charge = -measure.integral(waves["i" + pin], t0, t1)
            out[f"{pin}_{edge}"] = sign * charge / vdd * 1e15
    return out
