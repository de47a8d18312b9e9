"""zutile.cellgen and the cell generators: which cells build, and zt_inv_1 on unequal devices."""

import shutil

import klayout.db as db
import pytest

from conftest import ROOT, TAP, lef_obs
from zutile import cellgen, views
from zutile.cellgen import CellGenError
from zutile.schematic import SchematicError


def test_cell_without_generator(tmp_path, device_dir):
    with pytest.raises(CellGenError, match="zt_nokit_1: no generator"):
        cellgen.build_cells(["zt_nokit_1"], ROOT, tmp_path, device_dir)


def _root_with_inv(tmp_path, nmos_l: str, pmos_l: str):
    """A project root whose zt_inv_1 schematic has the given gate lengths."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "spec", root / "spec")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "zt_inv_1.v", root / "cells")
    text = (ROOT / "cells" / "zt_inv_1.spice").read_text()
    text = text.replace("l=0.45u", f"l={nmos_l}").replace("l=0.40u", f"l={pmos_l}")
    (root / "cells" / "zt_inv_1.spice").write_text(text)
    return root


def test_missing_schematic(tmp_path, device_dir):
    root = _root_with_inv(tmp_path, "0.45u", "0.40u")
    (root / "cells" / "zt_inv_1.spice").unlink()
    with pytest.raises(SchematicError, match="zt_inv_1.spice: schematic not found"):
        cellgen.build_cells(["zt_inv_1"], root, tmp_path / "gds", device_dir)


@pytest.mark.parametrize("nmos_l, pmos_l", [(0.55, 0.40), (0.45, 0.50)])
def test_inverter_on_unequal_gates(tmp_path, device_dir, tpl, nmos_l, pmos_l):
    """The gate join takes the shorter gate's length and Y takes both drains, in either
    order of the two lengths."""
    root = _root_with_inv(tmp_path, f"{nmos_l}u", f"{pmos_l}u")
    (gds,) = cellgen.build_cells(["zt_inv_1"], root, tmp_path / "gds", device_dir)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(5, 0))).merged()
    assert poly.count() == 1  # NMOS gate, join, PMOS gate and contact pad are one
    join = poly & db.Region(db.Box(0, 1800, 2400, 1900))  # between gate and pad
    assert join.count() == 1
    assert join.bbox().width() == round(min(nmos_l, pmos_l) * 1000)
    # Every Metal1 shape right of the gate (the drains) is Y: none goes to OBS.
    text = views.lef_text(gds, root / "cells" / "zt_inv_1.v", tpl, TAP)
    gate_left = join.bbox().left * layout.dbu
    for rect in lef_obs(text):
        assert rect[2] <= gate_left, rect


def test_tap_ties_centred(built, tpl):
    """zt_tap_1's two ties are 0.30 um of Activ centred in the 1.92 um cell (F1: 0.81 um
    from each side, so an end-of-row tap keeps NW.e1)."""
    layout = db.Layout()
    layout.read(str(built / "zt_tap_1.gds"))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(1, 0))).merged()
    boxes = sorted((b.left, b.bottom, b.right, b.top) for b in activ.each() for b in [b.bbox()])
    assert boxes == [(810, 360, 1110, 780), (810, 3840, 1110, 4260)]


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layer))).merged()


def test_clkbuf_fingers_are_drawn_at_w_over_ng(built):
    """zt_clkbuf_4's output devices: w = 4.0 and 7.0 um over five fingers, so the NMOS
    Activ is 0.80 um tall and the PMOS 1.40 um (the kit's models take w as the total)."""
    layout = db.Layout()
    layout.read(str(built / "zt_clkbuf_4.gds"))
    heights = sorted((b.bbox().height(), b.bbox().left) for b in _region(layout, (1, 0)).each())
    assert [h for h, _ in heights] == [700, 800, 1400, 1400]


def test_clkbuf_gates_join_in_two_nets(built):
    """The input gate and the output comb are one GatPoly piece each: A and N1."""
    layout = db.Layout()
    layout.read(str(built / "zt_clkbuf_4.gds"))
    poly = _region(layout, (5, 0))
    assert poly.count() == 2
    activ = _region(layout, (1, 0))
    # Five gates of each output device cross Activ, all in the right-hand poly piece.
    comb = max(poly.each(), key=lambda p: p.bbox().left)
    gates = (db.Region(comb) & activ).merged()
    assert gates.count() == 10
