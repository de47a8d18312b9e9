"""The detailed router's figures of a routed block: its pin-access summary and final
violation count from the route log, and each cell pin's preferred access point from the
dump of flow/block/pin_access.py (*zutile — architecture*, section 12).

Fails (exit 1) when the final violation count is not zero, a pin has no access point, the
router counted a pin without one, or (with --lef-dir) a preferred access point, turned back
from its instance's orientation into the cell's own frame (the cell's LEF height, so a
double-height cell flips about 9.24 um), lies off its pin's shapes in the committed LEF on
that layer, or a signal pin of a dumped cell's LEF has no line in the dump; a missing or
garbled log, dump or LEF is an error (exit 2) naming the file and line. Prints the figures
and writes them to --out.
"""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import lefread

# The pin-access summary the router prints once (DRT-0165 to DRT-0166).
PA_KEYS = ("scanned instances", "unique instances", "stdCellGenAp", "stdCellValidPlanarAp",
           "stdCellValidViaAp", "stdCellPinNoAp", "stdCellPinCnt")
_PA = re.compile(r"^#\s*(scanned|unique|stdCell\w+)\s*(instances)?\s*=\s*(\S+)\s*$")
_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")


class ReportError(ValueError):
    """A route log or access-point dump that cannot be read; names the file (and line)."""


@dataclass
class RouteLog:
    pin_access: dict[str, int]
    violations: list[int]  # after each router iteration, in order

    @property
    def final_violations(self) -> int:
        return self.violations[-1]


@dataclass
class PinAccess:
    instances: int = 0
    without: int = 0  # instances of this pin with no preferred access point
    points: set[tuple[str, int, int, str]] = field(default_factory=set)  # orient, x, y, layer


def _int(text: str, where: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise ReportError(f"{where}: not a whole number: {text!r}") from None


def read_log(path: Path) -> RouteLog:
    """The pin-access summary and the violation count of each iteration."""
    if not path.is_file():
        raise ReportError(f"{path}: route log not found")
    pa: dict[str, int] = {}
    viol: list[int] = []
    for n, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        where = f"{path}:{n}"
        m = _PA.match(line.strip())
        if m:
            key = f"{m.group(1)} {m.group(2)}" if m.group(2) else m.group(1)
            if key in pa:
                raise ReportError(f"{where}: {key} given twice")
            pa[key] = _int(m.group(3), where)
            continue
        m = _VIOL.search(line.strip())
        if m:
            viol.append(_int(m.group(1), where))
    missing = [k for k in PA_KEYS if k not in pa]
    if missing:
        raise ReportError(f"{path}: no pin-access figure {', '.join(missing)}")
    if not viol:
        raise ReportError(f"{path}: no violation count (DRT-0199)")
    return RouteLog(pa, viol)


def read_dump(path: Path) -> dict[tuple[str, str], PinAccess]:
    """(master, pin) to its access figures, from pin_access.py's dump."""
    if not path.is_file():
        raise ReportError(f"{path}: access-point dump not found")
    pins: dict[tuple[str, str], PinAccess] = defaultdict(PinAccess)
    count, end = 0, None
    for n, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        where = f"{path}:{n}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if end is not None:
            raise ReportError(f"{where}: text after END")
        if words[0] == "END" and len(words) == 2:
            end = _int(words[1], where)
            continue
        if words[0] != "AP" or len(words) not in (6, 9):
            raise ReportError(f"{where}: unparsed line: {line!r}")
        _, _inst, master, orient, pin, k = words[:6]
        aps = _int(k, where)
        if (aps == 0) != (len(words) == 6):
            raise ReportError(f"{where}: {aps} access points but {len(words) - 6} point fields")
        entry = pins[(master, pin)]
        entry.instances += 1
        if aps == 0:
            entry.without += 1
        else:
            entry.points.add((orient, _int(words[6], where), _int(words[7], where), words[8]))
        count += 1
    if end is None:
        raise ReportError(f"{path}: no END line (cut short?)")
    if end != count:
        raise ReportError(f"{path}: END says {end} pins, {count} read")
    if not pins:
        raise ReportError(f"{path}: no pin in the dump")
    return dict(pins)


def _frame(orient: str, x: float, y: float, w: float, h: float) -> tuple[float, float]:
    """A point given from a placed instance's lower-left corner, in the cell's own frame."""
    flips = {"R0": (False, False), "MX": (False, True), "MY": (True, False),
             "R180": (True, True)}
    if orient not in flips:
        raise ReportError(f"orientation {orient} is not one a row cell takes")
    fx, fy = flips[orient]
    return (w - x if fx else x, h - y if fy else y)


def off_pin(pins: dict[tuple[str, str], PinAccess], lef_dir: Path) -> list[str]:
    """Each preferred access point that lies off its pin's LEF shapes on its layer."""
    try:
        macros = lefread.read_dir(lef_dir)
    except lefread.LefError as exc:
        raise ReportError(str(exc)) from exc
    fails = []
    for master in sorted({m for m, _ in pins}):
        if master in macros:
            fails += [f"{master} {p.name}: a signal pin of the LEF that the dump does not list"
                      for p in macros[master].pins if p.signal and (master, p.name) not in pins]
    for (master, pin), e in sorted(pins.items()):
        m = macros.get(master)
        shapes = next((p.ports for p in m.pins if p.name == pin), None) if m else None
        if m is None or m.size is None or shapes is None:
            raise ReportError(f"{lef_dir}: no LEF pin {master} {pin}")
        for orient, x, y, layer in sorted(e.points):
            cx, cy = _frame(orient, x / 1000, y / 1000, *m.size)
            if not any(r[0] - 1e-6 <= cx <= r[2] + 1e-6 and r[1] - 1e-6 <= cy <= r[3] + 1e-6
                       for r in shapes.get(layer, [])):
                fails.append(f"{master} {pin}: the {orient} access point ({cx:.3f}, {cy:.3f}) "
                             f"um lies off the pin's {layer} shapes")
    return fails


def report(log: RouteLog, pins: dict[tuple[str, str], PinAccess]) -> tuple[str, list[str]]:
    """The figures as text, and the reasons for failing (none when it passes)."""
    lines = ["router pin access (summary of the detailed router):"]
    lines += [f"  {k} = {log.pin_access[k]}" for k in PA_KEYS]
    lines.append(f"violations by iteration: {' '.join(map(str, log.violations))}")
    lines.append(f"final_violations = {log.final_violations}")
    lines.append("preferred access points per cell and pin (instances, without one, "
                 "distinct points by orientation, in um from the placed instance's "
                 "lower-left corner, layer):")
    for (master, pin), e in sorted(pins.items()):
        pts = ", ".join(f"{o} ({x / 1000:.3f}, {y / 1000:.3f}) {lay}"
                        for o, x, y, lay in sorted(e.points))
        lines.append(f"  {master} {pin}: {e.instances} instances, {e.without} without; {pts}")
    fails = []
    if log.final_violations != 0:
        fails.append(f"{log.final_violations} routing violations after the last iteration")
    if log.pin_access["stdCellPinNoAp"] != 0:
        fails.append(f"the router found {log.pin_access['stdCellPinNoAp']} pins without an access point")
    fails += [f"{m} {p}: {e.without} of {e.instances} instances without an access point"
              for (m, p), e in sorted(pins.items()) if e.without]
    return "\n".join(lines) + "\n", fails


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="zutile.drtreport", description=__doc__)
    parser.add_argument("log", type=Path, help="the detailed route log (5_2_route.log)")
    parser.add_argument("dump", type=Path, help="pin_access.py's dump")
    parser.add_argument("--out", type=Path, help="also write the figures here")
    parser.add_argument("--lef-dir", type=Path,
                        help="check each preferred access point against these LEF pins")
    args = parser.parse_args(argv)
    try:
        pins = read_dump(args.dump)
        text, fails = report(read_log(args.log), pins)
        if args.lef_dir:
            fails += off_pin(pins, args.lef_dir)
    except ReportError as exc:
        print(f"drtreport ERROR: {exc}", file=sys.stderr)
        return 2
    print(text, end="")
    if args.out:
        args.out.write_text(text, encoding="utf-8")
    for why in fails:
        print(f"drtreport: {why}")
    print("drtreport FAIL" if fails else "drtreport PASS")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
