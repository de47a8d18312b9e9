"""zutile.layout.CellBuilder: grid, side margins, width in sites, layers, bands, output."""

import struct

import klayout.db as db
import pytest

from conftest import write_gds
from zutile.layout import LAYERS, CellBuilder, Column, LayoutError


@pytest.fixture
def b(tpl):
    return CellBuilder(tpl, "zt_test_5", 5)  # 2.40 um wide


def test_off_grid_coordinate(b):
    with pytest.raises(LayoutError, match="0.0025 um is off the 0.005 um grid"):
        b.rect("Activ", 0.0025, 0.6, 0.5, 1.0)


@pytest.mark.parametrize("x0, x1", [(0.085, 1.0), (1.0, 2.315)])
def test_metal1_past_side_margin(b, x0, x1):
    with pytest.raises(LayoutError, match="within 0.09 um of a side"):
        b.m1(x0, 1.0, x1, 1.5)


@pytest.mark.parametrize("x0, x1", [(0.09, 1.0), (1.0, 2.31)])
def test_metal1_at_side_margin(b, x0, x1):
    b.m1(x0, 1.0, x1, 1.5)


@pytest.mark.parametrize("sites", [0, 80, -1])
def test_sites_out_of_range(tpl, sites):
    with pytest.raises(LayoutError, match=f"zt_test: {sites} sites; a row cell has 1 to 79"):
        CellBuilder(tpl, "zt_test", sites)


@pytest.mark.parametrize("sites", [1, 79])
def test_sites_in_range(tpl, sites):
    assert CellBuilder(tpl, "zt_test", sites).width == pytest.approx(sites * 0.48)


def test_unknown_layer(b):
    with pytest.raises(LayoutError, match="unknown layer nokit"):
        b.rect("nokit", 0, 0, 1, 1)


def test_empty_box(b):
    with pytest.raises(LayoutError, match="empty Metal1 box"):
        b.rect("Metal1", 1.0, 1.0, 1.0, 2.0)


def test_strap_to_unknown_rail(b):
    with pytest.raises(LayoutError, match="no rail called VNOKIT"):
        b.strap_to_rail(Column(1.0, 0.6, 1.5, 0.9, 1.1), "VNOKIT")


def _gds_dates(data: bytes) -> list[tuple[int, ...]]:
    """The 12 date words of every BGNLIB and BGNSTR record of a GDS stream."""
    dates, i = [], 0
    while i + 4 <= len(data):
        size, kind = struct.unpack(">HH", data[i:i + 4])
        if kind in (0x0102, 0x0502):
            dates.append(struct.unpack(">12h", data[i + 4:i + 28]))
        if size == 0:
            break
        i += size
    return dates


def test_write_is_byte_stable(tpl, tmp_path):
    paths = []
    for sub in ("a", "b"):
        cell = CellBuilder(tpl, "zt_test_2", 2)
        cell.rails()
        cell.wells()
        cell.psd_band()
        paths.append(cell.write(tmp_path / sub / "zt_test_2.gds"))
    one, two = (p.read_bytes() for p in paths)
    assert one == two
    dates = _gds_dates(one)
    assert len(dates) == 2 and all(d == (0,) * 12 for d in dates)
    assert not list(tmp_path.rglob("*.part"))


# -- place(): a device's Activ must fit its band --
def _device(tmp_path, height: float):
    """A one-gate device GDS: Activ 1.05 wide and height tall, two contact columns."""
    return write_gds(tmp_path / "dev.gds", "dev", {
        "Activ": [(0, 0, 1.05, height)],
        "GatPoly": [(0.30, -0.18, 0.75, height + 0.18)],
        "Metal1": [(0.02, 0.05, 0.28, height - 0.05), (0.77, 0.05, 1.03, height - 0.05)]})


@pytest.mark.parametrize("pmos, height", [(False, 1.00), (True, 1.40)])
def test_device_fills_its_band(b, tmp_path, pmos, height):
    placed = b.place("XM", _device(tmp_path, height), 0.60, pmos=pmos)
    bottom, top = (2.80, 4.20) if pmos else (0.56, 1.56)
    assert placed.activ[1] == pytest.approx(bottom) and placed.activ[3] == pytest.approx(top)
    assert len(placed.gates) == 1 and len(placed.columns) == 2


@pytest.mark.parametrize("pmos, height", [(False, 1.005), (True, 1.405)])
def test_device_past_its_band(b, tmp_path, pmos, height):
    with pytest.raises(LayoutError, match=("PMOS" if pmos else "NMOS") + " wider than its band"):
        b.place("XM", _device(tmp_path, height), 0.60, pmos=pmos)


def test_device_without_activ(b, tmp_path):
    gds = write_gds(tmp_path / "noact.gds", "dev", {"GatPoly": [(0.3, 0, 0.75, 1.0)]})
    with pytest.raises(LayoutError, match=f"{gds}: device has no Activ"):
        b.place("XM", gds, 0.60, pmos=False)


def test_device_columns_do_not_match_gates(b, tmp_path):
    gds = write_gds(tmp_path / "odd.gds", "dev", {"Activ": [(0, 0, 1.05, 1.0)],
                                                   "GatPoly": [(0.30, -0.18, 0.75, 1.18)],
                                                   "Metal1": [(0.02, 0.05, 0.28, 0.95)]})
    with pytest.raises(LayoutError, match="1 gates but 1 contact columns"):
        b.place("XM", gds, 0.60, pmos=False)


# -- gate_comb(): multi-finger gates joined between the bands --
def _multi(tmp_path, name: str, gates: int, pitch: float, length: float):
    """A device GDS with `gates` gates of the given pitch and length, Activ 1.0 tall."""
    width = 0.30 + gates * pitch
    return write_gds(tmp_path / f"{name}.gds", "dev", {
        "Activ": [(0, 0, width, 1.0)],
        "GatPoly": [(0.34 + k * pitch, -0.18, 0.34 + k * pitch + length, 1.18)
                    for k in range(gates)],
        "Metal1": [(0.02 + k * pitch, 0.05, 0.28 + k * pitch, 0.95) for k in range(gates + 1)]})


def test_gate_comb_joins_drifting_gates(b, tmp_path):
    mn = b.place("XMN", _multi(tmp_path, "n", 2, 0.83, 0.45), 0.30, pmos=False)
    mp = b.place("XMP", _multi(tmp_path, "p", 2, 0.78, 0.40), 0.30, pmos=True)
    left, right = b.gate_comb(mn, mp, 1.95, 2.25)
    assert (left, right) == (pytest.approx(0.64), pytest.approx(1.92))
    poly = db.Region(b.cell.shapes(b.layout.layer(5, 0))).merged()
    assert poly.count() == 1


def test_gate_comb_refuses_unequal_finger_counts(b, tmp_path):
    mn = b.place("XMN", _multi(tmp_path, "n", 2, 0.83, 0.45), 0.30, pmos=False)
    mp = b.place("XMP", _multi(tmp_path, "p", 3, 0.78, 0.40), 0.30, pmos=True)
    with pytest.raises(LayoutError, match="XMN has 2 gates, XMP 3"):
        b.gate_comb(mn, mp, 1.95, 2.25)


# -- double height (zt_mbff4_1) --
@pytest.mark.parametrize("rows", [0, 3])
def test_rows_other_than_one_or_two_refused(tpl, rows):
    with pytest.raises(LayoutError, match=f"zt_test: {rows} rows"):
        CellBuilder(tpl, "zt_test", 5, rows=rows)


def _boxes(b, layer):
    idx = b.layout.find_layer(*LAYERS[layer])
    region = db.Region(b.cell.begin_shapes_rec(idx)).merged()
    return sorted((round(x.left * 0.001, 3), round(x.bottom * 0.001, 3),
                   round(x.right * 0.001, 3), round(x.top * 0.001, 3))
                  for x in region.each() for x in [x.bbox()])


def test_double_height_frame(tpl):
    """VSS on both edges, VDD in the middle; NWell and pSD of the lower row and their
    mirror about y = 4.62 (merged); ThickGateOx the whole box. Values by hand from the
    committed template: NWell 2.18 to 4.92, mirror 4.32 to 7.06; pSD 2.40 to 4.78,
    mirror 4.46 to 6.84."""
    b = CellBuilder(tpl, "zt_test", 5, rows=2)
    b.frame()
    assert b.height == 9.24
    assert b.pins == {"VSS": [(0, -0.22, 2.4, 0.22), (0, 9.02, 2.4, 9.46)],
                      "VDD": [(0, 4.4, 2.4, 4.84)]}
    assert _boxes(b, "NWell") == [(0, 2.18, 2.4, 7.06)]
    assert _boxes(b, "pSD") == [(0, 2.4, 2.4, 6.84)]
    assert _boxes(b, "ThickGateOx") == [(0, 0, 2.4, 9.24)]
    labels = sorted((s.text.string, round(s.text.trans.disp.y * 0.001, 3)) for s in
                    b.cell.shapes(b.layout.find_layer(*LAYERS["Metal1.text"])).each()
                    if s.is_text())
    assert labels == [("VDD", 4.62), ("VSS", 0.0), ("VSS", 9.24)]


def test_single_height_frame_unchanged(tpl):
    b = CellBuilder(tpl, "zt_test", 5)
    b.frame()
    assert b.height == 4.62
    assert b.pins == {"VSS": [(0, -0.22, 2.4, 0.22)], "VDD": [(0, 4.4, 2.4, 4.84)]}
    assert _boxes(b, "NWell") == [(0, 2.18, 2.4, 4.92)]
