"""flow/platform/tapcell.tcl in OpenROAD on bare floorplans: zt_tap_1 in aligned columns
tap_pitch_um apart from each row's first site, the last column ending on the row's last
site; rows of unequal span and rows too short for two end caps are refused. Double rows
(zt_hv_site2, from the test fixture tests/fixtures/mbff4 until the site LEF carries it)
take no taps, and one that starts on an FS row (VDD at its bottom) is refused."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from zutile import defread, platform, template

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


FIXTURE = ROOT / "tests" / "fixtures" / "mbff4"


def floorplan_def(rows: list[int], x0: int = 4800, doubles: list[int] = ()) -> str:
    """A DEF with only rows: one row of each given site count, alternating N and FS, and
    a double row (zt_hv_site2) of the first row's sites on each single row index given."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN t ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {x0 * 2 + max(rows) * 480} {(len(rows) + 2) * 4620} ) ;"]
    for i, sites in enumerate(rows):
        lines.append(f"ROW ROW_{i} zt_hv_site {x0} {(i + 1) * 4620} {'FS' if i % 2 else 'N'} "
                     f"DO {sites} BY 1 STEP 480 0 ;")
    for k, i in enumerate(doubles):
        lines.append(f"ROW ROW_D{k} zt_hv_site2 {x0} {(i + 1) * 4620} {'FS' if k % 2 else 'N'} "
                     f"DO {rows[0]} BY 1 STEP 480 0 ;")
    return "\n".join(lines + ["END DESIGN", ""])


def run_tapcell(tmp_path: Path, rows: list[int], doubles: list[int] = (),
                site_edit=None) -> tuple[subprocess.CompletedProcess, Path]:
    if not TECH.is_file():
        pytest.fail(f"{TECH}: the kit's tech LEF is missing")
    plat = tmp_path / "platform"
    plat.mkdir()
    (plat / "zt_hv_template.tcl").write_text(
        platform.template_tcl(template.load(ROOT / "spec" / "row_template.toml")))
    (tmp_path / "fp.def").write_text(floorplan_def(rows, doubles=doubles))
    out = tmp_path / "taps.def"
    site_lef = (FIXTURE if doubles else ROOT / "lef") / "zt_hv_site.lef"
    if site_edit:
        (tmp_path / "site.lef").write_text(site_edit(site_lef.read_text()))
        site_lef = tmp_path / "site.lef"
    script = [f"read_lef {TECH}", f"read_lef {site_lef}",
              f"read_lef {ROOT / 'lef' / 'zt_tap_1.lef'}", f"read_def {tmp_path / 'fp.def'}",
              f"source {ROOT / 'flow' / 'platform' / 'tapcell.tcl'}", f"write_def {out}"]
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\n")
    env = dict(os.environ, PLATFORM_DIR=str(plat), TAP_CELL_NAME="zt_tap_1")
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp_path / "run.tcl")],
                          env=env, capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return proc, out


def tap_xs(def_path: Path) -> dict[int, list[float]]:
    d = defread.read(def_path)
    xs: dict[int, list[float]] = {}
    for c in d.components:
        if c.master == "zt_tap_1":
            xs.setdefault(c.y, []).append(c.x / d.units)
    return {y: sorted(v) for y, v in xs.items()}


def test_three_pitches_and_a_tap(tmp_path):
    # 3 x 83 + 4 = 253 sites: columns at 0, 83, 166 and 249 sites, every gap 39.84 um.
    proc, out = run_tapcell(tmp_path, [253, 253, 253])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    xs = tap_xs(out)
    assert len(xs) == 3
    for row in xs.values():
        assert row == pytest.approx([4.8, 4.8 + 39.84, 4.8 + 79.68, 4.8 + 119.52])
    assert "gaps 39.84 39.84 39.84 um" in proc.stdout


def test_a_shorter_last_gap(tmp_path):
    # 200 sites: columns at 0, 83, 166, then the end cap at 196 (a 30-site gap).
    proc, out = run_tapcell(tmp_path, [200, 200])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for row in tap_xs(out).values():
        assert row == pytest.approx([4.8, 4.8 + 39.84, 4.8 + 79.68, 4.8 + 94.08])


def test_just_one_pitch_and_a_tap(tmp_path):
    # 87 sites: a column at 0 and the end cap at 83, exactly one pitch apart.
    proc, out = run_tapcell(tmp_path, [87])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert list(tap_xs(out).values()) == [pytest.approx([4.8, 4.8 + 39.84])]


def test_one_site_past_a_pitch_gets_another_column(tmp_path):
    # 88 sites: the end cap at 84 sites would be 84 from the first column, past the pitch;
    # the second column, at 83, would overlap it, so it abuts it at 80.
    proc, out = run_tapcell(tmp_path, [88])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert list(tap_xs(out).values()) == [pytest.approx([4.8, 4.8 + 38.4, 4.8 + 40.32])]


@pytest.mark.parametrize("rows, words", [([253, 252], "does not span"), ([7], "no two end caps")])
def test_bad_floorplans_are_refused(tmp_path, rows, words):
    proc, _ = run_tapcell(tmp_path, rows)
    assert proc.returncode != 0
    assert words in proc.stdout + proc.stderr


def test_double_rows_take_no_taps(tmp_path):
    # Four single rows and two double rows on rows 0 and 2 (both N): taps in the four
    # single rows only, the same columns as without double rows.
    proc, out = run_tapcell(tmp_path, [253] * 4, doubles=[0, 2])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    xs = tap_xs(out)
    assert sorted(xs) == [4620, 9240, 13860, 18480]
    for row in xs.values():
        assert row == pytest.approx([4.8, 4.8 + 39.84, 4.8 + 79.68, 4.8 + 119.52])
    assert "16 taps in 4 rows" in proc.stdout and "2 double rows, each on an R0 row" in proc.stdout


@pytest.mark.parametrize("doubles, words", [
    ([1], "starts on a MX row, VDD at its bottom"),
    ([3], "does not lie on two zt_hv_site rows"),
])
def test_double_row_on_an_fs_row_or_past_the_top_is_refused(tmp_path, doubles, words):
    proc, _ = run_tapcell(tmp_path, [253] * 4, doubles=doubles)
    assert proc.returncode != 0
    assert words in proc.stdout + proc.stderr


def test_double_row_three_rows_high_is_refused(tmp_path):
    proc, _ = run_tapcell(tmp_path, [253] * 4, doubles=[0],
                          site_edit=lambda t: t.replace("0.48 BY 9.24", "0.48 BY 13.86"))
    assert proc.returncode != 0
    assert "row ROW_D0 of site zt_hv_site2 is not two zt_hv_site rows high" in \
        proc.stdout + proc.stderr
