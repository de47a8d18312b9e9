"""Timing of the routed zt_block with OpenSTA at each corner (*zutile — architecture*,
section 12): worst setup and hold slack at the constraint's clock, and every warning about
a missing cell or arc counted.

One `sta` process per corner (a corner is a name and its Liberty; by default the two
committed ones) runs flow/block/sta.tcl on the routed netlist, the extracted SPEF (or none,
which the report says) and the SDC; each run's output is kept beside the table as
sta_CORNER.log and read by zutile.staread. The table (build/block/sta.txt) gives, per corner,
the clock and its period from the SDC, the worst setup and hold slack in ps, and the count
of each kind of warning, then the worst slack over the corners and where it is.

Fails (exit 1, naming why) on a missing cell, port or arc, a SPEF that does not fit the
netlist or annotates nothing, a warning or error of no known wording, other than one clock,
a time unit other than 1 ns, a missing tool or input file, a crash, a time-out, and a
missing or unparsable slack. Negative slack is a figure, not a failure: it is printed as a
violation. The table is written (through a temporary name) only when nothing failed.

    python -m zutile.blocksta --netlist build/block/6_final.v \\
        --spef build/block/6_final.spef --sdc build/block/6_final.sdc --out build/block/sta.txt
"""

from __future__ import annotations

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import staread
from .char import corners as spec_corners
from .staread import KINDS, StaRun

ROOT = Path(__file__).resolve().parents[2]
TCL = ROOT / "flow" / "block" / "sta.tcl"
# A small block takes seconds; this marks a hang. Wall time, since an OpenSTA run has no
# count to limit.
RUN_SECONDS = 600
# Kinds of which one is a failure.
FAIL_KINDS = ("missing_cell", "missing_port", "missing_arc", "spef_mismatch",
              "other_warning", "error")


class BlockStaError(RuntimeError):
    """A run that cannot be timed or read: names the corner and the file."""


@dataclass(frozen=True)
class Corner:
    name: str
    lib: Path


@dataclass(frozen=True)
class Inputs:
    netlist: Path
    sdc: Path
    spef: Path | None     # None: no parasitics
    top: str = "zt_block"


def default_corners() -> list[Corner]:
    """The specification's corners (the locked limits file), each with its committed Liberty."""
    names = [c.name for c in spec_corners.load(ROOT / "signoff" / "zutile.limits.toml")]
    return [Corner(n, ROOT / "lib" / f"zt_hv_{n}.lib") for n in names]


def run_corner(corner: Corner, inp: Inputs, log: Path, sta: str = "sta",
               tcl: Path = TCL) -> StaRun:
    """Run sta.tcl for one corner, keep its output in log, and read it."""
    env = dict(os.environ, ZT_LIB=str(corner.lib), ZT_NETLIST=str(inp.netlist),
               ZT_SPEF="" if inp.spef is None else str(inp.spef), ZT_SDC=str(inp.sdc),
               ZT_TOP=inp.top)
    cmd = [sta, "-no_init", "-no_splash", "-exit", str(tcl)]
    try:
        proc = subprocess.run(cmd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise BlockStaError(f"{corner.name}: {sta} not found on PATH") from None
    except subprocess.TimeoutExpired as exc:
        _write(log, _text(exc.stdout))
        raise BlockStaError(f"{corner.name}: sta did not finish in {RUN_SECONDS} s "
                            f"(log {log})") from None
    _write(log, proc.stdout)
    if proc.returncode != 0:
        lines = [ln for ln in proc.stdout.splitlines() if ln.strip()]
        why = next((ln for ln in lines if ln.startswith(("Error", "zt: error"))),
                   lines[-1] if lines else "no output")
        raise BlockStaError(f"{corner.name}: sta exited with status {proc.returncode} "
                            f"(log {log}): {why}")
    try:
        return staread.parse(proc.stdout, str(log))
    except staread.StaReadError as exc:
        raise BlockStaError(f"{corner.name}: {exc}") from None


def _text(data) -> str:
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def judge(corner: Corner, inp: Inputs, run: StaRun) -> list[str]:
    """Why this corner's run fails make, one line each; empty when it passes."""
    why = []
    src = run.source
    for kind in FAIL_KINDS:
        if run.counts[kind]:
            names = "; ".join(run.names[kind][:5])
            why.append(f"{corner.name}: {run.counts[kind]} {kind} ({src}): {names}")
    given = {"lib": str(corner.lib), "netlist": str(inp.netlist), "sdc": str(inp.sdc),
             "spef": "none" if inp.spef is None else str(inp.spef), "top": inp.top}
    for key, value in given.items():
        if run.inputs[key] != value:
            why.append(f"{corner.name}: sta.tcl read {key} {run.inputs[key]!r}, "
                       f"not {value!r} ({src})")
    if not run.inputs["library"].endswith(corner.name):
        why.append(f"{corner.name}: {corner.lib} holds library {run.inputs['library']}, "
                   f"not one of corner {corner.name}")
    if not math.isclose(run.time_unit_s, 1e-9, rel_tol=1e-6):
        why.append(f"{corner.name}: time unit {run.time_unit_s:g} s, not 1 ns ({src})")
    for what, value in (("max", run.setup_ns), ("min", run.hold_ns)):
        if not math.isfinite(value):
            why.append(f"{corner.name}: worst slack {what} is {value}: no constrained path "
                       f"reaches an endpoint ({src})")
    if len(run.clocks) != 1:
        why.append(f"{corner.name}: {len(run.clocks)} clocks in {inp.sdc}, not one "
                   f"({' '.join(c for c, _ in run.clocks) or 'none'})")
    if inp.spef is not None:
        before = run.unannotated_before
        if before is None or before == 0:
            why.append(f"{corner.name}: no count of drivers before read_spef ({src})")
        elif run.counts["unannotated_drivers"] >= before:
            why.append(f"{corner.name}: SPEF {inp.spef} was not read: it annotates none "
                       f"of the {before} drivers ({src})")
    return why


def worst(results: list[tuple[Corner, StaRun]], attr: str) -> tuple[float, str]:
    """The least slack (ns) of attr ('setup_ns' or 'hold_ns') over the corners, and where."""
    if not results:
        raise BlockStaError("no corner to take the worst slack of")
    corner, run = min(results, key=lambda cr: getattr(cr[1], attr))
    return getattr(run, attr), corner.name


def report(results: list[tuple[Corner, StaRun]], inp: Inputs, version: str) -> str:
    """The table: slack per corner, the worst over corners, then the counts."""
    spef = f"{inp.spef}" if inp.spef else "none (no parasitics: pin loads only)"
    lines = [
        f"# Generated by zutile.blocksta ({version}, {TCL.relative_to(ROOT)}); do not edit.",
        f"# top {inp.top}; netlist {inp.netlist}; sdc {inp.sdc}; spef {spef}",
        "# slack: OpenSTA report_worst_slack (-max setup, -min hold) over every endpoint,",
        "# clocks propagated through the block's own buffers; ps. period: the SDC's clock, ns.",
        f"{'corner':18} {'clock':8} {'period_ns':>10} {'setup_slack_ps':>15} "
        f"{'hold_slack_ps':>14}",
    ]
    for corner, run in results:
        clock, period = run.clocks[0] if len(run.clocks) == 1 else ("?", math.nan)
        lines.append(f"{corner.name:18} {clock:8} {period:10.3f} {_ps(run.setup_ns):>15} "
                     f"{_ps(run.hold_ns):>14}")
    setup, setup_at = worst(results, "setup_ns")
    hold, hold_at = worst(results, "hold_ns")
    lines.append(f"worst setup slack {_ps(setup)} ps at {setup_at}; "
                 f"worst hold slack {_ps(hold)} ps at {hold_at}")
    for corner, run in results:
        for what, value in (("setup", run.setup_ns), ("hold", run.hold_ns)):
            if value < 0:
                lines.append(f"VIOLATED: {what} slack {value * 1e3:.1f} ps at {corner.name} "
                             "(negative: the constraint is not met there)")
    lines += ["", "# counts of each kind in each corner's log (sta_CORNER.log beside this file);",
              f"# any of {', '.join(FAIL_KINDS)} fails; '-': no SPEF",
              f"{'kind':28}" + "".join(f" {c.name:>18}" for c, _ in results)]
    for kind in KINDS:
        cells = []
        for _, run in results:
            spef_kind = kind in ("unannotated_drivers", "partly_unannotated_drivers")
            cells.append("-" if spef_kind and inp.spef is None else str(run.counts[kind]))
        lines.append(f"{kind:28}" + "".join(f" {c:>18}" for c in cells))
    return "\n".join(lines) + "\n"


def _ps(ns: float) -> str:
    """A slack in ps; "none" where OpenSTA found no path (INF)."""
    return f"{ns * 1e3:.1f}" if math.isfinite(ns) else "none"


def sta_version(sta: str = "sta") -> str:
    try:
        out = subprocess.run([sta, "-version"], capture_output=True, text=True, timeout=60,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BlockStaError(f"{sta} not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockStaError(f"{sta} -version did not answer in 60 s") from None
    if out.returncode != 0 or not out.stdout.strip():
        raise BlockStaError(f"{sta} -version failed: {out.stderr.strip() or 'no output'}")
    return f"OpenSTA {out.stdout.strip()}"


def check_inputs(corners: list[Corner], inp: Inputs, tcl: Path = TCL) -> None:
    """Every file present and not empty, corner names unique."""
    names = [c.name for c in corners]
    if not corners or len(set(names)) != len(names):
        raise BlockStaError(f"corners must be one or more distinct names: {names}")
    files = [("sta.tcl", tcl), ("netlist", inp.netlist), ("sdc", inp.sdc)] + \
        [(f"Liberty of {c.name}", c.lib) for c in corners] + \
        ([("spef", inp.spef)] if inp.spef is not None else [])
    for what, path in files:
        if not Path(path).is_file():
            raise BlockStaError(f"{what} {path}: no such file")
        if Path(path).stat().st_size == 0:
            raise BlockStaError(f"{what} {path}: empty")


def run(corners: list[Corner], inp: Inputs, out: Path, sta: str = "sta",
        tcl: Path = TCL) -> tuple[str, list[str]]:
    """Time every corner (one process each, side by side); the table and the failures.
    The table is written to out only when nothing failed."""
    check_inputs(corners, inp, tcl)
    if shutil.which(sta) is None:
        raise BlockStaError(f"{sta} not found on PATH")
    version = sta_version(sta)
    logs = [out.parent / f"sta_{c.name}.log" for c in corners]
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = [pool.submit(run_corner, c, inp, log, sta, tcl)
                   for c, log in zip(corners, logs)]
        outcomes = []
        for f in futures:
            try:
                outcomes.append(f.result())
            except BlockStaError as exc:
                outcomes.append(exc)
    errors = [str(o) for o in outcomes if isinstance(o, BlockStaError)]
    if errors:
        return "", errors
    results = list(zip(corners, outcomes))
    why = [w for c, r in results for w in judge(c, inp, r)]
    text = report(results, inp, version)
    if not why:
        part = out.with_name(out.name + ".part")
        part.parent.mkdir(parents=True, exist_ok=True)
        part.write_text(text)
        os.replace(part, out)
    return text, why


def _corner(text: str) -> Corner:
    name, sep, lib = text.partition("=")
    if not sep or not name or not lib:
        raise argparse.ArgumentTypeError(f"a corner is NAME=LIBERTY, not {text!r}")
    return Corner(name, Path(lib))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zutile.blocksta", description=__doc__.split(
        "\n\n")[0])
    ap.add_argument("--netlist", type=Path, required=True)
    spef = ap.add_mutually_exclusive_group(required=True)
    spef.add_argument("--spef", type=Path, help="extracted parasitics")
    spef.add_argument("--no-spef", action="store_true", help="time without parasitics")
    ap.add_argument("--sdc", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--top", default="zt_block")
    ap.add_argument("--corner", type=_corner, action="append",
                    help="NAME=LIBERTY, repeatable (default: each corner of the locked "
                         "limits file with its committed Liberty)")
    args = ap.parse_args(argv)
    inp = Inputs(args.netlist, args.sdc, None if args.no_spef else args.spef, args.top)
    try:
        text, why = run(args.corner or default_corners(), inp, args.out)
    except (BlockStaError, spec_corners.CornerError) as exc:
        print(f"blocksta: error: {exc}", file=sys.stderr)
        return 1
    print(text, end="")
    for w in why:
        print(f"blocksta: error: {w}", file=sys.stderr)
    return 1 if why else 0


if __name__ == "__main__":
    sys.exit(main())
