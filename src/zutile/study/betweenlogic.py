"""A combinational cell's delay and transition tables read between their index points,
against ngspice at those points (*zt_hv characterisation*, "Between index points").

Each arc runs as make lib runs a table point (zutile.char.arcs: a rising then a falling
straight ramp, the load on the output, the window doubled while the output has not
settled), at the input slew and load of the point; the four tables (cell_rise, cell_fall,
rise_transition, fall_transition) are read bilinearly at the same point.
"""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import libread
from ..char import arcs, logic, measure, ngspice
from ..char.corners import Corner
from ..char.settings import CellSpec, Settings
from . import capturestep, tablepoint


@dataclass(frozen=True)
class Reading:
    table: str            # cell_rise, cell_fall, rise_transition or fall_transition
    pin: str              # the input
    out: str
    slew_ns: float
    load_pf: float        # on the output, the drive's multiple included
    table_ps: float
    sim_ps: float

    @property
    def holds(self) -> bool:
        return tablepoint.holds(self.table_ps, self.sim_ps)


@dataclass(frozen=True)
class Cell:
    """What a cell's runs need (a flip-flop's too, zutile.study.betweenflop): its settings,
    the corner and its header, the netlist and its port order, the Liberty, the folder."""
    spec: CellSpec
    st: Settings
    corner: Corner
    head: str
    netlist: Path
    lib: Path
    work: Path
    order: list[str]
    capture: capturestep.Steps | None = None  # a flip-flop's capture runs: the bench's steps


def grid(f: Cell) -> tuple[list[float], list[float]]:
    """The index of the cell's first delay table as the Liberty carries it (slew ns, load
    pF with the drive)."""
    out = f.spec.outputs[0][0]
    xs, ys, _ = libread.table(f.lib, f.spec.name, "cell_rise", pin=out)
    return xs, ys


def check_point(f: Cell, pin: str, out: str, function: str, n: int, slew_ns: float,
                load_pf: float, init: str) -> list[Reading]:
    """The four readings of one arc at (slew_ns, load_pf); n numbers its folder."""
    st = dataclasses.replace(f.st, slew_ns=(slew_ns,), load_pf=(load_pf / f.spec.drive,))
    side, sense = logic.arc(function, f.spec.inputs, pin)
    ramp = slew_ns / (st.slew_high - st.slew_low)
    p = arcs.Point(pin, out, sense, tuple(sorted(side.items())), 0, 0, ramp,
                   max(st.window_ns, 3 * ramp))
    folder = f.work / f"{pin}_{out}_p{n}"
    for _ in range(st.window_doublings + 1):
        ngspice.run_one(arcs.make_run(folder, f.spec, st, f.corner, f.netlist, f.order, p),
                        f.head, init)
        if arcs.settled(folder, p, f.corner.vdd, st):
            break
        p = dataclasses.replace(p, window_ns=2 * p.window_ns)
    else:
        raise measure.MeasureError(f"{folder}: the output did not settle in "
                                   f"{st.window_doublings} doublings of the window")
    rise_in, fall_in = arcs.results(folder, p, f.corner.vdd, load_pf, st, (0.0, 0.0))
    out_rises_first = sense == "positive_unate"
    by_out = {out_rises_first: rise_in, not out_rises_first: fall_in}
    readings = []
    for rises, r in sorted(by_out.items(), reverse=True):
        word = "rise" if rises else "fall"
        for name, sim in ((f"cell_{word}", r.delay_ns), (f"{word}_transition", r.slew_ns)):
            t = libread.table(f.lib, f.spec.name, name, pin=out)
            readings.append(Reading(name, pin, out, slew_ns, load_pf,
                                    1000 * tablepoint.bilinear(t, slew_ns, load_pf),
                                    1000 * sim))
    return readings


def check(f: Cell, points: list[tuple[float, float]], workers: int) -> list[Reading]:
    """Every arc at every (slew ns, load pF) point, `workers` runs at once."""
    init = ngspice.spiceinit()
    jobs = [(pin, out, func, n, s, c) for out, func in f.spec.outputs
            for pin in f.spec.inputs for n, (s, c) in enumerate(points)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda j: check_point(f, *j, init), jobs))
    return [r for group in results for r in group]
