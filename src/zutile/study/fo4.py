"""Post step of the fo4 bench: delays and slews of zt_inv_1 at fanout h = 1 to 6, and the fit.

Reads fo4.dat that benches/fo4.sp wrote in $SIGNOFF_DIR (stage 2 input and output of each
chain) and prints, in ps: delay_ps and slew_ps at h = 4 (each the mean of the rising and
falling output edge: 50% delay, 20-80% slew), the delay at each h, and tau_ps and pinv from
a straight line through delay against h (delay = tau h + pinv tau; logical effort of an
inverter is 1). Exits non-zero, naming the file, when a crossing or the file is missing.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from ..char import measure
from . import fit

FANOUTS = (1, 2, 3, 4, 5, 6)
NAMES = [f"{node}_h{h}" for h in FANOUTS for node in ("n2", "n3")]
FO4 = 4
FIRST_EDGE_S = 1e-9  # the deck's input rises at 1 ns and falls at 6 ns
SECOND_EDGE_S = 6e-9


def stage(waves: dict, h: int, vdd: float) -> dict[str, float]:
    """Delay and output slew of chain h's stage 2, for each output edge (s)."""
    inp, out = waves[f"n2_h{h}"], waves[f"n3_h{h}"]
    # The deck's first input edge makes n2 rise (two inversions) and n3 fall.
    return {
        "delay_fall": measure.delay(inp, out, vdd, "rise", "fall", FIRST_EDGE_S),
        "delay_rise": measure.delay(inp, out, vdd, "fall", "rise", SECOND_EDGE_S),
        "slew_fall": measure.transition(out, vdd, "fall", FIRST_EDGE_S),
        "slew_rise": measure.transition(out, vdd, "rise", SECOND_EDGE_S),
    }


def figures(waves: dict, vdd: float) -> dict[str, float]:
    """Every printed figure, in ps (pinv in units of tau)."""
    per_h = {h: stage(waves, h, vdd) for h in FANOUTS}
    delays = [0.5 * (per_h[h]["delay_rise"] + per_h[h]["delay_fall"]) * 1e12 for h in FANOUTS]
    tau, intercept = fit.line([float(h) for h in FANOUTS], delays)
    s4 = per_h[FO4]
    out = {
        "delay_ps": delays[FANOUTS.index(FO4)],
        "slew_ps": 0.5 * (s4["slew_rise"] + s4["slew_fall"]) * 1e12,
        "delay_rise_ps": s4["delay_rise"] * 1e12,
        "delay_fall_ps": s4["delay_fall"] * 1e12,
        "slew_rise_ps": s4["slew_rise"] * 1e12,
        "slew_fall_ps": s4["slew_fall"] * 1e12,
        "tau_ps": tau,
        "pinv": intercept / tau,
        "fit_residual_ps": max(abs(d - (tau * h + intercept)) for h, d in zip(FANOUTS, delays)),
    }
    out.update({f"delay_h{h}_ps": d for h, d in zip(FANOUTS, delays)})
    return out


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = measure.read_wrdata(folder / "fo4.dat", NAMES)
        result = figures(waves, vdd)
    except KeyError:
        print("fo4: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (measure.MeasureError, fit.FitError, ValueError) as exc:
        print(f"fo4: {folder / 'fo4.dat'}: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
