"""zutile.tappitch: tap columns, end caps and utilisation of a placed DEF (design review F4),
and zutile.defread on bad DEF. Small DEFs are written into tmp_path; the committed LEF
gives the sizes (zt_tap_1 1.92 um, 4 sites; zt_inv_1 2.40 um; zt_tgff_1 17.76 um; rows
4.62 um high, sites 0.48 um; tap.pitch_um 39.84 um = 83 sites)."""

from __future__ import annotations

from pathlib import Path

import pytest

from zutile import tappitch

from conftest import ROOT, SPEC, TINY_DEF

SITE = 480  # DEF units at UNITS 1000
ROW_H = 4620
PITCH = 39840
TAP_W = 1920


def def_text(rows: list[tuple[int, list[int]]], cells: list[tuple[str, str, int, int]] = (),
             units: int = 1000, site: str = "zt_hv_site", header: str = "",
             count: int | None = None) -> str:
    """A DEF of rows (sites, tap x list), one above the other from y 0, every other row
    flipped, plus cells (name, master, x, y); coordinates in DEF units at UNITS 1000,
    scaled to `units`."""
    k = units // 1000
    width = max(sites for sites, _ in rows) * SITE
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN zt_block ;",
             f"UNITS DISTANCE MICRONS {units} ;", header,
             f"DIEAREA ( 0 0 ) ( {width * k} {len(rows) * ROW_H * k} ) ;"]
    comps = []
    for i, (sites, taps) in enumerate(rows):
        orient = "FS" if i % 2 else "N"
        lines.append(f"ROW ROW_{i} {site} 0 {i * ROW_H * k} {orient} DO {sites} BY 1 "
                     f"STEP {SITE * k} 0 ;")
        comps += [f"- TAP_{i}_{j} zt_tap_1 + PLACED ( {x * k} {i * ROW_H * k} ) {orient} ;"
                  for j, x in enumerate(taps)]
    comps += [f"- {name} {master} + PLACED ( {x * k} {y * k} ) N ;" for name, master, x, y in cells]
    lines += [f"COMPONENTS {len(comps) if count is None else count} ;", *comps,
              "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def run(capsys, tmp_path: Path, text: str | None, *extra: str,
        name: str = "block.def") -> tuple[int, list[str], str]:
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    code = tappitch.main([str(path), "--lef-dir", str(ROOT / "lef"), "--spec", str(SPEC),
                          *extra])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def fails(out: list[str]) -> list[str]:
    """The failure lines of a report."""
    start = next(i for i, line in enumerate(out) if line.startswith("count "))
    return [line for line in out[start:] if line.startswith("tappitch: ")]


def value(out: list[str], key: str) -> str:
    (line,) = [line for line in out if line.startswith(key + " ")]
    return line[len(key) + 1:]


THREE = [0, PITCH, 2 * PITCH]  # three columns exactly the pitch apart
THREE_SITES = (2 * PITCH + TAP_W) // SITE  # 170 sites: the last tap ends on the last site


@pytest.mark.parametrize("units", [1000, 2000])
def test_gap_exactly_the_pitch_passes(tmp_path, capsys, units):
    code, out, err = run(capsys, tmp_path, def_text([(THREE_SITES, THREE)] * 2, units=units))
    assert code == 0, out + [err]
    # figures in um whatever the DEF units: 39840 / 1000 = 79680 / 2000 = 39.84
    assert "tappitch: row ROW_0 y 0: taps 3; first at 0 (row starts 0) end cap; last ends " \
           "81.6 (row ends 81.6) end cap; gaps 39.84 39.84" in out
    assert "tappitch: row ROW_1 y 4.62: taps 3;" in " ".join(out)
    assert value(out, "largest_gap_um") == "39.84 (row ROW_0)"
    assert value(out, "aligned_columns") == "yes (3 columns in row ROW_0)"
    assert value(out, "count") == "zt_tap_1 6"
    assert out[-2:] == ["failures 0", "tappitch PASS"]


def test_gap_one_unit_past_the_pitch_fails(tmp_path, capsys):
    taps = [0, PITCH + 1, 2 * PITCH]  # gaps 39.841 and 39.839: only the first is past
    code, out, _ = run(capsys, tmp_path, def_text([(THREE_SITES, taps)] * 2))
    assert code == 1
    assert fails(out) == [
        f"tappitch: row ROW_{i}: gap 39.841 um from the tap at 0 um exceeds tap.pitch_um "
        "39.84 um" for i in (0, 1)]
    assert value(out, "largest_gap_um") == "39.841 (row ROW_0)"
    assert out[-1] == "tappitch FAIL"


# 150-site rows (72.00 um): last tap at 70.08, two gaps each; one row's largest is 35.04,
# the other's 39.84 (30.24 + 39.84)
EVEN, UNEVEN = [0, 35040, 70080], [0, 30240, 70080]


@pytest.mark.parametrize("order, row", [((EVEN, UNEVEN), "ROW_1"), ((UNEVEN, EVEN), "ROW_0")])
def test_largest_gap_is_the_larger_in_either_order(tmp_path, capsys, order, row):
    code, out, _ = run(capsys, tmp_path, def_text([(150, taps) for taps in order]))
    assert value(out, "largest_gap_um") == f"39.84 (row {row})"
    # the columns differ between the rows, and that alone fails
    assert code == 1 and value(out, "aligned_columns").startswith("no")
    assert len(fails(out)) == 1 and "not the columns of row ROW_0" in fails(out)[0]


@pytest.mark.parametrize("taps, which, where", [
    ([SITE, PITCH, 2 * PITCH], "start", "first tap at 0.48 um, row starts 0 um"),
    ([0, PITCH, 2 * PITCH - SITE], "end", "last tap ends 81.12 um, row ends 81.6 um"),
])
def test_row_without_end_cap_fails(tmp_path, capsys, taps, which, where):
    code, out, _ = run(capsys, tmp_path, def_text([(THREE_SITES, taps)] * 2))
    assert code == 1
    assert fails(out) == [f"tappitch: row ROW_{i}: no end cap at its {which}: {where}"
                          for i in (0, 1)]
    assert "NO END CAP" in out[2]


def test_row_without_tap_fails(tmp_path, capsys):
    code, out, _ = run(capsys, tmp_path, def_text([(THREE_SITES, THREE), (THREE_SITES, [])]))
    assert code == 1
    assert "tappitch: row ROW_1 has no tap" in fails(out)
    assert "tappitch: row ROW_1 y 4.62: taps 0" in out


def test_unaligned_columns_fail(tmp_path, capsys):
    # both rows keep their end caps and gaps; only the middle column moves by one site
    rows = [(150, EVEN), (150, [0, 35040 - SITE, 70080])]
    code, out, _ = run(capsys, tmp_path, def_text(rows))
    assert code == 1 and value(out, "aligned_columns") == "no (3 columns in row ROW_0)"
    assert fails(out) == ["tappitch: row ROW_1: taps at 0 34.56 70.08 um, not the columns of "
                          "row ROW_0 (0 35.04 70.08 um)"]


def test_overlapping_taps_and_a_tap_in_no_row_fail(tmp_path, capsys):
    text = def_text([(THREE_SITES, [0, PITCH, PITCH + SITE, 2 * PITCH])])
    text = text.replace("COMPONENTS 4 ;", "COMPONENTS 5 ;\n"
                        "- TAP_X zt_tap_1 + PLACED ( 0 2310 ) N ;")
    code, out, _ = run(capsys, tmp_path, text)
    assert code == 1
    assert "tappitch: row ROW_0: taps at 39.84 and 40.32 um overlap" in fails(out)
    assert any("tap TAP_X" in f and "at (0 2.31) um stands in no row" in f for f in fails(out))


def test_tap_on_its_side_fails(tmp_path, capsys):
    text = def_text([(THREE_SITES, THREE)]).replace("( 39840 0 ) N ;", "( 39840 0 ) E ;")
    code, out, _ = run(capsys, tmp_path, text)
    assert code == 1
    assert any("tap TAP_0_1" in f and "stands on its side (E)" in f for f in fails(out))


# -- utilisation --
def test_utilisation_by_hand(tmp_path, capsys):
    """conftest.TINY_DEF: one row of 87 sites (41.76 um by 4.62 um: core 192.9312 um2) holding
    two taps (2 x 1.92 um), zt_tgff_1 (17.76 um), zt_inv_1 (2.40 um) and zt_fill_2 (0.96 um).
    By hand, fills left out: (3.84 + 17.76 + 2.40) x 4.62 = 24.00 x 4.62 = 110.88 um2, and
    110.88 / 192.9312 = 24.00 / 41.76 = 57.4713 %. With the fill it would be 59.7701 %, on
    half the core 114.9425 %."""
    code, out, _ = run(capsys, tmp_path, TINY_DEF)
    assert code == 0
    assert value(out, "utilisation_pct").startswith("57.4713 (components but fills 110.88 um2 "
                                                    "over core, the union of the rows, "
                                                    "192.9312 um2)")
    assert abs(float(value(out, "utilisation_pct").split()[0]) - 100 * 24.00 / 41.76) < 1e-4
    assert [line for line in out if line.startswith("count ")] == [
        "count zt_fill_2 1", "count zt_inv_1 1", "count zt_tap_1 2", "count zt_tgff_1 1"]


# 80 sites (38.40 um), taps at 0 and 76 sites (36.48 um apart), eight zt_inv_1 of 5 sites:
# (8 + 40) / 80 sites = 60 % exactly.
SIXTY = def_text([(80, [0, 76 * SITE])],
                 [(f"c0_inv{k}", "zt_inv_1", TAP_W + 5 * SITE * k, 0) for k in range(8)] +
                 [("FILLER_0", "zt_fill_2", TAP_W + 40 * SITE, 0)])


def test_utilisation_exactly_at_the_limit_passes(tmp_path, capsys):
    code, out, _ = run(capsys, tmp_path, SIXTY, "--min-util", "60")
    assert code == 0 and value(out, "utilisation_pct").startswith("60.0000 ")
    assert value(out, "utilisation_min_pct") == "60"


def test_utilisation_just_below_the_limit_fails(tmp_path, capsys):
    code, out, _ = run(capsys, tmp_path, SIXTY, "--min-util", "60.0001")
    assert code == 1
    assert fails(out) == ["tappitch: utilisation 60.0000 % below --min-util 60.0001 %"]


def test_written_by_openroad_reads_the_same(tiny_block, tmp_path, capsys):
    """The DEF that OpenROAD's write_def gives back for TINY_DEF: the same report."""
    code, mine, _ = run(capsys, tmp_path, TINY_DEF, "--min-util", "57")
    code_or, theirs, _ = run(capsys, tmp_path, None, "--min-util", "57",
                             name=str(tiny_block / "written.def"))
    assert code == code_or == 0
    assert mine == theirs
    assert value(theirs, "largest_gap_um") == "39.84 (row ROW_0)"


# -- inputs it cannot judge --
@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("END DESIGN\n", ""), "no END DESIGN"),
    (lambda t: t.replace("COMPONENTS 3 ;", "COMPONENTS 4 ;"), "COMPONENTS 4, the section holds 3"),
    (lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (lambda t: t.replace("DIEAREA", "DIEAREA ( 0 )"), "DIEAREA not understood"),
    (lambda t: t.replace("ROW ROW_0", "RWO ROW_0"), "not understood: RWO"),
    (lambda t: t.replace("( 0 0 ) N ;", "( 0 zero ) N ;"), "'zero' is not an integer"),
    (lambda t: t.replace("( 0 0 ) N ;", "( 0 0 ) N;"), "';' must stand apart"),
    (lambda t: t.replace("+ PLACED ( 0 0 ) N", "+ UNPLACED"), "TAP_0_0 (zt_tap_1) is not placed"),
    (lambda t: t.replace("zt_tap_1 + PLACED ( 0 0 )", "sg13g2_inv_1 + PLACED ( 0 0 )"),
     "master sg13g2_inv_1 has no LEF macro"),
    (lambda t: t.replace("zt_hv_site 0 0", "nokit_site 0 0"), "on site nokit_site"),
    (lambda t: t.replace("DO 170 BY 1 STEP 480 0", "DO 170 BY 2 STEP 480 0"), "not one"),
    (lambda t: "\n".join(s for s in t.splitlines() if not s.startswith("ROW")), "no ROW"),
    (lambda t: t.replace("END COMPONENTS\n", ""), "END DESIGN inside COMPONENTS"),
])
def test_garbled_def_is_an_error(tmp_path, capsys, edit, why):
    text = def_text([(THREE_SITES, THREE)])
    code, out, err = run(capsys, tmp_path, edit(text))
    assert code == 2 and out == ["tappitch ERROR"], out
    assert why in err and str(tmp_path / "block.def") in err


@pytest.mark.parametrize("content, why", [(None, "cannot read"), ("", "empty DEF"),
                                          ("\x00\xff", "cannot read")])
def test_missing_or_empty_def_is_an_error(tmp_path, capsys, content, why):
    path = tmp_path / "block.def"
    if content is not None:
        path.write_bytes(content.encode("latin-1"))
    code, out, err = run(capsys, tmp_path, None)
    assert code == 2 and out == ["tappitch ERROR"] and why in err and str(path) in err


@pytest.mark.parametrize("lef, why", [(None, "nolef: no such LEF directory"),
                                      ("", "empty LEF"),
                                      ("MACRO zt_tap_1\nEND zt_tap_1\n", "has no SIZE")])
def test_missing_or_garbled_lef_is_an_error(tmp_path, capsys, lef, why):
    path = tmp_path / "block.def"
    path.write_text(def_text([(THREE_SITES, THREE)]))
    lef_dir = tmp_path / "nolef"
    if lef is not None:
        lef_dir.mkdir()
        (lef_dir / "zt_tap_1.lef").write_text(lef)
    code = tappitch.main([str(path), "--lef-dir", str(lef_dir), "--spec", str(SPEC)])
    out = capsys.readouterr()
    assert code == 2 and out.out == "tappitch ERROR\n" and why in out.err
