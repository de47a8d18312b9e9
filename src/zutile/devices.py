"""Generate sg13_hv_nmos and sg13_hv_pmos devices in one Magic 8.3 batch run (R1.1).

Each device is cached as build/devices/KEY.gds, KEY a hash of its parameters, the kit's
version file and Magic's version, so a new kit or Magic regenerates every device. A Magic
error or a missing output stops the build with Magic's log.
"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

TCL = Path(__file__).resolve().parent / "magic" / "devices.tcl"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
KIT_VERSION = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech"  # Magic reads this file


class DeviceError(RuntimeError):
    """Magic is missing or failed; the message carries Magic's log or names the file."""


@dataclass(frozen=True)
class DeviceSpec:
    """One device as Magic's generator takes it: w_um is the width of one finger."""

    model: str
    w_um: float
    l_um: float
    nf: int

    def params(self) -> str:
        return f"{self.model} w={self.w_um:.3f} l={self.l_um:.3f} nf={self.nf}"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set: the kit under $PDK_ROOT/ihp-sg13g2 is needed")
    path = Path(root)
    if not (path / MAGICRC).is_file():
        raise DeviceError(f"kit file missing: {path / MAGICRC}")
    return path


def magic_version(magic: str) -> str:
    try:
        out = subprocess.run([magic, "--version"], capture_output=True, text=True,
                             timeout=60, check=True)
    except FileNotFoundError as exc:
        raise DeviceError(f"magic not found on PATH ({magic}): Magic 8.3 is needed") from exc
    except (subprocess.SubprocessError, OSError) as exc:
        raise DeviceError(f"magic --version failed: {exc}") from exc
    version = out.stdout.strip()
    if not re.match(r"^8\.3(\.|$)", version):
        raise DeviceError(f"Magic 8.3 is needed, found {version!r}")
    return version


def cache_key(spec: DeviceSpec, kit_stamp: str, magic_ver: str) -> str:
    text = "\n".join([spec.params(), kit_stamp, magic_ver, TCL.read_text()])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def kit_stamp(root: Path) -> str:
    """A digest of the kit files that shape a device: its version file and Magic tech."""
    h = hashlib.sha256()
    for rel in ("ihp-sg13g2/versions.txt", KIT_VERSION,
                "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-fet.tcl"):
        f = root / rel
        if not f.is_file():
            raise DeviceError(f"kit file missing: {f}")
        h.update(f.read_bytes())
    return h.hexdigest()


def generate(specs: list[DeviceSpec], out_dir: str | Path = "build/devices",
             magic: str | None = None) -> dict[DeviceSpec, Path]:
    """Return the GDS path of each device, running Magic once for those not cached."""
    magic = magic or shutil.which("magic") or "magic"
    out_dir = Path(out_dir)
    root = pdk_root()
    version = magic_version(magic)
    stamp = kit_stamp(root)
    paths = {s: out_dir / f"{cache_key(s, stamp, version)}.gds" for s in set(specs)}
    todo = sorted((s for s, p in paths.items() if not p.is_file()), key=DeviceSpec.params)
    if todo:
        _run_magic(magic, root, todo, paths, out_dir)
    return paths


def _run_magic(magic: str, root: Path, todo: list[DeviceSpec],
               paths: dict[DeviceSpec, Path], out_dir: Path) -> None:
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="zt_magic_") as tmp:
        tmp_path = Path(tmp)
        jobs = []
        for spec in todo:
            key = paths[spec].stem
            part = tmp_path / f"{key}.gds"
            jobs.append(f"{{{key} {spec.model} {spec.w_um:.3f} {spec.l_um:.3f} {spec.nf} {part}}}")
        script = tmp_path / "run.tcl"
        script.write_text(f"set ::zt_jobs [list {' '.join(jobs)}]\nsource {TCL}\n")
        cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(root / MAGICRC), str(script)]
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True, timeout=600,
                                  cwd=tmp, stdin=subprocess.DEVNULL)
        except FileNotFoundError as exc:
            raise DeviceError(f"magic not found on PATH ({magic})") from exc
        except subprocess.TimeoutExpired as exc:
            raise DeviceError(f"Magic did not finish in 600 s: {' '.join(cmd)}") from exc
        log = proc.stdout + proc.stderr
        if proc.returncode != 0 or "ZT_ERROR" in log or "ZT_DONE" not in log:
            raise DeviceError(f"Magic device generation failed (exit {proc.returncode}):\n{log}")
        for spec in todo:
            part = tmp_path / f"{paths[spec].stem}.gds"
            if not part.is_file() or part.stat().st_size == 0:
                raise DeviceError(f"Magic wrote no GDS for {spec.params()}:\n{log}")
            # Copy then rename, so an interrupted run never leaves half a device in the cache.
            staged = paths[spec].with_suffix(".gds.part")
            shutil.copyfile(part, staged)
            os.replace(staged, paths[spec])
