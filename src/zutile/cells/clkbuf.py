"""zt_clkbuf_4: X = A, the clock spine root: an input inverter and a five-finger output inverter.

Left to right: the input stage (one finger each, like zt_inv_1), whose drain strap is the
inner net N1, then the output stage, whose five gates are joined by a GatPoly comb between
the bands with its contact on the left, under the N1 wire. Output columns 1, 3 and 5 are X
and meet a Metal1 bar between the bands; columns 0, 2 and 4 go to the rails. The A pin
crosses the Metal2 tracks of sites 0 and 1; the X bar crosses those of sites 6 to 12 (R2.5).
"""

from __future__ import annotations

from ..layout import M1_EDGE_UM, CellBuilder
from ..schematic import Schematic
from ..template import RowTemplate
from .inv import GATE_YC, PIN_HALF, one_column

SITES = 14
STAGE2_X = 2.10   # the output NMOS's Activ: Act.b from the input stage, room for its contact
PMOS_SHIFT = 0.10  # the output PMOS starts this much further right, halving the gate drift


def build(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int = SITES
          ) -> CellBuilder:
    b = CellBuilder(tpl, sch.name, sites)
    b.frame()
    y0, y1 = GATE_YC - PIN_HALF, GATE_YC + PIN_HALF
    # Input stage: one gate column, as zt_inv_1.
    mn1, mp1, a_contact = one_column(b, ("XMN1", devices["XMN1"]), ("XMP1", devices["XMP1"]))
    b.pin("A", M1_EDGE_UM, y0, a_contact[2], y1)
    dn, dp = mn1.columns[1], mp1.columns[1]
    n1_x0 = min(dn.m1_x0, dp.m1_x0)
    b.m1(n1_x0, dn.y0, max(dn.m1_x1, dp.m1_x1), dp.y1)
    # Output stage: five fingers; the comb's contact sits left of the first gate.
    mn2 = b.place("XMN2", devices["XMN2"], STAGE2_X, pmos=False)
    mp2 = b.place("XMP2", devices["XMP2"], STAGE2_X + PMOS_SHIFT, pmos=True)
    comb_left, _ = b.gate_comb(mn2, mp2, y0, y1)
    n1_contact = b.gate_contact(mn2.activ[0], GATE_YC, comb_left)
    b.m1(n1_x0, y0, n1_contact[2], y1)
    outs = []
    for k, (cn, cp) in enumerate(zip(mn2.columns, mp2.columns)):
        if k % 2 == 0:
            b.strap_to_rail(cn, "VSS")
            b.strap_to_rail(cp, "VDD")
        else:
            b.pin("X", cn.m1_x0, cn.y0, cn.m1_x1, y1)
            b.pin("X", cp.m1_x0, y0, cp.m1_x1, cp.y1)
            outs += [cn, cp]
    b.pin("X", min(c.m1_x0 for c in outs), y0, max(c.m1_x1 for c in outs), y1)
    return b
