"""zutile.devices: Magic missing, failing or of the wrong version stops; the cache is keyed."""

import os
import subprocess

import klayout.db as db
import pytest

from conftest import fake_magic
from zutile import devices
from zutile.devices import DeviceError, DeviceSpec

NMOS = DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 1)


def test_magic_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(DeviceError, match="magic not found"):
        devices.generate([NMOS], tmp_path / "out")


def test_magic_failure_carries_log(tmp_path):
    magic = fake_magic(tmp_path / "bin", "8.3.0")
    with pytest.raises(DeviceError, match="exit 1") as exc:
        devices.generate([NMOS], tmp_path / "out", magic=magic)
    assert "nokit: this Magic fails on purpose" in str(exc.value)
    assert not list((tmp_path / "out").glob("*.gds"))


@pytest.mark.parametrize("version", ["8.2.100", "9.0.0", ""])
def test_magic_of_another_version(tmp_path, version):
    magic = fake_magic(tmp_path / "bin", version)
    with pytest.raises(DeviceError, match="Magic 8.3 is needed") as exc:
        devices.generate([NMOS], tmp_path / "out", magic=magic)
    assert repr(version) in str(exc.value)


def test_magic_version_query_fails(tmp_path):
    magic = tmp_path / "magic"
    magic.write_text("#!/bin/sh\nexit 3\n")
    magic.chmod(0o755)
    with pytest.raises(DeviceError, match="magic --version failed"):
        devices.generate([NMOS], tmp_path / "out", magic=str(magic))


def test_magic_exits_without_done(tmp_path):
    # Exit 0 but no ZT_DONE: the script stopped part way.
    magic = fake_magic(tmp_path / "bin", "8.3.0", 'echo "nokit: half a run"\nexit 0')
    with pytest.raises(DeviceError, match="nokit: half a run"):
        devices.generate([NMOS], tmp_path / "out", magic=magic)


def test_magic_writes_no_gds(tmp_path):
    magic = fake_magic(tmp_path / "bin", "8.3.0", "echo ZT_DONE\nexit 0")
    with pytest.raises(DeviceError, match="wrote no GDS for sg13_hv_nmos w=1.000 l=0.450 nf=1"):
        devices.generate([NMOS], tmp_path / "out", magic=magic)


def test_magic_time_out(tmp_path, monkeypatch):
    """A Magic batch run that times out stops with DeviceError and leaves no device GDS."""
    def run(cmd, **kwargs):
        if cmd[1:] == ["--version"]:
            return subprocess.CompletedProcess(cmd, 0, stdout="8.3.629\n", stderr="")
        raise subprocess.TimeoutExpired(cmd, kwargs.get("timeout"))

    monkeypatch.setattr(devices.subprocess, "run", run)
    with pytest.raises(DeviceError, match="Magic did not finish in 600 s"):
        devices.generate([NMOS], tmp_path / "out", magic="magic")
    out = tmp_path / "out"
    assert not list(out.glob("*.gds")) and not list(out.glob("*.gds.part"))


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT"):
        devices.generate([NMOS], tmp_path / "out", magic=fake_magic(tmp_path, "8.3.0"))


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeviceError, match="ihp-sg13g2.magicrc"):
        devices.generate([NMOS], tmp_path / "out", magic=fake_magic(tmp_path, "8.3.0"))


def test_kit_without_version_file(tmp_path, monkeypatch):
    rc = tmp_path / "kit" / devices.MAGICRC
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(DeviceError, match="versions.txt"):
        devices.generate([NMOS], tmp_path / "out", magic=fake_magic(tmp_path, "8.3.0"))


@pytest.mark.parametrize("other, stamp, version", [
    (DeviceSpec("sg13_hv_nmos", 1.005, 0.45, 1), "kit", "8.3.0"),   # w
    (DeviceSpec("sg13_hv_nmos", 1.0, 0.455, 1), "kit", "8.3.0"),    # l
    (DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 2), "kit", "8.3.0"),     # nf
    (DeviceSpec("sg13_hv_pmos", 1.0, 0.45, 1), "kit", "8.3.0"),     # model
    (NMOS, "kit2", "8.3.0"),                                        # kit stamp
    (NMOS, "kit", "8.3.1"),                                         # Magic version
])
def test_cache_key_follows_every_input(other, stamp, version):
    assert devices.cache_key(NMOS, "kit", "8.3.0") == devices.cache_key(NMOS, "kit", "8.3.0")
    assert devices.cache_key(other, stamp, version) != devices.cache_key(NMOS, "kit", "8.3.0")


def test_real_device_and_cache(tmp_path, magic_version):
    """Magic draws sg13_hv_nmos w=1.0 l=0.45 nf=1 with no Via1 or Metal2; a second call
    uses the cache (the second Magic fails on anything but --version)."""
    path = devices.generate([NMOS], tmp_path)[NMOS]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def drawn(layer, datatype):
        idx = layout.find_layer(layer, datatype)
        return idx is not None and not top.bbox_per_layer(idx).empty()

    for layer in [(1, 0), (5, 0), (6, 0), (8, 0)]:  # Activ, GatPoly, Cont, Metal1
        assert drawn(*layer), layer
    for layer in [(19, 0), (10, 0)]:  # Via1, Metal2
        assert not drawn(*layer), layer
    gate = top.bbox_per_layer(layout.find_layer(5, 0))
    assert gate.width() * layout.dbu == pytest.approx(0.45)
    stamp = os.stat(path).st_mtime_ns
    again = devices.generate([NMOS], tmp_path, magic=fake_magic(tmp_path / "bin", magic_version))
    assert again == {NMOS: path}
    assert os.stat(path).st_mtime_ns == stamp


def test_real_magic_unknown_device(tmp_path):
    with pytest.raises(DeviceError, match="nfet_nokit"):
        devices.generate([DeviceSpec("nfet_nokit", 1.0, 0.45, 1)], tmp_path)
    assert not list(tmp_path.glob("*.gds"))
