"""zutile.layout.LAYERS and the built pins agree with the kit's own KLayout layer table.

The builder, the LEF reader and conftest all read LAYERS, so a wrong number there passes
every other test; here the numbers come from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
sg13g2.lyp, by layer name and purpose (Metal1.drawing, Metal1.pin, Metal1.text).
"""

from __future__ import annotations

import os
import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from conftest import lef_of, lef_pins
from zutile.layout import LAYERS

KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GRID_UM = 0.005


class KitMapError(ValueError):
    """The kit's layer file is missing, not a layer-properties file, or names no layer."""


def kit_layers(path: Path) -> dict[str, tuple[int, int]]:
    """Layer name ("Metal1.pin") to (layer, datatype), read from a KLayout .lyp file."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as exc:
        raise KitMapError(f"{path}: {exc}") from exc
    layers: dict[str, tuple[int, int]] = {}
    for prop in root.iter("properties"):
        name = (prop.findtext("name") or "").strip()
        # A source may carry a layout index ("8/2@1"); the numbers come first.
        m = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", prop.findtext("source") or "")
        if not name or not m:
            continue
        numbers = (int(m[1]), int(m[2]))
        if layers.setdefault(name, numbers) != numbers:
            raise KitMapError(f"{path}: {name} named twice with other numbers")
    if not layers:
        raise KitMapError(f"{path}: names no layer")
    return layers


def kit_name(key: str) -> str:
    """The kit's name of a LAYERS key: "Metal1" is Metal1.drawing, "Metal1.pin" stays."""
    return key if "." in key else f"{key}.drawing"


def mismatches(table: dict[str, tuple[int, int]],
               kit: dict[str, tuple[int, int]]) -> dict[str, tuple]:
    """Each key whose numbers differ from the kit's, or that the kit does not name."""
    return {k: (v, kit.get(kit_name(k))) for k, v in table.items() if kit.get(kit_name(k)) != v}


@pytest.fixture(scope="session")
def kit_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's layer table is needed"
    return Path(root) / KIT_LYP


@pytest.fixture(scope="session")
def kit(kit_file) -> dict[str, tuple[int, int]]:
    return kit_layers(kit_file)


def test_every_layer_matches_the_kit(kit):
    """Every LAYERS key has the kit's (layer, datatype) for its name and purpose."""
    assert mismatches(LAYERS, kit) == {}


def test_a_layer_the_kit_does_not_name_fails(kit):
    """A key the kit does not name, or names with other numbers, is a mismatch."""
    assert mismatches({"Metal9": (8, 0), "Metal1.pin": (16, 2)}, kit) == {
        "Metal9": ((8, 0), None), "Metal1.pin": ((16, 2), (8, 2))}


@pytest.mark.parametrize("damage", ["missing", "empty", "cut in half", "no layers"])
def test_reader_refuses_a_missing_or_garbled_file(kit_file, tmp_path, damage):
    """A missing, empty, cut or layerless copy of the kit file raises KitMapError."""
    copy = Path(shutil.copyfile(kit_file, tmp_path / "sg13g2.lyp"))
    text = copy.read_text()
    if damage == "missing":
        copy.unlink()
    else:
        copy.write_text({"empty": "", "cut in half": text[:len(text) // 2],
                         "no layers": re.sub(r"<source>[^<]*</source>", "", text)}[damage])
    with pytest.raises(KitMapError):
        kit_layers(copy)


def _rects(region: db.Region, dbu: float) -> set[tuple[float, ...]]:
    """The merged region as horizontal strips, in um rounded to 5 nm."""
    strips = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return {tuple(round(round(v * dbu / GRID_UM) * GRID_UM, 3)
                  for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox() for p in strips.each())}


def test_built_pins_on_the_kit_pin_layer_match_the_lef(built, tpl, kit):
    """zt_inv_1's shapes on the kit's Metal1 pin layer, named by the kit's Metal1 text,
    cover per pin the same area as the LEF PIN rectangles; a supply's also take the kit's
    Metal1 drawing joined to them (the source straps; *zutile — architecture*, section 6)."""
    layout = db.Layout()
    layout.read(str(built / "zt_inv_1.gds"))
    top = layout.cell("zt_inv_1")
    pin_idx = layout.find_layer(*kit["Metal1.pin"])
    text_idx = layout.find_layer(*kit["Metal1.text"])
    assert pin_idx is not None and text_idx is not None, "no shapes on the kit's Metal1 pin/text"
    labels = [s.text for s in top.shapes(text_idx).each() if s.is_text()]
    drawn: dict[str, db.Region] = {}
    for shape in top.shapes(pin_idx).each():
        box = shape.bbox()
        names = {t.string for t in labels if box.contains(t.trans.disp.to_p())}
        assert len(names) == 1, f"pin shape {box} carries labels {sorted(names)}"
        drawn.setdefault(names.pop(), db.Region()).insert(box)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit["Metal1.drawing"]))).merged()
    for supply in ("VDD", "VSS"):
        drawn[supply] = drawn[supply] + metal.interacting(drawn[supply])
    lef = {}
    for pin, rects in lef_pins(lef_of(built, "zt_inv_1", tpl)).items():
        region = db.Region()
        for r in rects:
            region.insert(db.Box(*(round(v / layout.dbu) for v in r)))
        lef[pin] = _rects(region, layout.dbu)
    assert {p: _rects(r, layout.dbu) for p, r in drawn.items()} == lef
    assert set(lef) == {"A", "Y", "VDD", "VSS"}
