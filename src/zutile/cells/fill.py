"""zt_fill_1, zt_fill_2: filler with the rails, ThickGateOx, NWell and pSD, no devices.

Every gap in a row is filled, so no row shows a bare edge of NWell or ThickGateOx
(NW.c1, TGO.e; design review F1).
"""

from __future__ import annotations

from ..layout import CellBuilder
from ..schematic import Schematic
from ..template import RowTemplate


def build(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int | None = None
          ) -> CellBuilder:
    b = CellBuilder(tpl, sch.name, sites)
    b.frame()
    return b
