"""Post step of the sl bench: SL, the input capacitance of zt_buf_1's A pin.

Reads sl.dat that benches/sl.sp wrote in $SIGNOFF_DIR (v(a) and the current of the 0 V
source in series with A) and prints, in fF: sl_rise_ff and sl_fall_ff, the charge into A
over its rising (falling) edge divided by the swing, and sl_ff, their mean. It prints
sl_from_layout = 1 when the netlist simulated is Magic's extraction of a drawn zt_buf_1,
0 when it is the schematic (until the cell is drawn, design review F13).
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from ..char import measure

EDGES_S = (1e-9, 6e-9, 11e-9)  # the deck's input rises at 1 ns, falls at 6 ns, stops at 11 ns
EXTRACTED = "extracted by Magic"


def figures(waves: dict, vdd: float) -> dict[str, float]:
    """Charge over swing of each edge and their mean, in fF."""
    i_amm = waves["iamm"]
    t0, t1, t2 = EDGES_S[0], EDGES_S[1], min(EDGES_S[2], i_amm[0][-1])
    for edge, start in (("rise", t0), ("fall", t1)):
        measure.crossing(waves["a"], 0.5 * vdd, edge, start)  # A must make the edge
    rise = measure.integral(i_amm, t0, t1) / vdd  # positive: current flows into A
    fall = -measure.integral(i_amm, t1, t2) / vdd
    return {"sl_ff": 0.5 * (rise + fall) * 1e15, "sl_rise_ff": rise * 1e15,
            "sl_fall_ff": fall * 1e15}


def from_layout(cells: Path) -> int:
    """1 when cells.spice holds Magic's extraction of zt_buf_1, 0 for its schematic."""
    text = cells.read_text()
    start = text.find(".subckt zt_buf_1")
    if start < 0:
        raise measure.MeasureError(f"{cells}: no .subckt zt_buf_1")
    # The comment line just above the subcircuit names where it came from.
    above = text[:start].splitlines()[-1:]
    return int(any(EXTRACTED in line for line in above))


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = measure.read_wrdata(folder / "sl.dat", ["a", "iamm"])
        result = figures(waves, vdd)
        result["sl_from_layout"] = from_layout(folder / "cells.spice")
    except KeyError:
        print("sl: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (measure.MeasureError, OSError) as exc:
        print(f"sl: {folder}: {exc}", file=sys.stderr)
        return 1
    print("sl: netlist of zt_buf_1:", "extracted layout" if result["sl_from_layout"] else
          "schematic (not drawn yet)")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
