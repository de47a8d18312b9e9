"""Read figures back from a Liberty file that zutile.char.liberty wrote: a cell's group, a
pin's group and capacitance (pF), a table with its two indices (of the cell, or of one pin,
as in a cell of several outputs such as zt_mbff4_1), and a pin's setup or hold table.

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


def pin_text(path: Path, cell: str, pin: str) -> str:
    """The body of one pin group of the cell, its braces balanced."""
    text = cell_text(path, cell)
    head = f"\n    pin ({pin}) {{"
    start = text.find(head)
    if start < 0:
        raise LibertyReadError(f"{path}: cell {cell} has no pin {pin}")
    depth = 0
    for k in range(start + len(head) - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[start + len(head):k]
    raise LibertyReadError(f"{path}: cell {cell} pin {pin} is not closed")


def table(path: Path, cell: str, name: str, pin: str | None = None) -> Table:
    """index_1, index_2 and values of the one table called name, in the cell or, given a
    pin, in that pin's group."""
    text = cell_text(path, cell) if pin is None else pin_text(path, cell, pin)
    where = cell if pin is None else f"{cell} pin {pin}"
    return _one(path, where, name, text)


def constraint(path: Path, cell: str, pin: str, kind: str, edge: str) -> Table:
    """The pin's edge_constraint table (edge rise or fall) of its timing group whose
    timing_type is kind (setup_rising, hold_rising): index_1 the pin's slew, index_2 the
    clock's."""
    groups = re.findall(r"timing \(\) \{(.*?)\n      \}", pin_text(path, cell, pin), re.S)
    mine = [g for g in groups if re.search(rf"timing_type : {kind};", g)]
    if len(mine) != 1:
        raise LibertyReadError(f"{path}: {cell} pin {pin} has {len(mine)} {kind} groups, "
                               "not one")
    return _one(path, f"{cell} pin {pin} {kind}", f"{edge}_constraint", mine[0])


def _one(path: Path, where: str, name: str, text: str) -> Table:
    found = re.findall(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*"
                       r"index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", text, re.S)
    if len(found) != 1:
        raise LibertyReadError(f"{path}: {where} has {len(found)} {name} tables, not one")
    idx1, idx2, vals = found[0]
    try:
        xs, ys = _nums(idx1), _nums(idx2)
        rows = [_nums(r) for r in re.findall(r"\"([^\"]+)\"", vals)]
    except ValueError as exc:
        raise LibertyReadError(f"{path}: {where} {name}: {exc}") from None
    if len(rows) != len(xs) or any(len(r) != len(ys) for r in rows):
        raise LibertyReadError(f"{path}: {where} {name}: values are not {len(xs)} x {len(ys)}")
    return xs, ys, rows


def _nums(text: str) -> list[float]:
    return [float(x) for x in text.split(",")]
