"""ngspice runs for the study benches: at most `jobs` at a time, counted, and after the
first failure no more.

A run is a fixed deck from benches/ with the files written for it beside it, run by
zutile.char.ngspice.run_one as make lib runs its decks: a folder of its own, a .spiceinit
with one thread and the kit's compact models, and a SimError naming the deck for a run that
exits non-zero, prints an error or writes no output. Searches bound their runs by count.
"""

from __future__ import annotations

import os
import resource
import threading
import time
from pathlib import Path

from ..char import ngspice
from ..char.ngspice import SimError as SpiceError  # one error for every ngspice run


def jobs() -> int:
    """Workers: ZUTILE_JOBS, else half the cores this process may use (signoff runs the
    corners side by side), at least one."""
    return ngspice.jobs(max(1, len(os.sched_getaffinity(0)) // 2))


class Pool:
    """Runs decks, at most `workers` at once; after the first failure it refuses the rest."""

    def __init__(self, workers: int, init: str, ngspice_exe: str = "ngspice"):
        self.workers, self.init, self.ngspice = workers, init, ngspice_exe
        self._slots = threading.BoundedSemaphore(workers)
        self._lock = threading.Lock()
        self.failed = threading.Event()
        self.error: BaseException | None = None   # the first failure, the one to report
        self.runs = 0
        self.started = time.monotonic()

    def run(self, folder: Path, deck: Path, files: tuple[tuple[str, str], ...],
            outputs: tuple[str, ...]) -> Path:
        """Run a copy of `deck` in `folder` beside `files` ((name, text) each); return folder."""
        with self._slots:
            if self.failed.is_set():
                raise SpiceError(f"not run after an earlier failure: {folder}")
            try:
                run = ngspice.Run(folder, Path(deck).read_text(), outputs, tuple(files))
                ngspice.run_one(run, "", self.init, self.ngspice)
                with self._lock:
                    self.runs += 1
                return folder
            except Exception as exc:
                self.abort(exc)
                raise

    def abort(self, exc: BaseException) -> None:
        """Keep the first failure and refuse every run not yet started."""
        with self._lock:
            if self.error is None:
                self.error = exc
        self.failed.set()

    def times(self) -> tuple[float, float]:
        """Wall seconds since the pool was made, and CPU seconds of this process and of
        every run it has waited for."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        kids = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
        return time.monotonic() - self.started, cpu
