"""Sizes of zt_tgff_1 and zt_mbff4_1 by logical effort on the Clk-Q path (R5; *zt_tgff_1 sizing*).

The path is Figure 6 of "Analysis and Design of Low-Energy Flip-Flops" (section 4): CLK ->
I1 (ckb) -> I2 (ck) -> slave transmission gate with the master forward inverter -> I3 ->
I4 -> Q on 4 SL. Keepers and the rest of the master stage are at minimum width (R5.2) and
appear only as fixed off-path capacitance. Inputs: tau, pinv and SL at typ_3p30V_25C from
spec/values.csv, zt_inv_1's A capacitance from the typical Liberty, the unit inverter's
widths from cells/zt_inv_1.spice, w_min and the Activ bands from spec/row_template.toml.
Prints the path's efforts and every width, and writes spec/tgff_sizes.toml.

zt_mbff4_1 has four such bits behind one clock pair (R3.3): I1 and I2 are one stage each,
the TG stage, I3 and I4 four copies (effort.Stage.copies), so the clock pair drives four
bits' clock gates and one bit's path is solved. Written to spec/mbff4_sizes.toml.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import schematic, template
from .. import libread
from . import effort, figures

ROOT = Path(__file__).resolve().parents[3]
FIGURES = ROOT / "spec" / "values.csv"
LIB = ROOT / "lib" / "zt_hv_typ_3p30V_25C.lib"
INV = ROOT / "cells" / "zt_inv_1.spice"
TEMPLATE = template.DEFAULT_PATH
OUT = ROOT / "spec" / "tgff_sizes.toml"
# cell -> (bits behind its one clock pair, sizes file)
CELLS = {"zt_tgff_1": (1, OUT), "zt_mbff4_1": (4, ROOT / "spec" / "mbff4_sizes.toml")}
CORNER = "typ_3p30V_25C"
# (row of spec/values.csv, its unit) for tau, pinv and SL.
ROWS = {"tau": ("fo4_tau", "ps"), "pinv": ("fo4_pinv", "1"), "sl": ("sl", "fF")}
LOAD_SL = 4  # the paper's load, 4 SL (R5.3)
CLOCK_OFF_PATH = 3  # min-width clocked gates on each of ck and ckb: master TG, two keepers
LATCH_OFF_PATH = 2  # the slave keeper's data gates at I3's output (the paper's C_off-path)
GROUPS = ("i1", "i2", "tg", "master_inv", "i3", "i4", "keeper", "master_min")


class SizingError(ValueError):
    """An input that is missing, empty or garbled; the message names the file."""


@dataclass(frozen=True)
class Inputs:
    tau_ps: float
    pinv: float
    sl_ff: float
    netlists: dict  # name (tau, pinv, sl) -> the figures file's netlist column
    c_u_ff: float  # zt_inv_1 A pin capacitance
    wn_u: float  # unit inverter widths, um
    wp_u: float
    w_min: float
    mfg: float
    band_n: float  # Activ band heights: the widest finger of each device type
    band_p: float
    sources: dict  # name -> the path each input came from, as shown

    @property
    def c_per_um(self) -> float:
        """Gate capacitance per um of width, one figure for both device types (fF/um)."""
        return self.c_u_ff / (self.wn_u + self.wp_u)

    @property
    def share_n(self) -> float:
        """The NMOS share of a stage's width (and of the TG's clock capacitance, on ck)."""
        return self.wn_u / (self.wn_u + self.wp_u)


@dataclass(frozen=True)
class Width:
    ideal: float
    fingers: int
    finger: float
    clamped: bool

    @property
    def drawn(self) -> float:
        return round(self.fingers * self.finger, 6)


@dataclass(frozen=True)
class Result:
    inputs: Inputs
    stages: tuple[effort.Stage, ...]
    sizing: effort.Sizing
    c_in: float
    c_load: float
    best_n: int
    widths: dict  # group -> (nmos Width, pmos Width)
    cell: str = "zt_tgff_1"
    bits: int = 1

    @property
    def G(self) -> float:
        return math.prod(s.g for s in self.stages)

    @property
    def H(self) -> float:
        return self.c_load / self.c_in

    @property
    def F(self) -> float:
        return self.sizing.path_effort

    @property
    def B(self) -> float:
        return self.F / (self.G * self.H)

    @property
    def delay_ps(self) -> float:
        return self.inputs.tau_ps * (self.sizing.n * self.sizing.f + sum(s.p for s in self.stages))


def shown(path: Path) -> str:
    """A path relative to the repository when it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def pin_cap_pf(path: Path, cell: str = "zt_inv_1", pin: str = "A") -> float:
    """A pin's `capacitance` (pF) from a Liberty file whose capacitive_load_unit is 1 pF."""
    try:
        return libread.pin_cap_pf(path, cell, pin)
    except libread.LibertyReadError as exc:
        raise SizingError(str(exc)) from None


def figure(path: Path, rows: list[dict], name: str) -> tuple[float, str]:
    """(value, netlist) of one input row at CORNER, its unit checked."""
    row, unit = ROWS[name]
    try:
        found = figures.find(path, rows, row, CORNER, unit)
    except figures.FiguresError as exc:
        raise SizingError(str(exc)) from None
    value = float(found["value"])
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"{path}: row {row} at {CORNER} = {found['value']} {unit}, "
                          "need a positive number")
    return value, found["netlist"]


def load_inputs(figures_path: Path = FIGURES, lib: Path = LIB, inv: Path = INV,
                tpl_path: Path = TEMPLATE) -> Inputs:
    """Every input of the model, each refused with its file's name when missing or garbled."""
    try:
        rows = figures.read(Path(figures_path))
        unit = schematic.read(inv, "zt_inv_1")
        tpl = template.load(tpl_path)
    except (figures.FiguresError, schematic.SchematicError, template.TemplateError) as exc:
        raise SizingError(str(exc)) from None
    except UnicodeDecodeError as exc:  # figures.read leaves this to its caller
        raise SizingError(f"{figures_path}: not UTF-8 text: {exc}") from None
    got = {name: figure(Path(figures_path), rows, name) for name in ROWS}
    nmos = [d for d in unit.devices if not d.is_pmos]
    pmos = [d for d in unit.devices if d.is_pmos]
    if len(nmos) != 1 or len(pmos) != 1:
        raise SizingError(f"{inv}: zt_inv_1 needs one sg13_hv_nmos and one sg13_hv_pmos")
    return Inputs(
        tau_ps=got["tau"][0], pinv=got["pinv"][0], sl_ff=got["sl"][0],
        netlists={name: got[name][1] for name in ROWS},
        c_u_ff=pin_cap_pf(Path(lib)) * 1e3, wn_u=nmos[0].w_um, wp_u=pmos[0].w_um,
        w_min=tpl.w_min_um, mfg=tpl.mfg_um,
        band_n=round(tpl.nmos_activ_top_um - tpl.nmos_activ_bottom_um, 6),
        band_p=round(tpl.pmos_activ_top_um - tpl.pmos_activ_bottom_um, 6),
        sources={"figures": shown(figures_path), "lib": shown(lib), "inv": shown(inv),
                 "template": shown(tpl_path)})


def tgff_path(i: Inputs, bits: int = 1) -> tuple[list[effort.Stage], float, float]:
    """The Clk-Q path's stages (g, p, off-path, branches), C_in and C_L, in fF, for `bits`
    data paths behind one clock pair: each bit puts its TG and its three min-width clocked
    gates on ck and on ckb."""
    c = i.c_per_um
    c_min = c * i.w_min
    share_n = i.share_n  # the slave TG's nmos gate, on ck
    share_p = 1 - share_n  # its pmos gate, on ckb
    # Two devices in series each twice the unit's width; the clock sees both TG gates.
    g_tg = (2 * i.wn_u + 2 * i.wp_u) * c / i.c_u_ff
    stages = [
        effort.Stage("I1", 1.0, i.pinv, bits * CLOCK_OFF_PATH * c_min,
                     ((1, 1.0), (2, share_p))),
        effort.Stage("I2", 1.0, i.pinv, bits * CLOCK_OFF_PATH * c_min, ((2, share_n),)),
        effort.Stage("TG", g_tg, 2 * i.pinv, 0.0, ((3, 1.0),), copies=bits),
        effort.Stage("I3", 1.0, i.pinv, LATCH_OFF_PATH * c_min, ((4, 1.0),), copies=bits),
        effort.Stage("I4", 1.0, i.pinv, 0.0, (), copies=bits),
    ]
    return stages, i.c_u_ff, LOAD_SL * i.sl_ff


def fingers(w: float, band: float, mfg: float, w_min: float) -> Width:
    """Fingers of at most one band each, the finger width on the mfg grid, never under w_min."""
    n = max(1, math.ceil(w / band - 1e-9))  # 1e-9: a width of exactly one band is one finger
    finger = round(round(w / n / mfg) * mfg, 6)
    clamped = finger < w_min - 1e-9
    return Width(round(w, 6), n, w_min if clamped else finger, clamped)


def size(i: Inputs, cell: str = "zt_tgff_1") -> Result:
    if cell not in CELLS:
        raise SizingError(f"no sizing for cell {cell}; known: {', '.join(CELLS)}")
    bits = CELLS[cell][0]
    stages, c_in, c_load = tgff_path(i, bits)
    try:
        sz = effort.solve(stages, c_in, c_load)
        best = effort.best_stage_count(sz.path_effort, i.pinv)
    except effort.EffortError as exc:
        raise SizingError(f"{i.sources['figures']}, {i.sources['lib']}: {exc}") from None
    c, share_n = i.c_per_um, i.share_n

    def group(wn: float, wp: float) -> tuple[Width, Width]:
        return (fingers(wn, i.band_n, i.mfg, i.w_min), fingers(wp, i.band_p, i.mfg, i.w_min))

    widths = {}
    for name, cap in zip(("i1", "i2", "tg", "i3", "i4"), sz.caps):
        w = cap / c
        widths[name] = group(w * share_n, w * (1 - share_n))
    widths["master_inv"] = widths["tg"]  # the TG stage's data device: the TG's widths
    widths["keeper"] = widths["master_min"] = group(i.w_min, i.w_min)
    widths = {name: widths[name] for name in GROUPS}
    return Result(i, tuple(stages), sz, c_in, c_load, best, widths, cell, bits)


def report(r: Result) -> list[str]:
    """The printed inputs, efforts, stage capacitances and widths."""
    i, src = r.inputs, r.inputs.sources
    c = i.c_per_um
    out = [f"sizing: Clk-Q path of {r.cell} at {CORNER} (R5), {r.bits} bit(s) on one "
           "clock pair",
           f"  tau  = {i.tau_ps:.6g} ps   ({src['figures']} row fo4_tau, {i.netlists['tau']})",
           f"  pinv = {i.pinv:.6g}      ({src['figures']} row fo4_pinv, {i.netlists['pinv']})",
           f"  SL   = {i.sl_ff:.6g} fF  ({src['figures']} row sl, {i.netlists['sl']})",
           f"  C_u  = {i.c_u_ff:.6g} fF  ({src['lib']}, zt_inv_1 pin A capacitance)",
           f"  unit inverter Wn {i.wn_u:g} um, Wp {i.wp_u:g} um ({src['inv']}); "
           f"c = C_u / (Wn + Wp) = {c:.6g} fF/um",
           f"  w_min = {i.w_min:g} um ({src['template']}); min-width gate {c * i.w_min:.6g} fF; "
           f"bands nmos {i.band_n:g} um, pmos {i.band_p:g} um",
           f"  C_in = C_u = {r.c_in:.6g} fF (CLK drives I1, one zt_inv_1); "
           f"C_L = {LOAD_SL} SL = {r.c_load:.6g} fF",
           f"path: F = {r.F:.6g}  G = {r.G:.6g}  B = {r.B:.6g}  H = {r.H:.6g}",
           f"  N = {r.sizing.n} stages, stage effort f = {r.sizing.f:.6g}",
           f"  best stage count for this F (least N F^(1/N) + N pinv): {r.best_n}",
           f"  delay estimate of the model tau (N f + sum p) = {r.delay_ps:.4g} ps "
           "(an estimate, not a measured Clk-Q)",
           "stages: name  g  p  input cap (fF)  load (fF)  of it off-path (fF)"]
    for s, cap, load in zip(r.stages, r.sizing.caps, r.sizing.loads):
        out.append(f"  {s.name:3s} {s.g:g} {s.p:.4g}  {cap:.6g}  {load:.6g}  {s.fixed:.6g}")
    out.append("widths (um): group  nmos ideal -> drawn (fingers x width)  "
               "pmos ideal -> drawn (fingers x width)")
    for name, (wn, wp) in r.widths.items():
        cells = [f"{w.ideal:.4f} -> {w.drawn:.3f} ({w.fingers} x {w.finger:.3f})"
                 + (" clamped to w_min" if w.clamped else "") for w in (wn, wp)]
        out.append(f"  {name:10s} n {cells[0]}  p {cells[1]}")
    return out


def _num(x: float) -> str:
    """A TOML float with six significant digits."""
    s = f"{x:.6g}"
    return s if any(ch in s for ch in ".e") else s + ".0"


def render(r: Result) -> str:
    """The sizes file: inputs, path efforts, and each group's widths."""
    i, src = r.inputs, r.inputs.sources
    flag = "" if r.cell == "zt_tgff_1" else f" --cell {r.cell}"
    bits = "" if r.bits == 1 else f", {r.bits} bits on one clock pair"
    lines = [f"# Generated by `python -m zutile.study.sizing{flag}` from {src['figures']}, "
             f"{src['lib']},",
             f"# {src['inv']} and {src['template']}; do not edit. Logical effort on the",
             f"# Clk-Q path of {r.cell}{bits} (*zt_tgff_1 sizing*). Widths in um: w*_um the "
             "drawn total",
             "# (fingers x finger width), w*_ideal_um before rounding to the layout grid.",
             "", "[inputs]", f'corner = "{CORNER}"', f"tau_ps = {_num(i.tau_ps)}",
             f"pinv = {_num(i.pinv)}", f"sl_ff = {_num(i.sl_ff)}",
             f'sl_netlist = "{i.netlists["sl"]}"', f"c_u_ff = {_num(i.c_u_ff)}",
             f"wn_unit_um = {_num(i.wn_u)}", f"wp_unit_um = {_num(i.wp_u)}",
             f"w_min_um = {_num(i.w_min)}", f"c_in_ff = {_num(r.c_in)}",
             f"c_load_ff = {_num(r.c_load)}",
             "", "[path]", f"N = {r.sizing.n}", f"F = {_num(r.F)}", f"f = {_num(r.sizing.f)}",
             f"G = {_num(r.G)}", f"H = {_num(r.H)}", f"B = {_num(r.B)}",
             f"best_N = {r.best_n}", f"delay_estimate_ps = {_num(r.delay_ps)}"]
    for name, pair in r.widths.items():
        lines += ["", f"[{name}]"]
        for kind, w in zip(("wn", "wp"), pair):
            lines += [f"{kind}_ideal_um = {_num(w.ideal)}", f"{kind}_um = {_num(w.drawn)}",
                      f"{kind}_fingers = {w.fingers}", f"{kind}_finger_um = {_num(w.finger)}",
                      f"{kind}_clamped = {'true' if w.clamped else 'false'}"]
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> None:
    """Write through a temporary name, so a failed run leaves the last good file."""
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    os.replace(part, path)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zutile.study.sizing", description=__doc__)
    ap.add_argument("--figures", type=Path, default=FIGURES)
    ap.add_argument("--lib", type=Path, default=LIB)
    ap.add_argument("--cell", choices=sorted(CELLS), default="zt_tgff_1")
    ap.add_argument("--out", type=Path, default=None,
                    help="default: the cell's sizes file under spec/")
    args = ap.parse_args(argv)
    out = args.out if args.out is not None else CELLS[args.cell][1]
    try:
        result = size(load_inputs(args.figures, args.lib), args.cell)
        write(out, render(result))
    except (SizingError, OSError) as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    print(f"sizing: wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
