"""A Liberty table read between its index points, as OpenSTA reads it, and the rule it is
held to there (*zt_hv characterisation*, "Between index points").

Bilinear: along index_1 between the two neighbouring rows, then along index_2 between the
two neighbouring columns. A point outside the index is refused: STA would extrapolate
there, and no cell is used so. The rule is sign-off's for a table against ngspice: within
5% of the simulated figure or 2 ps, whichever is wider. Also the points the bench checks:
the fixed list of spec/between.toml, or the centre of every cell of a table's grid.
"""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

Table = tuple[list[float], list[float], list[list[float]]]

SHARE = 0.05     # of the simulated figure
FLOOR_PS = 2.0   # a figure's error is allowed this much however small the figure


class PointError(ValueError):
    """A point outside a table's index, a table that is not a grid, or a garbled points
    file; names what."""


def _cell(index: list[float], x: float, name: str) -> int:
    """The k with index[k] <= x <= index[k + 1]."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise PointError(f"{name} {index} is not two or more rising values")
    if not (math.isfinite(x) and index[0] <= x <= index[-1]):
        raise PointError(f"{name} value {x!r} lies outside the table ({index[0]:g} to "
                         f"{index[-1]:g})")
    return min(max(k for k in range(len(index)) if index[k] <= x), len(index) - 2)


def bilinear(table: Table, x: float, y: float) -> float:
    """The table's value at index_1 = x, index_2 = y."""
    xs, ys, rows = table
    if len(rows) != len(xs) or any(len(r) != len(ys) for r in rows):
        raise PointError(f"values are not {len(xs)} x {len(ys)}")
    i, j = _cell(xs, x, "index_1"), _cell(ys, y, "index_2")
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


def allowed_ps(sim_ps: float) -> float:
    """The error a table may have at a point whose simulated figure is sim_ps."""
    return max(FLOOR_PS, SHARE * abs(sim_ps))


def holds(table_ps: float, sim_ps: float) -> bool:
    """Whether the table's reading lies within the rule of the simulated figure."""
    for name, v in (("table", table_ps), ("simulated", sim_ps)):
        if not math.isfinite(v):
            raise PointError(f"{name} figure {v!r} is not a finite number")
    return abs(table_ps - sim_ps) <= allowed_ps(sim_ps)


def centres(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """The centre of every cell of the grid, where a bilinear reading strays furthest from
    a curve that bends one way."""
    mid = lambda ix: [0.5 * (a + b) for a, b in zip(ix, ix[1:])]
    return [(x, y) for x in mid(index_1) for y in mid(index_2)]


def load_points(path: Path, section: str) -> list[tuple[float, float]]:
    """The `points` list of [section] of the points file: pairs of positive numbers."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise PointError(f"{path}: cannot read: {exc}") from None
    raw = data.get(section, {}).get("points") if isinstance(data.get(section), dict) else None
    if not isinstance(raw, list) or not raw:
        raise PointError(f"{path}: [{section}] has no list of points")
    out = []
    for k, p in enumerate(raw):
        ok = (isinstance(p, list) and len(p) == 2
              and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in p)
              and all(math.isfinite(v) and v > 0 for v in p))
        if not ok:
            raise PointError(f"{path}: [{section}] point {k + 1} {p!r} is not two positive "
                             "numbers")
        out.append((float(p[0]), float(p[1])))
    if len(set(out)) != len(out):
        raise PointError(f"{path}: [{section}] names a point twice")
    return out
