"""The block's netlist stays ours (design review T2; *zutile — architecture*, section 12).

`python -m zutile.blockcheck --dump build/block/insts.txt --netlist flow/block/zt_block.v`
compares the instances of the final ODB, as dumped by `flow/block/insts.tcl`, with the
structural netlist written by zutile.block: the same instance names, each with the same
master. Taps and fills in the dump (FLOW_MASTERS) are the flow's and are set aside, unless
the netlist names that instance. Each difference is one line: an instance missing from the
ODB, one added by the flow, one whose master changed (both masters), a block name that is
not the module's. Then `instances_compared N`, `differences N` and the verdict line
`blockcheck PASS` (exit 0) or `blockcheck FAIL` (exit 1). A dump or netlist that is missing,
unreadable, empty, cut short or holds a line this reader does not understand, and a netlist
with no instances, give `blockcheck ERROR` (exit 2), naming the file and line.

The dump (written by insts.tcl; one record a line, fields separated by white space):

    # comment lines, the first naming the generator
    BLOCK <block name>                   once, before any INST
    INST <instance name> <master name>   one per instance of the block
    END <number of INST lines>           last; a dump without it is cut short

The netlist: one `module NAME (ports);` ... `endmodule`, whose statements are declarations
(input, output, inout, wire, supply0, supply1) or instances `MASTER NAME ( .PIN(net), ... );`
with named connections only. Escaped identifiers, parameters, assign and anything else are
refused, naming the line.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TAP_MASTER = "zt_tap_1"
FILL_MASTERS = ("zt_fill_1", "zt_fill_2")
FLOW_MASTERS = (TAP_MASTER, *FILL_MASTERS)  # placed by the flow, not in the netlist

_IDENT = r"[A-Za-z_][A-Za-z0-9_$]*"
_DECLARATIONS = {"input", "output", "inout", "wire", "supply0", "supply1"}
_CONN = rf"\.\s*{_IDENT}\s*\([^()]*\)"
_CONNS = re.compile(rf"\s*(?:{_CONN}\s*(?:,\s*{_CONN}\s*)*)?")
_INSTANCE = re.compile(rf"({_IDENT})\s+({_IDENT})\s*\((.*)\)", re.S)


class BlockCheckError(ValueError):
    """An input the check cannot read; names the file (and line)."""


@dataclass(frozen=True)
class Inst:
    name: str
    master: str
    where: str  # file:line


@dataclass
class Design:
    name: str  # block or module name
    insts: dict[str, Inst]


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


# -- the dump --
def parse_dump(text: str, where: str) -> Design:
    """The block name and instances of a dump written by flow/block/insts.tcl."""
    block, insts, end = None, {}, None
    for n, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        at = f"{where}:{n}"
        if end is not None:
            raise BlockCheckError(f"{at}: line after END: {raw.strip()}")
        if words[0] == "BLOCK" and len(words) == 2 and block is None and not insts:
            block = words[1]
        elif words[0] == "INST" and len(words) == 3 and block is not None:
            _add(insts, Inst(words[1], words[2], at))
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
    return Design(block, insts)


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


def parse_netlist(text: str, where: str) -> Design:
    """The module name and instances of a one-module structural netlist."""
    module, insts, done = None, {}, False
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
            m = re.fullmatch(rf"module\s+({_IDENT})\s*(\(.*\))?", body, re.S)
            if not m:
                raise BlockCheckError(f"{at}: module header not understood: {body[:60]}")
            module = m.group(1)
            continue
        if module is None or done:
            raise BlockCheckError(f"{at}: statement outside the module: {body[:60]}")
        if key in _DECLARATIONS:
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
    if module is None:
        raise BlockCheckError(f"{where}: no module")
    if not done:
        raise BlockCheckError(f"{where}: module {module} has no endmodule")
    if not insts:
        raise BlockCheckError(f"{where}: module {module} holds no instances")
    return Design(module, insts)


# -- the comparison --
def compare(netlist: Design, dump: Design) -> tuple[list[str], dict[str, int]]:
    """One line per difference, and the count of the dump's set-aside instances per master."""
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


def run(dump_path: Path, netlist_path: Path) -> tuple[list[str], bool]:
    """The report lines and whether the ODB holds the netlist unchanged."""
    netlist = parse_netlist(_text(netlist_path, "netlist"), str(netlist_path))
    dump = parse_dump(_text(dump_path, "instance dump"), str(dump_path))
    diffs, aside = compare(netlist, dump)
    lines = [f"blockcheck: {d}" for d in diffs]
    lines.append("blockcheck: set aside (the flow's): " +
                 (", ".join(f"{m} {aside[m]}" for m in sorted(aside)) or "none"))
    lines += [f"instances_compared {len(netlist.insts)}", f"differences {len(diffs)}",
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
