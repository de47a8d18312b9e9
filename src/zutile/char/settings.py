"""Load spec/char.toml: thresholds, table indices, step rules and each cell's logic."""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import logic

PIN = re.compile(r"[A-Z][A-Z0-9_]*")
FUNCTION = re.compile(r"[A-Z0-9_!&|^() ]+")


class SettingsError(ValueError):
    """A missing, garbled or out-of-range key of spec/char.toml, named with its key."""


@dataclass(frozen=True)
class CellSpec:
    name: str
    drive: float = 1.0
    outputs: tuple[tuple[str, str], ...] = ()  # (pin, Liberty function)
    physical: str = ""                          # "tap" or "fill" for cells without logic

    @property
    def inputs(self) -> tuple[str, ...]:
        names = {p for _, f in self.outputs for p in PIN.findall(f)}
        return tuple(sorted(names))


@dataclass(frozen=True)
class Settings:
    delay_share: float
    slew_low: float
    slew_high: float
    slew_ns: tuple[float, ...]
    load_pf: tuple[float, ...]
    pin_point: tuple[int, int]
    step_share: float
    step_min_ps: float
    step_max_ps: float
    settle_share: float
    window_ns: float
    window_doublings: int
    cells: dict[str, CellSpec]
    text: str  # the file as read, for the stamp


def _get(data: dict, key: str, kind: type | tuple):
    section, name = key.split(".")
    try:
        value = data[section][name]
    except (KeyError, TypeError):
        raise SettingsError(f"key {key} is missing") from None
    if isinstance(value, bool) or not isinstance(value, kind):
        raise SettingsError(f"key {key}: {value!r} has the wrong type")
    if isinstance(value, float) and not math.isfinite(value):
        raise SettingsError(f"key {key}: {value!r} is not a finite number")
    return value


def _ascending(key: str, values: list) -> tuple[float, ...]:
    if len(values) < 2 or any(isinstance(v, bool) or not isinstance(v, (int, float))
                              or not math.isfinite(v) for v in values):
        raise SettingsError(f"key {key}: needs two or more finite numbers")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise SettingsError(f"key {key}: must be positive and rising")
    return tuple(float(v) for v in values)


def _cell(name: str, body: dict) -> CellSpec:
    where = f"cell.{name}"
    if not isinstance(body, dict):
        raise SettingsError(f"{where}: not a table")
    unknown = set(body) - {"drive", "outputs", "physical"}
    if unknown:
        raise SettingsError(f"{where}: unknown key {sorted(unknown)[0]}")
    physical = body.get("physical", "")
    if physical:
        if physical not in ("tap", "fill") or set(body) != {"physical"}:
            raise SettingsError(f"{where}: physical is 'tap' or 'fill', with no other key")
        return CellSpec(name, physical=physical)
    drive, outputs = body.get("drive"), body.get("outputs")
    if (isinstance(drive, bool) or not isinstance(drive, (int, float))
            or not math.isfinite(drive) or drive <= 0):
        raise SettingsError(f"{where}.drive: a positive number is needed")
    if not isinstance(outputs, dict) or not outputs:
        raise SettingsError(f"{where}.outputs: a table of pin = function is needed")
    for pin, func in outputs.items():
        if not PIN.fullmatch(pin) or not isinstance(func, str) or not FUNCTION.fullmatch(func):
            raise SettingsError(f"{where}.outputs.{pin}: {func!r} is not a Liberty function")
        try:
            logic.parse(func)
        except logic.LogicError as exc:
            raise SettingsError(f"{where}.outputs.{pin}: {exc}") from exc
    return CellSpec(name, float(drive), tuple(sorted(outputs.items())))


def load(path: str | Path) -> Settings:
    """Read and check the characterisation settings."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise SettingsError(f"{path}: cannot read: {exc}") from exc
    num = (int, float)
    lo, hi = _get(data, "thresholds.slew_lower_pct", num), _get(data, "thresholds.slew_upper_pct", num)
    mid = _get(data, "thresholds.delay_pct", num)
    if not 0 < lo < mid < hi < 100:
        raise SettingsError("thresholds: need 0 < slew_lower_pct < delay_pct < slew_upper_pct < 100")
    slews = _ascending("tables.slew_ns", _get(data, "tables.slew_ns", list))
    loads = _ascending("tables.load_pf", _get(data, "tables.load_pf", list))
    point = _get(data, "tables.pin_point", list)
    if (len(point) != 2 or any(isinstance(i, bool) or not isinstance(i, int) for i in point)
            or not (0 <= point[0] < len(slews) and 0 <= point[1] < len(loads))):
        raise SettingsError("key tables.pin_point: two indices inside the tables are needed")
    share = _get(data, "sim.step_share", num)
    smin, smax = _get(data, "sim.step_min_ps", num), _get(data, "sim.step_max_ps", num)
    if not (0 < share <= 0.1 and 0 < smin <= smax):
        raise SettingsError("sim: need 0 < step_share <= 0.1 and 0 < step_min_ps <= step_max_ps")
    settle = _get(data, "sim.settle_share", num)
    if not 0 < settle <= 0.05:
        raise SettingsError("key sim.settle_share: must lie in (0, 0.05]")
    window, doublings = _get(data, "sim.window_ns", num), _get(data, "sim.window_doublings", int)
    if window <= 0 or not 0 <= doublings <= 8:
        raise SettingsError("sim: window_ns must be positive, window_doublings 0 to 8")
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise SettingsError(f"{path}: no [cell.NAME] tables")
    return Settings(mid / 100, lo / 100, hi / 100, slews, loads, (point[0], point[1]),
                    float(share), float(smin), float(smax), float(settle), float(window),
                    doublings, {n: _cell(n, b) for n, b in cells.items()}, text)
