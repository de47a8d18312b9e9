"""Tap columns and utilisation of a placed block (design review F4; *zutile — architecture*,
sections 4 and 12).

`python -m zutile.tappitch build/block/6_final.def [--lef-dir lef] [--site-lef F] [--spec
spec/row_template.toml] [--min-util PCT]` reads the DEF's rows and components and, for
every row of the template's site (a single row), the x of each tap (TAP_MASTER) placed in
it: a tap belongs to the single row whose y equals its y and whose sites span its x. Per
single row it prints the number of taps, the first tap's x against the row's first site
and the last tap's right edge against the row's last site (both end caps), and every gap
between neighbouring tap origins. Every tap has one width and its ties centred, so a gap is
also the tie centre to tie centre distance that the template's `tap.pitch_um` limits (LU.a,
LU.b). It fails when a gap exceeds the pitch, when taps overlap, a single row has no tap or
lacks an end cap, a tap stands in no single row or on its side, or the single rows' tap x
sets differ (the columns are not aligned).

Double height (*zutile — architecture*, section 4): a row of another site of the site LEF
(--site-lef, default the folder's zt_hv_site.lef) must be one site wide and two single rows
high, and a component whose LEF height is two rows (a VSS / VDD / VSS cell) occupies two
single rows. Each must lie on two single rows of its span, the lower one N or FN, whose
bottom rail is VSS; on an S or FS row (VDD at its bottom, every other row) it fails, since
neither the placer's check nor the router says so and the cell's VSS rail would meet VDD.
Per double-height cell it prints its two rows and the taps on either side in each. Any
component that overlaps a tap in a row it spans fails. The site LEF must give the
template's site its size.

Utilisation: the area of every component but the fills (FILL_MASTERS; taps count), from
the sizes of the LEF macros in --lef-dir, over the core area, the union of the rows (each
row its sites' width by its site's height), in percent; it fails below --min-util (no limit
without it). Counts per master close the report. Figures in um (DEF units over UNITS
DISTANCE MICRONS); limits compared in DEF units, exactly. Then `tappitch PASS` (exit 0) or
`tappitch FAIL` (exit 1); a DEF that is missing, garbled or has no single rows, a master
without LEF or of a height other than one or two rows, a row on a site the site LEF lacks
or of another size, a row more than one site high, a value off the DEF grid give `tappitch
ERROR` (exit 2), naming the file and line.
"""

from __future__ import annotations

import argparse
import sys
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from . import defread, lefread, template
from .blockcheck import FILL_MASTERS, TAP_MASTER

_UPRIGHT = ("N", "S", "FN", "FS")  # orientations that keep a cell's width along the row
_VSS_BOTTOM = ("N", "FN")  # a single row so placed has its VSS rail at the bottom


class TapPitchError(ValueError):
    """An input the check cannot judge; names the file (and line)."""


def _dbu(um: float, units: int, what: str, where: str) -> int:
    """um in DEF units; a length off the DEF grid is an error."""
    value = um * units
    if abs(value - round(value)) > 1e-6:
        raise TapPitchError(f"{where}: {what} {um} um is not a whole number of DEF units "
                            f"(UNITS DISTANCE MICRONS {units})")
    return round(value)


def _fmt(v: int | Fraction, units: int) -> str:
    text = f"{float(Fraction(v) / units):.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def macro_sizes(lef_dir: Path) -> dict[str, tuple[float, float]]:
    """Every cell MACRO's SIZE (um) in the LEF files of lef_dir."""
    return {name: m.size for name, m in lefread.read_dir(lef_dir).items()}


def site_sizes(site_lef: Path) -> dict[str, tuple[float, float]]:
    """Every SITE's SIZE (um) in the site LEF."""
    return {name: s.size for name, s in lefread.read_sites(site_lef).items()}


def check(d: defread.Def, sizes: dict[str, tuple[float, float]], tpl: template.RowTemplate,
          min_util: float | None = None,
          sites: dict[str, tuple[float, float]] | None = None) -> tuple[list[str], list[str]]:
    """The report lines and the failures of one placed DEF. sites: the site LEF's SITE
    sizes (um); None stands for the template's site alone."""
    u = d.units
    site_w = _dbu(tpl.site_um, u, "row.site_um", d.where)
    row_h = _dbu(tpl.height_um, u, "row.height_um", d.where)
    pitch = _dbu(tpl.tap_pitch_um, u, "tap.pitch_um", d.where)
    if sites is None:
        sites = {tpl.site_name: (tpl.site_um, tpl.height_um)}
    if tpl.site_name not in sites or \
            tuple(_dbu(v, u, f"site {tpl.site_name}", d.where) for v in sites[tpl.site_name]) \
            != (site_w, row_h):
        raise TapPitchError(f"{d.where}: the site LEF does not give {tpl.site_name} the "
                            f"template's size {tpl.site_um} by {tpl.height_um} um")
    if not d.rows:
        raise TapPitchError(f"{d.where}: the DEF has no ROW")
    heights: dict[str, int] = {}
    for r in d.rows:
        if r.site not in sites:
            raise TapPitchError(f"{r.where}: ROW {r.name} on site {r.site}, which the site "
                                f"LEF does not define")
        w, h = (_dbu(v, u, f"site {r.site}", r.where) for v in sites[r.site])
        if r.site != tpl.site_name and (w, h) != (site_w, 2 * row_h):
            raise TapPitchError(f"{r.where}: ROW {r.name} on site {r.site} of "
                                f"{_fmt(w, u)} by {_fmt(h, u)} um; the check knows "
                                f"{tpl.site_name} and sites of its width two rows high")
        if r.num_y != 1 or (r.num_x > 1 and (r.step_x, r.step_y) != (site_w, 0)):
            raise TapPitchError(f"{r.where}: ROW {r.name} is not one {r.site} high "
                                f"with a step of {site_w} DEF units")
        heights[r.name] = h
    singles = [r for r in d.rows if r.site == tpl.site_name]
    if not singles:
        raise TapPitchError(f"{d.where}: the DEF has no ROW of site {tpl.site_name}")
    sizes_dbu: dict[str, tuple[int, int]] = {}
    for c in d.components:
        if c.master not in sizes:
            raise TapPitchError(f"{c.where}: {c.name}: master {c.master} has no LEF macro")
        if c.x is None:
            raise TapPitchError(f"{c.where}: {c.name} ({c.master}) is not placed")
        if c.master not in sizes_dbu:
            w, h = sizes[c.master]
            sizes_dbu[c.master] = (_dbu(w, u, f"{c.master} width", c.where),
                                   _dbu(h, u, f"{c.master} height", c.where))
            if sizes_dbu[c.master][1] not in (row_h, 2 * row_h):
                raise TapPitchError(f"{c.where}: {c.name}: master {c.master} is {h} um "
                                    f"high; the check knows cells one or two rows high")
    if TAP_MASTER not in sizes:
        raise TapPitchError(f"{d.where}: {TAP_MASTER} has no LEF macro")
    tap_w = _dbu(sizes[TAP_MASTER][0], u, f"{TAP_MASTER} width", d.where)

    lines = [f"tappitch: {d.design}: {len(d.rows)} rows ({len(singles)} of {tpl.site_name}), "
             f"{len(d.components)} components; gap: between neighbouring {TAP_MASTER} origins "
             f"in a row (= tie centre to tie centre); limit tap.pitch_um {_fmt(pitch, u)} um"]
    fails: list[str] = []
    taps = _columns(d, singles, heights, site_w, pitch, tap_w, lines, fails)
    _double(d, singles, row_h, site_w, sizes_dbu, taps, tap_w, lines, fails)
    _utilisation(d, sizes_dbu, site_w, heights, min_util, lines, fails)
    for master, n in sorted(Counter(c.master for c in d.components).items()):
        lines.append(f"count {master} {n}")
    return lines, fails


def _columns(d: defread.Def, singles: list[defread.Row], heights: dict[str, int],
             site_w: int, pitch: int, tap_w: int, lines: list[str],
             fails: list[str]) -> dict[str, list[int]]:
    """Taps per single row: end caps, gaps, the largest gap and aligned columns; returns
    each single row's tap x, in order."""
    u = d.units
    xs = [p[0] for p in d.diearea]
    ys = [p[1] for p in d.diearea]
    die = (min(xs), min(ys), max(xs), max(ys))
    lines.append(f"tappitch: die ({_fmt(die[0], u)} {_fmt(die[1], u)}) to "
                 f"({_fmt(die[2], u)} {_fmt(die[3], u)}) um")

    for r in d.rows:
        start, end = r.x, r.x + r.num_x * site_w
        if not (die[0] <= start and end <= die[2] and die[1] <= r.y and
                r.y + heights[r.name] <= die[3]):
            fails.append(f"row {r.name} ({r.where}) lies outside the die area")
    taps: dict[str, list[int]] = {r.name: [] for r in singles}
    for c in d.components:
        if c.master != TAP_MASTER:
            continue
        if c.orient not in _UPRIGHT:
            fails.append(f"tap {c.name} ({c.where}) stands on its side ({c.orient})")
            continue
        owners = [r for r in singles if r.y == c.y and r.x <= c.x < r.x + r.num_x * site_w]
        if len(owners) > 1:
            raise TapPitchError(f"{c.where}: tap {c.name} lies in rows "
                                f"{', '.join(r.name for r in owners)} at once")
        if not owners:
            fails.append(f"tap {c.name} ({c.where}) at ({_fmt(c.x, u)} {_fmt(c.y, u)}) um "
                         "stands in no row")
            continue
        taps[owners[0].name].append(c.x)
    largest: tuple[int, str] | None = None
    for r in singles:
        start, end = r.x, r.x + r.num_x * site_w
        at = sorted(taps[r.name])
        head = f"row {r.name} y {_fmt(r.y, u)}: taps {len(at)}"
        if not at:
            lines.append(f"tappitch: {head}")
            fails.append(f"row {r.name} has no tap")
            continue
        gaps = [b - a for a, b in zip(at, at[1:])]
        first_ok, last_ok = at[0] == start, at[-1] + tap_w == end
        lines.append(f"tappitch: {head}; first at {_fmt(at[0], u)} (row starts "
                     f"{_fmt(start, u)}) {'end cap' if first_ok else 'NO END CAP'}; last ends "
                     f"{_fmt(at[-1] + tap_w, u)} (row ends {_fmt(end, u)}) "
                     f"{'end cap' if last_ok else 'NO END CAP'}; gaps "
                     f"{' '.join(_fmt(g, u) for g in gaps) or 'none'}")
        if not first_ok:
            fails.append(f"row {r.name}: no end cap at its start: first tap at "
                         f"{_fmt(at[0], u)} um, row starts {_fmt(start, u)} um")
        if not last_ok:
            fails.append(f"row {r.name}: no end cap at its end: last tap ends "
                         f"{_fmt(at[-1] + tap_w, u)} um, row ends {_fmt(end, u)} um")
        for a, g in zip(at, gaps):
            if g > pitch:
                fails.append(f"row {r.name}: gap {_fmt(g, u)} um from the tap at "
                             f"{_fmt(a, u)} um exceeds tap.pitch_um {_fmt(pitch, u)} um")
            if g < tap_w:
                fails.append(f"row {r.name}: taps at {_fmt(a, u)} and {_fmt(a + g, u)} um overlap")
            if largest is None or g > largest[0]:
                largest = (g, r.name)
    lines.append("largest_gap_um " + (f"{_fmt(largest[0], u)} (row {largest[1]})"
                                      if largest else "none (no row holds two taps)"))
    columns = {r.name: sorted(set(taps[r.name])) for r in singles}
    first = singles[0].name
    unaligned = [name for name, cols in columns.items() if cols != columns[first]]
    lines.append(f"aligned_columns {'no' if unaligned else 'yes'} "
                 f"({len(columns[first])} columns in row {first})")

    def xs_text(cols: list[int]) -> str:
        return " ".join(_fmt(x, u) for x in cols) + " um" if cols else "none"

    for name in unaligned:
        fails.append(f"row {name}: taps at {xs_text(columns[name])}, not the columns of row "
                     f"{first} ({xs_text(columns[first])})")
    return {name: sorted(xs) for name, xs in taps.items()}


def _double(d: defread.Def, singles: list[defread.Row], row_h: int, site_w: int,
            sizes_dbu: dict[str, tuple[int, int]], taps: dict[str, list[int]], tap_w: int,
            lines: list[str], fails: list[str]) -> None:
    """Double rows and double-height cells on two single rows, the lower one with VSS at
    its bottom; no component over a tap."""
    u = d.units

    def under(x0: int, x1: int, y: int) -> defread.Row | None:
        """The single row at y whose sites span x0 to x1."""
        found = [r for r in singles if r.y == y and r.x <= x0 and x1 <= r.x + r.num_x * site_w]
        return found[0] if found else None

    def pair(x0: int, x1: int, y: int, what: str) -> tuple | None:
        """The two single rows under a double-height span, or None with a failure."""
        low, high = under(x0, x1, y), under(x0, x1, y + row_h)
        if low is None or high is None:
            missing = f"{_fmt(y, u) if low is None else _fmt(y + row_h, u)} um"
            fails.append(f"{what} does not lie on two single rows: none at y {missing}")
            return None
        if low.orient not in _VSS_BOTTOM:
            fails.append(f"{what} stands on row {low.name} ({low.orient}), VDD at its bottom: "
                         f"its VSS rail meets VDD; a double-height cell must start on an N "
                         f"or FN row")
            return None
        return low, high

    for r in d.rows:
        if r in singles:
            continue
        x1 = r.x + r.num_x * site_w
        rows = pair(r.x, x1, r.y, f"double row {r.name} ({r.where}) at y {_fmt(r.y, u)} um")
        if rows:
            lines.append(f"tappitch: double row {r.name} ({r.site}) y {_fmt(r.y, u)}: on rows "
                         f"{rows[0].name} ({rows[0].orient}, VSS at its bottom) and "
                         f"{rows[1].name}")
    n_double = 0
    for c in d.components:
        w, h = sizes_dbu[c.master]
        x1 = c.x + w
        spanned = [r for r in singles if c.y <= r.y < c.y + h and r.x < x1
                   and c.x < r.x + r.num_x * site_w]
        if c.master != TAP_MASTER:
            for r in spanned:
                for t in taps[r.name]:
                    if t < x1 and c.x < t + tap_w:
                        fails.append(f"{c.name} ({c.master}, {c.where}) overlaps the tap at "
                                     f"{_fmt(t, u)} um in row {r.name}")
        if h != 2 * row_h:
            continue
        n_double += 1
        what = (f"double-height {c.name} ({c.master}, {c.where}) at "
                f"({_fmt(c.x, u)} {_fmt(c.y, u)}) um")
        rows = pair(c.x, x1, c.y, what)
        if not rows:
            continue
        sides = []
        for r in rows:
            left = [t for t in taps[r.name] if t + tap_w <= c.x]
            right = [t for t in taps[r.name] if t >= x1]
            sides.append(f"{r.name} taps at {_fmt(left[-1], u) if left else 'none'} and "
                         f"{_fmt(right[0], u) if right else 'none'} um")
        lines.append(f"tappitch: double {c.name} {c.master} at ({_fmt(c.x, u)} "
                     f"{_fmt(c.y, u)}) {c.orient}: rows {rows[0].name} ({rows[0].orient}, VSS "
                     f"at its bottom) and {rows[1].name}; {'; '.join(sides)}")
    lines.append(f"double_height_cells {n_double}")



def _utilisation(d: defread.Def, sizes_dbu: dict[str, tuple[int, int]], site_w: int,
                 heights: dict[str, int], min_util: float | None, lines: list[str],
                 fails: list[str]) -> None:
    """Every component but the fills over the union of the rows, against min_util."""
    u = d.units
    core = db.Region()
    for r in d.rows:
        core.insert(db.Box(r.x, r.y, r.x + r.num_x * site_w, r.y + heights[r.name]))
    core_area = core.merged().area()
    cells_area = sum(sizes_dbu[c.master][0] * sizes_dbu[c.master][1]
                     for c in d.components if c.master not in FILL_MASTERS)
    util = Fraction(100 * cells_area, core_area)
    lines.append(f"utilisation_pct {float(util):.4f} (components but fills "
                 f"{_fmt(Fraction(cells_area, u), u)} um2 over core, the union of the rows, "
                 f"{_fmt(Fraction(core_area, u), u)} um2)")
    if min_util is not None:
        limit = Fraction(str(min_util))
        lines.append(f"utilisation_min_pct {min_util:.10g}")
        if util < limit:
            fails.append(f"utilisation {float(util):.4f} % below --min-util {min_util:.10g} %")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m zutile.tappitch",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("def_file", type=Path, help="placed DEF, e.g. build/block/6_final.def")
    parser.add_argument("--lef-dir", type=Path, default=Path("lef"))
    parser.add_argument("--site-lef", type=Path, default=None,
                        help=f"the SITE definitions (default: LEF_DIR/{lefread.SITE_LEF})")
    parser.add_argument("--spec", type=Path, default=Path("spec") / "row_template.toml")
    parser.add_argument("--min-util", type=float, default=None,
                        help="least utilisation in percent (default: no limit)")
    args = parser.parse_args(argv)
    try:
        tpl = template.load(args.spec)
        sizes = macro_sizes(args.lef_dir)
        sites = site_sizes(args.site_lef or args.lef_dir / lefread.SITE_LEF)
        lines, fails = check(defread.read(args.def_file), sizes, tpl, args.min_util, sites)
    except (TapPitchError, defread.DefError, lefread.LefError, template.TemplateError) as exc:
        print(f"tappitch: error: {exc}", file=sys.stderr)
        print("tappitch ERROR")
        return 2
    print(*lines, sep="\n")
    for f in fails:
        print(f"tappitch: {f}")
    print(f"failures {len(fails)}")
    print("tappitch FAIL" if fails else "tappitch PASS")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
