"""Run ngspice decks: each in its own folder, one thread, in a pool of ZUTILE_JOBS workers.

A deck that ngspice refuses, a run that errors or prints an error, and a run that writes
no output file all stop the caller with the deck's path (SimError).
"""

from __future__ import annotations

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .corners import Corner

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
# The kit's corner files a header may name; a run reads these and the files they include.
CORNER_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerDIO.lib")
# Words by which ngspice reports a failed run while still exiting 0.
FAILURES = ("Error", "error:", "Simulation interrupted", "Timestep too small",
            "doAnalyses:", "aborted", "no simulations run")
RUN_SECONDS = 600  # one small transient takes seconds; this is a hang, not a limit on work


class SimError(RuntimeError):
    """An ngspice run that failed; the message names its deck."""


@dataclass(frozen=True)
class Run:
    folder: Path
    body: str          # deck after the header: circuit, options and .control block
    outputs: tuple[str, ...]  # files the run must write in its folder
    files: tuple[tuple[str, str], ...] = ()  # (name, text) written beside the deck first


def header(corner: Corner, title: str, netlist: Path | None = None) -> str:
    """Title, the kit's model sections for the corner, temperature and supply parameter.

    A netlist that holds only thick-oxide MOS, R and C needs only cornerMOShv; leaving out
    the low-voltage MOS and diode sections saves about 0.3 s of parsing in every run (of
    about 0.45 s to start), the same models simulating the same devices.
    """
    models = models_dir()
    mos = f"mos_{corner.process}"
    names = ["cornerMOShv.lib"] if netlist and hv_only(netlist) else list(CORNER_FILES)
    lines = [f"* {title}"]
    for name in names:
        if not (models / name).is_file():
            raise SimError(f"kit model file missing: {models / name}")
        section = f"dio_{corner.process}" if name == "cornerDIO.lib" else mos
        lines.append(f".lib {models}/{name} {section}")
    return "\n".join(lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""])


HV_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def hv_only(netlist: Path) -> bool:
    """Whether every device of the netlist is a thick-oxide MOS, a resistor, a capacitor or
    an instance of a subcircuit it defines. Anything else (a diode, a continuation line, an
    include, a model the file does not define) counts as needing every section."""
    lines = [ln.strip() for ln in Path(netlist).read_text().splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("*")]
    defined = {ln.split()[1] for ln in lines
               if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    for line in lines:
        head = line[0].lower()
        if head == "." and line.split()[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if head in "rc":
            continue
        if head == "x":
            model = [w for w in line.split()[1:] if "=" not in w][-1:]
            if model and (model[0] in HV_MOS or model[0] in defined):
                continue
        return False
    return True


def spiceinit() -> str:
    """The run folder's .spiceinit: one thread, and the kit's compact models (OSDI)."""
    osdi = osdi_dir()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SimError(f"kit model file missing: {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def models_dir() -> Path:
    return Path(_pdk()) / "ihp-sg13g2/libs.tech/ngspice/models"


def osdi_dir() -> Path:
    return Path(_pdk()) / "ihp-sg13g2/libs.tech/ngspice/osdi"


def _pdk() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the kit under $PDK_ROOT/ihp-sg13g2 is needed")
    return root


def run_one(run: Run, head: str, init: str, ngspice: str = "ngspice") -> Path:
    """Write the deck into its folder, run ngspice there; return the folder."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    deck = (run.folder / "run.sp").resolve()
    deck.write_text(head + run.body)
    for name, text in run.files:
        (run.folder / name).write_text(text)
    (run.folder / ".spiceinit").write_text(init)
    env = {k: v for k, v in os.environ.items() if k not in ("SPICE_SCRIPTS",)}
    env["OMP_NUM_THREADS"] = "1"
    try:
        proc = subprocess.run([ngspice, "-b", str(deck)], cwd=run.folder, env=env,
                              capture_output=True, text=True, timeout=RUN_SECONDS,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as exc:
        raise SimError(f"{ngspice} not found on PATH (deck {deck})") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"ngspice did not finish in {RUN_SECONDS} s: {deck}") from exc
    log = proc.stdout + proc.stderr
    (run.folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if any(w in line for w in FAILURES)]
    if proc.returncode != 0 or bad:
        first = bad[0] if bad else f"exit {proc.returncode}"
        raise SimError(f"ngspice failed on {deck}: {first.strip()}")
    for name in run.outputs:
        out = run.folder / name
        if not out.is_file() or out.stat().st_size == 0:
            raise SimError(f"ngspice wrote no {name} for {deck}")
    return run.folder


def jobs(default: int | None = None) -> int:
    """Workers in the pool: ZUTILE_JOBS, else `default`, else the cores this process may
    use (as nproc counts them, so `taskset -c 0,1` gives two)."""
    text = os.environ.get("ZUTILE_JOBS", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SimError(f"ZUTILE_JOBS must be a whole number of at least 1, not {text!r}")
        return int(text)
    return default or len(os.sched_getaffinity(0)) or 1


def run_all(runs: list[tuple[Run, str]], workers: int | None = None) -> list[Path]:
    """Run every (deck, header) in a pool; the first failure in run order stops with its deck."""
    init = spiceinit()
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        futures = [pool.submit(run_one, r, head, init) for r, head in runs]
        try:
            return [f.result() for f in futures]
        except SimError:
            for f in futures:  # runs not started yet are dropped; the first error stands
                f.cancel()
            raise
