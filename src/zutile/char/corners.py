"""The corners of the locked specification, read from its [[corner]] tables."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")


class CornerError(ValueError):
    """A limits file without corners, or a corner with a missing or garbled key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load(path: str | Path) -> list[Corner]:
    """Every [[corner]] of the limits file, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CornerError(f"{path}: cannot read: {exc}") from exc
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = []
    for i, t in enumerate(tables):
        where = f"{path}: corner {i + 1}"
        try:
            for key in ("vdd", "temp"):
                if isinstance(t[key], bool) or not isinstance(t[key], (int, float)):
                    raise CornerError(f"{where}: {key} {t[key]!r} is not a number")
            c = Corner(str(t["name"]), str(t["process"]), float(t["vdd"]), float(t["temp"]))
        except KeyError as exc:
            raise CornerError(f"{where}: key {exc} is missing") from exc
        if c.process not in PROCESSES:
            raise CornerError(f"{where}: process {c.process!r} is not one of {PROCESSES}")
        if not 0 < c.vdd < 10:
            raise CornerError(f"{where}: vdd {c.vdd} V is out of range")
        if not (math.isfinite(c.temp) and -273 < c.temp < 300):
            raise CornerError(f"{where}: temp {c.temp} C is out of range")
        if any(c.name == o.name for o in corners):
            raise CornerError(f"{where}: name {c.name} is used twice")
        corners.append(c)
    return corners
