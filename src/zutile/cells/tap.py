"""zt_tap_1: the row's only well ties, four sites wide, ties centred; also the end cap.

A P+ tie in its own pSD ties the substrate to VSS; an N+ tie in the NWell ties it to VDD
(R2.4). Ties sit 0.81 um in from each side, so a tap that ends a row keeps NW.e1 and
TGO.a at its bare edge (design review F1). No pSD in the upper band: the N+ tie needs none.
"""

from __future__ import annotations

from ..layout import CONT_UM, M1_CONT_ENC_UM, CellBuilder
from ..schematic import Schematic
from ..template import RowTemplate


def build(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int | None = None
          ) -> CellBuilder:
    b = CellBuilder(tpl, sch.name, tpl.tap_sites)
    b.rails()
    b.wells()
    x0 = round((b.width - tpl.tie_width_um) / 2, 6)
    x1 = round(x0 + tpl.tie_width_um, 6)
    xc = round((x0 + x1) / 2, 6)
    m = tpl.ptie_psd_margin_um
    for net, y0 in (("VSS", tpl.ptie_bottom_um), ("VDD", tpl.ntie_bottom_um)):
        y1 = round(y0 + tpl.tie_height_um, 6)
        yc = round((y0 + y1) / 2, 6)
        b.rect("Activ", x0, y0, x1, y1)
        if net == "VSS":
            b.rect("pSD", x0 - m, y0 - m, x1 + m, y1 + m)
        h = CONT_UM / 2
        b.rect("Cont", xc - h, yc - h, xc + h, yc + h)
        e = h + M1_CONT_ENC_UM
        if net == "VSS":
            b.m1(xc - e, 0, xc + e, yc + e)
        else:
            b.m1(xc - e, yc - e, xc + e, tpl.height_um)
    return b
