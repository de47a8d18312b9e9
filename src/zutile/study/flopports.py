"""A flip-flop's pins as the netlist the bench simulates names them: the clock, and each
bit's data and output pair (Di -> Qi by the digit; a lone D -> Q), with VDD and VSS.

The ports come from the cell's .subckt line (continuation lines joined), in its order; the
bench connects its DUT in that order. Pin names are read without regard to case, as SPICE
reads them. A port list that cannot be paired (no clock or two, a Q without its D or a D
without its Q, a port of another kind, a supply missing, a name given twice) is an error
naming the file and the cell.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

CLOCK = re.compile(r"(CLK|CK)\d*", re.I)     # CLK, CK, and numbered ones (which make two)
DATA = re.compile(r"D(\d*)", re.I)
OUT = re.compile(r"Q(\d*)", re.I)
SUPPLIES = ("VDD", "VSS")
EXTRACTED = "extracted by Magic"


class PortError(ValueError):
    """A netlist without the cell, or whose ports do not make a flip-flop's pins."""


@dataclass(frozen=True)
class Bit:
    d: str          # the data pin as the netlist names it
    q: str          # its output pin
    digits: str     # the pair's number as written ("" for a lone D and Q)

    @property
    def name(self) -> str:
        return f"{self.d}->{self.q}"

    @property
    def d_net(self) -> str:
        return "d" + self.digits

    @property
    def q_net(self) -> str:
        return "q" + self.digits


@dataclass(frozen=True)
class Pins:
    cell: str
    ports: tuple[str, ...]      # the .subckt line's order
    clock: str
    bits: tuple[Bit, ...]       # by number, a lone D first

    def nets(self) -> list[str]:
        """The bench's net on each port, in the port order: clk, d*, q*, vdd, vss."""
        by = {self.clock.upper(): "clk", "VDD": "vdd", "VSS": "vss"}
        for b in self.bits:
            by[b.d.upper()], by[b.q.upper()] = b.d_net, b.q_net
        return [by[p.upper()] for p in self.ports]


def subckt_ports(netlist: Path, cell: str) -> tuple[list[str], str]:
    """(ports of the cell's one .subckt, 'extracted layout' or 'schematic'): which, read
    from the comment line above the subcircuit."""
    if not Path(netlist).is_file():
        raise PortError(f"{netlist}: no such netlist")
    lines = Path(netlist).read_text(errors="replace").splitlines()
    heads = [i for i, ln in enumerate(lines)
             if ln.split()[:1] and ln.split()[0].lower() == ".subckt"
             and ln.split()[1:2] == [cell]]
    if len(heads) != 1:
        raise PortError(f"{netlist}: {len(heads)} subcircuits named {cell}, not one")
    i = heads[0]
    words = lines[i].split()[2:]
    for line in lines[i + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    ports = [w for w in words if "=" not in w]
    if len(ports) != len(words):
        raise PortError(f"{netlist}: {cell} has parameters on its .subckt line; the bench "
                        "sets none")
    above = lines[i - 1] if i else ""
    return ports, "extracted layout" if EXTRACTED in above else "schematic"


def pair(ports: list[str], cell: str, where: str) -> Pins:
    """The pins of `cell` from its port list; `where` (the file) names it in errors."""
    bad = lambda why: PortError(f"{where}: {cell} ({' '.join(ports)}): {why}")
    seen: set[str] = set()
    clocks, data, outs, other = [], {}, {}, []
    for p in ports:
        if p.upper() in seen:
            raise bad(f"port {p} given twice")
        seen.add(p.upper())
        if CLOCK.fullmatch(p):
            clocks.append(p)
        elif m := DATA.fullmatch(p):
            data[m.group(1)] = p
        elif m := OUT.fullmatch(p):
            outs[m.group(1)] = p
        elif p.upper() not in SUPPLIES:
            other.append(p)
    if other:
        raise bad(f"{' '.join(other)}: neither the clock, a D or Q pin, VDD nor VSS")
    missing = [s for s in SUPPLIES if s not in seen]
    if missing:
        raise bad(f"no {' '.join(missing)} port")
    if len(clocks) != 1:
        raise bad(f"{len(clocks)} clock pins ({' '.join(clocks) or 'none'}), not one")
    lone = [f"{outs[k]} without {'D' + k}" for k in outs if k not in data] + \
           [f"{data[k]} without {'Q' + k}" for k in data if k not in outs]
    if lone:
        raise bad(", ".join(lone))
    if not data:
        raise bad("no D and Q pair")
    order = sorted(data, key=lambda k: (k != "", int(k or 0), k))
    return Pins(cell, tuple(ports), clocks[0], tuple(Bit(data[k], outs[k], k) for k in order))


def read(netlist: Path, cell: str) -> tuple[Pins, str]:
    """(the cell's pins, 'extracted layout' or 'schematic') from the netlist."""
    ports, source = subckt_ports(netlist, cell)
    return pair(ports, cell, str(netlist)), source
