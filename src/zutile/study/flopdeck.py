"""The params.spice of each flip-flop bench run: the corner's header, the netlist, the input
ramp, the load and the D waveform that the fixed decks (benches/tgff.sp, tgff_pins.sp) read.

Offsets are signed and in ps. Setup offset: CLK's 50% time less D's (D before CLK is
positive). Hold offset: the 50% time of D's change after CLK less CLK's (negative: D moves
back before CLK). A larger offset is the easier one for both.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

HALF_PERIOD_PS = 5000.0   # the decks' clock: period 10 ns, 50% duty
TC_PS = 12000.0           # the capture edge's 50% point (.param tc in benches/tgff.sp)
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


def capture_params(c: Capture, cond: Conditions) -> str:
    """params.spice of one capture run."""
    ts, th = d_moves(c)
    b = c.stores
    level = lambda bit: "{vdd}" if bit else "0"
    first = 1 - b
    last = b if c.kind != "hold" else first
    lines = _head(f"tgff {c.kind} D {c.edge} offset {c.offset_ps:+.4f} ps, stores {b}", cond)
    lines.append(f".param dfirst={level(first)} dstored={level(b)} dlast={level(last)} "
                 f"ts={ts:.10g}p th={th:.10g}p")
    return "\n".join(lines) + "\n"


def pins_params(cond: Conditions) -> str:
    """params.spice of the pin-capacitance run."""
    return "\n".join(_head("tgff pin capacitance", cond)) + "\n"
