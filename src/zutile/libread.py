"""Read figures back from a Liberty file that zutile.char.liberty wrote: a cell's group, a
pin's capacitance (pF) and a table with its two indices.

A missing or empty file, a library whose capacitive_load_unit is not 1 pF, a missing cell,
pin or table, and a value that is no number are errors naming the file.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

Table = tuple[list[float], list[float], list[list[float]]]


class LibertyReadError(ValueError):
    """A Liberty file, cell, pin or table that cannot be read; names the file."""


def cell_text(path: Path, cell: str) -> str:
    """The body of one cell group."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LibertyReadError(f"{path}: empty")
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise LibertyReadError(f"{path}: no capacitive_load_unit (1, pf)")
    head = f"  cell ({cell}) {{"
    start = text.find(head)
    if start < 0:
        raise LibertyReadError(f"{path}: no cell {cell}")
    end = text.find("\n  }\n", start)
    if end < 0:
        raise LibertyReadError(f"{path}: cell {cell} is not closed")
    return text[start:end]


def pin_cap_pf(path: Path, cell: str, pin: str) -> float:
    """The pin's `capacitance`, a positive number in pF."""
    m = re.search(r"pin \(" + re.escape(pin) + r"\) \{[^}]*?\n\s*capacitance : ([^;\n]*);",
                  cell_text(path, cell))
    if not m:
        raise LibertyReadError(f"{path}: cell {cell} has no pin {pin} capacitance")
    try:
        value = float(m.group(1))
    except ValueError:
        raise LibertyReadError(f"{path}: cell {cell} pin {pin} capacitance {m.group(1)!r} "
                               "is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise LibertyReadError(f"{path}: cell {cell} pin {pin} capacitance {value} "
                               "is not positive")
    return value


def table(path: Path, cell: str, name: str) -> Table:
    """index_1, index_2 and values of the cell's one table called name."""
    found = re.findall(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*"
                       r"index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", cell_text(path, cell),
                       re.S)
    if len(found) != 1:
        raise LibertyReadError(f"{path}: {cell} has {len(found)} {name} tables, not one")
    idx1, idx2, vals = found[0]
    try:
        xs, ys = _nums(idx1), _nums(idx2)
        rows = [_nums(r) for r in re.findall(r"\"([^\"]+)\"", vals)]
    except ValueError as exc:
        raise LibertyReadError(f"{path}: {cell} {name}: {exc}") from None
    if len(rows) != len(xs) or any(len(r) != len(ys) for r in rows):
        raise LibertyReadError(f"{path}: {cell} {name}: values are not {len(xs)} x {len(ys)}")
    return xs, ys, rows


def _nums(text: str) -> list[float]:
    return [float(x) for x in text.split(",")]
