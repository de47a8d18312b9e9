"""A flip-flop's sequence runs (CLK->Q and energy): the deck, whether Q settled in each slot,
and each slot's figures read from the run.

The bits of a bank (zt_mbff4_1) run side by side: every D pin has its own source, all
playing the same waveform, and every Q its own load, so each bit goes through the same
states in the same slots and gives its own Clk-Q, transition and pin charge in one run.

Per slot: the 50% delay from the CLK edge to Q and Q's 20-80% transition where Q moves;
the energy drawn from VDD over the slot, less the leakage of the states before and after
(their mean over the slot) and less C VDD dV where Q charges its load (the combinational
definition, *zt_hv characterisation*); and the charge into the pin that moved.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import measure, sequence
from .corners import Corner
from .ngspice import Run
from .sequence import State
from .settings import CellSpec, Settings

T_START_NS = 0.1  # first edge; the operating point before it has CLK and D low
WAVES = ["clk", "d", "q", "ivdd", "iclk", "id"]  # of a one-bit flip-flop; see waves()


def bit_nets(n: int) -> list[tuple[str, str]]:
    """(data net, output net) of each of n bits: d and q for one bit, d0, q0 ... for more."""
    return [("d", "q")] if n == 1 else [(f"d{k}", f"q{k}") for k in range(n)]


def nets(spec: CellSpec) -> dict[str, str]:
    """The deck's net of each port of a flip-flop."""
    ff = spec.flop
    out = {"VDD": "vdd", "VSS": "vss", ff.clock: "clk"}
    for b, (d, q) in zip(ff.bits, bit_nets(len(ff.bits))):
        out[b.data], out[b.out] = d, q
    return out


def waves(n: int) -> list[str]:
    """The names of a sequence run's wrdata columns for n bits (WAVES for one)."""
    bits = bit_nets(n)
    return ["clk", *(d for d, _ in bits), *(q for _, q in bits), "ivdd", "iclk",
            *(f"i{d}" for d, _ in bits)]


def xdut(spec: CellSpec, order: list[str]) -> str:
    """The instance line of the cell, its ports on the deck's nets."""
    n = nets(spec)
    return f"xdut {' '.join(n.get(port, port.lower()) for port in order)} {spec.name}"


def loads(spec: CellSpec, load_pf: float) -> list[str]:
    """One load capacitor on each Q (cload, or cload0 ... for a bank)."""
    bits = bit_nets(len(spec.flop.bits))
    return [f"cload{'' if len(bits) == 1 else k} {q} 0 {load_pf:.6g}p"
            for k, (_, q) in enumerate(bits)]


@dataclass(frozen=True)
class SeqPoint:
    """One sequence run: its events, the index of its clock slew and load, and its timing."""
    name: str                              # "clk_q" or "power"
    events: tuple[tuple[str, str], ...]
    i_slew: int                            # into the flop's clk_q_slew_ns
    i_load: int                            # into its clk_q_load_pf
    ramp_ns: float
    window_ns: float

    @property
    def length_ns(self) -> float:
        return self.ramp_ns + self.window_ns

    @property
    def stop_ns(self) -> float:
        return T_START_NS + len(self.events) * self.length_ns

    def start_ns(self, k: int) -> float:
        return T_START_NS + k * self.length_ns


@dataclass(frozen=True)
class SlotResult:
    delay_ns: float | None   # CLK 50% to Q 50%, where Q moves
    slew_ns: float | None    # Q 20-80%, where Q moves
    energy_pj: float
    charge_pc: float         # into the moving pin, along its swing (0 in an idle slot)


def points(spec: CellSpec, st: Settings) -> list[SeqPoint]:
    """Every CLK->Q run (clock slew x load) and one energy run per clock slew, at the
    constraint load (Q does not move in the slots read from it but two)."""
    ff = spec.flop
    out = []
    for i, slew in enumerate(ff.clk_q_slew_ns):
        ramp = slew / (st.slew_high - st.slew_low)
        window = max(st.window_ns, 3 * ramp)
        for j in range(len(ff.clk_q_load_pf)):
            out.append(SeqPoint("clk_q", sequence.CLK_Q, i, j, ramp, window))
        j = ff.clk_q_load_pf.index(ff.constraint_load_pf)
        out.append(SeqPoint("power", sequence.POWER, i, j, ramp, window))
    return out


def deck(spec: CellSpec, st: Settings, corner: Corner, netlist: Path, order: list[str],
         p: SeqPoint) -> str:
    """The circuit and control block of one sequence run (after the corner's header)."""
    ff, vdd = spec.flop, corner.vdd
    seq = sequence.slots(p.events)
    bits = bit_nets(len(ff.bits))
    load = ff.clk_q_load_pf[p.i_load] * spec.drive
    lines = [f".include {netlist.resolve()}", xdut(spec, order),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 {sequence.pwl(seq, 'CLK', T_START_NS, p.length_ns, p.ramp_ns, vdd)}"]
    d_wave = sequence.pwl(seq, "D", T_START_NS, p.length_ns, p.ramp_ns, vdd)
    lines += [f"v{d} {d} 0 {d_wave}" for d, _ in bits]
    lines += loads(spec, load)
    lines += options(st)
    step = st.flop.step_ps(p.ramp_ns)
    vectors = " ".join([f"v({n})" for n in waves(len(bits))[:1 + 2 * len(bits)]]
                       + ["i(vvdd)", "i(vclk)"] + [f"i(v{d})" for d, _ in bits])
    lines += [".control", f"tran {step:.4g}p {p.stop_ns:.6g}n 0 {step:.4g}p",
              f"wrdata out.dat {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def options(st: Settings, capture: bool = False) -> list[str]:
    """Flip-flop runs leave the step to ngspice's truncation-error control, made tighter:
    most of a run is quiet, so a fixed small step would cost 5 to 30 times as much. A setup
    or hold capture (capture=True) takes capture_reltol: there a D edge late in a slow clock
    ramp decides the push-out test by a few ps."""
    reltol = st.flop.capture_reltol if capture else st.flop.reltol
    return [f".options reltol={reltol:g} trtol={st.flop.trtol:g}"]


def make_run(folder: Path, spec: CellSpec, st: Settings, corner: Corner, netlist: Path,
             order: list[str], p: SeqPoint) -> Run:
    return Run(folder, deck(spec, st, corner, netlist, order, p), ("out.dat",))


def settled(folder: Path, p: SeqPoint, vdd: float, st: Settings, n: int = 1) -> bool:
    """Whether every Q of the n bits sat at the rail of the state at the end of every slot
    where it is known."""
    w = measure.read_wrdata(folder / "out.dat", waves(n))
    tol = st.settle_share * vdd
    for _, q_net in bit_nets(n):
        q = w[q_net]
        for k, s in enumerate(sequence.slots(p.events)):
            if s.after is None:
                continue
            end = min(p.start_ns(k + 1) * 1e-9, q[0][-1])
            if abs(measure.value_at(q, end) - (vdd if s.after[2] else 0.0)) > tol:
                return False
    return True


def results(folder: Path, p: SeqPoint, vdd: float, load_pf: float, st: Settings,
            leak_w: dict[State, float]) -> list[SlotResult | None]:
    """Each slot's figures of a one-bit run (None for slots whose state before is unknown).

    leak_w is the cell's leakage power (W) in each state (CLK, D, Q).
    """
    return [None if r is None else r[0]
            for r in results_bits(folder, p, vdd, load_pf, st, leak_w, 1)]


def results_bits(folder: Path, p: SeqPoint, vdd: float, load_pf: float, st: Settings,
                 leak_w: dict[State, float], n: int) -> list[list[SlotResult] | None]:
    """Each slot's figures for each of n bits (None for slots whose state before is unknown).

    Per bit: its Q's delay and transition, and the charge into its D pin in a D slot (into
    CLK in a CLK slot, the same for every bit). The energy is the whole cell's in that slot,
    every bit moving alike: it is the same in each bit's record, and flopview shares it out.
    leak_w is the cell's leakage power (W) in each state (CLK, D, Q), all bits alike.
    """
    w = measure.read_wrdata(folder / "out.dat", waves(n))
    nets_ = bit_nets(n)
    power = (w["ivdd"][0], [-vdd * i for i in w["ivdd"][1]])  # from VDD into the cell
    mid = st.delay_share * vdd
    out: list[list[SlotResult] | None] = []
    for k, s in enumerate(sequence.slots(p.events)):
        if s.before is None:
            out.append(None)
            continue
        a, b = p.start_ns(k) * 1e-9, min(p.start_ns(k + 1) * 1e-9, w["clk"][0][-1])
        for state in (s.before, s.after):
            if state not in leak_w:
                raise measure.MeasureError(f"{folder}: no leakage for state {sequence.when(state)}")
        leak = 0.5 * (leak_w[s.before] + leak_w[s.after])
        energy = measure.integral(power, a, b) - leak * (b - a)
        timing = []
        for _, q_net in nets_:
            q = w[q_net]
            delay = slew = None
            if s.q_moves:
                q_edge = "rise" if s.after[2] else "fall"
                t_clk = measure.crossing(w["clk"], mid, "rise", a)
                t_q = measure.crossing(q, mid, q_edge, a)
                delay = t_q - t_clk
                slew = measure.transition(q, vdd, q_edge, a, st.slew_low, st.slew_high)
                if t_q + slew > b:
                    where = f"{q_net.upper()}'s" if n > 1 else "Q's"
                    raise measure.MeasureError(f"{folder}: {where} {q_edge} in slot {k} ends "
                                               "after it")
                delay, slew = delay * 1e9, slew * 1e9
            if s.after[2] and not s.before[2]:
                rise = measure.value_at(q, b) - measure.value_at(q, a)
                energy -= load_pf * 1e-12 * vdd * rise
            timing.append((delay, slew))
        # A source's current is negative while it drives into the pin.
        sign = -1.0 if s.edge == "rise" else 1.0
        bits = []
        for (delay, slew), (d_net, _) in zip(timing, nets_):
            charge = 0.0
            if s.pin:
                wave = w["iclk" if s.pin == "CLK" else f"i{d_net}"]
                charge = sign * measure.integral(wave, a, b) * 1e12
            bits.append((delay, slew, charge))
        out.append([SlotResult(delay, slew, energy * 1e12, charge)
                    for delay, slew, charge in bits])
    return out
