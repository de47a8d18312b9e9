"""One flip-flop at one corner: its runs for `make lib`, its setup and hold searches, and
its Liberty block (assembled by flopview).

The runs come in two phases of the one pool: first the leakage run and the sequence runs
(CLK->Q and energy), each run again with a doubled window until Q settles; then the 36
searches, which need the nominal Clk-Q of the first phase. A search is one task of the
pool, its runs one after another in one folder.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from . import arcs, constraint, floprun, flopleak, flopview, liberty, ngspice, search, sequence
from .constraint import Case
from .corners import Corner
from .settings import CellSpec, Settings


class FlopError(RuntimeError):
    """A search without a bracket, or a run that cannot give a figure; names case and run."""


@dataclass(frozen=True)
class Constraint:
    offset_ns: float
    clk_q_ns: float          # the Clk-Q of the run at that offset
    found: search.Found


class FlopJob:
    """The interface of libgen's Job: leak_run, keys, run, settled, widen, searches, block
    and summary."""

    def __init__(self, spec: CellSpec, corner: Corner, st: Settings, netlist: Path,
                 lef: Path, work: Path, area_um2: Callable[[], float]):
        self.spec, self.corner, self.st = spec, corner, st
        self.netlist, self.lef, self.work, self.area = netlist, lef, work, area_um2
        self.order = arcs.ports(netlist, spec.name)
        self.points = floprun.points(spec, st)
        self.head = ngspice.header(corner, f"zutile.char {spec.name} {corner.name}", netlist)
        self.found: dict[Case, Constraint] = {}
        self._slots: dict[int, list] | None = None
        self._leak: dict | None = None

    # -- first phase --
    def leak_run(self) -> ngspice.Run:
        return flopleak.make_run(self.work / "leak", self.spec, self.netlist, self.order,
                                 self.corner.vdd)

    def keys(self) -> list[int]:
        return list(range(len(self.points)))

    def folder(self, k: int) -> Path:
        return self.work / f"{self.points[k].name}{k:02d}"

    def run(self, k: int) -> ngspice.Run:
        return floprun.make_run(self.folder(k), self.spec, self.st, self.corner, self.netlist,
                                self.order, self.points[k])

    def settled(self, k: int) -> bool:
        return floprun.settled(self.folder(k), self.points[k], self.corner.vdd, self.st)

    def widen(self, k: int) -> None:
        p = self.points[k]
        self.points[k] = replace(p, window_ns=2 * p.window_ns)

    def leakage(self) -> dict[sequence.State, float]:
        """pW in each state (CLK, D, Q)."""
        if self._leak is None:
            self._leak = flopleak.read(self.work / "leak", self.spec, self.corner.vdd,
                                       self.st.settle_share)
        return self._leak

    def slots(self, k: int) -> list:
        """Each slot's figures of sequence run k."""
        if self._slots is None:
            self._slots = {}
        if k not in self._slots:
            p = self.points[k]
            leak_w = {s: v * 1e-12 for s, v in self.leakage().items()}
            load = self.spec.flop.clk_q_load_pf[p.i_load] * self.spec.drive
            self._slots[k] = floprun.results(self.folder(k), p, self.corner.vdd, load,
                                             self.st, leak_w)
        return self._slots[k]

    # -- second phase --
    def cases(self) -> list[Case]:
        ff = self.spec.flop
        j = ff.clk_q_load_pf.index(ff.constraint_load_pf)
        nominal = {}
        for c_slew in ff.constraint_slew_ns:
            i = ff.clk_q_slew_ns.index(c_slew)
            for stores, r in flopview.clk_q(self.points, self.slots, i, j).items():
                nominal[(i, stores)] = r.delay_ns
        return constraint.cases(self.spec, self.st, nominal)

    def searches(self, init: str) -> list[Callable[[], int]]:
        """One task per case, longest runs first; each returns its number of runs."""
        cases = sorted(self.cases(), key=lambda c: -(c.data_ramp_ns + c.clock_ramp_ns))
        return [lambda c=c: self._search(c, init) for c in cases]

    def _search(self, c: Case, init: str) -> int:
        name = f"{c.kind}_{c.edge}_d{c.i_data}c{c.i_clock}"
        folder, log = self.work / name, []
        vdd, st = self.corner.vdd, self.st

        def passes(offset_ps: float) -> bool:
            run = constraint.make_run(folder, self.spec, st, self.corner, self.netlist,
                                      self.order, c, offset_ps / 1000)
            ngspice.run_one(run, self.head, init)
            v = constraint.verdict(folder, c, vdd, st)
            log.append((offset_ps, v))
            return v.passed

        lo, hi = c.ends_ns
        try:
            found = search.least_passing(passes, lo * 1000, hi * 1000, st.flop.bracket_ps,
                                         st.flop.max_steps)
        except search.SearchError as exc:
            raise FlopError(f"{self.spec.name} {self.corner.name} {c.kind}_rising "
                            f"{c.edge}_constraint, data slew index {c.i_data}, clock slew index "
                            f"{c.i_clock}: {exc} (last run {folder})") from exc
        finally:
            _write_trace(self.work / f"{name}.txt", c, log)
        clk_q = next(v.clk_q_ns for o, v in log if o == found.offset and v.passed)
        self.found[c] = Constraint(found.offset / 1000, clk_q, found)
        return len(log)

    # -- the Liberty block --
    def block(self, the_stamp: str) -> str:
        found = {c: v.offset_ns for c, v in self.found.items()}
        try:
            view = flopview.view(self.spec, self.st, self.corner.vdd, self.points, self.slots,
                                 found)
        except ValueError as exc:  # a ViewError, or a table libflop.check refused
            raise FlopError(f"{self.spec.name} {self.corner.name}: {exc}") from exc
        leak = self.leakage()
        c = liberty.CellView(self.spec.name, self.area(), the_stamp,
                             leakage=[(sequence.when(s), leak[s]) for s in sorted(leak)],
                             flop=view)
        return liberty.cell_block(c)

    def summary(self) -> str:
        runs = sum(len(v.found.trace) for v in self.found.values())
        return (f"{self.spec.name} {self.corner.name}: characterised ({len(self.points)} "
                f"sequence runs, {len(self.found)} searches of {runs} runs); "
                + flopview.middle(self.spec, self.points, self.slots,
                                  {c: v.offset_ns for c, v in self.found.items()}))


def _write_trace(path: Path, c: Case, log: list) -> None:
    """Every offset a search ran and its verdict: the search's record."""
    lines = [f"# {c.kind}_rising {c.edge}_constraint: data ramp {c.data_ramp_ns:.6g} ns, clock "
             f"ramp {c.clock_ramp_ns:.6g} ns, nominal Clk-Q {c.nominal_ns:.6g} ns",
             "# offset_ps passed clk_q_ns why"]
    for offset, v in log:
        clk_q = "-" if v.clk_q_ns is None else f"{v.clk_q_ns:.6g}"
        lines.append(f"{offset:.4f} {int(v.passed)} {clk_q} {v.why}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
