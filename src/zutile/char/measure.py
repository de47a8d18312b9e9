"""Measurements on sampled waveforms: threshold crossings, delays, slews, charge and energy.

Waveforms are (t, y) lists as ngspice's wrdata writes them (time steps need not be even).
Every measurement that finds no crossing, or reads a garbled file, raises MeasureError:
a missing edge is an error, never a number.
"""

from __future__ import annotations

import math
from pathlib import Path


class MeasureError(ValueError):
    """A waveform file that cannot be read, or a crossing or window that is not there."""


Wave = tuple[list[float], list[float]]


def read_wrdata(path: str | Path, names: list[str]) -> dict[str, Wave]:
    """Read an ngspice wrdata file holding len(names) vectors as (time, value) column pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    cols = 2 * len(names)
    t: list[float] = []
    ys: list[list[float]] = [[] for _ in names]
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != cols:
            raise MeasureError(f"{path}:{n}: {len(fields)} columns, expected {cols}")
        try:
            vals = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number: {exc}") from exc
        if any(not math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{n}: a value is not finite")
        if t and vals[0] < t[-1]:
            raise MeasureError(f"{path}:{n}: time runs backwards")
        t.append(vals[0])
        for i in range(len(names)):
            ys[i].append(vals[2 * i + 1])
    if len(t) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return {name: (t, y) for name, y in zip(names, ys)}


def crossing(wave: Wave, level: float, edge: str, after: float = -math.inf) -> float:
    """Time of the first crossing of `level` by a 'rise' or 'fall' edge at or after `after`.

    Linear between samples. The wave must come from the level's other side: a wave that is
    already past the level at `after` has to return before it crosses again.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, y = wave
    sign = 1.0 if edge == "rise" else -1.0
    start = max(after, t[0])
    prev_t, prev_v = start, value_at(wave, start)
    for i in range(len(t)):
        if t[i] <= prev_t:
            continue
        a, b = sign * (prev_v - level), sign * (y[i] - level)
        if a < 0 <= b:
            return prev_t + (t[i] - prev_t) * (-a) / (b - a)
        prev_t, prev_v = t[i], y[i]
    raise MeasureError(f"no {edge} crossing of {level:g} after t = {after:g}")


def crossings(wave: Wave, level: float, after: float = -math.inf) -> list[tuple[float, str]]:
    """Every crossing of `level` at or after `after`: (time, 'rise' or 'fall'), in order.

    A sample exactly on the level is taken as the side it came from, so a wave that touches
    the level and turns back does not count as crossing.
    """
    t, y = wave
    start = max(after, t[0])
    prev_t, prev_v = start, value_at(wave, start)
    side = prev_v > level
    out = []
    for i in range(len(t)):
        if t[i] <= prev_t:
            continue
        now = y[i] > level if y[i] != level else side
        if now != side:
            a, b = prev_v - level, y[i] - level
            out.append((prev_t + (t[i] - prev_t) * (-a) / (b - a), "rise" if now else "fall"))
            side = now
        prev_t, prev_v = t[i], y[i]
    return out


def value_at(wave: Wave, when: float) -> float:
    """The wave's value at `when`, linear between samples; outside the span, an error."""
    t, y = wave
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"t = {when:g} is outside the wave's span {t[0]:g} to {t[-1]:g}")
    for i in range(1, len(t)):
        if t[i] >= when:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    return y[0]


def delay(inp: Wave, out: Wave, vdd: float, in_edge: str, out_edge: str,
          after: float = -math.inf) -> float:
    """50% of the input edge to 50% of the output edge that follows it (s)."""
    t_in = crossing(inp, 0.5 * vdd, in_edge, after)
    return crossing(out, 0.5 * vdd, out_edge, t_in) - t_in


def transition(wave: Wave, vdd: float, edge: str, after: float = -math.inf,
               low: float = 0.2, high: float = 0.8) -> float:
    """Time between the low and high thresholds (shares of vdd) of one edge (s)."""
    first, second = (low, high) if edge == "rise" else (high, low)
    t1 = crossing(wave, first * vdd, edge, after)
    return crossing(wave, second * vdd, edge, t1) - t1


def integral(wave: Wave, t0: float, t1: float) -> float:
    """Trapezoidal integral of the wave from t0 to t1 (inside the sampled span)."""
    t, y = wave
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} is not inside {t[0]:g} to {t[-1]:g}")
    pts = [(t0, value_at(wave, t0))]
    pts += [(ti, yi) for ti, yi in zip(t, y) if t0 < ti < t1]
    pts.append((t1, value_at(wave, t1)))
    return sum(0.5 * (pts[k][1] + pts[k - 1][1]) * (pts[k][0] - pts[k - 1][0])
               for k in range(1, len(pts)))
