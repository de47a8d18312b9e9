"""What of the kit and the simulator shapes a Liberty block (design review T3): the kit's
model files that characterisation reads and ngspice's version, as one digest for the stamp.

The files are the corner files any header may name, every file they include, followed
through includes whichever section names them, and the OSDI models. So a change of any
model file a run could read, or another ngspice, makes every stamp differ.
"""

from __future__ import annotations

import hashlib
import os
import re
import subprocess
from pathlib import Path

from .ngspice import CORNER_FILES, OSDI, SimError, models_dir, osdi_dir

# `.include name`, `.inc "name"` and the file form of `.lib name section`.
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)\"?(\s+\S+)?\s*$", re.I)
VERSION = re.compile(r"\bngspice-(\S+)")


def includes(path: Path) -> list[Path]:
    """The files one model file includes, in order, relative to its folder."""
    out = []
    for line in path.read_text(errors="replace").splitlines():
        m = INCLUDE.match(line)
        # `.lib name` alone opens a section of this file; with a section it names a file.
        if m and (not line.strip().lower().startswith(".lib") or m[2]):
            out.append(path.parent / m[1])
    return out


def model_files() -> list[Path]:
    """Every model file a run may read, sorted; a missing one is SimError with its path."""
    todo = [models_dir() / name for name in CORNER_FILES]
    todo += [osdi_dir() / name for name in OSDI]
    seen: set[Path] = set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise SimError(f"kit model file missing: {path}")
        seen.add(path)
        if path.suffix != ".osdi":
            todo += includes(path)
    return sorted(seen)


def ngspice_version(ngspice: str = "ngspice") -> str:
    """The version `ngspice -v` prints, e.g. "ngspice-45"; SimError when it prints none."""
    try:
        proc = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as exc:
        raise SimError(f"{ngspice} not found on PATH (its version goes into the stamp)") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{ngspice} -v did not finish in 60 s") from exc
    m = VERSION.search(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not m:
        raise SimError(f"{ngspice} -v printed no version (exit {proc.returncode}): "
                       f"{(proc.stdout + proc.stderr).strip()[:200]!r}")
    return m[0]


def digest() -> str:
    """The hash of ngspice's version and each model file's name under the kit and bytes."""
    h = hashlib.sha256(ngspice_version().encode())
    root = models_dir().parent
    for path in model_files():
        h.update(os.path.relpath(path, root).encode())  # not PDK_ROOT: one stamp anywhere
        h.update(hashlib.sha256(path.read_bytes()).digest())
    return h.hexdigest()
