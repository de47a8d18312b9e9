"""The two files written beside each flip-flop bench run for the fixed decks (benches/flop.sp,
flop_pins.sp): params.spice (the corner's header, the netlist, the input ramp, the load and
each bit's D waveform) and dut.spice (the cell with its ports in the netlist's order, each
bit's D source and 4 SL load, and the vectors the run writes).

Offsets are signed and in ps. Setup offset: CLK's 50% time less D's (D before CLK is
positive). Hold offset: the 50% time of D's change after CLK less CLK's (negative: D moves
back before CLK). A larger offset is the easier one for both.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .flopports import Bit, Pins

HALF_PERIOD_PS = 5000.0   # the decks' clock: period 10 ns, 50% duty
TC_PS = 12000.0           # the capture edge's 50% point (.param tc in benches/flop.sp)
STOP_PS = 16000.0         # the capture deck's tran stop
SETTLE_PS = 2000.0        # the least time the deck leaves after CLK and after D's last move
AFTER_PS = 100000.0       # th of a run whose D never moves back: past the run's end
MAX_RAMP_PS = 1000.0      # the decks leave 2 ns or more between one input's moves
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


class DeckError(ValueError):
    """A run the fixed deck cannot hold: an offset outside its window, a bad condition."""


@dataclass(frozen=True)
class Conditions:
    """One corner's conditions: supply, straight ramp (0-100%) and load."""
    corner: str
    vdd: float
    ramp_ps: float
    load_ff: float
    header: Path
    netlist: Path


@dataclass(frozen=True)
class Capture:
    """One capture run. `stores` is the bit the capture edge must store (Q's final level):
    nominal runs store it with D changed half a period before CLK; setup stores the new
    level of D's edge; hold keeps the level D had before its edge after CLK."""
    kind: str           # "nominal", "setup" or "hold"
    edge: str           # the edge of D ("rise" or "fall"); for nominal, the edge of Q
    offset_ps: float    # setup or hold offset; HALF_PERIOD_PS for nominal

    @property
    def stores(self) -> int:
        if self.kind == "hold":
            return int(self.edge == "fall")
        return int(self.edge == "rise")


def nominal(q_edge: str) -> Capture:
    return Capture("nominal", q_edge, HALF_PERIOD_PS)


def d_moves(c: Capture) -> tuple[float, float]:
    """(ts, th) of the deck in ps. D's moves must fall between the CLK fall before the
    capture and SETTLE_PS before the run's end, so that Q has settled when it stops."""
    if c.kind not in ("nominal",) + KINDS or c.edge not in EDGES:
        raise DeckError(f"no such capture: {c.kind} {c.edge}")
    ts = c.offset_ps if c.kind == "setup" else HALF_PERIOD_PS
    th = c.offset_ps if c.kind == "hold" else AFTER_PS
    latest = STOP_PS - SETTLE_PS - TC_PS
    if c.kind == "setup" and not -latest <= ts <= HALF_PERIOD_PS:
        raise DeckError(f"setup offset {ts:g} ps lies outside the deck's window "
                        f"[{-latest:g}, {HALF_PERIOD_PS:g}] ps")
    if c.kind == "hold" and not SETTLE_PS - HALF_PERIOD_PS <= th <= latest:
        raise DeckError(f"hold offset {th:g} ps lies outside the deck's window "
                        f"[{SETTLE_PS - HALF_PERIOD_PS:g}, {latest:g}] ps")
    return ts, th


def _head(title: str, cond: Conditions) -> list[str]:
    for what, path in (("header", cond.header), ("netlist", cond.netlist)):
        if not Path(path).is_file():
            raise DeckError(f"{what} {path}: no such file")
    if not (cond.vdd > 0 and 0 < cond.ramp_ps <= MAX_RAMP_PS and cond.load_ff > 0):
        raise DeckError(f"supply, load and a ramp of at most {MAX_RAMP_PS:g} ps must be "
                        f"positive: {cond}")
    return [f"* {title} ({cond.corner})",
            f".include {Path(cond.header).resolve()}",
            f".include {Path(cond.netlist).resolve()}",
            f".param r={cond.ramp_ps:.6g}p cl={cond.load_ff:.6g}f"]


def _dut(pins: Pins, sources: list[str], probes: list[str]) -> str:
    """dut.spice: the D sources (bit order), the cell, each Q's load, the written vectors.
    A lone D's source, net and load are vd, d, cload as in the single-bit decks before."""
    lines = [f"* {pins.cell}: each bit's D source and 4 SL load (written by "
             "zutile.study.flopdeck)", *sources,
             f"xdut {' '.join(pins.nets())} {pins.cell}"]
    lines += [f"cload{b.digits} {b.q_net} 0 {{cl}}" for b in pins.bits]
    lines += [".control", f"set probes = ( {' '.join(probes)} )", ".endc"]
    return "\n".join(lines) + "\n"


def capture_names(pins: Pins) -> list[str]:
    """The capture run's vectors as read back: clk, then each bit's d and q nets."""
    return ["clk"] + [n for b in pins.bits for n in (b.d_net, b.q_net)]


def capture_files(runs: Sequence[Capture], cond: Conditions, pins: Pins) -> tuple[str, str]:
    """(params.spice, dut.spice) of one capture run, runs[k] driving bit k."""
    if len(runs) != len(pins.bits):
        raise DeckError(f"{len(runs)} captures for the {len(pins.bits)} bits of {pins.cell}")
    level = lambda bit: "{vdd}" if bit else "0"
    kinds = sorted({f"{c.kind} {'Q' if c.kind == 'nominal' else 'D'} {c.edge}, stores "
                    f"{c.stores}" for c in runs})
    offsets = " ".join(f"{c.offset_ps:+.4f}" for c in runs)
    lines = _head(f"{pins.cell} {'; '.join(kinds)}; offsets {offsets} ps", cond)
    sources = []
    for c, b in zip(runs, pins.bits):
        ts, th = d_moves(c)
        first = 1 - c.stores
        last = c.stores if c.kind != "hold" else first
        s = b.digits
        lines.append(f".param dfirst{s}={level(first)} dstored{s}={level(c.stores)} "
                     f"dlast{s}={level(last)} ts{s}={ts:.10g}p th{s}={th:.10g}p")
        sources.append(f"vd{s} {b.d_net} 0 pwl(0 {{dfirst{s}}} {{tc-ts{s}-r/2}} {{dfirst{s}}} "
                       f"{{tc-ts{s}+r/2}} {{dstored{s}}} {{tc+th{s}-r/2}} {{dstored{s}}} "
                       f"{{tc+th{s}+r/2}} {{dlast{s}}})")
    probes = [f"v({n})" for n in capture_names(pins)]
    return "\n".join(lines) + "\n", _dut(pins, sources, probes)


def pins_names(pins: Pins) -> list[str]:
    """The pin run's vectors as read back: clk, the moving D, every Q, then the currents
    of the CLK source and of the moving D's source (iclk, id)."""
    return ["clk", "d"] + [b.q_net for b in pins.bits] + ["iclk", "id"]


def pins_files(cond: Conditions, pins: Pins, moving: Bit) -> tuple[str, str]:
    """(params.spice, dut.spice) of the pin run that moves `moving`'s D; the other bits' D
    stay low."""
    if moving not in pins.bits:
        raise DeckError(f"{moving.name} is not a bit of {pins.cell}")
    sources = [f"vd{b.digits} {b.d_net} 0 pwl(0 0 {{22n-r/2}} 0 {{22n+r/2}} {{vdd}} "
               "{27n-r/2} {vdd} {27n+r/2} 0)" if b == moving else f"vd{b.digits} {b.d_net} 0 0"
               for b in pins.bits]
    probes = (["v(clk)", f"v({moving.d_net})"] + [f"v({b.q_net})" for b in pins.bits] +
              ["i(vclk)", f"i(vd{moving.digits})"])
    params = "\n".join(_head(f"{pins.cell} pin capacitance, D of {moving.name}", cond)) + "\n"
    return params, _dut(pins, sources, probes)
