"""Bad and borderline input across the modules: each case was first a listed miss
(a failing test kept in) and passes since its module was mended.
"""

import klayout.db as db
import pytest

from conftest import (ROOT, TAP, cell_gds, fake_magic, spec_with, write_gds, write_spice,
                      write_verilog)
from zutile import cellgen, devices, schematic, template, views
from zutile.cellgen import CellGenError
from zutile.devices import DeviceError, DeviceSpec
from zutile.layout import CellBuilder, LayoutError
from zutile.schematic import SchematicError
from zutile.template import TemplateError
from zutile.views import ViewError


# -- zutile.template --
def test_section_that_is_not_a_table():
    # A section that is not a table (`row = 5`) is refused with its name.
    data = spec_with()
    data["row"] = 5
    with pytest.raises(TemplateError, match="row"):
        template.from_dict(data)


def test_track_offset_error_names_its_key():
    # The error names the offset key that is wrong, not a pattern of keys.
    with pytest.raises(TemplateError, match=r"row\.m2_track_offset_um"):
        template.from_dict(spec_with({"row.m2_track_offset_um": 0.48}))


def test_template_not_utf8(tmp_path):
    # Bytes that are not UTF-8 give an error that names the file.
    bad = tmp_path / "row_template.toml"
    bad.write_bytes(b"[grid]\nmfg_um = 0.005 # \xff\xfe\n")
    with pytest.raises(TemplateError, match="row_template.toml"):
        template.load(bad)


# -- zutile.schematic --
def test_leading_continuation_names_the_file(tmp_path):
    # A continuation line with nothing before it names the file and line.
    path = tmp_path / "zt_x.spice"
    path.write_text("+ w=1.0u\n.subckt zt_x A\n.ends\n")
    with pytest.raises(SchematicError, match=f"{path}:1"):
        schematic.read(path)


def test_bare_number_is_spice_metres(tmp_path):
    # A bare number is metres, as ngspice and the kit's LVS readers take it.
    path = write_spice(tmp_path, "XMN Y A VSS VSS sg13_hv_nmos w=1e-6 l=0.45e-6")
    dev = schematic.read(path).devices[0]
    assert (dev.w_um, dev.l_um) == (1.0, 0.45)


def test_two_devices_of_one_name(tmp_path):
    # Two devices of one name would leave one out of the layout (devices are keyed
    # by name), so the schematic is refused at the second.
    path = write_spice(tmp_path, "XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u",
                       "XMN Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u")
    with pytest.raises(SchematicError, match=f"{path}:4"):
        schematic.read(path)


def test_schematic_not_utf8(tmp_path):
    path = tmp_path / "zt_x.spice"
    path.write_bytes(b"* zt_x \xff\n.subckt zt_x A\n.ends\n")
    with pytest.raises(SchematicError, match="zt_x.spice"):
        schematic.read(path)


@pytest.mark.parametrize("old, new, line", [
    ("l=0.45u", "l=0.445u", 4),   # NMOS under Gat.a3 (devices.nmos_l_min_um 0.45)
    ("l=0.40u", "l=0.395u", 5),   # PMOS under Gat.a4 (devices.pmos_l_min_um 0.40)
    ("w=1.0u", "w=0.295u", 4),    # under devices.w_min_um 0.30
])
def test_schematic_device_under_template_minimum(tmp_path, device_dir, old, new, line):
    # The template's least sizes (Gat.a3, Gat.a4, devices.w_min_um) hold for every
    # schematic device; Magic would otherwise draw whatever it makes of the size.
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "spec").mkdir()
    (root / "spec" / "row_template.toml").write_text(
        (ROOT / "spec" / "row_template.toml").read_text())
    sch = (ROOT / "cells" / "zt_inv_1.spice").read_text().replace(old, new)
    (root / "cells" / "zt_inv_1.spice").write_text(sch)
    with pytest.raises((SchematicError, CellGenError), match=f"zt_inv_1.spice:{line}"):
        cellgen.build_cells(["zt_inv_1"], root, tmp_path / "gds", device_dir)


@pytest.mark.parametrize("new, why", [
    ("w=1.45u l=0.45u ng=5", "under the least"),      # 0.29 um fingers, 10 nm under 0.30
    ("w=4.0u l=0.45u ng=3", "off the 0.005 um grid"),  # 1.3333 um fingers
])
def test_schematic_finger_off_limits(tmp_path, device_dir, new, why):
    # The kit's models take w over all ng fingers; Magic draws one finger's width, so
    # each finger must keep devices.w_min_um and the grid.
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "spec").mkdir()
    (root / "spec" / "row_template.toml").write_text(
        (ROOT / "spec" / "row_template.toml").read_text())
    sch = (ROOT / "cells" / "zt_clkbuf_4.spice").read_text()
    assert "w=4.0u l=0.45u ng=5" in sch
    (root / "cells" / "zt_clkbuf_4.spice").write_text(sch.replace("w=4.0u l=0.45u ng=5", new))
    with pytest.raises(CellGenError, match=f"zt_clkbuf_4.spice:10: XMN2 .*{why}"):
        cellgen.build_cells(["zt_clkbuf_4"], root, tmp_path / "gds", device_dir)


def test_finger_width_at_the_least_is_taken(tmp_path):
    # 1.5 um over five fingers: 0.30 um each, exactly devices.w_min_um.
    sch = (ROOT / "cells" / "zt_clkbuf_4.spice").read_text().replace(
        "w=4.0u l=0.45u ng=5", "w=1.5u l=0.45u ng=5")
    path = tmp_path / "zt_clkbuf_4.spice"
    path.write_text(sch)
    parsed = schematic.read(path)
    cellgen.check_sizes(parsed, template.load(ROOT / "spec" / "row_template.toml"))
    assert cellgen.device_specs(parsed)["XMN2"].w_um == 0.3


# -- zutile.devices --
def test_magic_8_30_is_not_8_3(tmp_path):
    # Only Magic 8.3 itself is accepted, not 8.30.
    magic = fake_magic(tmp_path / "bin", "8.30.0", "exit 1")
    with pytest.raises(DeviceError, match="Magic 8.3 is needed"):
        devices.generate([DeviceSpec("sg13_hv_nmos", 1.0, 0.45, 1)], tmp_path, magic=magic)


def test_cache_key_of_wide_device():
    # Sizes go to the cache key and to Magic with all their digits on the 5 nm grid.
    wide = DeviceSpec("sg13_hv_nmos", 1000.005, 0.45, 1)
    assert devices.cache_key(wide, "kit", "8.3.0") != \
        devices.cache_key(DeviceSpec("sg13_hv_nmos", 1000.0, 0.45, 1), "kit", "8.3.0")


# -- zutile.layout --
def test_place_garbled_device_gds(tpl, tmp_path):
    # A garbled device GDS is a LayoutError that names the file.
    bad = tmp_path / "dev.gds"
    bad.write_text("nokit\n")
    with pytest.raises(LayoutError, match="dev.gds"):
        CellBuilder(tpl, "zt_test_5", 5).place("XM", bad, 0.6, pmos=False)


# -- zutile.views --
def test_pin_shape_without_metal1(tmp_path, tpl):
    # A pin shape with no Metal1 drawn under it would put metal in the LEF that is
    # not in the layout.
    gds = tmp_path / "zt_t.gds"
    boxes = {"ThickGateOx": [(0, 0, 0.96, 4.62)],
             "Metal1": [(0, -0.22, 0.96, 0.22), (0, 4.40, 0.96, 4.84)],
             "Metal1.pin": [(0, -0.22, 0.96, 0.22), (0, 4.40, 0.96, 4.84),
                            (0.09, 1.95, 0.88, 2.25)]}
    write_gds(gds, "zt_t", boxes, [("VSS", 0.48, 0), ("VDD", 0.48, 4.62), ("A", 0.4, 2.1)])
    with pytest.raises(ViewError, match="A"):
        views.lef_text(gds, write_verilog(tmp_path / "zt_t.v", "zt_t", {"A": "input"}),
                       tpl, TAP)


def test_cell_without_vss_pin(tmp_path, tpl):
    # A row cell without VSS (R2.2) gets no LEF.
    gds = cell_gds(tmp_path / "zt_t.gds", "zt_t", 0.48, rails=("VDD",))
    with pytest.raises(ViewError, match="VSS"):
        views.lef_text(gds, write_verilog(tmp_path / "zt_t.v", "zt_t", {}), tpl, TAP)


@pytest.mark.parametrize("kind", ["garbled", "two top cells"])
def test_unreadable_cell_gds(tmp_path, tpl, kind):
    # A garbled GDS, or one with two top cells, is a ViewError that names the file.
    gds = tmp_path / "zt_t.gds"
    if kind == "garbled":
        gds.write_text("nokit\n")
    else:
        write_gds(gds, "zt_t", {"ThickGateOx": [(0, 0, 0.48, 4.62)]})
        layout = db.Layout()
        layout.read(str(gds))
        layout.create_cell("zt_nokit")
        layout.write(str(gds))
    with pytest.raises(ViewError, match="zt_t.gds"):
        views.lef_text(gds, write_verilog(tmp_path / "zt_t.v", "zt_t", {}), tpl, TAP)
