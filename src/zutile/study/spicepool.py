"""ngspice runs for the study benches: each in its own folder, one thread, at most `jobs`
at a time, counted.

A run copies a fixed deck from benches/ into its folder beside the params.spice written for
it, and runs `ngspice -b` there with a .spiceinit of its own (one thread, the kit's compact
models). A run that exits non-zero, prints an error or writes no output raises SpiceError
naming its deck. No run is stopped by the clock: every search that starts runs is bounded by
its count of runs instead.
"""

from __future__ import annotations

import os
import resource
import shutil
import subprocess
import threading
import time
from pathlib import Path

# The kit's compact models, and the words by which ngspice reports a failed run while
# still exiting 0: as make lib reads them.
from ..char.ngspice import FAILURES, OSDI

JOBS_VAR = "ZUTILE_JOBS"


class SpiceError(RuntimeError):
    """An ngspice run that failed, or one refused because another already had."""


def jobs() -> int:
    """Workers: ZUTILE_JOBS, else half the cores this process may use (signoff runs the
    corners side by side), at least one."""
    text = os.environ.get(JOBS_VAR, "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SpiceError(f"{JOBS_VAR} must be a whole number of at least 1, not {text!r}")
        return int(text)
    return max(1, len(os.sched_getaffinity(0)) // 2)


def spiceinit(pdk_root: str | None) -> str:
    """A run folder's .spiceinit: one thread, and the kit's OSDI models."""
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set: the kit's OSDI models are under "
                         "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"kit model file missing: {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


class Pool:
    """Runs decks, at most `workers` at once; after the first failure it refuses the rest."""

    def __init__(self, workers: int, init: str, ngspice: str = "ngspice"):
        self.workers, self.init, self.ngspice = workers, init, ngspice
        self._slots = threading.BoundedSemaphore(workers)
        self._lock = threading.Lock()
        self.failed = threading.Event()
        self.error: BaseException | None = None   # the first failure, the one to report
        self.runs = 0
        self.started = time.monotonic()

    def run(self, folder: Path, deck: Path, params: str, outputs: tuple[str, ...]) -> Path:
        """Run a copy of `deck` in `folder` beside `params` (params.spice); return folder."""
        with self._slots:
            if self.failed.is_set():
                raise SpiceError(f"not run after an earlier failure: {folder}")
            try:
                return self._run(folder, deck, params, outputs)
            except Exception as exc:
                self.abort(exc)
                raise

    def abort(self, exc: BaseException) -> None:
        """Keep the first failure and refuse every run not yet started."""
        with self._lock:
            if self.error is None:
                self.error = exc
        self.failed.set()

    def _run(self, folder: Path, deck: Path, params: str, outputs: tuple[str, ...]) -> Path:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        run_sp = folder / "run.sp"
        shutil.copyfile(deck, run_sp)
        (folder / "params.spice").write_text(params)
        (folder / ".spiceinit").write_text(self.init)
        # The folder's .spiceinit is the whole setup: no site scripts loading models twice.
        env = {k: v for k, v in os.environ.items() if k != "SPICE_SCRIPTS"}
        env["OMP_NUM_THREADS"] = "1"
        try:
            proc = subprocess.run([self.ngspice, "-b", "run.sp"], cwd=folder, env=env,
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError as exc:
            raise SpiceError(f"{self.ngspice} not found on PATH (deck {run_sp})") from exc
        with self._lock:
            self.runs += 1
        log = proc.stdout + proc.stderr
        (folder / "run.log").write_text(log)
        bad = [ln for ln in log.splitlines() if any(w in ln for w in FAILURES)]
        if proc.returncode != 0 or bad:
            first = bad[0].strip() if bad else f"exit {proc.returncode}"
            raise SpiceError(f"ngspice failed on {run_sp}: {first}")
        for name in outputs:
            out = folder / name
            if not out.is_file() or out.stat().st_size == 0:
                raise SpiceError(f"ngspice wrote no {name} for {run_sp}")
        return folder

    def times(self) -> tuple[float, float]:
        """Wall seconds since the pool was made, and CPU seconds of this process and of
        every run it has waited for."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        kids = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
        return time.monotonic() - self.started, cpu
