"""make lib's stamps (design review F12): a changed cell is redone, the others are kept,
the same inputs give the same file, and a file out of shape or a missing input fails.
Cells without devices (tap, fill) keep ngspice out of these tests."""

from __future__ import annotations

import pytest

from conftest import ROOT
from zutile.char import corners, libgen, settings

LEF = "MACRO {0}\n  SIZE {1} BY 4.62 ;\nEND {0}\n"


@pytest.fixture
def tree(tmp_path):
    """A project root with two device-less cells, their netlists and LEFs."""
    spec = (ROOT / "spec" / "char.toml").read_text().split("# Cells:")[0]
    spec += '[cell.zt_a]\nphysical = "tap"\n\n[cell.zt_b]\nphysical = "fill"\n'
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "char.toml").write_text(spec)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "lef").mkdir()
    for name, width in (("zt_a", "1.92"), ("zt_b", "0.48")):
        (tmp_path / "build" / "extracted" / f"{name}.spice").write_text(
            f".subckt {name} VDD VSS\n.ends {name}\n")
        (tmp_path / "lef" / f"{name}.lef").write_text(LEF.format(name, width))
    return tmp_path


def make(root):
    st = settings.load(root / "spec" / "char.toml")
    cs = corners.load(ROOT / "signoff" / "zutile.limits.toml")
    report = libgen.make_lib(["zt_a", "zt_b"], cs, st, root, root / "lib", root / "work", 1)
    return report, st, cs


def test_second_run_keeps_every_cell_and_writes_the_same_file(tree):
    make(tree)
    first = {p.name: p.read_bytes() for p in (tree / "lib").glob("*.lib")}
    report, _, _ = make(tree)
    assert sum("kept" in line for line in report) == 4  # two cells at two corners
    assert {p.name: p.read_bytes() for p in (tree / "lib").glob("*.lib")} == first


def test_changed_netlist_redoes_only_that_cell(tree):
    make(tree)
    (tree / "build" / "extracted" / "zt_b.spice").write_text(
        ".subckt zt_b VDD VSS\nCw0 VDD VSS 1e-18\n.ends zt_b\n")
    report, _, _ = make(tree)
    redone = sorted(line.split(":")[0] for line in report if "characterised" in line)
    assert redone == ["zt_b slow_3p00V_125C", "zt_b typ_3p30V_25C"]


def test_stale_finds_the_changed_cell(tree):
    _, st, cs = make(tree)
    assert libgen.stale(["zt_a", "zt_b"], cs, st, tree, tree / "lib") == []
    (tree / "lef" / "zt_a.lef").write_text(LEF.format("zt_a", "2.40"))
    bad = libgen.stale(["zt_a", "zt_b"], cs, st, tree, tree / "lib")
    assert [line.split(":")[0] for line in bad] == ["zt_a typ_3p30V_25C", "zt_a slow_3p00V_125C"]


def test_area_comes_from_the_lef(tree):
    make(tree)
    text = (tree / "lib" / "zt_hv_typ_3p30V_25C.lib").read_text()
    assert "area : 8.8704;" in text and "area : 2.2176;" in text


def test_lib_out_of_shape_fails(tree):
    make(tree)
    path = tree / "lib" / "zt_hv_typ_3p30V_25C.lib"
    path.write_text(path.read_text().replace("/* zutile stamp:", "/* edited:", 1))
    with pytest.raises(libgen.LibError, match="not in the shape"):
        make(tree)


def test_missing_netlist_lef_or_settings_entry_fails(tree):
    (tree / "build" / "extracted" / "zt_a.spice").unlink()
    with pytest.raises(libgen.LibError, match="zt_a.spice: missing"):
        make(tree)


def test_missing_lef_fails(tree):
    (tree / "lef" / "zt_b.lef").unlink()
    with pytest.raises(libgen.LibError, match="zt_b.lef"):
        make(tree)


def test_cell_without_settings_fails(tree):
    st = settings.load(tree / "spec" / "char.toml")
    cs = corners.load(ROOT / "signoff" / "zutile.limits.toml")
    with pytest.raises(libgen.LibError, match=r"no \[cell.zt_c\]"):
        libgen.make_lib(["zt_c"], cs, st, tree, tree / "lib", tree / "work", 1)
