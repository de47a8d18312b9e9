"""Leakage power of a flip-flop in each state (CLK, D, Q): one transient that walks the
states and holds each for a second.

An operating point alone cannot set Q: with CLK low the slave latch holds either level,
and ngspice starts every `op` afresh. A DC sweep carries the state only until a latch
flips, where ngspice may start again from nothing (seen on zt_tgff_1's schematic). So the
states are set by clock edges, and each is held for HOLD_S: the step grows to a tenth of
that (gear, which damps where the trapezoid would ring), so the hold ends as a DC solution
in that state's basin. On zt_tgff_1's schematic (typ_3p30V_25C) each state's end agreed
with a DC sweep's operating point within 0.01%. CLK never falls while D differs from Q.

A bank's bits run side by side with a pattern: a bit marked in it plays the complement of
D, so the uniform pattern reads all bits 0 and all 1, and the alternating one (bits 1 and
3 inverted) reads 0101 and 1010, each with CLK low and high and D equal and unequal to Q.
"""

from __future__ import annotations

import math
from pathlib import Path

from . import floprun, measure, sequence
from .ngspice import Run
from .sequence import State
from .settings import CellSpec

OUT = "leak.dat"
HOLD_S = 1.0      # each state; the step grows to a tenth of it
EDGE_NS = 1.0     # input edges between states
AGREE = 0.01      # the leakage at half the hold and at its end must agree within this share
# (CLK, D) of each held state; Q follows. The states read are all eight of (CLK, D, Q).
PLATEAUS = ((0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (1, 1), (0, 1),
            (0, 0))
READ = (1, 2, 4, 5, 6, 7, 9, 10)  # the others pass between states


def states() -> list[tuple[int, State]]:
    """(plateau, state) of each state read, Q by the flip-flop's rule from the plateaus."""
    q, out, clk_was = None, [], 0
    for k, (clk, d) in enumerate(PLATEAUS):
        if clk and not clk_was:
            q = bool(d)
        clk_was = clk
        if k in READ:
            out.append((k, (bool(clk), bool(d), q)))
    return out


def _pwl(levels: list[float]) -> str:
    # State k is held from k * HOLD_S (after its edge) to (k + 1) * HOLD_S.
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = k * HOLD_S
        pts += [(t, levels[k - 1]), (t + EDGE_NS * 1e-9, levels[k])]
    return "pwl(" + " ".join(f"{t:.12g} {v:g}" for t, v in pts) + ")"


Pattern = tuple[bool, ...]  # per bit: True where the bit plays the complement of D


def patterns(n: int) -> list[Pattern]:
    """The patterns of n bits' leakage runs: uniform, and for a bank alternating too."""
    uniform = (False,) * n
    return [uniform] if n == 1 else [uniform, tuple(k % 2 == 1 for k in range(n))]


def folder_name(pattern: Pattern) -> str:
    return "leak" if not any(pattern) else "leak_alt"


def make_run(folder: Path, spec: CellSpec, netlist: Path, order: list[str], vdd: float,
             pattern: Pattern | None = None) -> Run:
    ff = spec.flop
    bits = floprun.bit_nets(len(ff.bits))
    pattern = pattern or (False,) * len(bits)
    stop = len(PLATEAUS) * HOLD_S
    lines = [f".include {netlist.resolve()}", floprun.xdut(spec, order),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 {_pwl([c * vdd for c, _ in PLATEAUS])}"]
    lines += [f"v{d} {d} 0 {_pwl([(d_ != inv) * vdd for _, d_ in PLATEAUS])}"
              for (d, _), inv in zip(bits, pattern)]
    lines += [".options method=gear reltol=1e-4",
              ".control", f"tran {EDGE_NS:g}n {stop:g} 0 {HOLD_S / 10:g}",
              f"wrdata {OUT} {' '.join(f'v({q})' for _, q in bits)} i(vvdd)",
              ".endc", ".end", ""]
    return Run(folder, "\n".join(lines), (OUT,))


def read(folder: Path, spec: CellSpec, vdd: float, settle_share: float,
         pattern: Pattern | None = None) -> dict[State, float]:
    """Leakage (pW) of each state (of bit 0; the others as the pattern says), at the end of
    its hold. A state where a Q is not at its rail, or whose leakage still moves, is an
    error."""
    bits = floprun.bit_nets(len(spec.flop.bits))
    pattern = pattern or (False,) * len(bits)
    w = measure.read_wrdata(folder / OUT, [q for _, q in bits] + ["ivdd"])
    out = {}
    for k, state in states():
        end, half = (k + 0.999) * HOLD_S, (k + 0.5) * HOLD_S
        if w["ivdd"][0][-1] < end:
            raise measure.MeasureError(f"{folder / OUT}: the run stops before state {k} ends")
        for (_, q_net), inv in zip(bits, pattern):
            q = measure.value_at(w[q_net], end)
            if abs(q - (vdd if state[2] != inv else 0.0)) > settle_share * vdd:
                name = "Q" if len(bits) == 1 else q_net.upper()
                raise measure.MeasureError(f"{folder / OUT}: {name} is {q:.3g} V in state {k}, "
                                           f"not at the rail of {sequence.when(state)}")
        late, mid = (-vdd * measure.value_at(w["ivdd"], t) * 1e12 for t in (end, half))
        if not (math.isfinite(late) and math.isfinite(mid)):
            raise measure.MeasureError(f"{folder / OUT}: leakage in state {k} is not finite")
        if abs(late - mid) > AGREE * max(abs(late), abs(mid)):
            raise measure.MeasureError(f"{folder / OUT}: leakage in state {k} still moves "
                                       f"({mid:.6g} pW, then {late:.6g} pW)")
        out[state] = late
    return out
