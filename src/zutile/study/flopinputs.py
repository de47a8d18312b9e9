"""What a flip-flop bench reads before it simulates: the corner from signoff's environment,
SL and the FO4 slew of that corner from the committed figures file (R6: datasheets read
it rather than simulate again), and the netlist, checked to hold the cell with the ports
in the order the fixed decks connect them.
"""

from __future__ import annotations

import math
from pathlib import Path

from . import figures
from .flopdeck import Conditions

SL_ROW = "sl"               # SL, fF
SLEW_ROW = "fo4_slew"       # FO4 slew, 20-80%, ps
UNITS = {SL_ROW: "fF", SLEW_ROW: "ps"}
SLEW_SHARE = 0.6            # a straight ramp's 20-80% time is 0.6 of its 0-100% time
LOAD_SL = 4                 # the load: 4 SL (R5.3)
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]   # as `xdut clk d q vdd vss` in the fixed decks
EXTRACTED = "extracted by Magic"
ENV = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class InputError(ValueError):
    """A missing or garbled input: environment, figures file or netlist."""


def corner_figure(values: Path, row: str, corner: str) -> float:
    """One positive figure of the figures file at the corner, in its row's unit (UNITS)."""
    try:
        v = figures.value(values, row, corner, UNITS[row])
    except figures.FiguresError as exc:
        raise InputError(str(exc)) from None
    if not (math.isfinite(v) and v > 0):
        raise InputError(f"{values}: row {row} at {corner} is {v!r}, not a positive number")
    return v


def conditions(env: dict[str, str], values: Path) -> Conditions:
    """The corner's supply, ramp and load, and the header and netlist signoff wrote."""
    missing = [k for k in ENV if not env.get(k)]
    if missing:
        raise InputError(f"not set: {' '.join(missing)} (run the bench through signoff)")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise InputError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} is not a number") from None
    corner = env["SIGNOFF_CORNER"]
    sl = corner_figure(values, SL_ROW, corner)
    slew = corner_figure(values, SLEW_ROW, corner)
    return Conditions(corner, vdd, slew / SLEW_SHARE, LOAD_SL * sl,
                      Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))


def netlist_source(netlist: Path, cell: str) -> str:
    """'extracted layout' or 'schematic': what the netlist holds for the cell, read from
    the comment line above its subcircuit. Its ports must be PORTS, in that order."""
    if not netlist.is_file():
        raise InputError(f"{netlist}: no such netlist")
    lines = netlist.read_text(errors="replace").splitlines()
    heads = [i for i, ln in enumerate(lines)
             if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and ln.split()[1:2] == [cell]]
    if len(heads) != 1:
        raise InputError(f"{netlist}: {len(heads)} subcircuits named {cell}, not one")
    i = heads[0]
    ports = lines[i].split()[2:]
    if [p.upper() for p in ports] != PORTS:
        raise InputError(f"{netlist}: {cell} has ports {' '.join(ports)}, not "
                         f"{' '.join(PORTS)} as the bench's decks connect them")
    above = lines[i - 1] if i else ""
    return "extracted layout" if EXTRACTED in above else "schematic"
