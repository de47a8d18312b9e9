"""The flip-flop bench (a signoff [[bench]] command, `python -m zutile.study.flop CELL`):
Clk-Q, setup, hold, D, R and pin capacitances of a flip-flop of one or more bits at the
running corner (R6.1 to R6.5, R7.2; *zutile — architecture*, section 10).

The pins come from the cell's .subckt line in the netlist signoff gives the bench
(zutile.study.flopports): the clock, and each bit's D and Q. Conditions: load 4 SL on every
Q and straight input ramps of the FO4 slew, both read for the corner from spec/values.csv;
50% delays; clock period 10 ns. Every capture drives every bit, each at its own offset;
each bit is searched against its own nominals (zutile.study.flopbench). Printed as
`name = number`: the cell's figures, each the worst bit's (zutile.study.flopfigures), and
sl_ff; as plain lines, each bit's figures and which bit is worst for each; and the bench's
wall and CPU time. A run that fails, a search that cannot bracket, or a netlist whose pins
cannot be paired ends the command with exit 1 and no figures.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from ..char import ngspice
from ..char.measure import MeasureError
from ..char.search import SearchError
from . import flopbench, flopdeck, flopfigures, flopinputs, flopports, spicepool

VALUES = Path("spec/values.csv")


def main(argv: list[str]) -> int:
    if len(argv) != 1 or not argv[0] or argv[0].startswith("-"):
        print("usage: python -m zutile.study.flop CELL", file=sys.stderr)
        return 2
    cell = argv[0]
    env = dict(os.environ)
    work = Path(env.get("SIGNOFF_DIR", ".")) / cell
    pool = None
    try:
        cond = flopinputs.conditions(env, VALUES)
        pins, source = flopports.read(cond.netlist, cell)
        pool = spicepool.Pool(spicepool.jobs(), ngspice.spiceinit())
        print(f"{cell}: netlist: {source}, {cond.netlist}")
        print(f"{cell}: clock {pins.clock}; bits "
              f"{', '.join(b.name for b in pins.bits)}; ports {' '.join(pins.ports)}")
        print(f"{cell}: {cond.corner}: load {cond.load_ff:.6g} fF (4 SL) on each Q, input "
              f"ramps {cond.ramp_ps:.6g} ps 0-100% (the FO4 slew over 0.6), read from {VALUES}")
        answers = flopbench.measure(flopbench.Bench(cond, pins, work, pool))
        result, per_bit, which = flopfigures.cell_figures(*answers)
    except (flopinputs.InputError, flopports.PortError, flopdeck.DeckError,
            spicepool.SpiceError, MeasureError, SearchError, OSError) as exc:
        print(f"{cell}: {exc}", file=sys.stderr)
        if pool is not None:
            _times(cell, pool, "stopped after")
        return 1
    for b, f in zip(pins.bits, per_bit):
        print(f"{cell}: bit {b.name}: {describe(f)}")
    print(f"{cell}: worst bit: " + ", ".join(
        f"{name} {pins.bits[which[name]].name}" for name in flopfigures.MAIN))
    result["sl_ff"] = cond.load_ff / flopinputs.LOAD_SL
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    _times(cell, pool, "done in")
    return 0


def describe(f: dict[str, float]) -> str:
    """One bit's figures in words, without '=' (signoff reads only `name = number`)."""
    def kind(k: str) -> str:
        return (f"{k} {f[f'{k}_ps']:.2f} ps by bisection (D rise {f[f'{k}_drise_ps']:.2f}, "
                f"D fall {f[f'{k}_dfall_ps']:.2f}), {f[f'{k}_sweep_ps']:.2f} ps by sweep, "
                f"gap {f[f'{k}_gap_ps']:.2f} ps")
    return (f"Clk-Q {f['clkq_ps']:.2f} ps (Q rise {f['clkq_rise_ps']:.2f}, Q fall "
            f"{f['clkq_fall_ps']:.2f}); {kind('setup')}; {kind('hold')}; D {f['d_ps']:.2f} ps; "
            f"R {f['r_ps']:.2f} ps; Cd {f['cd_ff']:.3f} fF (rise {f['cd_rise_ff']:.3f}, "
            f"fall {f['cd_fall_ff']:.3f})")


def _times(cell: str, pool: spicepool.Pool, what: str) -> None:
    # Not a figure (no '='): the cost of the bench, for CI's budget (design review F9).
    wall, cpu = pool.times()
    print(f"{cell}: {what} wall {wall:.1f} s, CPU {cpu:.1f} s: {pool.runs} ngspice runs "
          f"on {pool.workers} workers")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
