"""zutile.access, the access bench: Via1 landings, free tracks, one track per pin, and a
LEF reader that fails loudly, on synthetic LEF in tmp_path and on the committed inverter."""

import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, SPEC
from zutile import access, lefread

LOW, HIGH = (1.0, 1.3), (3.0, 3.3)  # two Metal1 bands of one cell, 0.30 um tall


def bar(x0: float, x1: float, band=LOW) -> tuple[float, float, float, float]:
    return (x0, band[0], x1, band[1])


def write_lef(path, pins: dict[str, list[tuple]], width: float = 2.4,
              obs: dict[str, list[tuple]] | None = None, name: str = "zt_x"):
    """A one-macro LEF: signal pins on Metal1 in the given order, VDD and VSS rails, OBS."""
    def rects(shapes, indent):
        return "".join(f"{indent}RECT {' '.join(f'{v:g}' for v in r)} ;\n" for r in shapes)

    text = ["VERSION 5.8 ;\n", f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n",
            f"  SIZE {width:g} BY 4.62 ;\n"]
    supplies = {"VDD": ("POWER", (0, 4.4, width, 4.84)),
                "VSS": ("GROUND", (0, -0.22, width, 0.22))}
    for pin, shapes in pins.items():
        text.append(f"  PIN {pin}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                    f"      LAYER Metal1 ;\n{rects(shapes, '        ')}    END\n  END {pin}\n")
    for pin, (use, rail) in supplies.items():
        text.append(f"  PIN {pin}\n    DIRECTION INOUT ;\n    USE {use} ;\n    PORT\n"
                    f"      LAYER Metal1 ;\n{rects([rail], '        ')}    END\n  END {pin}\n")
    if obs:
        text.append("  OBS\n" + "".join(f"    LAYER {lay} ;\n{rects(r, '      ')}"
                                        for lay, r in obs.items()) + "  END\n")
    text.append(f"END {name}\n\nEND LIBRARY\n")
    path.write_text("".join(text))
    return path


def check(tmp_path, tpl, pins, **kw) -> dict[str, access.PinAccess]:
    (macro,) = lefread.read(write_lef(tmp_path / "zt_x.lef", pins, **kw))
    return {p.pin: p for p in access.check(macro, tpl)}


def run_main(capsys, monkeypatch, cwd, *args):
    """main() in cwd (which needs spec/row_template.toml): exit code, stdout, stderr."""
    monkeypatch.chdir(cwd)
    code = access.main([str(a) for a in args])
    out = capsys.readouterr()
    return code, out.out, out.err


def project(tmp_path):
    """A directory with the committed row template and an empty lef/."""
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec")
    (tmp_path / "lef").mkdir()
    return tmp_path


# -- via landing --
@pytest.mark.parametrize("box, tracks", [
    ((0.095, 1.95, 0.385, 2.16), [0.24]),  # 0.29 x 0.21: the enclosed via just inside
    ((0.10, 1.95, 0.385, 2.16), []),       # 5 nm short in x
    ((0.095, 1.95, 0.385, 2.155), []),     # 5 nm short in y
])
def test_via_just_inside_and_5nm_short(tmp_path, tpl, box, tracks):
    assert check(tmp_path, tpl, {"A": [box]})["A"].tracks == tracks


# -- one track per pin --
def test_shared_track_leaves_one_pin_short(tmp_path, tpl):
    # A reaches 0.24 and 0.72, B 0.72 and 1.20: only one can hold 0.72.
    got = check(tmp_path, tpl, {"A": [bar(0.09, 0.88)], "B": [bar(0.57, 1.36, HIGH)]})
    assert got["A"].tracks == [0.24, 0.72] and got["B"].tracks == [0.72, 1.2]
    assert sorted(p.short for p in got.values()) == [False, True]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_search_finds_the_assignment_with_no_pin_short(tmp_path, tpl, order):
    # A reaches four tracks, B only 0.24 and 0.72: taking A's first pair would starve B.
    shapes = {"A": [bar(0.09, 1.84, HIGH)], "B": [bar(0.09, 0.88)]}
    got = check(tmp_path, tpl, {pin: shapes[pin] for pin in order})
    assert got["A"].tracks == [0.24, 0.72, 1.2, 1.68]
    assert got["B"].assigned == (0.24, 0.72)
    assert got["A"].assigned == (1.2, 1.68)


def test_pin_with_one_track_is_short(tmp_path, tpl):
    got = check(tmp_path, tpl, {"A": [bar(0.09, 0.40)], "B": [bar(1.05, 1.84)]})
    assert got["A"].tracks == [0.24] and got["A"].short
    assert not got["B"].short


def test_search_bound_is_an_error():
    with pytest.raises(access.AccessError, match="more than 3 steps"):
        access.assign([[0.24, 0.72], [0.72, 1.2], [1.2, 1.68]], limit=3)


# -- free tracks --
@pytest.mark.parametrize("layer, rect, tracks", [
    ("Metal2", (0.62, 0.9, 0.82, 1.4), [0.24]),   # over the landing on track 0.72
    ("Via1", (0.65, 1.05, 0.79, 1.25), [0.24]),   # a cut there
    ("Metal2", (0.62, 2.0, 0.82, 2.5), [0.24, 0.72]),  # on the track, away from the pin
    ("Metal3", (0.0, 0.0, 2.4, 4.62), [0.24, 0.72]),   # Metal3 does not stand in the way
])
def test_obstruction_blocks_a_track(tmp_path, tpl, layer, rect, tracks):
    got = check(tmp_path, tpl, {"A": [bar(0.09, 0.88)]}, obs={layer: [rect]})
    assert got["A"].tracks == tracks
    assert got["A"].short == (len(tracks) < 2)


# -- the reader fails loudly --
def _garbled(tmp_path, edit) -> str:
    path = write_lef(tmp_path / "zt_bad.lef", {"A": [bar(0.09, 0.88)]})
    path.write_text(edit(path.read_text()))
    return str(path)


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("MACRO zt_x\n", ""), "PIN outside a MACRO"),
    (lambda t: t.replace("END zt_x\n", ""), "MACRO zt_x.* is not closed"),
    (lambda t: t.replace("  END A\n", ""), "PIN A is not closed"),
    (lambda t: t.replace("RECT 0.09 1 0.88 1.3 ;", "POLYGON 0.09 1 0.88 1 0.88 1.3 ;"),
     r":\d+: not understood inside a PORT"),
    (lambda t: t.replace("RECT 0.09 1 0.88 1.3 ;", "RECT 0.09 1 0.88 ;"),
     r":\d+: RECT needs four numbers"),
    (lambda t: t.replace("RECT 0.09 1 0.88 1.3 ;", "RECT 0.09 1 0.88 x ;"),
     r":\d+: 'x' is not a number"),
    (lambda t: t.replace("  SIZE 2.4 BY 4.62 ;\n", ""), "has no SIZE"),
    (lambda t: "VERSION 5.8 ;\nEND LIBRARY\n", "no MACRO in this LEF"),
])
def test_garbled_lef_fails_with_its_name(tmp_path, capsys, monkeypatch, edit, says):
    path = _garbled(tmp_path, edit)
    code, out, err = run_main(capsys, monkeypatch, ROOT, path)
    assert code != 0 and "pins_short" not in out
    assert re.search(re.escape(path) + ".*" + says, err), err


def test_pin_end_must_name_its_pin(tmp_path):
    # END B inside PIN A closes nothing: the error names the file, the line and both names.
    path = _garbled(tmp_path, lambda t: t.replace("  END A\n", "  END B\n"))
    line = Path(path).read_text().splitlines().index("  END B") + 1
    with pytest.raises(lefread.LefError,
                       match=re.escape(f"{path}:{line}: PIN A is not closed: END B")):
        lefread.read(path)


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_missing_or_empty_lef_fails_with_its_name(tmp_path, capsys, monkeypatch, text):
    path = tmp_path / "zt_none.lef"
    if text is not None:
        path.write_text(text)
    code, out, err = run_main(capsys, monkeypatch, ROOT, path)
    assert code != 0 and str(path) in err and "pins_checked" not in out


def test_no_lef_directory_or_no_lef_fails(tmp_path, capsys, monkeypatch):
    root = project(tmp_path)
    code, _, err = run_main(capsys, monkeypatch, root)
    assert code != 0 and "lef: no LEF files" in err
    shutil.copy(ROOT / "lef" / "zt_hv_site.lef", root / "lef")
    code, _, err = run_main(capsys, monkeypatch, root)
    assert code != 0 and "no MACRO in any LEF" in err
    (root / "lef" / "zt_hv_site.lef").unlink()
    (root / "lef").rmdir()
    code, _, err = run_main(capsys, monkeypatch, root)
    assert code != 0 and "lef: no such directory" in err


def test_default_run_skips_only_lef_without_macro(tmp_path, capsys, monkeypatch):
    root = project(tmp_path)
    for name in ("zt_hv_site.lef", "zt_inv_1.lef"):
        shutil.copy(ROOT / "lef" / name, root / "lef")
    code, out, _ = run_main(capsys, monkeypatch, root)
    assert code == 0 and "lef/zt_hv_site.lef holds no MACRO, skipped" in out
    (root / "lef" / "zt_empty.lef").write_text("")
    code, _, err = run_main(capsys, monkeypatch, root)
    assert code != 0 and "lef/zt_empty.lef: empty LEF" in err


# -- the committed inverter, as the bench prints it --
def test_committed_inverter(capsys, monkeypatch):
    code, out, _ = run_main(capsys, monkeypatch, ROOT, "lef/zt_inv_1.lef")
    lines = out.splitlines()
    assert code == 0
    assert lines[-2:] == ["pins_checked = 2", "pins_short = 0"]
    # Only the two figure lines read as "name = number" to signoff.
    assert [ln for ln in lines if "=" in ln] == lines[-2:]
    assert "access: zt_inv_1 A input: tracks 0.24 0.72; assigned 0.24 0.72; ok" in lines
    assert "access: zt_inv_1 Y output: tracks 1.68 2.16; assigned 1.68 2.16; ok" in lines
    assert access.main(["lef/zt_inv_1.lef"]) == 0 and capsys.readouterr().out == out


def test_metal2_of_another_pin_blocks_and_is_noted(tmp_path, tpl, capsys, monkeypatch):
    # B's port also holds Metal2 over A's landing on track 0.72.
    path = write_lef(tmp_path / "zt_x.lef", {"A": [bar(0.09, 0.88)], "B": [bar(1.05, 1.84)]})
    text = path.read_text().replace(
        "RECT 1.05 1 1.84 1.3 ;\n",
        "RECT 1.05 1 1.84 1.3 ;\n      LAYER Metal2 ;\n        RECT 0.62 0.9 0.82 1.4 ;\n")
    path.write_text(text)
    code, out, _ = run_main(capsys, monkeypatch, ROOT, path)
    assert code == 0
    assert "access: zt_x A input: tracks 0.24; assigned none; short" in out
    assert "access: zt_x B input: tracks 1.2 1.68; assigned 1.2 1.68; ok; also on Metal2" in out
    assert out.endswith("pins_checked = 2\npins_short = 1\n")


# -- the stand-in gate of make access --
def test_gate_fails_on_one_short_pin(tmp_path, capsys, monkeypatch):
    # A has one track (0.24): short. Without --gate the figures are printed and exit is 0.
    path = write_lef(tmp_path / "zt_x.lef", {"A": [bar(0.09, 0.40)], "B": [bar(1.05, 1.84)]})
    assert run_main(capsys, monkeypatch, ROOT, path)[0] == 0
    code, out, err = run_main(capsys, monkeypatch, ROOT, "--gate", path)
    assert code == 1 and out.endswith("pins_short = 1\n") and "1 pins short of 2" in err


def test_gate_passes_with_every_pin_on_two_tracks(tmp_path, capsys, monkeypatch):
    path = write_lef(tmp_path / "zt_x.lef", {"A": [bar(0.09, 0.88)], "B": [bar(1.05, 1.84)]})
    code, out, _ = run_main(capsys, monkeypatch, ROOT, "--gate", path)
    assert code == 0 and out.endswith("pins_checked = 2\npins_short = 0\n")


def test_gate_fails_when_no_pin_is_checked(tmp_path, capsys, monkeypatch):
    code, out, err = run_main(capsys, monkeypatch, ROOT, "--gate", ROOT / "lef" / "zt_fill_1.lef")
    assert code == 1 and out.endswith("pins_checked = 0\npins_short = 0\n")
    assert "0 pins short of 0 checked" in err
