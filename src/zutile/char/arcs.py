"""Combinational arcs: one transient per (input, slew, load) with a rising then a falling edge.

Each run gives, for both input edges, the 50% delay, the output's 20-80% transition, the
energy drawn from VDD less leakage (and less C VDD dV where the output charges the load),
and the charge into the input pin. A run whose output has not settled before the next
edge is run again with a window twice as long, a bounded number of times.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import logic, measure
from .corners import Corner
from .ngspice import Run
from .settings import CellSpec, Settings

T_START_NS = 0.1  # first edge; the operating point before it is the settled state


@dataclass(frozen=True)
class Point:
    """One table point of one arc: the run's folder and its timing."""
    pin: str
    out: str
    sense: str
    side: tuple[tuple[str, bool], ...]
    i_slew: int
    i_load: int
    ramp_ns: float
    window_ns: float

    @property
    def t2_ns(self) -> float:
        return T_START_NS + self.ramp_ns + self.window_ns

    @property
    def stop_ns(self) -> float:
        return self.t2_ns + self.ramp_ns + self.window_ns


@dataclass(frozen=True)
class EdgeResult:
    delay_ns: float
    slew_ns: float
    energy_pj: float  # internal energy of this output edge
    charge_pc: float  # charge into the input pin over the edge's whole window (sign: along the swing)


def ports(netlist: Path, cell: str) -> list[str]:
    """The port order of the cell's .subckt line in its extracted netlist."""
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise measure.MeasureError(f"{netlist}: no .subckt {cell}")


def points(spec: CellSpec, st: Settings) -> list[Point]:
    """Every table point of every arc of a logic cell, with its first window."""
    out = []
    for pin_out, function in spec.outputs:
        for pin in spec.inputs:
            side, sense = logic.arc(function, spec.inputs, pin)
            for i, slew in enumerate(st.slew_ns):
                ramp = slew / (st.slew_high - st.slew_low)
                for j in range(len(st.load_pf)):
                    out.append(Point(pin, pin_out, sense, tuple(sorted(side.items())), i, j,
                                     ramp, max(st.window_ns, 3 * ramp)))
    return out


def deck(spec: CellSpec, st: Settings, corner: Corner, netlist: Path, order: list[str],
         p: Point) -> str:
    """The circuit and control block of one point (after the corner's header)."""
    vdd = corner.vdd
    load = st.load_pf[p.i_load] * spec.drive
    nets = {"VDD": "vdd", "VSS": "vss"}
    lines = [f".include {netlist.resolve()}",
             f"xdut {' '.join(nets.get(port, port.lower()) for port in order)} {spec.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    t1, r, t2 = T_START_NS, p.ramp_ns, p.t2_ns
    lines.append(f"vin {p.pin.lower()} 0 pwl(0 0 {t1:.6g}n 0 {t1 + r:.6g}n {vdd:g} "
                 f"{t2:.6g}n {vdd:g} {t2 + r:.6g}n 0)")
    for name, level in p.side:
        lines.append(f"vside_{name.lower()} {name.lower()} 0 {vdd if level else 0:g}")
    lines.append(f"cload {p.out.lower()} 0 {load:.6g}p")
    step_ps = min(max(r * 1000 * st.step_share, st.step_min_ps), st.step_max_ps)
    lines += [".control",
              f"tran {step_ps:.4g}p {p.stop_ns:.6g}n 0 {step_ps:.4g}p",
              f"wrdata out.dat v({p.pin.lower()}) v({p.out.lower()}) i(vvdd) i(vin)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def make_run(folder: Path, spec: CellSpec, st: Settings, corner: Corner, netlist: Path,
             order: list[str], p: Point) -> Run:
    return Run(folder, deck(spec, st, corner, netlist, order, p), ("out.dat",))


def settled(folder: Path, p: Point, vdd: float, st: Settings) -> bool:
    """Whether the output sat at a rail just before the second edge and at the end."""
    w = measure.read_wrdata(folder / "out.dat", ["in", "out", "ivdd", "iin"])["out"]
    tol = st.settle_share * vdd
    first_out_high = p.sense == "positive_unate"
    for when, high in ((p.t2_ns * 1e-9, first_out_high), (p.stop_ns * 1e-9, not first_out_high)):
        v = measure.value_at(w, min(when, w[0][-1]))
        if abs(v - (vdd if high else 0.0)) > tol:
            return False
    return True


def results(folder: Path, p: Point, vdd: float, load_pf: float, st: Settings,
            leak_w: tuple[float, float]) -> tuple[EdgeResult, EdgeResult]:
    """The (input rise, input fall) results of one settled run.

    leak_w is the cell's leakage power (W) with the input low and high (its operating
    points); a window's leakage is their mean times the window. The load's share is the
    energy the supply put into it, C VDD dV over the window, where the output rises.
    """
    w = measure.read_wrdata(folder / "out.dat", ["in", "out", "ivdd", "iin"])
    t1, t2, t3 = T_START_NS * 1e-9, p.t2_ns * 1e-9, min(p.stop_ns * 1e-9, w["in"][0][-1])
    rises_first = p.sense == "positive_unate"
    power = (w["ivdd"][0], [-vdd * i for i in w["ivdd"][1]])  # from VDD into the cell
    edges = []
    for (a, b), in_edge, out_rises in (((t1, t2), "rise", rises_first),
                                       ((t2, t3), "fall", not rises_first)):
        out_edge = "rise" if out_rises else "fall"
        mid = st.delay_share * vdd
        t_out = measure.crossing(w["out"], mid, out_edge, a)
        d = t_out - measure.crossing(w["in"], mid, in_edge, a)
        s = measure.transition(w["out"], vdd, out_edge, a, st.slew_low, st.slew_high)
        if t_out + s > b:
            raise measure.MeasureError(f"{folder}: the {out_edge} output edge ends after its window")
        energy = measure.integral(power, a, b) - 0.5 * sum(leak_w) * (b - a)
        if out_rises:
            rise = measure.value_at(w["out"], b) - measure.value_at(w["out"], a)
            energy -= load_pf * 1e-12 * vdd * rise
        sign = -1.0 if in_edge == "rise" else 1.0  # i(vin) is negative while it drives in
        charge = sign * measure.integral(w["iin"], a, b)
        edges.append(EdgeResult(d * 1e9, s * 1e9, energy * 1e12, charge * 1e12))
    return edges[0], edges[1]
