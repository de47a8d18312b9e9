"""CellBuilder: draw a zt_hv leaf cell with klayout.db (requirements R1.2, R2, R3).

The builder lays the template's rails, ThickGateOx, NWell and pSD over the whole cell,
places flattened copies of the Magic devices (their Activ, GatPoly, Cont and Metal1 only;
the template's bands replace the devices' own well and implant shapes), and draws the
GatPoly, Cont and Metal1 wiring and the Metal1 pins that a cell module asks for.
All coordinates are um from the cell's lower-left corner (the VSS rail's centre line).
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .template import RowTemplate

# The kit's layer numbers (layer, datatype), named as in the layout rules manual.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

CONT_UM = 0.16  # Cnt.a
CONT_SPACE_UM = 0.18  # Cnt.b
CONT_POLY_ENC_UM = 0.07  # Cnt.d: GatPoly around Cont
M1_CONT_ENC_UM = 0.05  # M1.c1: Metal1 around Cont on two opposite sides
M1_MIN_UM = 0.16  # M1.a
M1_SPACE_UM = 0.18  # M1.b
M1_EDGE_UM = M1_SPACE_UM / 2  # Metal1 stays this far from a side: two cells abut with M1.b


class LayoutError(ValueError):
    """A shape that cannot be drawn as asked: off grid, outside the cell, unknown layer."""


def read_top(gds: str | Path, error: type[Exception]) -> tuple[db.Layout, db.Cell]:
    """Read a GDS that must hold one top cell; raise `error` naming the file otherwise."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
        top = layout.top_cell()
    except RuntimeError as exc:
        raise error(f"{gds}: not a GDS with one top cell: {exc}") from exc
    if top is None:
        raise error(f"{gds}: no top cell")
    return layout, top


@dataclass
class Column:
    """One source/drain contact column of a placed device."""

    x: float  # centre
    y0: float  # Metal1 strip bottom
    y1: float  # Metal1 strip top
    m1_x0: float
    m1_x1: float


@dataclass
class Placed:
    """A device as placed: its Activ box, gate stripes and contact columns, left to right."""

    name: str
    activ: tuple[float, float, float, float]
    gates: list[tuple[float, float, float, float]] = field(default_factory=list)
    columns: list[Column] = field(default_factory=list)


class CellBuilder:
    """A cell one row high, or with rows=2 two rows high (VSS / VDD / VSS): the upper row
    is the lower one flipped about the middle VDD rail, on SITE site2_name (*zutile —
    architecture*, section 4), so that it abuts single-height cells in both rows of a row
    pair whose bottom row has VSS at its bottom."""

    def __init__(self, tpl: RowTemplate, name: str, sites: int, rows: int = 1):
        if sites <= 0 or sites > tpl.max_cell_sites:
            raise LayoutError(f"{name}: {sites} sites; a row cell has 1 to {tpl.max_cell_sites}")
        if rows not in (1, 2):
            raise LayoutError(f"{name}: {rows} rows; a cell is one or two rows high")
        self.tpl = tpl
        self.name = name
        self.sites = sites
        self.rows = rows
        self.width = tpl.width_um(sites)
        self.height = tpl.height_um if rows == 1 else tpl.height2_um
        self.layout = db.Layout()
        self.layout.dbu = tpl.dbu
        self.cell = self.layout.create_cell(name)
        self._layer = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pins: dict[str, list[tuple[float, float, float, float]]] = {}

    # -- primitives --
    def _dbu(self, um: float) -> int:
        n = um / self.tpl.mfg_um
        if abs(n - round(n)) > 1e-6:
            raise LayoutError(f"{self.name}: {um} um is off the {self.tpl.mfg_um} um grid")
        return self.tpl.to_dbu(um)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if layer not in self._layer:
            raise LayoutError(f"{self.name}: unknown layer {layer}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        box = db.Box(self._dbu(x0), self._dbu(y0), self._dbu(x1), self._dbu(y1))
        self.cell.shapes(self._layer[layer]).insert(box)

    def m1(self, x0: float, y0: float, x1: float, y1: float) -> None:
        """A Metal1 wire, kept off the side edges where it would meet a neighbour's."""
        if x0 < M1_EDGE_UM - 1e-9 or x1 > self.width - M1_EDGE_UM + 1e-9:
            raise LayoutError(f"{self.name}: Metal1 ({x0}..{x1}) within {M1_EDGE_UM} um "
                              "of a side")
        self.rect("Metal1", x0, y0, x1, y1)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A signal pin: Metal1 drawn, with its pin shape and a text label on Metal1."""
        self.m1(x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((x0, y0, x1, y1))
        self._label(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def _label(self, net: str, x: float, y: float) -> None:
        text = db.Text(net, db.Trans(db.Point(self._dbu(round(x / self.tpl.mfg_um) *
                                                        self.tpl.mfg_um),
                                              self._dbu(round(y / self.tpl.mfg_um) *
                                                        self.tpl.mfg_um))))
        self.cell.shapes(self._layer["Metal1.text"]).insert(text)

    # -- template bands --
    def rails(self) -> None:
        """VSS on the bottom edge and VDD on the top edge, edge to edge, labelled (R2.2);
        in a double-height cell VSS again on the top edge, VDD in the middle."""
        t, half = self.tpl, self.tpl.rail_width_um / 2
        for k, net in enumerate(("VSS", "VDD", "VSS")[:self.rows + 1]):
            yc = round(k * t.height_um, 6)
            self.rect("Metal1", 0, yc - half, self.width, yc + half)
            self.rect("Metal1.pin", 0, yc - half, self.width, yc + half)
            self.pins.setdefault(net, []).append((0, yc - half, self.width, yc + half))
            self._label(net, self.width / 2, yc)

    def _band(self, layer: str, y0: float, y1: float) -> None:
        """A full-width band of the lower row and, in a double-height cell, its mirror
        about the middle rail for the upper row."""
        self.rect(layer, 0, y0, self.width, y1)
        if self.rows == 2:
            h2 = self.tpl.height2_um
            self.rect(layer, 0, round(h2 - y1, 6), self.width, round(h2 - y0, 6))

    def wells(self) -> None:
        """ThickGateOx over the cell box and NWell over the upper band, full width (R2.3)."""
        t = self.tpl
        self.rect("ThickGateOx", 0, 0, self.width, self.height)
        self._band("NWell", t.nwell_bottom_um, t.height_um + t.nwell_over_top_um)

    def psd_band(self) -> None:
        """pSD over the PMOS band, full width: every logic and fill cell carries it."""
        self._band("pSD", self.tpl.psd_bottom_um, self.tpl.psd_top_um)

    def frame(self) -> None:
        """Rails, wells and the pSD band: what every logic and fill cell draws first."""
        self.rails()
        self.wells()
        self.psd_band()

    # -- devices --
    def place(self, name: str, gds: str | Path, x: float, pmos: bool) -> Placed:
        """Copy a Magic device's Activ, GatPoly, Cont and Metal1 with its Activ at x.

        NMOS Activ sits on the bottom of its band (short VSS straps), PMOS Activ on the
        top of its band (short VDD straps); the space between is left for gate contacts.
        """
        src, top = read_top(gds, LayoutError)
        activ_idx = src.find_layer(*LAYERS["Activ"])
        if activ_idx is None or top.bbox_per_layer(activ_idx).empty():
            raise LayoutError(f"{gds}: device has no Activ")
        abox = top.bbox_per_layer(activ_idx)
        t = self.tpl
        if pmos:
            y_top = t.pmos_activ_top_um
            dy = self._dbu(y_top) - abox.top
            if self._dbu(t.pmos_activ_bottom_um) > abox.bottom + dy:
                raise LayoutError(f"{name}: PMOS wider than its band")
        else:
            dy = self._dbu(t.nmos_activ_bottom_um) - abox.bottom
            if abox.top + dy > self._dbu(t.nmos_activ_top_um):
                raise LayoutError(f"{name}: NMOS wider than its band")
        dx = self._dbu(x) - abox.left
        shift = db.Trans(dx, dy)
        um = self.tpl.dbu
        boxes: dict[str, list[db.Box]] = {}
        for lname in DEVICE_LAYERS:
            idx = src.find_layer(*LAYERS[lname])
            if idx is None:
                continue
            for shape in top.shapes(idx).each():
                if not shape.is_box():
                    raise LayoutError(f"{gds}: non-box shape on {lname}")
                box = shape.box.transformed(shift)
                self.cell.shapes(self._layer[lname]).insert(box)
                boxes.setdefault(lname, []).append(box)
        a = abox.transformed(shift)
        placed = Placed(name, (a.left * um, a.bottom * um, a.right * um, a.top * um))
        for g in sorted(boxes.get("GatPoly", []), key=lambda b: b.left):
            placed.gates.append((g.left * um, g.bottom * um, g.right * um, g.top * um))
        for m in sorted(boxes.get("Metal1", []), key=lambda b: b.left):
            placed.columns.append(Column(m.center().x * um, m.bottom * um, m.top * um,
                                         m.left * um, m.right * um))
        if len(placed.columns) != len(placed.gates) + 1:
            raise LayoutError(f"{name}: {len(placed.gates)} gates but "
                              f"{len(placed.columns)} contact columns in {gds}")
        return placed

    def gate_contact(self, x0: float, yc: float, x1: float | None = None) -> tuple:
        """A GatPoly pad with one Cont and its Metal1, Cont centred at (x0 + 0.15, yc).

        Returns the Metal1 box drawn over the contact.
        """
        half = CONT_UM / 2
        pad = half + CONT_POLY_ENC_UM
        cx = round(x0 + pad, 6)
        self.rect("GatPoly", x0, yc - pad, x1 if x1 is not None else cx + pad, yc + pad)
        self.rect("Cont", cx - half, yc - half, cx + half, yc + half)
        box = (cx - half - M1_CONT_ENC_UM, yc - half - M1_CONT_ENC_UM,
               cx + half + M1_CONT_ENC_UM, yc + half + M1_CONT_ENC_UM)
        self.m1(*box)
        return box

    def gate_comb(self, mn: Placed, mp: Placed, y0: float, y1: float) -> tuple[float, float]:
        """Join every gate of a multi-finger NMOS and PMOS with GatPoly between the bands.

        NMOS and PMOS fingers differ in length (Gat.a3, Gat.a4), so their gates drift apart
        finger by finger; each stripe is carried into a bar from y0 to y1 instead of being
        drawn straight through. Returns the bar's left and right x.
        """
        if len(mn.gates) != len(mp.gates):
            raise LayoutError(f"{self.name}: {mn.name} has {len(mn.gates)} gates, "
                              f"{mp.name} {len(mp.gates)}")
        for g0, _, g1, top in mn.gates:
            self.rect("GatPoly", g0, top, g1, y1)
        for g0, bottom, g1, _ in mp.gates:
            self.rect("GatPoly", g0, y0, g1, bottom)
        left = min(g[0] for g in mn.gates + mp.gates)
        right = max(g[2] for g in mn.gates + mp.gates)
        self.rect("GatPoly", left, y0, right, y1)
        return left, right

    def strap_to_rail(self, col: Column, net: str) -> None:
        """Metal1 from a contact column to its rail (VSS below, VDD above)."""
        if net == "VSS":
            self.m1(col.m1_x0, 0, col.m1_x1, col.y1)
        elif net == "VDD":
            self.m1(col.m1_x0, col.y0, col.m1_x1, self.tpl.height_um)
        else:
            raise LayoutError(f"{self.name}: no rail called {net}")

    # -- output --
    def write(self, path: str | Path) -> Path:
        """Write GDS through a temporary name: a failed write keeps the last good file."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.gds2_write_timestamps = False  # so two builds give the same bytes
        tmp = path.with_suffix(".gds.part")
        self.layout.write(str(tmp), opts)
        os.replace(tmp, path)
        return path
