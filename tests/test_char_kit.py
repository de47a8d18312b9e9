"""zutile.char.kit: which model files a characterisation reads (design review T3)."""

from pathlib import Path

import pytest

from zutile.char import kit
from zutile.char.ngspice import SimError


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def test_includes_of_each_form(tmp_path):
    top = write(tmp_path, "top.lib", "\n".join([
        "* .include not_this.lib", ".LIB mos_tt", "  .include plain.lib",
        '  .include "quoted.lib"   ', ".inc short.lib", ".lib other.lib mos_ss",
        ".ENDL mos_tt", ""]))
    assert [p.name for p in kit.includes(top)] == ["plain.lib", "quoted.lib", "short.lib",
                                                   "other.lib"]


def test_model_files_follow_includes_and_stop_at_a_cycle(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    osdi = models.parent / "osdi"
    models.mkdir(parents=True)
    osdi.mkdir()
    for name in kit.CORNER_FILES:
        write(models, name, ".include a.lib\n")
    write(models, "a.lib", ".include b.lib\n")
    write(models, "b.lib", ".include a.lib\n")  # back to a: read once
    for name in kit.OSDI:
        write(osdi, name, "")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    names = [p.name for p in kit.model_files()]
    assert sorted(names) == sorted([*kit.CORNER_FILES, "a.lib", "b.lib", *kit.OSDI])
    (models / "b.lib").unlink()
    with pytest.raises(SimError, match=f"kit model file missing: {models / 'b.lib'}"):
        kit.model_files()


def test_the_kits_files_include_the_hv_parameters():
    # The thick-oxide parameters sit two includes down from cornerMOShv.lib.
    names = {p.name for p in kit.model_files()}
    assert {"cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib",
            "psp103.osdi"} <= names


def test_version_of_this_ngspice():
    assert kit.VERSION.fullmatch(kit.ngspice_version())
