"""Least-squares straight line, for the logical-effort fit of delay against fanout."""

from __future__ import annotations


class FitError(ValueError):
    """Too few points, unequal lengths, or every x the same."""


def line(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """(slope, intercept) of the least-squares line through the points."""
    if len(xs) != len(ys):
        raise FitError(f"{len(xs)} x values but {len(ys)} y values")
    if len(xs) < 2:
        raise FitError("a line needs two or more points")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise FitError("every x is the same")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx
