"""Leakage power of a cell in each input state: one deck, an operating point per state."""

from __future__ import annotations

import math
from pathlib import Path

from . import logic
from .ngspice import Run
from .settings import CellSpec

OUT = "leak.txt"


def when(state: logic.Env) -> str:
    """The Liberty `when` of an input state, pins in order: '!A&B'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def make_run(folder: Path, spec: CellSpec, netlist: Path, order: list[str], vdd: float) -> Run:
    """Every input state of the cell, one `op` each, written as 'STATE POWER_W' lines."""
    nets = {"VDD": "vdd", "VSS": "vss"}
    lines = [f".include {netlist.resolve()}",
             f"xdut {' '.join(nets.get(p, p.lower()) for p in order)} {spec.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{p.lower()} {p.lower()} 0 0" for p in spec.inputs]
    lines.append(".control")
    for k, state in enumerate(logic.states(spec.inputs)):
        for p, v in state.items():
            lines.append(f"alter v{p.lower()} dc={vdd if v else 0:g}")
        lines += ["op", f"let p = -{vdd:g} * i(vvdd)",
                  f'echo "{when(state)} $&p" {">" if k == 0 else ">>"} {OUT}']
    lines += [".endc", ".end", ""]
    return Run(folder, "\n".join(lines), (OUT,))


def read(folder: Path, spec: CellSpec) -> list[tuple[str, float]]:
    """(when, pW) for each state, in the order written; a missing or odd line is an error."""
    path = folder / OUT
    wanted = [when(s) for s in logic.states(spec.inputs)]
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = path.read_text().split("\n")
    rows = [r.split() for r in rows if r.strip()]
    if [r[0] for r in rows] != wanted or any(len(r) != 2 for r in rows):
        raise ValueError(f"{path}: expected one line for each of {wanted}")
    try:
        values = [(w, float(v) * 1e12) for w, v in rows]
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    if not all(math.isfinite(v) for _, v in values):
        raise ValueError(f"{path}: a leakage value is not finite")
    return values
