"""Stand-in for signoff's faults item tie_at_edge, which signoff cannot judge (see the
'tool:' row in signoff/pending): the same planted patch, applied to a copy of the source,
must move zt_tap_1's ties nearer a side than NW.e1 allows, and the clean tap must not.

The property: the tap ends every row, so its side is a bare NWell and ThickGateOx edge;
every tie's Activ must lie at least NW.e1 (0.62 um) from each side.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "signoff" / "faults" / "tie_at_edge.patch"
NW_E1_UM = 0.62


def tie_side_margin(gds: Path) -> float:
    """Least distance in um from any Activ of the cell to its left or right side."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    width = top.bbox_per_layer(layout.find_layer(44, 0)).width()
    margins = []
    activ = layout.find_layer(1, 0)
    for shape in top.shapes(activ).each() if activ is not None else []:
        box = shape.bbox()
        margins += [box.left, width - box.right]
    if not margins:
        raise AssertionError(f"{gds}: no Activ, no tie to measure")
    return min(margins) * layout.dbu


def build_tap(tree: Path, out: Path) -> Path:
    cmd = [sys.executable, "-m", "zutile.cli", "cells", "zt_tap_1", "--out", str(out)]
    env = dict(os.environ, PYTHONPATH=str(tree / "src"))
    subprocess.run(cmd, cwd=tree, env=env, check=True, capture_output=True, text=True)
    return out / "zt_tap_1.gds"


@pytest.fixture(scope="module")
def patched_tree(tmp_path_factory) -> Path:
    tree = tmp_path_factory.mktemp("tie_at_edge")
    for part in ("src", "spec", "cells", "signoff"):
        shutil.copytree(ROOT / part, tree / part)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, check=True,
                   capture_output=True)
    return tree


def test_clean_tap_keeps_nw_e1(tmp_path):
    assert tie_side_margin(build_tap(ROOT, tmp_path)) >= NW_E1_UM


def test_planted_fault_breaks_nw_e1(patched_tree, tmp_path):
    assert tie_side_margin(build_tap(patched_tree, tmp_path)) < NW_E1_UM


def test_margin_of_a_cell_without_activ_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(44, 0)).insert(db.Box(0, 0, 1920, 4620))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(AssertionError, match="no Activ"):
        tie_side_margin(path)
