"""A flip-flop's setup and hold read from its Liberty at points between the index, against
captures by the Liberty's own definition (*zt_hv characterisation*, Flip-flops).

At each (data slew, clock slew) and for each kind (setup, hold) and edge of D: the table
read bilinearly (zutile.study.tablepoint) for each bit; one run with every bit's D at its
table's offset, where each bit must store; and the least passing offset by the
characteriser's bisection (zutile.char.search, same bracket, grid and seed steps),
seeded at the table's value. A pass is what make lib counts as one: Q crosses 50% once, to the stored
level, and its Clk-Q is at most (1 + pushout) times the nominal. The nominal is simulated
at that clock slew and the constraint load: Clk-Q of a capture whose D moved at the far
end of the bracket, some 3.7 ns before CLK; the CLK->Q tables read at that clock slew
and load are held to it too. The bits of a bank move together, one offset each, as the
tables were made (architecture section 9).
"""

from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import libread
from ..char import constraint, floprun, measure, ngspice, search
from ..char.constraint import EDGES, KINDS, Case
from ..char.settings import Settings
from . import betweenlogic, capturestep, tablepoint

@dataclass(frozen=True)
class Reading:
    """One bit's case at one point: the table, the simulated least passing offset, and what
    a run at the table's offset did."""
    kind: str
    edge: str
    data_ns: float
    clock_ns: float
    bit: str              # the bit's D pin
    table_ps: float
    sim_ps: float
    at_table: str         # "stores", "late" (stored past the push-out) or why it failed
    runs: int

    @property
    def holds(self) -> bool:
        return tablepoint.holds(self.table_ps, self.sim_ps)

    @property
    def stores(self) -> bool:
        return self.at_table in ("stores", "late")


def _case(f: betweenlogic.Cell, kind: str, edge: str, n: int, d_ns: float, c_ns: float,
          nominal: float, bit: int) -> Case:
    st = f.st
    span = st.slew_high - st.slew_low
    rd, rc = d_ns / span, c_ns / span
    width = st.flop.bracket_ps * 2 ** st.flop.max_steps / 1000
    return Case(kind, edge, n, n, rd, rc, max(st.window_ns, 3 * max(rd, rc)), nominal,
                width, bit)


def _read(folder: Path, group: list[Case], vdd: float, st: Settings) -> list[tuple]:
    """Each bit's (Clk-Q in ns or None, why it did not store or "") of one run."""
    bits = floprun.bit_nets(len(group))
    w = measure.read_wrdata(folder / "out.dat", ["clk"] + [q for _, q in bits])
    out = []
    for c, (_, q) in zip(group, bits):
        start = (c.clock50_ns - c.clock_ramp_ns / 2) * 1e-9
        delay, why = constraint.capture(w["clk"], w[q], vdd, c.stores, start, st.settle_share)
        out.append((None if delay is None else delay * 1e9, why))
    return out


def _launch(f: betweenlogic.Cell, folder: Path, group: list[Case], offsets_ns: list[float],
            init: str) -> Path:
    """One capture run of every bit at its offset, in folder: make lib's own deck, stepped
    as the bench's steps say (f.capture; none: as make lib steps it)."""
    run = constraint.make_run_bits(folder, f.spec, f.st, f.corner, f.netlist, f.order, group,
                                   offsets_ns)
    if f.capture:
        run = dataclasses.replace(run, body=capturestep.add_window(
            run.body, group, offsets_ns, f.capture, f.st.flop.pushout_share))
    ngspice.run_one(run, f.head, init)
    return folder


def _run(f: betweenlogic.Cell, folder: Path, group: list[Case], offsets_ns: list[float],
         init: str):
    return _read(_launch(f, folder, group, offsets_ns, init), group, f.corner.vdd, f.st)


def nominals(f: betweenlogic.Cell, c_ns: float, init: str) -> dict[bool, list[float]]:
    """Clk-Q (ns) of each bit, Q rising (True) and falling, at clock slew c_ns: D moved at
    the bracket's far end, with data and clock ramps alike."""
    nb = len(f.spec.flop.bits)
    out = {}
    for stores, edge in ((True, "rise"), (False, "fall")):
        guess = [_table_clk_q(f, bit, stores, c_ns) for bit in range(nb)]
        group = [_case(f, "setup", edge, 0, c_ns, c_ns, g, bit) for bit, g in enumerate(guess)]
        folder = f.work / f"nominal_{edge}_c{c_ns:g}"
        got = _run(f, folder, group, [g.ends_ns[1] for g in group], init)
        for (delay, why), g in zip(got, group):
            if why:
                raise measure.MeasureError(f"{folder}: bit {g.bit}: the nominal capture did "
                                           f"not store: {why}")
        out[stores] = [delay for delay, _ in got]
    return out


def _table_clk_q(f: betweenlogic.Cell, bit: int, stores: bool, c_ns: float) -> float:
    """The CLK->Q table's Clk-Q at clock slew c_ns and the constraint load (ns): where the
    nominal run's bracket is placed, not a figure judged."""
    ff = f.spec.flop
    out = ff.bits[bit].out
    name = "cell_rise" if stores else "cell_fall"
    t = libread.table(f.lib, f.spec.name, name, pin=out)
    return tablepoint.bilinear(t, c_ns, ff.constraint_load_pf * f.spec.drive)


def check_point(f: betweenlogic.Cell, kind: str, edge: str, n: int, d_ns: float, c_ns: float,
                nominal: dict[bool, list[float]], init: str) -> list[Reading]:
    """Every bit's reading of one kind and edge at (d_ns, c_ns); n numbers its folders."""
    ff, st = f.spec.flop, f.st
    stores = (edge == "rise") == (kind == "setup")
    group = [_case(f, kind, edge, n, d_ns, c_ns, nominal[stores][k], k)
             for k in range(len(ff.bits))]
    table = [1000 * tablepoint.bilinear(
        libread.constraint(f.lib, f.spec.name, b.data, f"{kind}_rising", edge), d_ns, c_ns)
        for b in ff.bits]
    name = f"{kind}_{edge}_p{n}"
    for g, t in zip(group, table):
        lo, hi = (1000 * e for e in g.ends_ns)
        if not lo <= t <= hi:
            raise search.SearchError(f"{name}: bit {g.bit}: the table's {t:.2f} ps lies "
                                     f"outside the bracket {lo:.2f} to {hi:.2f} ps")
    at = _run(f, f.work / f"{name}_table", group, [t / 1000 for t in table], init)
    verdicts = []
    for (delay, why), g in zip(at, group):
        if why:
            verdicts.append(why)
        else:
            late = delay > (1 + st.flop.pushout_share) * g.nominal_ns
            verdicts.append("late" if late else "stores")
    runs = [0]

    def passes_all(offsets_ps: tuple[float, ...]) -> tuple[bool, ...]:
        # make lib's own verdict (zutile.char.constraint), so the two searches judge alike.
        runs[0] += 1
        folder = _launch(f, f.work / f"{name}_search", group, [o / 1000 for o in offsets_ps],
                         init)
        return tuple(v.passed for v in constraint.verdicts(folder, group, f.corner.vdd, st))

    found = search.lockstep(passes_all, [tuple(1000 * e for e in g.ends_ns) for g in group],
                            st.flop.bracket_ps, st.flop.max_steps, table, st.flop.seed_steps)
    return [Reading(kind, edge, d_ns, c_ns, b.data, t, fd.offset, v, runs[0] + 1)
            for b, t, fd, v in zip(ff.bits, table, found, verdicts)]


def clk_q_readings(f: betweenlogic.Cell, c_ns: float, nominal: dict[bool, list[float]]
                   ) -> list[betweenlogic.Reading]:
    """The CLK->Q tables (cell_rise, cell_fall) of each bit read at clock slew c_ns and the
    constraint load, against the nominal runs' Clk-Q there."""
    load = f.spec.flop.constraint_load_pf * f.spec.drive
    out = []
    for stores, name in ((True, "cell_rise"), (False, "cell_fall")):
        for bit, b in enumerate(f.spec.flop.bits):
            out.append(betweenlogic.Reading(
                name, f.spec.flop.clock, b.out, c_ns, load,
                1000 * _table_clk_q(f, bit, stores, c_ns), 1000 * nominal[stores][bit]))
    return out


def check(f: betweenlogic.Cell, points: list[tuple[float, float]], workers: int) -> list:
    """Every reading at every point: the nominal runs first (with the CLK->Q tables read at
    their clock slews), then one task per point, kind and edge, `workers` at once. Any
    failed run or search stops the check."""
    init = ngspice.spiceinit()
    clocks = sorted({c for _, c in points})
    with ThreadPoolExecutor(max_workers=workers) as pool:
        noms = dict(zip(clocks, pool.map(lambda c: nominals(f, c, init), clocks)))
        jobs = [(kind, edge, n, d, c) for n, (d, c) in enumerate(points)
                for kind in KINDS for edge in EDGES]
        results = list(pool.map(
            lambda j: check_point(f, *j, noms[j[4]], init), jobs))
    clk_q = [r for c in clocks for r in clk_q_readings(f, c, noms[c])]
    return clk_q + [r for group in results for r in group]
