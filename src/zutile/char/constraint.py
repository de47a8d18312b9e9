"""Setup and hold of a flip-flop at one (data slew, clock slew): the cases, their bracket
ends, the deck of one run at a signed offset, and the verdict read from it.

Architecture section 9 and design review F3. A case is a Liberty constraint: setup_rising
or hold_rising, rise_constraint or fall_constraint by the edge of D. Setup offset: CLK's
50% time less D's; hold offset: the 50% time of D's edge after CLK less CLK's. A larger
offset is the easier one. A run stores correctly when Q, which starts at the other level,
crosses 50% once, towards the stored bit, with Clk-Q at most (1 + pushout) times the
nominal of that output edge, and ends at the stored rail. The nominal is the CLK->Q
table's figure at the clock slew and constraint load: D changed half a period before CLK.

The bits of a bank (zt_mbff4_1) are searched together (architecture section 9): one case
per bit, each with its own nominal, and one run holds every bit's D at its own offset from
the one capturing clock edge, each bit judged on its own Q.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import floprun, measure
from .corners import Corner
from .ngspice import Run
from .settings import CellSpec, Settings

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Case:
    kind: str            # "setup" or "hold"
    edge: str            # the edge of D the constraint is for
    i_data: int          # into the flop's constraint_slew_ns
    i_clock: int
    data_ramp_ns: float
    clock_ramp_ns: float
    window_ns: float
    nominal_ns: float    # Clk-Q of the edge of Q this case stores
    width_ns: float      # the bracket, bracket_ps times 2 ** max_steps
    bit: int = 0         # which bit of the flip-flop (its D and Q)

    @property
    def stores(self) -> bool:
        """The bit that the capturing edge must store: setup stores D's new level, hold
        keeps the level D held before it moved."""
        return (self.edge == "rise") == (self.kind == "setup")

    @property
    def ends_ns(self) -> tuple[float, float]:
        """(fail end, pass end). Setup fails with D's 50% as late as Q's nominal 50%, when
        the master has long closed; hold passes there, for the same reason. The other end
        lies the whole bracket away, so the search needs exactly max_steps halvings."""
        if self.kind == "setup":
            return -self.nominal_ns, self.width_ns - self.nominal_ns
        return self.nominal_ns - self.width_ns, self.nominal_ns

    @property
    def lead_ns(self) -> float:
        """How long before CLK's 50% a hold case's D takes the stored bit: past every
        offset of the bracket, so the edge that follows never meets it."""
        return self.width_ns + self.data_ramp_ns + self.window_ns

    @property
    def clock50_ns(self) -> float:
        """The capturing edge's 50% time: after the storing edge, its fall and the lead."""
        r = self.clock_ramp_ns
        fall = floprun.T_START_NS + r + self.window_ns
        return fall + r + self.window_ns + self.lead_ns + self.data_ramp_ns / 2

    def stop_ns(self, offset_ns: float) -> float:
        late = max(self.clock_ramp_ns / 2, abs(offset_ns) + self.data_ramp_ns / 2)
        return self.clock50_ns + late + self.window_ns


@dataclass(frozen=True)
class Verdict:
    passed: bool
    clk_q_ns: float | None   # the crossing towards the stored bit, if Q made one
    why: str                 # what failed ("" when it passed)


def cases(spec: CellSpec, st: Settings, nominal_ns: dict[tuple, float]) -> list[Case]:
    """Every case of the setup and hold tables, for every bit. nominal_ns: (clock slew
    index, stored bit) to Clk-Q for a one-bit flip-flop; (clock slew index, stored bit,
    bit) for more."""
    ff = spec.flop
    n = len(ff.bits)
    width = st.flop.bracket_ps * 2 ** st.flop.max_steps / 1000
    out = []
    for i, d_slew in enumerate(ff.constraint_slew_ns):
        for j, c_slew in enumerate(ff.constraint_slew_ns):
            rd, rc = (s / (st.slew_high - st.slew_low) for s in (d_slew, c_slew))
            window = max(st.window_ns, 3 * max(rd, rc))
            for kind in KINDS:
                for edge in EDGES:
                    stores = (edge == "rise") == (kind == "setup")
                    ci = ff.clk_q_slew_ns.index(c_slew)
                    for k in range(n):
                        nominal = nominal_ns[(ci, stores) if n == 1 else (ci, stores, k)]
                        out.append(Case(kind, edge, i, j, rd, rc, window, nominal, width, k))
    return out


def deck(spec: CellSpec, st: Settings, corner: Corner, netlist: Path, order: list[str],
         c: Case, offset_ns: float) -> str:
    """The circuit and control block of one run of a one-bit flip-flop at a signed offset."""
    return deck_bits(spec, st, corner, netlist, order, [c], [offset_ns])


def deck_bits(spec: CellSpec, st: Settings, corner: Corner, netlist: Path, order: list[str],
              group: list[Case], offsets_ns: list[float]) -> str:
    """The circuit and control block of one run: every bit's case (group, in bit order: the
    same kind, edge and slews) at its own signed offset from the one capturing edge.

    Each D starts at the level not stored; a first rising CLK stores it, so each Q starts
    there. Setup: D moves to the stored bit at its offset before the capturing edge. Hold: D
    moves to the stored bit lead_ns before it and back at its offset after it.
    """
    ff, vdd = spec.flop, corner.vdd
    bits = floprun.bit_nets(len(ff.bits))
    c = group[0]
    if [g.bit for g in group] != list(range(len(bits))) or len(offsets_ns) != len(bits) or \
            len({(g.kind, g.edge, g.i_data, g.i_clock) for g in group}) != 1:
        raise ValueError(f"{len(group)} cases and {len(offsets_ns)} offsets for {len(bits)} "
                         "bits: need one case of the same kind, edge and slews per bit, in order")
    for g, offset_ns in zip(group, offsets_ns):
        lo, hi = g.ends_ns
        if not lo - 1e-9 <= offset_ns <= hi + 1e-9:  # the offsets come back through ps
            where = "" if len(bits) == 1 else f"bit {g.bit}: "
            raise ValueError(f"{where}offset {offset_ns:g} ns lies outside the bracket {lo:g} "
                             f"to {hi:g} ns")
    rc, rd, t50 = c.clock_ramp_ns, c.data_ramp_ns, c.clock50_ns
    fall = floprun.T_START_NS + rc + c.window_ns
    clk = [(0, 0), (floprun.T_START_NS, 0), (floprun.T_START_NS + rc, vdd), (fall, vdd),
           (fall + rc, 0), (t50 - rc / 2, 0), (t50 + rc / 2, vdd)]
    first, stored = (0.0 if c.stores else vdd), (vdd if c.stores else 0.0)
    text = lambda pts: "pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in pts) + ")"
    sources = []
    for (d_net, _), offset_ns in zip(bits, offsets_ns):
        d = [(0, first)]
        moves = [t50 - offset_ns] if c.kind == "setup" else [t50 - c.lead_ns, t50 + offset_ns]
        for k, m in enumerate(moves):
            level_from, level_to = (first, stored) if k == 0 else (stored, first)
            d += [(m - rd / 2, level_from), (m + rd / 2, level_to)]
        sources.append(f"v{d_net} {d_net} 0 {text(d)}")
    lines = [f".include {netlist.resolve()}", floprun.xdut(spec, order),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vclk clk 0 {text(clk)}", *sources,
             *floprun.loads(spec, ff.constraint_load_pf * spec.drive)]
    lines += floprun.options(st, capture=True)
    step = st.flop.step_ps(max(rc, rd))
    stop = max(c.stop_ns(o) for o in offsets_ns)
    lines += [".control", f"tran {step:.4g}p {stop:.6g}n 0 {step:.4g}p",
              f"wrdata out.dat v(clk) {' '.join(f'v({q})' for _, q in bits)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def make_run(folder: Path, spec: CellSpec, st: Settings, corner: Corner, netlist: Path,
             order: list[str], c: Case, offset_ns: float) -> Run:
    return Run(folder, deck(spec, st, corner, netlist, order, c, offset_ns), ("out.dat",))


def make_run_bits(folder: Path, spec: CellSpec, st: Settings, corner: Corner, netlist: Path,
                  order: list[str], group: list[Case], offsets_ns: list[float]) -> Run:
    return Run(folder, deck_bits(spec, st, corner, netlist, order, group, offsets_ns),
               ("out.dat",))


def capture(clk: measure.Wave, q: measure.Wave, vdd: float, stores: bool, start_s: float,
            settle_share: float) -> tuple[float | None, str]:
    """Read one capture: (Clk-Q in s, or None, and what went wrong, or "").

    Q must sit at the other level at start_s, before the capturing CLK edge (else
    MeasureError: the first edge did not set it, so there is no verdict). It stores cleanly
    when it then crosses 50% once, towards the stored bit, and ends within settle_share of
    VDD of that rail. Clk-Q is 50% CLK to that crossing. The push-out limit is the caller's.
    The flip-flop bench (zutile.study.flopwave) reads its captures here too.
    """
    tol, mid, target = settle_share * vdd, 0.5 * vdd, vdd if stores else 0.0
    was = measure.value_at(q, start_s)
    if abs(was - (vdd - target)) > tol:
        raise measure.MeasureError(f"Q is {was:.3g} V before the capturing edge, not the "
                                   "level the first edge stored")
    t_clk = measure.crossing(clk, mid, "rise", start_s)
    moves = measure.crossings(q, mid, start_s)
    if not moves:
        return None, "Q did not move"
    toward = "rise" if stores else "fall"
    delay = moves[0][0] - t_clk if moves[0][1] == toward else None
    if len(moves) > 1 or moves[0][1] != toward:
        return delay, f"Q crossed 50% {len(moves)} times"
    end = q[1][-1]
    if abs(end - target) > tol:
        return delay, f"Q ends at {end:.3g} V"
    return delay, ""


def verdict(folder: Path, c: Case, vdd: float, st: Settings) -> Verdict:
    """Whether the run of a one-bit flip-flop stored correctly within the push-out."""
    return verdicts(folder, [c], vdd, st)[0]


def verdicts(folder: Path, group: list[Case], vdd: float, st: Settings) -> list[Verdict]:
    """Whether each bit of the run stored correctly within its own push-out, judged on its
    own Q. A run whose first edge did not set a Q, or whose file cannot be read, is an error
    (MeasureError), never a verdict."""
    bits = floprun.bit_nets(len(group))
    w = measure.read_wrdata(folder / "out.dat", ["clk"] + [q for _, q in bits])
    out = []
    for c, (_, q_net) in zip(group, bits):
        start = (c.clock50_ns - c.clock_ramp_ns / 2) * 1e-9
        try:
            delay_s, why = capture(w["clk"], w[q_net], vdd, c.stores, start, st.settle_share)
        except measure.MeasureError as exc:
            where = "" if len(bits) == 1 else f"{q_net.upper()}: "
            raise measure.MeasureError(f"{folder}: {where}{exc}") from None
        delay = None if delay_s is None else delay_s * 1e9
        if not why and delay > (1 + st.flop.pushout_share) * c.nominal_ns:
            why = (f"Clk-Q {delay:.6g} ns is over {1 + st.flop.pushout_share:g} x nominal "
                   f"{c.nominal_ns:.6g} ns")
        out.append(Verdict(not why, delay, why))
    return out
