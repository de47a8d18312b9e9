"""The between-points bench (a signoff [[bench]] command, `python -m zutile.study.between
CELL [--centres]`): a cell's Liberty read between its index points against ngspice on the
netlist signoff gives, at the running corner (*zt_hv characterisation*, "Between index
points").

A flip-flop: setup and hold at the (data slew, clock slew) points of spec/between.toml, or
with --centres at the centre of every cell of its constraint tables' grid
(zutile.study.betweenflop), and its CLK->Q tables at those clock slews and the constraint
load; its runs stepped as [flop] of that file says (zutile.study.capturestep), finer than
make lib's, so that a bias of make lib's steps shows as a miss. A combinational cell:
delay and transition at the centre of every cell of its tables' grid
(zutile.study.betweenlogic). Each reading is printed as a line, then the figures as
`name = number`: cases, misses (readings past 5% or 2 ps of the simulation), worst_err_ps
(the largest distance from the simulation) and, for a flip-flop, wrong (runs at a table's
offset that did not store the bit). A run that fails, a search that cannot bracket, or a
missing input ends the command with exit 1 and no figures.
"""

from __future__ import annotations

import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

from .. import libread
from ..char import arcs, flop, measure, ngspice, search, settings
from ..char.corners import Corner
from . import betweenflop, betweenlogic, capturestep, spicepool, tablepoint

POINTS = Path("spec/between.toml")
CHAR = Path("spec/char.toml")
ENV = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
       "SIGNOFF_NETLIST")


class BenchError(ValueError):
    """A missing or garbled input: environment, settings, Liberty or netlist."""


def corner(env: dict[str, str]) -> Corner:
    missing = [k for k in ENV if not env.get(k)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)} (run the bench through signoff)")
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                         f"{env['SIGNOFF_TEMP']!r} is not a number") from None
    return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], vdd, temp)


def inputs(env: dict[str, str]) -> tuple[Corner, Path, Path]:
    """The corner, header and netlist that signoff gives a bench; a missing file is an
    error."""
    cn = corner(env)
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for what, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise BenchError(f"{what} {path}: no such file")
    return cn, header, netlist


def run(cell: str, centres: bool, env: dict[str, str]) -> tuple[list, bool]:
    """The readings of the cell at the corner, and whether it is a flip-flop."""
    cn, header, netlist = inputs(env)
    st = settings.load(CHAR)
    if cell not in st.cells or st.cells[cell].physical or not st.cells[cell].inputs:
        raise BenchError(f"{cell}: not a cell of {CHAR} with input pins")
    spec = st.cells[cell]
    lib = Path(f"lib/zt_hv_{cn.name}.lib")
    work = Path(env.get("SIGNOFF_DIR", ".")) / cell
    head = f"* zutile between {cell} {cn.name}\n.include {header.resolve()}\n"
    order = arcs.ports(netlist, cell)
    workers = spicepool.jobs()
    f = betweenlogic.Cell(spec, st, cn, head, netlist, lib, work, order)
    if spec.flop:
        flop.check_ports(netlist, spec, order)
        steps = capturestep.load(POINTS)
        f = dataclasses.replace(f, st=capturestep.apply(st, steps), capture=steps)
        if centres:
            xs, ys, _ = libread.constraint(lib, cell, spec.flop.bits[0].data, "setup_rising",
                                           "rise")
            points = tablepoint.centres(xs, ys)
        else:
            points = tablepoint.load_points(POINTS, "flop")
        return betweenflop.check(f, points, workers), True
    return betweenlogic.check(f, tablepoint.centres(*betweenlogic.grid(f)), workers), False


def describe(r) -> str:
    """One reading as a line without '=' (signoff reads only `name = number`)."""
    mark = "holds" if r.holds else "MISS"
    if isinstance(r, betweenflop.Reading):
        return (f"{r.kind} D {r.edge} {r.bit} at D {r.data_ns:g} ns, CLK {r.clock_ns:g} ns: "
                f"table {r.table_ps:.2f} ps, simulated {r.sim_ps:.2f} ps, {mark}; at the "
                f"table's offset: {r.at_table} ({r.runs} runs)")
    return (f"{r.table} {r.pin} to {r.out} at {r.slew_ns:g} ns, {r.load_pf:g} pF: table "
            f"{r.table_ps:.2f} ps, simulated {r.sim_ps:.2f} ps, {mark}")


def figures(readings: list, is_flop: bool) -> dict[str, float]:
    if not readings:
        raise BenchError("no readings")
    out = {"cases": float(len(readings)),
           "misses": float(sum(not r.holds for r in readings)),
           "worst_err_ps": max(abs(r.table_ps - r.sim_ps) for r in readings)}
    if is_flop:
        out["wrong"] = float(sum(not r.stores for r in readings
                                 if isinstance(r, betweenflop.Reading)))
    return out


def main(argv: list[str]) -> int:
    args = [a for a in argv if a != "--centres"]
    if len(args) != 1 or not args[0] or args[0].startswith("-") or len(argv) > 2:
        print("usage: python -m zutile.study.between CELL [--centres]", file=sys.stderr)
        return 2
    cell, t0 = args[0], time.monotonic()
    try:
        readings, is_flop = run(cell, "--centres" in argv, dict(os.environ))
        result = figures(readings, is_flop)
    except (BenchError, settings.SettingsError, libread.LibertyReadError,
            tablepoint.PointError, flop.FlopError, measure.MeasureError,
            search.SearchError, ngspice.SimError, capturestep.StepsError, OSError) as exc:
        print(f"{cell}: {exc}", file=sys.stderr)
        return 1
    report(cell, [describe(r) for r in readings], result, t0)
    return 0


def report(cell: str, lines: list[str], result: dict[str, float], t0: float) -> None:
    """A bench's output: its lines, the figures as `name = number` (what signoff reads),
    and its wall and CPU time since t0."""
    for line in lines:
        print(f"{cell}: {line}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{cell}: done in wall {time.monotonic() - t0:.1f} s, CPU "
          f"{ru.ru_utime + ru.ru_stime:.1f} s")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
