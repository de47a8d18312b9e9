"""One flip-flop at one corner: its runs for `make lib`, its setup and hold searches, and
its Liberty block (assembled by flopview).

The runs come in two phases of the one pool: first the leakage runs and the sequence runs
(CLK->Q and energy), each run again with a doubled window until every Q settles; then the
searches, which need the nominal Clk-Q of the first phase. The bits of a bank are searched
together (search.lockstep), one offset each in one run per step.

Seeded searches (design review T4): for each kind and edge of D, the centre of the square
table is searched over the whole bracket; every other point starts from a bracket of
bracket_ps x 2 ** seed_steps around each bit's seed, taken from its neighbours one step
nearer the centre: on the centre's row or column, the neighbour's figure; elsewhere, the
figure that adds both changes, f(i, j') + f(i', j) - f(i', j') with i' and j' one step
nearer (*zt_hv characterisation*, "Seeded searches"). The points of a table are one task
of the pool, one run after another, in order of their distance from the centre; a
corner's four chains go side by side.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from . import arcs, constraint, floprun, flopleak, flopview, liberty, ngspice, search, sequence
from .constraint import EDGES, KINDS, Case
from .corners import Corner
from .settings import CellSpec, Settings


class FlopError(RuntimeError):
    """A search without a bracket, a run that cannot give a figure, or a netlist whose ports
    are not the flip-flop's pins; names the case, run or netlist."""


@dataclass(frozen=True)
class Constraint:
    offset_ns: float
    clk_q_ns: float          # the Clk-Q of the run at that offset
    found: search.Found


def check_ports(netlist: Path, spec: CellSpec, order: list[str]) -> None:
    """The netlist's ports are the flip-flop's pins and the supplies, each once: a pin the
    settings name that the netlist lacks, or a port they do not name, is an error."""
    ff = spec.flop
    want = [ff.clock, *(b.data for b in ff.bits), *(b.out for b in ff.bits), "VDD", "VSS"]
    for pin in want:
        if pin not in order:
            raise FlopError(f"{netlist}: .subckt {spec.name} has no port {pin} "
                            "(spec/char.toml names it)")
    for port in order:
        if order.count(port) > 1 or port not in want:
            raise FlopError(f"{netlist}: port {port} of .subckt {spec.name} is "
                            + ("named twice" if order.count(port) > 1 else
                               "not a pin of spec/char.toml's flip-flop"))


class FlopJob:
    """The interface of libgen's Job: leak_runs, keys, run, settled, widen, searches, block
    and summary."""

    def __init__(self, spec: CellSpec, corner: Corner, st: Settings, netlist: Path,
                 lef: Path, work: Path, area_um2: Callable[[], float]):
        self.spec, self.corner, self.st = spec, corner, st
        self.netlist, self.lef, self.work, self.area = netlist, lef, work, area_um2
        self.order = arcs.ports(netlist, spec.name)
        check_ports(netlist, spec, self.order)
        self.nbits = len(spec.flop.bits)
        self.points = floprun.points(spec, st)
        self.head = ngspice.header(corner, f"zutile.char {spec.name} {corner.name}", netlist)
        self.found: dict[Case, Constraint] = {}
        self._slots: dict[int, list] | None = None
        self._leak: dict | None = None
        self._leak_more: dict | None = None

    # -- first phase --
    def leak_runs(self) -> list[ngspice.Run]:
        return [flopleak.make_run(self.work / flopleak.folder_name(p), self.spec, self.netlist,
                                  self.order, self.corner.vdd, p)
                for p in flopleak.patterns(self.nbits)]

    def leak_run(self) -> ngspice.Run:
        return self.leak_runs()[0]

    def keys(self) -> list[int]:
        return list(range(len(self.points)))

    def folder(self, k: int) -> Path:
        return self.work / f"{self.points[k].name}{k:02d}"

    def run(self, k: int) -> ngspice.Run:
        return floprun.make_run(self.folder(k), self.spec, self.st, self.corner, self.netlist,
                                self.order, self.points[k])

    def settled(self, k: int) -> bool:
        return floprun.settled(self.folder(k), self.points[k], self.corner.vdd, self.st,
                               self.nbits)

    def widen(self, k: int) -> None:
        p = self.points[k]
        self.points[k] = replace(p, window_ns=2 * p.window_ns)

    def leakage(self) -> dict[sequence.State, float]:
        """pW in each state (CLK, D, Q), every bit alike."""
        if self._leak is None:
            self._leak = flopleak.read(self.work / "leak", self.spec, self.corner.vdd,
                                       self.st.settle_share)
        return self._leak

    def leakage_states(self) -> list[tuple[str, float]]:
        """(when, pW) of every state read: the uniform run's, then a bank's alternating."""
        out = [(flopview.when(self.spec.flop, s), v) for s, v in sorted(self.leakage().items())]
        for p in flopleak.patterns(self.nbits)[1:]:
            if self._leak_more is None:
                self._leak_more = {}
            if p not in self._leak_more:
                self._leak_more[p] = flopleak.read(self.work / flopleak.folder_name(p),
                                                   self.spec, self.corner.vdd,
                                                   self.st.settle_share, p)
            out += [(flopview.when(self.spec.flop, s, pattern=p), v)
                    for s, v in sorted(self._leak_more[p].items())]
        return out

    def slots(self, k: int, bit: int = 0) -> list:
        """Each slot's figures of sequence run k, for one bit."""
        if self._slots is None:
            self._slots = {}
        if k not in self._slots:
            p = self.points[k]
            leak_w = {s: v * 1e-12 for s, v in self.leakage().items()}
            load = self.spec.flop.clk_q_load_pf[p.i_load] * self.spec.drive
            self._slots[k] = floprun.results_bits(self.folder(k), p, self.corner.vdd, load,
                                                  self.st, leak_w, self.nbits)
        return [None if r is None else r[bit] for r in self._slots[k]]

    # -- second phase --
    def cases(self) -> list[Case]:
        ff = self.spec.flop
        j = ff.clk_q_load_pf.index(ff.constraint_load_pf)
        nominal = {}
        for c_slew in ff.constraint_slew_ns:
            i = ff.clk_q_slew_ns.index(c_slew)
            for t in range(self.nbits):
                for stores, r in flopview.clk_q(self.points, self.slots, i, j, t).items():
                    nominal[(i, stores) if self.nbits == 1 else (i, stores, t)] = r.delay_ns
        return constraint.cases(self.spec, self.st, nominal)

    def chains(self) -> list[list[list[Case]]]:
        """Per kind and edge of D, the groups (one case per bit) to search in order: the
        centre of the table, then the others by their steps from it (rows and columns
        counted together), so that each point's seeds are searched before it."""
        groups: dict[tuple, list[Case]] = {}
        for c in self.cases():
            groups.setdefault((c.kind, c.edge, c.i_data, c.i_clock), []).append(c)
        centre = len(self.spec.flop.constraint_slew_ns) // 2
        rank = lambda g: (abs(g[0].i_data - centre) + abs(g[0].i_clock - centre),
                          g[0].i_data, g[0].i_clock)
        return [sorted((g for key, g in groups.items() if key[:2] == (kind, edge)), key=rank)
                for kind in KINDS for edge in EDGES]

    def searches(self, init: str) -> list[Callable[[], int]]:
        """One task per chain; each returns its number of runs."""
        return [lambda ch=ch: self._chain(ch, init) for ch in self.chains()]

    def _chain(self, chain: list[list[Case]], init: str) -> int:
        """The centre over the whole bracket, then each other point seeded from its
        neighbours one step nearer the centre: on the centre's row or column from that
        neighbour, elsewhere from f(i, j') + f(i', j) - f(i', j')."""
        c = len(self.spec.flop.constraint_slew_ns) // 2
        near = lambda k: k - (k > c) + (k < c)  # one step nearer the centre
        got: dict[tuple[int, int], list[float]] = {}
        runs = 0
        for group in chain:
            i, j = group[0].i_data, group[0].i_clock
            if (i, j) == (c, c):
                seeds = None
            elif j == c:
                seeds = got[(near(i), c)]
            elif i == c:
                seeds = got[(c, near(j))]
            else:
                i1, j1 = near(i), near(j)
                seeds = [a + b - m for a, b, m in zip(got[(i, j1)], got[(i1, j)], got[(i1, j1)])]
            runs += self._search(group, init, seeds)
            got[(i, j)] = [self.found[g].offset_ns * 1000 for g in group]
        return runs

    def _search(self, group: list[Case], init: str, seeds: list[float] | None) -> int:
        c = group[0]
        name = f"{c.kind}_{c.edge}_d{c.i_data}c{c.i_clock}"
        folder, log = self.work / name, []
        vdd, st = self.corner.vdd, self.st

        def passes_all(offsets_ps: tuple[float, ...]) -> tuple[bool, ...]:
            run = constraint.make_run_bits(folder, self.spec, st, self.corner, self.netlist,
                                           self.order, group, [o / 1000 for o in offsets_ps])
            ngspice.run_one(run, self.head, init)
            vs = constraint.verdicts(folder, group, vdd, st)
            log.append((offsets_ps, vs))
            return tuple(v.passed for v in vs)

        try:
            found = search.lockstep(passes_all, [tuple(o * 1000 for o in g.ends_ns)
                                                 for g in group],
                                    st.flop.bracket_ps, st.flop.max_steps, seeds,
                                    st.flop.seed_steps if seeds else 0)
        except search.SearchError as exc:
            raise FlopError(f"{self.spec.name} {self.corner.name} {c.kind}_rising "
                            f"{c.edge}_constraint, data slew index {c.i_data}, clock slew index "
                            f"{c.i_clock}: {exc} (last run {folder})") from exc
        finally:
            _write_trace(self.work / f"{name}.txt", group, log, seeds)
        for t, (g, f) in enumerate(zip(group, found)):
            clk_q = next(vs[t].clk_q_ns for offs, vs in log if offs[t] == f.offset
                         and vs[t].passed)
            self.found[g] = Constraint(f.offset / 1000, clk_q, f)
        return len(log)

    # -- the Liberty block --
    def block(self, the_stamp: str) -> str:
        found = {c: v.offset_ns for c, v in self.found.items()}
        try:
            view = flopview.view(self.spec, self.st, self.corner.vdd, self.points, self.slots,
                                 found)
        except ValueError as exc:  # a ViewError, or a table libflop.check refused
            raise FlopError(f"{self.spec.name} {self.corner.name}: {exc}") from exc
        c = liberty.CellView(self.spec.name, self.area(), the_stamp,
                             leakage=self.leakage_states(), flop=view)
        return liberty.cell_block(c)

    def search_runs(self) -> int:
        """Runs of the searches: per point of the tables, the longest of its bits' traces
        (a bit whose search ended rides along unjudged)."""
        per: dict[tuple, int] = {}
        for c, v in self.found.items():
            key = (c.kind, c.edge, c.i_data, c.i_clock)
            per[key] = max(per.get(key, 0), len(v.found.trace))
        return sum(per.values())

    def summary(self) -> str:
        n = len(self.found) // self.nbits
        bits = "" if self.nbits == 1 else f" of {self.nbits} bits each"
        return (f"{self.spec.name} {self.corner.name}: characterised ({len(self.points)} "
                f"sequence runs, {n} searches{bits} of {self.search_runs()} runs); "
                + flopview.middle(self.spec, self.points, self.slots,
                                  {c: v.offset_ns for c, v in self.found.items()}))


def _write_trace(path: Path, group: list[Case], log: list, seeds: list[float] | None) -> None:
    """Every offset a search ran and its verdict, bit by bit: the search's record."""
    c = group[0]
    nominal = " ".join(f"{g.nominal_ns:.6g}" for g in group)
    lines = [f"# {c.kind}_rising {c.edge}_constraint: data ramp {c.data_ramp_ns:.6g} ns, clock "
             f"ramp {c.clock_ramp_ns:.6g} ns, nominal Clk-Q {nominal} ns",
             "# seeds (ps): " + ("none, the whole bracket" if not seeds else
                                 " ".join(f"{s:.4f}" for s in seeds)),
             "# per bit: offset_ps passed clk_q_ns why"]
    for offsets, vs in log:
        cols = []
        for offset, v in zip(offsets, vs):
            clk_q = "-" if v.clk_q_ns is None else f"{v.clk_q_ns:.6g}"
            cols.append(f"{offset:.4f} {int(v.passed)} {clk_q} {v.why or '-'}")
        lines.append(" | ".join(cols))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
