"""A flip-flop's Liberty view from its results: which sequence run and slot fills which
table, which search which constraint, and what each internal_power group holds.

Energy groups (libflop says why they split so): Q's arc from the CLK->Q runs; CLK's, by D
and Q before the edge, and D's, by CLK, from the energy run at each clock slew. Pin
capacitance is charge over swing at pin_point's slew: the mean of the two CLK edges of each
direction with D equal to Q, and D's edges while CLK is low (the master open behind it).
"""

from __future__ import annotations

from typing import Callable

from . import libflop, sequence
from .constraint import EDGES, KINDS, Case
from .floprun import SeqPoint, SlotResult
from .settings import CellSpec, Settings

Slots = Callable[[int], list]  # sequence run index to its slots' results


class ViewError(ValueError):
    """An energy run whose slots do not give each group exactly once."""


def clk_q(points: list[SeqPoint], slots: Slots, i: int, j: int) -> dict[bool, SlotResult]:
    """The CLK->Q run at clock slew i and load j: Q's rising (True) and falling edge."""
    k = next(k for k, p in enumerate(points)
             if p.name == "clk_q" and (p.i_slew, p.i_load) == (i, j))
    seq = sequence.slots(points[k].events)
    return {s.after[2]: r for s, r in zip(seq, slots(k)) if s.q_moves}


def roles(events, results) -> dict[tuple, SlotResult]:
    """Each read slot of an energy run by what it is: ('CLK', edge, D, Q) for a clock edge
    that moves no output (the state before the edge), ('D', edge, CLK) for a data edge."""
    out = {}
    for s, r in zip(sequence.slots(events), results):
        if r is None or not s.pin or s.q_moves:
            continue
        clk, d, q = s.before
        key = ("CLK", s.edge, d, q) if s.pin == "CLK" else ("D", s.edge, clk)
        if key in out:
            raise ViewError(f"energy run: two slots are {key}")
        out[key] = r
    return out


def view(spec: CellSpec, st: Settings, vdd: float, points: list[SeqPoint], slots: Slots,
         found: dict[Case, float]) -> libflop.FlopView:
    """The FlopView; found holds each case's constraint (ns). A case without one is an
    error (ViewError), never a gap in the file."""
    ff = spec.flop
    (out_pin, _), = spec.outputs
    n, m, k3 = len(ff.clk_q_slew_ns), len(ff.clk_q_load_pf), len(ff.constraint_slew_ns)
    edges = {(i, j): clk_q(points, slots, i, j) for i in range(n) for j in range(m)}
    grid = lambda up, f: [[f(edges[(i, j)][up]) for j in range(m)] for i in range(n)]
    cons = {(c.kind, c.edge, c.i_data, c.i_clock): v for c, v in found.items()}
    for key in ((a, b, i, j) for a in KINDS for b in EDGES for i in range(k3) for j in range(k3)):
        if key not in cons:
            raise ViewError(f"no search result for {key[0]}_rising {key[1]}_constraint at data "
                            f"slew index {key[2]}, clock slew index {key[3]}")
    # index_1 of a constraint is D's slew (rows), index_2 CLK's (columns).
    constraints = {(a, b): [[cons[(a, b, i, j)] for j in range(k3)] for i in range(k3)]
                   for a in KINDS for b in EDGES}
    clock_power, data_power, caps = _power(spec, st, vdd, points, slots)
    v = libflop.FlopView(
        ff.clock, ff.data, out_pin, caps[ff.clock], caps[ff.data],
        max(ff.clk_q_slew_ns[-1], ff.constraint_slew_ns[-1]),
        ff.clk_q_load_pf[-1] * spec.drive, ff.clk_q_slew_ns,
        tuple(x * spec.drive for x in ff.clk_q_load_pf),
        {"cell_rise": grid(True, lambda r: r.delay_ns),
         "rise_transition": grid(True, lambda r: r.slew_ns),
         "cell_fall": grid(False, lambda r: r.delay_ns),
         "fall_transition": grid(False, lambda r: r.slew_ns)},
        {"rise_power": grid(True, lambda r: r.energy_pj),
         "fall_power": grid(False, lambda r: r.energy_pj)},
        ff.constraint_slew_ns, constraints, clock_power, data_power)
    libflop.check(v)
    return v


def _power(spec: CellSpec, st: Settings, vdd: float, points: list[SeqPoint], slots: Slots):
    """CLK's and D's internal_power groups over the clock slews, and the pin capacitances
    (pF, rise and fall)."""
    ff, out_pin = spec.flop, spec.outputs[0][0]
    runs = {p.i_slew: k for k, p in enumerate(points) if p.name == "power"}
    slews = range(len(ff.clk_q_slew_ns))
    by_slew = [roles(points[runs[i]].events, slots(runs[i])) for i in slews]
    table = lambda key: [by_slew[i][key].energy_pj for i in slews]
    clock_power = []
    for d, q in ((False, False), (True, True), (True, False), (False, True)):
        when = sequence.when((True, d, q), ff.clock, ff.data, out_pin, "DQ")
        rise = table(("CLK", "rise", d, q)) if d == q else None  # else Q's arc carries it
        clock_power.append(libflop.EdgePower(when, rise, table(("CLK", "fall", d, q))))
    data_power = [libflop.EdgePower(sequence.when((c, False, False), ff.clock, pins="C"),
                                    table(("D", "rise", c)), table(("D", "fall", c)))
                  for c in (True, False)]
    pin = by_slew[ff.clk_q_slew_ns.index(st.slew_ns[st.pin_point[0]])]
    charge = lambda *keys: sum(pin[key].charge_pc for key in keys) / len(keys) / vdd
    caps = {ff.clock: (charge(("CLK", "rise", False, False), ("CLK", "rise", True, True)),
                       charge(("CLK", "fall", False, False), ("CLK", "fall", True, True))),
            ff.data: (charge(("D", "rise", False)), charge(("D", "fall", False)))}
    return clock_power, data_power, caps


def middle(spec: CellSpec, points: list[SeqPoint], slots: Slots,
           found: dict[Case, float]) -> str:
    """Clk-Q, setup and hold at the middle of the tables (ps), for make lib's report."""
    ff = spec.flop
    mid = lambda seq: len(seq) // 2
    e = clk_q(points, slots, mid(ff.clk_q_slew_ns), mid(ff.clk_q_load_pf))
    k = mid(ff.constraint_slew_ns)
    cons = {(c.kind, c.edge): v for c, v in found.items() if (c.i_data, c.i_clock) == (k, k)}
    fig = lambda a, b: f"{cons[(a, b)] * 1000:.2f}"
    return (f"Clk-Q rise {e[True].delay_ns * 1000:.2f} fall {e[False].delay_ns * 1000:.2f} ps "
            f"at {ff.clk_q_slew_ns[mid(ff.clk_q_slew_ns)]:g} ns, "
            f"{ff.clk_q_load_pf[mid(ff.clk_q_load_pf)]:g} pF; setup rise {fig('setup', 'rise')} "
            f"fall {fig('setup', 'fall')}, hold rise {fig('hold', 'rise')} "
            f"fall {fig('hold', 'fall')} ps at {ff.constraint_slew_ns[k]:g} ns both")
