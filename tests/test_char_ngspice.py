"""zutile.char.ngspice: the pool size, the kit header and .spiceinit, and run_one against
fake ngspice executables that fail in each way a run can."""

import os
import re

import pytest

from zutile.char import ngspice
from zutile.char.corners import Corner
from zutile.char.ngspice import Run, SimError

PDK = "/opt/pdk"
CORNER = Corner("slow_3p00V_125C", "ss", 3.0, 125.0)
HEAD = "* test deck\n"
BODY = "v1 a 0 1\n.end\n"


def fake_ngspice(directory, script: str) -> str:
    """An executable 'ngspice' running `script` (sh) in the run folder; $2 is the deck."""
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(path)


def a_run(tmp_path, outputs=("out.dat",)) -> Run:
    return Run(tmp_path / "runs" / "p000", BODY, outputs)


# -- jobs --
def test_jobs_default(monkeypatch):
    monkeypatch.delenv("ZUTILE_JOBS", raising=False)
    assert ngspice.jobs(5) == 5
    assert ngspice.jobs() == len(os.sched_getaffinity(0))


def test_jobs_default_follows_the_allowed_cores(monkeypatch):
    # Under `taskset -c 0,1` the pool has two workers, not one per core of the machine.
    monkeypatch.delenv("ZUTILE_JOBS", raising=False)
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert ngspice.jobs() == 2


def test_jobs_set(monkeypatch):
    monkeypatch.setenv("ZUTILE_JOBS", "3")
    assert ngspice.jobs(5) == 3
    monkeypatch.setenv("ZUTILE_JOBS", "1")
    assert ngspice.jobs() == 1


@pytest.mark.parametrize("text", ["0", "x", "-1", "2.5", " 3"])
def test_jobs_garbled(monkeypatch, text):
    monkeypatch.setenv("ZUTILE_JOBS", text)
    with pytest.raises(SimError, match=f"ZUTILE_JOBS.*{re.escape(repr(text))}"):
        ngspice.jobs()


# -- header and .spiceinit --
def test_spiceinit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    text = ngspice.spiceinit()
    assert text.splitlines()[0] == "set num_threads=1"
    for name in ngspice.OSDI:
        assert f"osdi {PDK}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}\n" in text


def test_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK)
    lines = ngspice.header(CORNER, "zutile.char zt_inv_1 slow").splitlines()
    models = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    assert lines == ["* zutile.char zt_inv_1 slow",
                     f".lib {models}/cornerMOSlv.lib mos_ss",
                     f".lib {models}/cornerMOShv.lib mos_ss",
                     f".lib {models}/cornerDIO.lib dio_ss",
                     ".temp 125", ".param vdd=3"]


@pytest.mark.parametrize("call", [ngspice.spiceinit, lambda: ngspice.header(CORNER, "t")])
def test_no_pdk_root(monkeypatch, call):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimError, match="PDK_ROOT is not set"):
        call()


@pytest.mark.parametrize("call", [ngspice.spiceinit, lambda: ngspice.header(CORNER, "t")])
def test_pdk_root_without_kit(monkeypatch, tmp_path, call):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimError, match=f"kit model file missing: {tmp_path}"):
        call()


# -- run_one --
def test_run_exit_1(tmp_path):
    exe = fake_ngspice(tmp_path / "bin", 'echo "nokit: fails on purpose"; exit 1')
    run = a_run(tmp_path)
    deck = (run.folder / "run.sp").resolve()
    with pytest.raises(SimError, match=f"ngspice failed on {re.escape(str(deck))}: exit 1"):
        ngspice.run_one(run, HEAD, "set num_threads=1\n", exe)


def test_run_prints_error(tmp_path):
    exe = fake_ngspice(tmp_path / "bin", 'echo "Error: something" >&2; echo x > out.dat; exit 0')
    with pytest.raises(SimError, match="run.sp: Error: something"):
        ngspice.run_one(a_run(tmp_path), HEAD, "", exe)


def test_run_writes_nothing(tmp_path):
    exe = fake_ngspice(tmp_path / "bin", "exit 0")
    with pytest.raises(SimError, match="wrote no out.dat for .*run.sp"):
        ngspice.run_one(a_run(tmp_path), HEAD, "", exe)


def test_run_writes_empty_file(tmp_path):
    exe = fake_ngspice(tmp_path / "bin", ": > out.dat; exit 0")
    with pytest.raises(SimError, match="wrote no out.dat"):
        ngspice.run_one(a_run(tmp_path), HEAD, "", exe)


def test_run_stale_output_removed(tmp_path):
    # An out.dat left by an earlier run in the folder does not count for this one.
    run = a_run(tmp_path)
    run.folder.mkdir(parents=True)
    (run.folder / "out.dat").write_text("0 0\n1 1\n")
    exe = fake_ngspice(tmp_path / "bin", "exit 0")
    with pytest.raises(SimError, match="wrote no out.dat"):
        ngspice.run_one(run, HEAD, "", exe)


def test_run_ok(tmp_path):
    # The fake records its arguments, folder and thread setting, then writes the output.
    exe = fake_ngspice(tmp_path / "bin",
                       'echo "$1 $2" > args.txt; pwd > cwd.txt; '
                       'echo "$OMP_NUM_THREADS" > omp.txt; echo "0 1" > out.dat; exit 0')
    run = a_run(tmp_path)
    init = "set num_threads=1\n"
    assert ngspice.run_one(run, HEAD, init, exe) == run.folder
    deck = (run.folder / "run.sp").resolve()
    assert deck.read_text() == HEAD + BODY
    assert (run.folder / ".spiceinit").read_text() == init
    assert (run.folder / "args.txt").read_text() == f"-b {deck}\n"
    assert (run.folder / "cwd.txt").read_text().strip() == str(run.folder.resolve())
    assert (run.folder / "omp.txt").read_text() == "1\n"
    assert (run.folder / "run.log").is_file()


def test_run_ngspice_not_found(tmp_path):
    with pytest.raises(SimError, match="not found.*run.sp"):
        ngspice.run_one(a_run(tmp_path), HEAD, "", str(tmp_path / "no" / "ngspice"))


def test_run_all_stops_at_first_failure(tmp_path, monkeypatch):
    # Two runs through a fake ngspice on PATH: the one in folder bad fails and is named.
    monkeypatch.setenv("PDK_ROOT", PDK)
    fake_ngspice(tmp_path / "bin",
                 'case "$2" in */bad/*) exit 1;; esac; echo "0 1" > out.dat; exit 0')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    good = Run(tmp_path / "good", BODY, ("out.dat",))
    bad = Run(tmp_path / "bad", BODY, ("out.dat",))
    assert ngspice.run_all([(good, HEAD)], workers=2) == [good.folder]
    with pytest.raises(SimError, match="bad/run.sp"):
        ngspice.run_all([(good, HEAD), (bad, HEAD)], workers=2)
