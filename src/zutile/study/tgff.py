"""The tgff bench (a signoff [[bench]] command): Clk-Q, setup, hold, D, R and pin
capacitances of zt_tgff_1 at the running corner (R6.1 to R6.5, R7.2).

Conditions: load 4 SL and straight input ramps of the FO4 slew, both read for the corner
from spec/values.csv; 50% delays; clock period 10 ns. Figures (ps, fF), as the locked rows
name them: clkq_ps, the larger nominal Clk-Q of Q rise and Q fall, D changed half a period
before CLK; setup_ps and hold_ps, the larger over D rise and D fall of the signed offset
at which that edge's Clk-Q is 1.05 x its own nominal, by bisection; setup_sweep_ps and
hold_sweep_ps, the same by the two-level sweep; setup_gap_ps and hold_gap_ps, the larger
over the two D edges of |bisection - sweep|; d_ps = 1.05 clkq + setup; r_ps = clkq - hold;
cclk_ff and cd_ff, charge over swing, the mean of the pin's two edges. A run that fails or
a search that cannot bracket ends the command with exit 1 and no figures.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from ..char import ngspice
from ..char.measure import MeasureError
from ..char.search import SearchError
from . import flopbench, flopdeck, flopinputs, flopwave, spicepool

CELL = "zt_tgff_1"
BENCH = "tgff"
VALUES = Path("spec/values.csv")


def figures(nominal: dict[str, float], caps: dict[str, float],
            bisected: dict[tuple[str, str], float],
            swept: dict[tuple[str, str], float]) -> dict[str, float]:
    """The printed figures from the nominals, pin charges and each case's two answers."""
    out = {"clkq_ps": max(nominal["rise"], nominal["fall"]),
           "clkq_rise_ps": nominal["rise"], "clkq_fall_ps": nominal["fall"]}
    for kind in flopdeck.KINDS:
        b = {e: bisected[(kind, e)] for e in flopdeck.EDGES}
        s = {e: swept[(kind, e)] for e in flopdeck.EDGES}
        out[f"{kind}_ps"] = max(b.values())
        out[f"{kind}_sweep_ps"] = max(s.values())
        out[f"{kind}_gap_ps"] = max(abs(b[e] - s[e]) for e in flopdeck.EDGES)
        for e in flopdeck.EDGES:
            out[f"{kind}_d{e}_ps"] = b[e]
            out[f"{kind}_d{e}_sweep_ps"] = s[e]
    out["d_ps"] = (1 + flopwave.PUSHOUT) * out["clkq_ps"] + out["setup_ps"]
    out["r_ps"] = out["clkq_ps"] - out["hold_ps"]
    for pin, name in (("clk", "cclk"), ("d", "cd")):
        rise, fall = caps[f"{pin}_rise"], caps[f"{pin}_fall"]
        out[f"{name}_ff"] = 0.5 * (rise + fall)
        out[f"{name}_rise_ff"], out[f"{name}_fall_ff"] = rise, fall
    return out


def main() -> int:
    env = dict(os.environ)
    work = Path(env.get("SIGNOFF_DIR", ".")) / BENCH
    pool = None
    try:
        cond = flopinputs.conditions(env, VALUES)
        source = flopinputs.netlist_source(cond.netlist, CELL)
        pool = spicepool.Pool(spicepool.jobs(), ngspice.spiceinit())
        print(f"{BENCH}: netlist of {CELL}: {source}, {cond.netlist}")
        print(f"{BENCH}: {cond.corner}: load {cond.load_ff:.6g} fF (4 SL), input ramps "
              f"{cond.ramp_ps:.6g} ps 0-100% (the FO4 slew over 0.6), read from {VALUES}")
        result = figures(*flopbench.measure(flopbench.Bench(BENCH, cond, work, pool)))
    except (flopinputs.InputError, flopdeck.DeckError, spicepool.SpiceError, MeasureError,
            SearchError, OSError) as exc:
        print(f"{BENCH}: {exc}", file=sys.stderr)
        if pool is not None:
            _times(pool, "stopped after")
        return 1
    result["sl_ff"] = cond.load_ff / flopinputs.LOAD_SL
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    _times(pool, "done in")
    return 0


def _times(pool: spicepool.Pool, what: str) -> None:
    # Not a figure (no '='): the cost of the bench, for CI's budget (design review F9).
    wall, cpu = pool.times()
    print(f"{BENCH}: {what} wall {wall:.1f} s, CPU {cpu:.1f} s: {pool.runs} ngspice runs "
          f"on {pool.workers} workers")


if __name__ == "__main__":
    sys.exit(main())
