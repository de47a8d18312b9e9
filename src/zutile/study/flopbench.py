"""The runs of a flip-flop bench at one corner: two nominal captures, the pin run, and for
each (setup or hold, D rise or fall) a bisection and a two-level sweep, all through one
pool. Each run has a folder of its own under the work folder; each search leaves a trace
(offset, verdict, Clk-Q, reason) beside its runs. The first failure, of a run or of a
search, stops every run not yet started and is the one raised.
"""

from __future__ import annotations

import itertools
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import Callable, Sequence

from ..char.measure import read_wrdata
from . import flopdeck, flopsearch, flopwave, spicepool
from .flopdeck import Capture, Conditions

BENCHES = Path(__file__).resolve().parents[3] / "benches"
CASES = [(kind, edge) for kind in flopdeck.KINDS for edge in flopdeck.EDGES]


class Bench:
    """One cell's runs at one corner, in folders under `work`, through one pool."""

    def __init__(self, name: str, cond: Conditions, work: Path, pool: spicepool.Pool):
        self.cond, self.work, self.pool = cond, work, pool
        self.capture_deck = BENCHES / f"{name}.sp"
        self.pins_deck = BENCHES / f"{name}_pins.sp"

    def capture(self, c: Capture, folder: Path) -> dict:
        self.pool.run(folder, self.capture_deck, flopdeck.capture_params(c, self.cond),
                      ("out.dat",))
        return read_wrdata(folder / "out.dat", flopwave.CAPTURE_NAMES)

    def nominal(self, q_edge: str) -> float:
        c = flopdeck.nominal(q_edge)
        return flopwave.clk_q(self.capture(c, self.work / f"nominal_{q_edge}"),
                              self.cond.vdd, c.stores)

    def pins(self) -> dict[str, float]:
        folder = self.work / "pins"
        self.pool.run(folder, self.pins_deck, flopdeck.pins_params(self.cond), ("out.dat",))
        return flopwave.pin_caps(read_wrdata(folder / "out.dat", flopwave.PINS_NAMES),
                                 self.cond.vdd)

    def verdict(self, c: Capture, folder: Path, nominal_ps: float,
                trace: list[str]) -> flopwave.Verdict:
        v = flopwave.judge(self.capture(c, folder), self.cond.vdd, c.stores, nominal_ps)
        clk_q = f"{v.clk_q_ps:.4f}" if v.clk_q_ps is not None else "-"
        trace.append(f"{folder.name} {c.offset_ps:+.4f} {'pass' if v.passed else 'fail'} "
                     f"{clk_q} {v.why}".rstrip())
        return v

    def bisect(self, kind: str, edge: str, nominal_ps: float):
        base, trace, n = self.work / f"{kind}_{edge}", [], itertools.count()
        try:
            return flopsearch.bisect(
                lambda o: self.verdict(Capture(kind, edge, o), base / f"bisect{next(n):02d}",
                                       nominal_ps, trace).passed, kind, nominal_ps)
        finally:
            _write_trace(base / "bisect.txt", kind, edge, nominal_ps, trace)

    def sweep(self, kind: str, edge: str, nominal_ps: float) -> flopsearch.Sweep:
        base, trace, level = self.work / f"{kind}_{edge}", [], iter(("coarse", "fine"))

        def judge(offsets: Sequence[float]) -> list[tuple[bool, float | None]]:
            name = next(level)

            def run(k: int) -> tuple[bool, float | None]:
                v = self.verdict(Capture(kind, edge, offsets[k]), base / f"{name}{k:02d}",
                                 nominal_ps, trace)
                return v.passed, v.clk_q_ps
            with ThreadPoolExecutor(self.pool.workers) as ex:
                return list(ex.map(run, range(len(offsets))))
        try:
            return flopsearch.sweep(judge, kind, nominal_ps)
        finally:
            _write_trace(base / "sweep.txt", kind, edge, nominal_ps, sorted(trace))


def _write_trace(path: Path, kind: str, edge: str, nominal_ps: float, lines: list[str]):
    path.parent.mkdir(parents=True, exist_ok=True)
    head = (f"# {kind}, D {edge}: run, offset (ps), verdict, Clk-Q (ps), reason; nominal "
            f"{nominal_ps:.4f} ps, limit x{1 + flopwave.PUSHOUT:g}\n")
    path.write_text(head + "".join(ln + "\n" for ln in lines))


def _all(pool: spicepool.Pool, tasks: list[Callable]) -> list:
    """Run the tasks side by side; the first that raises stops the pool's runs."""
    with ThreadPoolExecutor(len(tasks)) as ex:
        futures = [ex.submit(t) for t in tasks]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        bad = [f for f in done if f.exception() is not None]
        if bad:
            pool.abort(bad[0].exception())
        wait(futures)
    if pool.error is not None:
        raise pool.error
    return [f.result() for f in futures]


def measure(bench: Bench) -> tuple[dict, dict, dict, dict]:
    """(nominal Clk-Q by Q edge, pin charges, bisection and sweep answers by case)."""
    rise, fall, caps = _all(bench.pool, [lambda: bench.nominal("rise"),
                                         lambda: bench.nominal("fall"), bench.pins])
    nominal = {"rise": rise, "fall": fall}
    # Each case against the nominal of the Q edge it stores (design review F3).
    nom = {(k, e): nominal["rise" if Capture(k, e, 0.0).stores else "fall"] for k, e in CASES}
    answers = _all(bench.pool, [lambda c=c: bench.bisect(*c, nom[c]) for c in CASES] +
                   [lambda c=c: bench.sweep(*c, nom[c]) for c in CASES])
    bisected = {c: f.offset for c, f in zip(CASES, answers[:len(CASES)])}
    swept = {c: s.offset for c, s in zip(CASES, answers[len(CASES):])}
    return nominal, caps, bisected, swept
