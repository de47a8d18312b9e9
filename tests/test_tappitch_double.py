"""zutile.tappitch with double-height rows and cells (*zutile — architecture*, sections 4
and 12): a VSS / VDD / VSS cell two rows high on two single rows, the lower one N (VSS at
its bottom), between the same two tap columns in both; on an FS row (VDD at its bottom), on
a tap, or beside a tap column broken in one row of its pair, it fails. The LEF of
zt_mbff4_1 and the site LEF with zt_hv_site2 are the test fixture tests/fixtures/mbff4 (a
LEF-only abstract, 70 sites = 33.6 um by 9.24 um), copied over the committed LEF."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from zutile import lefread, tappitch

from conftest import ROOT, SPEC

FIXTURE = ROOT / "tests" / "fixtures" / "mbff4"
SITE, ROW_H, PITCH, TAP_W = 480, 4620, 39840, 1920
MB_W = 33600  # the fixture's zt_mbff4_1: 70 sites
THREE = [0, PITCH, 2 * PITCH]
SITES = (2 * PITCH + TAP_W) // SITE  # 170: three columns, the last ending on the last site


@pytest.fixture
def lef_dir(tmp_path) -> Path:
    out = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", out)
    for p in FIXTURE.glob("*.lef"):
        shutil.copy(p, out / p.name)
    return out


def def_text(taps: list[list[int]], doubles: list[int] = (),
             cells: list[tuple[str, str, int, int, str]] = (), sites: int = SITES) -> str:
    """Single rows from y 0, N and FS in turn, with the tap x of each; double rows
    (zt_hv_site2) at the given single-row indices; cells (name, master, x, y, orient)."""
    lines = ["VERSION 5.8 ;", "DESIGN zt_block ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {sites * SITE} {len(taps) * ROW_H} ) ;"]
    comps = []
    for i, row in enumerate(taps):
        orient = "FS" if i % 2 else "N"
        lines.append(f"ROW ROW_{i} zt_hv_site 0 {i * ROW_H} {orient} DO {sites} BY 1 "
                     f"STEP {SITE} 0 ;")
        comps += [f"- TAP_{i}_{j} zt_tap_1 + PLACED ( {x} {i * ROW_H} ) {orient} ;"
                  for j, x in enumerate(row)]
    for k, i in enumerate(doubles):
        lines.append(f"ROW ROW_D{k} zt_hv_site2 0 {i * ROW_H} {'FS' if k % 2 else 'N'} "
                     f"DO {sites} BY 1 STEP {SITE} 0 ;")
    comps += [f"- {n} {m} + PLACED ( {x} {y} ) {o} ;" for n, m, x, y, o in cells]
    lines += [f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def run(capsys, tmp_path: Path, lef_dir: Path, text: str, *extra: str):
    path = tmp_path / "block.def"
    path.write_text(text)
    code = tappitch.main([str(path), "--lef-dir", str(lef_dir), "--spec", str(SPEC), *extra])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def fails(out: list[str]) -> list[str]:
    start = next(i for i, line in enumerate(out) if line.startswith("count "))
    return [line for line in out[start:] if line.startswith("tappitch: ")]


def value(out: list[str], key: str) -> str:
    (line,) = [line for line in out if line.startswith(key + " ")]
    return line[len(key) + 1:]


MB = ("g0_mb0", "zt_mbff4_1")


def at(tmp_path: Path, text: str, name: str = "g0_mb0") -> str:
    """file:line of a component in the DEF written by run()."""
    (n,) = [i for i, line in enumerate(text.splitlines(), 1) if line.startswith(f"- {name} ")]
    return f"{tmp_path / 'block.def'}:{n}"


def test_fixture_is_what_the_tests_say(lef_dir):
    assert lefread.read_dir(lef_dir)["zt_mbff4_1"].size == (33.6, 9.24)
    sites = lefread.read_sites(lef_dir / "zt_hv_site.lef")
    assert {n: s.size for n, s in sites.items()} == {"zt_hv_site": (0.48, 4.62),
                                                     "zt_hv_site2": (0.48, 9.24)}


@pytest.mark.parametrize("orient", ["N", "FS", "FN", "S"])
def test_double_cell_on_an_n_row_between_two_columns_passes(tmp_path, capsys, lef_dir, orient):
    # Rows 0 (N) and 1 (FS) under the double row; the cell right of the first column.
    text = def_text([THREE, THREE], [0], [(*MB, TAP_W, 0, orient)])
    code, out, err = run(capsys, tmp_path, lef_dir, text)
    assert code == 0, out + [err]
    assert "tappitch: double row ROW_D0 (zt_hv_site2) y 0: on rows ROW_0 (N, VSS at its " \
           "bottom) and ROW_1" in out
    assert f"tappitch: double g0_mb0 zt_mbff4_1 at (1.92 0) {orient}: rows ROW_0 (N, VSS at " \
           "its bottom) and ROW_1; ROW_0 taps at 0 and 39.84 um; ROW_1 taps at 0 and " \
           "39.84 um" in out
    assert value(out, "double_height_cells") == "1"
    # By hand: 6 taps of 1.92 x 4.62 and one 33.6 x 9.24 over two rows of 81.6 um:
    # (53.2224 + 310.464) / 753.984 = 48.2353 %.
    assert value(out, "utilisation_pct").startswith("48.2353 (components but fills "
                                                    "363.6864 um2 over core")
    assert abs(float(value(out, "utilisation_pct").split()[0])
               - 100 * (6 * 1.92 * 4.62 + 33.6 * 9.24) / (81.6 * 9.24)) < 1e-4


def test_double_cell_abutting_both_columns_passes(tmp_path, capsys, lef_dir):
    # A gap of 83 sites holds 79 free: a 70-site cell ending on the next column's left edge.
    text = def_text([THREE, THREE], [0], [(*MB, PITCH - MB_W, 0, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 0, out


def test_double_cell_on_an_odd_row_fails(tmp_path, capsys, lef_dir):
    # Rows 1 (FS: VDD at its bottom) and 2: the cell's VSS rail would lie on VDD.
    text = def_text([THREE] * 3, [0], [(*MB, TAP_W, ROW_H, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1
    assert fails(out) == [
        f"tappitch: double-height g0_mb0 (zt_mbff4_1, {at(tmp_path, text)}) at "
        "(1.92 4.62) um stands on row ROW_1 (FS), VDD at its bottom: its VSS rail meets VDD; "
        "a double-height cell must start on an N or FN row"]


def test_double_cell_one_unit_off_a_row_fails(tmp_path, capsys, lef_dir):
    text = def_text([THREE] * 2, [0], [(*MB, TAP_W, 1, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1
    assert len(fails(out)) == 1 and "does not lie on two single rows: none at y 0.001 um" \
        in fails(out)[0]


def test_double_cell_in_the_top_row_fails(tmp_path, capsys, lef_dir):
    text = def_text([THREE] * 3, [0], [(*MB, TAP_W, 2 * ROW_H, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1
    assert len(fails(out)) == 1 and "none at y 13.86 um" in fails(out)[0]


def test_double_row_starting_on_an_fs_row_fails(tmp_path, capsys, lef_dir):
    code, out, _ = run(capsys, tmp_path, lef_dir, def_text([THREE] * 3, [1]))
    assert code == 1
    assert len(fails(out)) == 1 and fails(out)[0].startswith("tappitch: double row ROW_D0 (")
    assert "at y 4.62 um stands on row ROW_1 (FS), VDD at its bottom" in fails(out)[0]


@pytest.mark.parametrize("broken", [0, 1])
def test_tap_column_broken_in_one_row_of_a_pair_fails(tmp_path, capsys, lef_dir, broken):
    # The middle column missing in one row of the double cell's pair: that row's gap is
    # two pitches and the columns differ; the other row is as before.
    taps = [THREE, THREE]
    taps[broken] = [0, 2 * PITCH]
    text = def_text(taps, [0], [(*MB, TAP_W, 0, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1
    assert fails(out)[:1] == [f"tappitch: row ROW_{broken}: gap 79.68 um from the tap at 0 um "
                              "exceeds tap.pitch_um 39.84 um"]
    assert any(f"row ROW_{broken}: taps at 0 79.68 um, not the columns" in f or
               "row ROW_1: taps at 0 39.84 79.68 um, not the columns" in f for f in fails(out))
    assert value(out, "largest_gap_um") == f"79.68 (row ROW_{broken})"
    assert f"ROW_{broken} taps at 0 and 79.68 um" in " ".join(out)


@pytest.mark.parametrize("x, rows", [(PITCH - MB_W + SITE, ["ROW_0", "ROW_1"]),
                                     (TAP_W - SITE, ["ROW_0", "ROW_1"])])
def test_double_cell_over_a_tap_fails_in_both_rows(tmp_path, capsys, lef_dir, x, rows):
    text = def_text([THREE, THREE], [0], [(*MB, x, 0, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1
    tap = "39.84" if x > TAP_W else "0"
    assert fails(out) == [f"tappitch: g0_mb0 (zt_mbff4_1, {at(tmp_path, text)}) "
                          f"overlaps the tap at {tap} um in row {r}" for r in rows]


def test_single_cell_over_a_tap_fails(tmp_path, capsys, lef_dir):
    text = def_text([THREE], [], [("c0_inv0", "zt_inv_1", PITCH - SITE, 0, "N")])
    code, out, _ = run(capsys, tmp_path, lef_dir, text)
    assert code == 1 and len(fails(out)) == 1
    assert "c0_inv0 (zt_inv_1" in fails(out)[0] and "overlaps the tap at 39.84 um in row " \
        "ROW_0" in fails(out)[0]


# -- inputs it cannot judge --
def test_double_row_without_its_site_is_an_error(tmp_path, capsys, lef_dir):
    path = lef_dir / "zt_hv_site.lef"
    text = path.read_text()
    path.write_text(text[:text.index("SITE zt_hv_site2")] + "END LIBRARY\n")
    code, out, err = run(capsys, tmp_path, lef_dir, def_text([THREE, THREE], [0]))
    assert code == 2 and out == ["tappitch ERROR"]
    assert "ROW ROW_D0 on site zt_hv_site2, which the site LEF does not define" in err
    assert str(tmp_path / "block.def") in err


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("0.48 BY 9.24", "0.48 BY 13.86"),
     "ROW ROW_D0 on site zt_hv_site2 of 0.48 by 13.86 um; the check knows zt_hv_site and "
     "sites of its width two rows high"),
    (lambda t: t.replace("0.48 BY 9.24", "0.96 BY 9.24"), "of 0.96 by 9.24 um"),
    (lambda t: t.replace("0.48 BY 4.62", "0.48 BY 4.2"),
     "the site LEF does not give zt_hv_site the template's size 0.48 by 4.62 um"),
    (lambda t: t.replace("END zt_hv_site2", ""), "SITE zt_hv_site2 is not closed"),
    (lambda t: t.replace("  SIZE 0.48 BY 9.24 ;\n", ""), "SITE zt_hv_site2 has no SIZE"),
    (lambda t: t.replace("SITE zt_hv_site2", "SITE zt_hv_site"), "SITE zt_hv_site again"),
    (lambda t: t.replace("SYMMETRY Y ;", "SYMETRY Y ;", 1), "not understood inside SITE"),
    (lambda t: "# nothing\n", "no SITE in this LEF"),
])
def test_bad_site_lef_is_an_error(tmp_path, capsys, lef_dir, edit, why):
    path = lef_dir / "zt_hv_site.lef"
    path.write_text(edit(path.read_text()))
    code, out, err = run(capsys, tmp_path, lef_dir, def_text([THREE, THREE], [0]))
    assert code == 2 and out == ["tappitch ERROR"], out
    assert why in err, err


def test_missing_site_lef_is_an_error(tmp_path, capsys, lef_dir):
    code, out, err = run(capsys, tmp_path, lef_dir, def_text([THREE]),
                         "--site-lef", str(tmp_path / "none.lef"))
    assert code == 2 and "none.lef: cannot read" in err


def test_cell_three_rows_high_is_an_error(tmp_path, capsys, lef_dir):
    path = lef_dir / "zt_mbff4_1.lef"
    path.write_text(path.read_text().replace("SIZE 33.6 BY 9.24", "SIZE 33.6 BY 13.86"))
    code, out, err = run(capsys, tmp_path, lef_dir, def_text([THREE] * 3, [0],
                                                             [(*MB, TAP_W, 0, "N")]))
    assert code == 2 and "master zt_mbff4_1 is 13.86 um high; the check knows cells one " \
        "or two rows high" in err
