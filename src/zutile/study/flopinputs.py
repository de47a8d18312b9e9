"""What a flip-flop bench reads before it simulates: the corner from signoff's environment,
and SL and the FO4 slew of that corner from the committed figures file (R6: datasheets
read it rather than simulate again). The cell's pins are zutile.study.flopports'.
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
