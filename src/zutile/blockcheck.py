"""The block's netlist stays ours (design review T2; *zutile — architecture*, section 12).

`python -m zutile.blockcheck --dump build/block/insts.txt --netlist flow/block/zt_block.v`
compares the final ODB, as dumped by `flow/block/insts.tcl`, with the structural netlist
written by zutile.block: the same instance names, each with the same master, and the same
connectivity. Taps and fills in the dump (FLOW_MASTERS) are the flow's and are set aside,
unless the netlist names that instance.

Connectivity is compared up to net names, since the flow may rename a net. The members
are the block's ports and, of each instance found on both sides, the signal pins its INST
lists in the dump (a pin the netlist leaves out is unconnected there; a pin the netlist
connects that the dump does not list is a difference of its own). Two members share a net
in the ODB exactly when they share one in the netlist; an unconnected member (`-`) shares
none, not even with a net of its own. Netlist and ODB nets are paired greedily, the pair
sharing most members first (ties: a pair of the same name, then by name), each net paired
once; each member that is not on its netlist net's pair is one difference, naming the
member and both nets. So a pin swap names both pins, a pin or port moved to another net
names it, a net split or merged names the members on the smaller part; a consistent
rename is no difference.

Each difference is one line: an instance missing from the ODB, one added by the flow, one
whose master changed (both masters), a pin the netlist connects that the ODB's master lacks
as a signal pin, a port missing from the ODB or added by the flow, a changed connection,
a block name that is not the module's. Then `instances_compared N` (the netlist's
instances), `connections_compared N` (the instance pins compared), `ports_compared N`,
`differences N` and the verdict line `blockcheck PASS` (exit 0) or `blockcheck FAIL`
(exit 1). A dump or netlist that is missing, unreadable, empty, cut short or holds a line
this reader does not understand, and a netlist with no instances, give `blockcheck ERROR`
(exit 2), naming the file and line.

The dump (written by insts.tcl; one record a line, fields separated by white space):

    # comment lines, the first naming the generator
    BLOCK <block name>                   once, first
    PORT <port name> <net name>          one per port but the supplies, before any INST
    INST <instance name> <master name>   one per instance of the block
    PIN <pin name> <net name>            one per signal pin of the INST above it
    END <number of INST lines>           last; a dump without it is cut short

A net name `-` stands for none: the pin or port is unconnected. Supplies (pins and ports of
signal type POWER or GROUND) are not dumped; the flow connects them.

The netlist: one `module NAME (ports);` ... `endmodule`, whose statements are declarations
(input, output, inout, wire, supply0, supply1, each with an optional `[MSB:LSB]` and a list
of names; every port declared input, output or inout, and nothing else so declared) or
instances `MASTER NAME ( .PIN(net), ... );` with named connections only, each net a declared
scalar, one bit `BUS[i]` of a declared bus in its range, or empty (`.PIN()`, unconnected).
A port's net is the port itself, a bus port one port per bit, named `BUS[i]` as in the ODB.
Escaped identifiers, parameters, assign, constants and anything else are refused, naming
the line.
"""

from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

TAP_MASTER = "zt_tap_1"
FILL_MASTERS = ("zt_fill_1", "zt_fill_2")
FLOW_MASTERS = (TAP_MASTER, *FILL_MASTERS)  # placed by the flow, not in the netlist
UNCONNECTED = "-"

_IDENT = r"[A-Za-z_][A-Za-z0-9_$]*"
_DECLARATION = re.compile(rf"(input|output|inout|wire|supply0|supply1)\s*"
                          rf"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({_IDENT}(?:\s*,\s*{_IDENT})*)")
_PORT_DIRECTIONS = ("input", "output", "inout")
_CONN = rf"\.\s*{_IDENT}\s*\([^()]*\)"
_CONNS = re.compile(rf"\s*(?:{_CONN}\s*(?:,\s*{_CONN}\s*)*)?")
_ONE_CONN = re.compile(rf"\.\s*({_IDENT})\s*\(([^()]*)\)")
_NET = re.compile(rf"({_IDENT})\s*(?:\[\s*(\d+)\s*\])?")
_INSTANCE = re.compile(rf"({_IDENT})\s+({_IDENT})\s*\((.*)\)", re.S)


class BlockCheckError(ValueError):
    """An input the check cannot read; names the file (and line)."""


@dataclass(frozen=True)
class Conn:
    net: str    # net name, or UNCONNECTED
    where: str  # file:line


@dataclass
class Inst:
    name: str
    master: str
    where: str  # file:line
    pins: dict[str, Conn] = field(default_factory=dict)  # signal pin to its net


@dataclass
class Design:
    name: str  # block or module name
    insts: dict[str, Inst]
    ports: dict[str, Conn]  # port (a bus bit as BUS[i]) to its net


def _text(path: Path, what: str) -> str:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise BlockCheckError(f"{path}: cannot read the {what}: {exc}") from exc
    if not text.strip():
        raise BlockCheckError(f"{path}: empty {what}")
    return text


def _add(insts: dict[str, Inst], inst: Inst) -> None:
    if inst.name in insts:
        raise BlockCheckError(f"{inst.where}: instance {inst.name} again "
                              f"(first at {insts[inst.name].where})")
    insts[inst.name] = inst


def _put(conns: dict[str, Conn], what: str, name: str, conn: Conn) -> None:
    if name in conns:
        raise BlockCheckError(f"{conn.where}: {what} {name} again "
                              f"(first at {conns[name].where})")
    conns[name] = conn


# -- the dump --
def parse_dump(text: str, where: str) -> Design:
    """The block name, ports and instances of a dump written by flow/block/insts.tcl."""
    block, insts, ports, inst, end = None, {}, {}, None, None
    for n, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        at = f"{where}:{n}"
        if end is not None:
            raise BlockCheckError(f"{at}: line after END: {raw.strip()}")
        if words[0] == "BLOCK" and len(words) == 2 and block is None:
            block = words[1]
        elif words[0] == "PORT" and len(words) == 3 and block is not None and inst is None:
            _put(ports, "port", words[1], Conn(words[2], at))
        elif words[0] == "INST" and len(words) == 3 and block is not None:
            inst = Inst(words[1], words[2], at)
            _add(insts, inst)
        elif words[0] == "PIN" and len(words) == 3 and inst is not None:
            _put(inst.pins, f"pin of {inst.name}:", words[1], Conn(words[2], at))
        elif words[0] == "END" and len(words) == 2 and words[1].isdigit():
            end = int(words[1])
            if end != len(insts):
                raise BlockCheckError(f"{at}: END counts {end} instances, the dump holds "
                                      f"{len(insts)}")
        else:
            raise BlockCheckError(f"{at}: not understood: {raw.strip()}")
    if end is None:
        raise BlockCheckError(f"{where}: no END line: the dump is cut short")
    if not insts:
        raise BlockCheckError(f"{where}: the dump holds no instances")
    return Design(block, insts, ports)


# -- the netlist --
def _statements(text: str, where: str):
    """(line, statement) for each ';'-terminated statement, comments removed."""
    def blank(m: re.Match) -> str:  # keep the line count
        return re.sub(r"[^\n]", " ", m.group(0))

    clean = re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.S)
    if "/*" in clean:
        raise BlockCheckError(f"{where}:{clean[:clean.index('/*')].count(chr(10)) + 1}: "
                              "comment not closed")
    for m in re.finditer(r"[^;]*;|[^;]*\S[^;]*$", clean):
        body = m.group(0)
        stripped = body.strip()
        if stripped:
            line = clean.count("\n", 0, m.start() + len(body) - len(body.lstrip())) + 1
            yield line, stripped


@dataclass(frozen=True)
class _Decl:
    kind: str
    bits: range | None  # None for a scalar
    where: str


def _declare(decls: dict[str, _Decl], body: str, at: str) -> None:
    m = _DECLARATION.fullmatch(body)
    if not m:
        raise BlockCheckError(f"{at}: declaration not understood: {body[:80]}")
    kind, msb, lsb, names = m.groups()
    bits = None if msb is None else range(min(int(msb), int(lsb)), max(int(msb), int(lsb)) + 1)
    for name in re.split(r"\s*,\s*", names):
        if name in decls:
            raise BlockCheckError(f"{at}: {name} declared again (first at {decls[name].where})")
        decls[name] = _Decl(kind, bits, at)


def _net(expr: str, decls: dict[str, _Decl], at: str) -> str:
    """The net a connection names: a declared scalar, one bit of a declared bus, or none."""
    expr = expr.strip()
    if not expr:
        return UNCONNECTED
    m = _NET.fullmatch(expr)
    if not m:
        raise BlockCheckError(f"{at}: net {expr} not understood: a declared name or BUS[i]")
    name, bit = m.group(1), m.group(2)
    decl = decls.get(name)
    if decl is None:
        raise BlockCheckError(f"{at}: net {name} is not declared")
    if bit is None and decl.bits is not None:
        raise BlockCheckError(f"{at}: net {name} is a bus ({decl.where}); a pin takes one bit")
    if bit is not None and decl.bits is None:
        raise BlockCheckError(f"{at}: net {name} is a scalar ({decl.where}); {expr} has no bit")
    if bit is not None and int(bit) not in decl.bits:
        raise BlockCheckError(f"{at}: {expr} is outside {name}[{decl.bits[-1]}:"
                              f"{decl.bits[0]}] ({decl.where})")
    return name if bit is None else f"{name}[{int(bit)}]"


def parse_netlist(text: str, where: str) -> Design:
    """The module name, ports and instances of a one-module structural netlist."""
    module, header, insts, done = None, [], {}, False
    decls: dict[str, _Decl] = {}
    conns: dict[str, str] = {}  # instance name to its connection list, read at the end
    for line, stmt in _statements(text, where):
        at = f"{where}:{line}"
        # endmodule carries no ';' and ends up in front of whatever follows it
        if stmt.startswith("endmodule"):
            if module is None or done:
                raise BlockCheckError(f"{at}: endmodule without its module")
            done, stmt = True, stmt[len("endmodule"):].strip()
            if not stmt:
                continue
        if not stmt.endswith(";"):
            raise BlockCheckError(f"{at}: statement without ';': {' '.join(stmt.split())[:60]}")
        body = " ".join(stmt[:-1].split())
        key = body.split(None, 1)[0] if body else ""
        if "\\" in body:
            raise BlockCheckError(f"{at}: escaped identifiers are not supported: {body[:60]}")
        if key == "module":
            if module is not None:
                raise BlockCheckError(f"{at}: a second module; the netlist holds one")
            m = re.fullmatch(rf"module\s+({_IDENT})\s*(?:\(\s*({_IDENT}(?:\s*,\s*{_IDENT})*)?"
                             rf"\s*\))?", body)
            if not m:
                raise BlockCheckError(f"{at}: module header not understood: {body[:60]}")
            module, module_at = m.group(1), at
            header = re.split(r"\s*,\s*", m.group(2)) if m.group(2) else []
            continue
        if module is None or done:
            raise BlockCheckError(f"{at}: statement outside the module: {body[:60]}")
        if key in _PORT_DIRECTIONS or key in ("wire", "supply0", "supply1"):
            _declare(decls, body, at)
            continue
        m = _INSTANCE.fullmatch(body)
        if not m or key in ("assign", "module", "endmodule") or not _CONNS.fullmatch(m.group(3)):
            raise BlockCheckError(f"{at}: not a declaration or an instance with named "
                                  f"connections: {body[:80]}")
        master, name = m.group(1), m.group(2)
        if master in FLOW_MASTERS:
            raise BlockCheckError(f"{at}: instance {name} is a {master}, which the flow "
                                  "places; the netlist holds none")
        _add(insts, Inst(name, master, at))
        conns[name] = m.group(3)
    if module is None:
        raise BlockCheckError(f"{where}: no module")
    if not done:
        raise BlockCheckError(f"{where}: module {module} has no endmodule")
    if not insts:
        raise BlockCheckError(f"{where}: module {module} holds no instances")
    _connect(insts, conns, decls)
    return Design(module, insts, _ports(header, decls, module_at))


def _connect(netlist_insts: dict[str, Inst], conns: dict[str, str],
             decls: dict[str, _Decl]) -> None:
    for name, inst in netlist_insts.items():
        for m in _ONE_CONN.finditer(conns[name]):
            pin, net = m.group(1), _net(m.group(2), decls, inst.where)
            _put(inst.pins, f"pin of {name}:", pin, Conn(net, inst.where))


def _ports(header: list[str], decls: dict[str, _Decl], at: str) -> dict[str, Conn]:
    """Each port bit to itself, its net; the header and the directions must agree."""
    declared = [n for n, d in decls.items() if d.kind in _PORT_DIRECTIONS]
    if len(set(header)) != len(header):
        raise BlockCheckError(f"{at}: a port listed twice in the module header")
    for name in header:
        if name not in declared:
            raise BlockCheckError(f"{at}: port {name} is not declared input, output or inout")
    for name in declared:
        if name not in header:
            raise BlockCheckError(f"{decls[name].where}: {name} is declared "
                                  f"{decls[name].kind} but not in the module header")
    ports: dict[str, Conn] = {}
    for name in header:
        decl = decls[name]
        for bit in [name] if decl.bits is None else [f"{name}[{i}]" for i in decl.bits]:
            ports[bit] = Conn(bit, decl.where)
    return ports


# -- the comparison --
def compare(netlist: Design, dump: Design) -> tuple[list[str], dict[str, int]]:
    """One line per difference of instances and masters, and the count of the dump's
    set-aside instances per master."""
    diffs: list[str] = []
    if dump.name != netlist.name:
        diffs.append(f"block name changed: {netlist.name} in the netlist, {dump.name} in the ODB")
    for name, inst in sorted(netlist.insts.items()):
        got = dump.insts.get(name)
        if got is None:
            diffs.append(f"missing from the ODB: {name} ({inst.master}, {inst.where})")
        elif got.master != inst.master:
            diffs.append(f"master changed: {name} is {inst.master} in the netlist "
                         f"({inst.where}), {got.master} in the ODB ({got.where})")
    aside: dict[str, int] = {}
    for name, got in sorted(dump.insts.items()):
        if name in netlist.insts:
            continue
        if got.master in FLOW_MASTERS:
            aside[got.master] = aside.get(got.master, 0) + 1
        else:
            diffs.append(f"added by the flow: {name} ({got.master}, {got.where})")
    return diffs, aside


def _members(netlist: Design, dump: Design):
    """(diffs, {member: (netlist Conn, ODB Conn)}) over the instances on both sides and the
    ports; a member is ("pin", instance, pin) or ("port", name)."""
    diffs, members = [], {}
    for name, inst in sorted(netlist.insts.items()):
        got = dump.insts.get(name)
        if got is None:
            continue  # missing from the ODB, said above
        for pin, conn in sorted(inst.pins.items()):
            if pin not in got.pins:
                diffs.append(f"pin not in the ODB: {name}.{pin} on {_shown(conn.net)} in the "
                             f"netlist ({conn.where}); {got.master} in the ODB ({got.where}) "
                             f"has no signal pin {pin}")
        for pin, conn in sorted(got.pins.items()):
            # a pin the netlist leaves out is unconnected there
            members[("pin", name, pin)] = (inst.pins.get(pin, Conn(UNCONNECTED, inst.where)),
                                           conn)
    for name, conn in sorted(netlist.ports.items()):
        if name not in dump.ports:
            diffs.append(f"port missing from the ODB: {name} ({conn.where})")
        else:
            members[("port", name)] = (conn, dump.ports[name])
    for name, conn in sorted(dump.ports.items()):
        if name not in netlist.ports:
            diffs.append(f"port added by the flow: {name} on {_shown(conn.net)} ({conn.where})")
    return diffs, members


def _shown(net: str) -> str:
    return "no net (unconnected)" if net == UNCONNECTED else net


def _label(member: tuple) -> str:
    return f"port {member[1]}" if member[0] == "port" else f"{member[1]}.{member[2]}"


def _key(net: str, member: tuple) -> tuple:
    """A net's identity on one side; each unconnected member stands alone."""
    return ("-", member) if net == UNCONNECTED else ("net", net)


def compare_connections(netlist: Design, dump: Design) -> tuple[list[str], int, int]:
    """One line per connectivity difference, the instance pins and the ports compared."""
    diffs, members = _members(netlist, dump)
    side_n = {m: _key(c.net, m) for m, (c, _) in members.items()}
    side_d = {m: _key(c.net, m) for m, (_, c) in members.items()}
    overlap = Counter((side_n[m], side_d[m]) for m in members)
    # pair each netlist net with the ODB net holding most of its members; an unconnected
    # member pairs only with itself unconnected
    pairs = sorted((pair for pair in overlap if pair[0][0] == pair[1][0]),
                   key=lambda p: (-overlap[p], p[0] != p[1], repr(p)))
    image, taken = {}, set()
    for n_net, d_net in pairs:
        if n_net not in image and d_net not in taken:
            image[n_net] = d_net
            taken.add(d_net)
    source = {d: n for n, d in image.items()}
    for m in sorted(members, key=lambda m: (m[0] == "port", m)):
        if image.get(side_n[m]) == side_d[m]:
            continue
        (n_conn, d_conn), d_net = members[m], side_d[m]
        if d_conn.net == UNCONNECTED:
            whose = ""
        elif d_net not in source:
            whose = "; that net has no counterpart in the netlist"
        elif source[d_net][1] != d_conn.net:
            whose = f"; that net is the netlist's {source[d_net][1]}"
        else:
            whose = ""
        diffs.append(f"connection changed: {_label(m)} is on {_shown(n_conn.net)} in the netlist "
                     f"({n_conn.where}), on {_shown(d_conn.net)} in the ODB ({d_conn.where}"
                     f"{whose})")
    pins = sum(1 for m in members if m[0] == "pin")
    return diffs, pins, len(members) - pins


def run(dump_path: Path, netlist_path: Path) -> tuple[list[str], bool]:
    """The report lines and whether the ODB holds the netlist unchanged."""
    netlist = parse_netlist(_text(netlist_path, "netlist"), str(netlist_path))
    dump = parse_dump(_text(dump_path, "instance dump"), str(dump_path))
    diffs, aside = compare(netlist, dump)
    conn_diffs, pins, ports = compare_connections(netlist, dump)
    diffs += conn_diffs
    lines = [f"blockcheck: {d}" for d in diffs]
    lines.append("blockcheck: set aside (the flow's): " +
                 (", ".join(f"{m} {aside[m]}" for m in sorted(aside)) or "none"))
    lines += [f"instances_compared {len(netlist.insts)}", f"connections_compared {pins}",
              f"ports_compared {ports}", f"differences {len(diffs)}",
              "blockcheck PASS" if not diffs else "blockcheck FAIL"]
    return lines, not diffs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m zutile.blockcheck",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("--dump", required=True, type=Path,
                        help="instance dump written by flow/block/insts.tcl")
    parser.add_argument("--netlist", required=True, type=Path,
                        help="the block's structural netlist (flow/block/zt_block.v)")
    args = parser.parse_args(argv)
    try:
        lines, ok = run(args.dump, args.netlist)
    except BlockCheckError as exc:
        print(f"blockcheck: error: {exc}", file=sys.stderr)
        print("blockcheck ERROR")
        return 2
    print(*lines, sep="\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
