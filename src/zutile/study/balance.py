"""Rise and fall delay of a cell at a FO4 load, read from the committed Liberty tables.

The FO4 point of a cell: input slew = the fo4 bench's FO4 slew at that corner (row fo4_slew
of spec/values.csv), load = four times the cell's own input capacitance (its Liberty pin
`capacitance`). The delays are the cell_rise and cell_fall tables read there by bilinear
interpolation, as a timer reads them; a point outside a table is an error, never an
extrapolation. `python -m zutile.study.balance CELL [PIN OUT]` prints them for each corner.
"""

from __future__ import annotations

import sys
from pathlib import Path

from .. import libread
from . import figures, tablepoint

CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")


class BalanceError(ValueError):
    """A missing Liberty file, cell, pin or table, or a point outside the table."""


def pin_cap_pf(lib: Path, cell: str, pin: str) -> float:
    try:
        return libread.pin_cap_pf(lib, cell, pin)
    except libread.LibertyReadError as exc:
        raise BalanceError(str(exc)) from None


def table(lib: Path, cell: str, name: str) -> libread.Table:
    try:
        return libread.table(lib, cell, name)
    except libread.LibertyReadError as exc:
        raise BalanceError(str(exc)) from None


def lookup(tab: libread.Table, slew: float, load: float) -> float:
    """Bilinear interpolation inside the table (zutile.study.tablepoint)."""
    try:
        return tablepoint.bilinear(tab, slew, load)
    except tablepoint.PointError as exc:
        raise BalanceError(f"point (slew {slew}, load {load}): {exc}") from None


def fo4(lib: Path, values: Path, corner: str, cell: str, pin: str = "A") -> dict[str, float]:
    """Slew, load, rise and fall delay (ps) at the cell's FO4 point; imbalance in %."""
    slew_ns = figures.value(values, "fo4_slew", corner, "ps") * 1e-3
    load_pf = 4 * pin_cap_pf(lib, cell, pin)
    rise = lookup(table(lib, cell, "cell_rise"), slew_ns, load_pf) * 1e3
    fall = lookup(table(lib, cell, "cell_fall"), slew_ns, load_pf) * 1e3
    return {"slew_ps": slew_ns * 1e3, "load_ff": load_pf * 1e3, "rise_ps": rise,
            "fall_ps": fall, "imbalance_pct": 100 * abs(rise - fall) / max(rise, fall)}


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print("usage: python -m zutile.study.balance CELL [PIN]", file=sys.stderr)
        return 2
    cell, pin = argv[0], (argv[1] if len(argv) == 2 else "A")
    try:
        for corner in CORNERS:
            r = fo4(Path("lib") / f"zt_hv_{corner}.lib", Path("spec/values.csv"), corner,
                    cell, pin)
            print(f"{cell} {corner}: FO4 slew {r['slew_ps']:.1f} ps, load 4 Cin "
                  f"{r['load_ff']:.2f} fF: rise {r['rise_ps']:.1f} ps, fall "
                  f"{r['fall_ps']:.1f} ps, differ by {r['imbalance_pct']:.1f}%")
    except (BalanceError, figures.FiguresError) as exc:
        print(f"balance: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
