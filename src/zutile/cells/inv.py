"""zt_inv_1: Y = !A on one gate column (the FO4 reference inverter).

Left contact column to the rails, gate in the middle, right column is Y. The A pin is a
Metal1 bar over the gate contact that crosses the Metal2 tracks of sites 0 and 1; the Y
pin is the drain strap with a bar over the tracks of sites 3 and 4 (R2.5).
"""

from __future__ import annotations

from ..layout import M1_EDGE_UM, CellBuilder, Placed
from ..schematic import Schematic
from ..template import RowTemplate

SITES = 5
ACTIV_X = 0.60  # both devices' Activ start here, so their gates share a left edge
GATE_YC = 2.10  # gate contact centre: between the NMOS and PMOS bands
PIN_HALF = 0.15  # pin bars are 0.30 tall: a Via1 (0.19) with its Metal1 enclosure


def one_column(b: CellBuilder, nmos: tuple[str, str], pmos: tuple[str, str],
               x: float = ACTIV_X) -> tuple[Placed, Placed, tuple]:
    """An inverter on one gate column at x: (name, GDS) of each device, gates joined,
    gate contact on the left between the bands, sources strapped to the rails.

    Returns both placed devices and the gate contact's Metal1 box.
    """
    mn = b.place(nmos[0], nmos[1], x, pmos=False)
    mp = b.place(pmos[0], pmos[1], x, pmos=True)
    # Join the two gates with GatPoly the width of the shorter one, left edges aligned.
    (ng0, _, ng1, ng_top), (_, pg_bot, pg1, _) = mn.gates[0], mp.gates[0]
    b.rect("GatPoly", ng0, ng_top, min(ng1, pg1), pg_bot)
    contact = b.gate_contact(mn.activ[0], GATE_YC, ng0)
    b.strap_to_rail(mn.columns[0], "VSS")
    b.strap_to_rail(mp.columns[0], "VDD")
    return mn, mp, contact


def build_inv_1(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int = SITES
                ) -> CellBuilder:
    b = CellBuilder(tpl, sch.name, sites)
    b.frame()
    mn, mp, contact = one_column(b, ("XMN", devices["XMN"]), ("XMP", devices["XMP"]))
    # A: the gate contact's Metal1 widened over the first two Metal2 tracks.
    b.pin("A", M1_EDGE_UM, GATE_YC - PIN_HALF, contact[2], GATE_YC + PIN_HALF)
    # Y: drain strap from NMOS to PMOS, and a bar over the last two tracks.
    dn, dp = mn.columns[1], mp.columns[1]
    x0, x1 = min(dn.m1_x0, dp.m1_x0), max(dn.m1_x1, dp.m1_x1)
    b.pin("Y", x0, dn.y0, x1, dp.y1)
    b.pin("Y", x0, GATE_YC - PIN_HALF, b.width - M1_EDGE_UM, GATE_YC + PIN_HALF)
    return b
