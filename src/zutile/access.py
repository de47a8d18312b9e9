"""Pin access (R2.5, R7.3): which free Metal2 tracks reach each signal pin of a LEF macro.

`python -m zutile.access [--gate] [LEF ...]` reads the macros (default: every lef/*.lef that holds
one), finds for each signal pin the Metal2 tracks on which a Via1 lands inside the pin's
Metal1 with no Metal2 or Via1 obstruction under its landing, gives each track to one pin
of the cell so that as many pins as possible hold two tracks of their own, prints a line
per pin and then the figures pins_checked and pins_short of the access bench.
"""

from __future__ import annotations

import sys
from collections.abc import Sequence
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db

from . import template
from .lefread import LefError, Macro, Rect, read

# Via1 on a Metal1 pin, from the kit's rules (layout rules manual 5.19; the DRC deck's
# V1_a, V1_c, V1_c1): the cut is 0.19 um square (V1.a); Metal1 encloses it by 0.05 um on
# two opposite sides, the endcaps (V1.c1), and by 0.01 um on the other two (V1.c). The
# endcaps are taken on the left and right, as in the kit's Via1_XX and Via1_XY, so the
# Metal1 landing is 0.29 um wide and 0.21 um tall. The turned landing (Via1_YX, 0.21 x
# 0.29) is legal too but not tried, so a narrow upright strap may count low, never high.
VIA1_UM = 0.19
VIA1_M1_ENDCAP_UM = 0.05  # V1.c1, left and right
VIA1_M1_ENCL_UM = 0.01  # V1.c, top and bottom
# The Metal2 pad over the cut on a vertical track: M2.c 0.005 um on the sides, M2.c1
# 0.05 um endcaps along the track (the kit's Via1_XY: 0.20 x 0.29). A Via2 may sit on this
# pad, so a track is free for the pin when the pad alone meets no obstruction.
VIA1_M2_ENCL_UM = 0.005  # M2.c
VIA1_M2_ENDCAP_UM = 0.05  # M2.c1
BLOCKING_LAYERS = ("Metal2", "Via1")
PIN_LAYER = "Metal1"
MAX_STEPS = 100_000  # nodes of the assignment search per cell; beyond it is an error


class AccessError(ValueError):
    """A search past its bound, or a set of LEF files that holds no macro; names the file."""


# -- via landings --
def via_tracks(rects: Sequence[Rect], tpl: template.RowTemplate, sites: int,
               blocked: Sequence[Rect] = ()) -> list[float]:
    """x (um) of each of the first `sites` Metal2 tracks on which a Via1 with its Metal1
    enclosure lies inside the union of rects and its Metal2 pad overlaps no blocked rect.

    The via centre is tried at every manufacturing-grid step along the track, so a via
    may straddle two rects of one pin.
    """
    def region(boxes) -> db.Region:
        r = db.Region()
        for b in boxes:
            r.insert(db.Box(*(tpl.to_dbu(v) for v in b)))
        return r.merged()

    pin, block = region(rects), region(blocked)
    if pin.is_empty():
        return []
    m1x = tpl.to_dbu(VIA1_UM / 2 + VIA1_M1_ENDCAP_UM)
    m1y = tpl.to_dbu(VIA1_UM / 2 + VIA1_M1_ENCL_UM)
    m2x = tpl.to_dbu(VIA1_UM / 2 + VIA1_M2_ENCL_UM)
    m2y = tpl.to_dbu(VIA1_UM / 2 + VIA1_M2_ENDCAP_UM)
    step = tpl.to_dbu(tpl.mfg_um)
    box = pin.bbox()
    # Centres on the grid keep the cut's edges (0.095 um from it) on the grid.
    first = -(-(box.bottom + m1y) // step) * step
    found = []
    for x in tpl.m2_tracks(sites):
        xc = tpl.to_dbu(x)
        if xc - m1x < box.left or xc + m1x > box.right:
            continue
        for yc in range(first, box.top - m1y + 1, step):
            landing = db.Region(db.Box(xc - m1x, yc - m1y, xc + m1x, yc + m1y))
            pad = db.Region(db.Box(xc - m2x, yc - m2y, xc + m2x, yc + m2y))
            if (landing - pin).is_empty() and (pad & block).is_empty():
                found.append(x)
                break
    return found


def track_count(width_um: float, tpl: template.RowTemplate) -> int:
    """Metal2 tracks whose x lies inside a cell of this width."""
    span = tpl.to_dbu(width_um) - tpl.to_dbu(tpl.m2_track_offset_um)
    return max(0, -(-span // tpl.to_dbu(tpl.site_um)))


# -- one track per pin --
def assign(candidates: list[list[float]], limit: int = MAX_STEPS,
           where: str = "cell") -> list[tuple[float, float] | None]:
    """Two tracks of its own for as many pins as possible; None for a pin left short.

    Exact depth-first search in the given pin order, pairs in ascending track order, so
    the result is the same on every run. More than `limit` nodes is an error.
    """
    n = len(candidates)
    best: list = [None] * n
    best_ok = -1
    steps = 0

    def visit(i: int, used: frozenset, chosen: list, ok: int) -> None:
        nonlocal best, best_ok, steps
        steps += 1
        if steps > limit:
            raise AccessError(f"{where}: track assignment needs more than {limit} steps")
        if ok + (n - i) <= best_ok:  # cannot beat the best found
            return
        if i == n:
            best, best_ok = list(chosen), ok
            return
        free = sorted(t for t in candidates[i] if t not in used)
        for pair in combinations(free, 2):
            chosen[i] = pair
            visit(i + 1, used | set(pair), chosen, ok + 1)
            if best_ok == n:
                return
        chosen[i] = None
        visit(i + 1, used, chosen, ok)

    visit(0, frozenset(), [None] * n, 0)
    return best


@dataclass(frozen=True)
class PinAccess:
    cell: str
    pin: str
    direction: str
    tracks: list[float]
    assigned: tuple[float, float] | None
    other_layers: tuple[str, ...] = ()  # port layers besides Metal1, which the count ignores

    @property
    def short(self) -> bool:
        return self.assigned is None


def check(macro: Macro, tpl: template.RowTemplate, limit: int = MAX_STEPS) -> list[PinAccess]:
    """The access of each signal pin of one macro, in the LEF's pin order."""
    sites = track_count(macro.size[0], tpl)
    signals = [p for p in macro.pins if p.signal]
    found = []
    for pin in signals:
        # Metal2 and Via1 of the OBS and of every other pin stand in a landing's way.
        blocked = [r for lay in BLOCKING_LAYERS for r in macro.obs.get(lay, [])]
        blocked += [r for other in macro.pins if other is not pin
                    for lay in BLOCKING_LAYERS for r in other.ports.get(lay, [])]
        found.append(via_tracks(pin.ports.get(PIN_LAYER, []), tpl, sites, blocked))
    pairs = assign(found, limit, macro.where)
    return [PinAccess(macro.name, p.name, p.direction, t, a,
                      tuple(sorted(set(p.ports) - {PIN_LAYER})))
            for p, t, a in zip(signals, found, pairs)]


# -- the access bench --
def _um(values) -> str:
    return " ".join(f"{v:g}" for v in values) or "none"


def run(paths: list[Path], tpl: template.RowTemplate,
        skip_bare: bool = False) -> tuple[list[str], list[PinAccess]]:
    """Output lines and the access of every signal pin of the macros in paths.

    A file with no MACRO is an error, or with skip_bare a line saying it was skipped.
    """
    lines: list[str] = []
    result: list[PinAccess] = []
    seen: dict[str, str] = {}
    for path in paths:
        macros = read(path)
        if not macros:
            if not skip_bare:
                raise AccessError(f"{path}: no MACRO in this LEF")
            lines.append(f"access: {path} holds no MACRO, skipped")
        for macro in macros:
            if macro.name in seen:
                raise AccessError(f"{macro.where}: MACRO {macro.name} again ({seen[macro.name]})")
            seen[macro.name] = macro.where
            pins = check(macro, tpl)
            if not pins:
                lines.append(f"access: {macro.name}: no signal pins")
            for p in pins:
                also = f"; also on {' '.join(p.other_layers)}" if p.other_layers else ""
                lines.append(f"access: {p.cell} {p.pin} {p.direction.lower() or 'no direction'}: "
                             f"tracks {_um(p.tracks)}; assigned {_um(p.assigned or [])}; "
                             f"{'short' if p.short else 'ok'}{also}")
            result.extend(pins)
    if not seen:
        raise AccessError(f"{', '.join(map(str, paths))}: no MACRO in any LEF")
    return lines, result


def default_lefs(lef_dir: Path) -> list[Path]:
    """Every LEF file in lef_dir, in name order."""
    if not lef_dir.is_dir():
        raise AccessError(f"{lef_dir}: no such directory")
    files = sorted(lef_dir.glob("*.lef"))
    if not files:
        raise AccessError(f"{lef_dir}: no LEF files")
    return files


def main(argv: list[str] | None = None) -> int:
    """Print the access of every pin; with --gate, exit 1 also when a pin is short or
    none was checked (the access rows of the locked limits file: pins_short at most 0,
    pins_checked at least 1)."""
    args = sys.argv[1:] if argv is None else list(argv)
    gate = "--gate" in args
    args = [a for a in args if a != "--gate"]
    try:
        tpl = template.load(Path("spec") / "row_template.toml")
        paths = [Path(a) for a in args] or default_lefs(Path("lef"))
        lines, pins = run(paths, tpl, skip_bare=not args)
    except (AccessError, LefError, template.TemplateError) as exc:
        print(f"access: error: {exc}", file=sys.stderr)
        return 1
    print(f"access: a pin's tracks take a Via1 ({VIA1_UM} um, V1.a) with Metal1 "
          f"{VIA1_M1_ENDCAP_UM} um left and right (V1.c1) and {VIA1_M1_ENCL_UM} um above "
          f"and below (V1.c) inside the pin, its Metal2 pad clear of Metal2 and Via1 "
          f"shapes; each track serves one pin; short: fewer than two tracks of its own")
    print(*lines, sep="\n")
    short = sum(p.short for p in pins)
    print(f"pins_checked = {len(pins)}")
    print(f"pins_short = {short}")
    if gate and (short > 0 or not pins):
        print(f"access: error: {short} pins short of {len(pins)} checked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
