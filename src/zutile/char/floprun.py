"""A flip-flop's sequence runs (CLK->Q and energy): the deck, whether Q settled in each slot,
and each slot's figures read from the run.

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
WAVES = ["clk", "d", "q", "ivdd", "iclk", "id"]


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
    (out_pin, _), = spec.outputs
    seq = sequence.slots(p.events)
    nets = {"VDD": "vdd", "VSS": "vss", ff.clock: "clk", ff.data: "d", out_pin: "q"}
    load = ff.clk_q_load_pf[p.i_load] * spec.drive
    lines = [f".include {netlist.resolve()}",
             f"xdut {' '.join(nets.get(port, port.lower()) for port in order)} {spec.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for name, pin in (("clk", "CLK"), ("d", "D")):
        lines.append(f"v{name} {name} 0 "
                     f"{sequence.pwl(seq, pin, T_START_NS, p.length_ns, p.ramp_ns, vdd)}")
    lines.append(f"cload q 0 {load:.6g}p")
    lines += options(st)
    step = st.flop.step_ps(p.ramp_ns)
    lines += [".control", f"tran {step:.4g}p {p.stop_ns:.6g}n 0 {step:.4g}p",
              "wrdata out.dat v(clk) v(d) v(q) i(vvdd) i(vclk) i(vd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def options(st: Settings) -> list[str]:
    """Flip-flop runs leave the step to ngspice's truncation-error control, made tighter:
    most of a run is quiet, so a fixed small step would cost 5 to 30 times as much."""
    return [f".options reltol={st.flop.reltol:g} trtol={st.flop.trtol:g}"]


def make_run(folder: Path, spec: CellSpec, st: Settings, corner: Corner, netlist: Path,
             order: list[str], p: SeqPoint) -> Run:
    return Run(folder, deck(spec, st, corner, netlist, order, p), ("out.dat",))


def settled(folder: Path, p: SeqPoint, vdd: float, st: Settings) -> bool:
    """Whether Q sat at the rail of the state at the end of every slot where it is known."""
    q = measure.read_wrdata(folder / "out.dat", WAVES)["q"]
    tol = st.settle_share * vdd
    for k, s in enumerate(sequence.slots(p.events)):
        if s.after is None:
            continue
        end = min(p.start_ns(k + 1) * 1e-9, q[0][-1])
        if abs(measure.value_at(q, end) - (vdd if s.after[2] else 0.0)) > tol:
            return False
    return True


def results(folder: Path, p: SeqPoint, vdd: float, load_pf: float, st: Settings,
            leak_w: dict[State, float]) -> list[SlotResult | None]:
    """Each slot's figures (None for slots whose state before is unknown).

    leak_w is the cell's leakage power (W) in each state (CLK, D, Q).
    """
    w = measure.read_wrdata(folder / "out.dat", WAVES)
    power = (w["ivdd"][0], [-vdd * i for i in w["ivdd"][1]])  # from VDD into the cell
    mid = st.delay_share * vdd
    out: list[SlotResult | None] = []
    for k, s in enumerate(sequence.slots(p.events)):
        if s.before is None:
            out.append(None)
            continue
        a, b = p.start_ns(k) * 1e-9, min(p.start_ns(k + 1) * 1e-9, w["q"][0][-1])
        for state in (s.before, s.after):
            if state not in leak_w:
                raise measure.MeasureError(f"{folder}: no leakage for state {sequence.when(state)}")
        leak = 0.5 * (leak_w[s.before] + leak_w[s.after])
        energy = measure.integral(power, a, b) - leak * (b - a)
        delay = slew = None
        if s.q_moves:
            q_edge = "rise" if s.after[2] else "fall"
            t_clk = measure.crossing(w["clk"], mid, "rise", a)
            t_q = measure.crossing(w["q"], mid, q_edge, a)
            delay = t_q - t_clk
            slew = measure.transition(w["q"], vdd, q_edge, a, st.slew_low, st.slew_high)
            if t_q + slew > b:
                raise measure.MeasureError(f"{folder}: Q's {q_edge} in slot {k} ends after it")
            delay, slew = delay * 1e9, slew * 1e9
        if s.after[2] and not s.before[2]:
            rise = measure.value_at(w["q"], b) - measure.value_at(w["q"], a)
            energy -= load_pf * 1e-12 * vdd * rise
        charge = 0.0
        if s.pin:
            wave = w["iclk" if s.pin == "CLK" else "id"]
            # A source's current is negative while it drives into the pin.
            sign = -1.0 if s.edge == "rise" else 1.0
            charge = sign * measure.integral(wave, a, b) * 1e12
        out.append(SlotResult(delay, slew, energy * 1e12, charge))
    return out
