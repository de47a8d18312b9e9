"""zt_tgff_1: the transmission-gate flip-flop on shared-diffusion rows (zutile.diffusion).

Left to right, one gate column per finger, NMOS under PMOS:
  I2 | I1 I1 | Iiso | MTG | MK1 MK2 | Minv Minv || STGa | gap | STGb || SK1 SK2 | I3 I3 | I4 I4 I4
Clocks. ck (I2's output) runs in two GatPoly buses under the VSS rail and the VDD rail:
the NMOS gates on ck (MK1, STG) reach down to the lower one and the PMOS gates on ck (MTG,
SK1) up to the upper one, so ck needs no wire through the channel. ckb is the one Metal1
lane across the channel (LANE["ckb"]); its gates come up or down to it. I2's ck column is the
leftmost, outside that lane, and joins the buses and its NMOS and PMOS drains.
Data. Below the ckb lane each net's NMOS side runs on lanes n0, nB, nA; above it the PMOS
side on pA, pB, p0. A net crosses the ckb lane in GatPoly: through a gate it drives (ma
through Minv, mb through MK2, sa through I3), or a GatPoly bridge between two contact
columns (dn between Iiso and MTG; sa in the gap between the two slave TG fingers, where sa
is joined on n0 and p0 under and over mb's lanes nB and pB). Right of SK1, where the ckb
lane ends, sb and Q are plain straps.
Pins: CLK and D are Metal1 bars on lane nA, Q the two output straps and a bar on pA; each
crosses two or more Metal2 tracks (R2.5).
"""

from __future__ import annotations

from ..diffusion import (ENDCAP_UM, LINE_UM, PAD_UM, Finger, Row, draw_row, gate_line,
                         gate_pad, lane, riser)
from ..layout import CONT_UM, M1_CONT_ENC_UM, M1_EDGE_UM, CellBuilder, LayoutError
from ..schematic import Schematic
from ..template import RowTemplate

SITES = 37
GAT_D_UM = 0.07  # Gat.d: a comb stands this far above the Activ it crosses
BUS = (0.09, 0.25)  # lower ck bus; 0.09 from the edge, so a flipped row keeps Gat.b
NMOS_BOTTOM = 0.61  # bus top + Gat.b (0.18) + Gat.c (0.18): other gates' end caps clear it
PMOS_TOP = 4.01     # the same distance under the upper bus
# Metal1 lanes (centre y). n0/nB/nA: NMOS side; p0/pB/pA: PMOS side. 0.34 apart (M1.a +
# M1.b); nA and pA keep Cnt.e (0.14) between a gate contact and the widest Activ.
LANE = {"n0": 1.10, "nB": 1.44, "nA": 1.78, "ckb": 2.18, "pA": 2.59, "pB": 2.93,
        "p0": 3.27}
PIN_UP = 0.13    # a pin bar reaches this far above its lane's centre (0.21 with the lane)
TAB_X = 0.25     # the buses' contacts, left of the first Activ (Gat.d)
BUS_M1 = (0.48, 4.14)  # their Metal1, M1.b clear of the rails
# Gap between the chains: Act.b (0.21) at a break; 0.54 where the sa bridge stands (Cnt.e
# 0.14 on each side of its contacts).
BREAK_UM = 0.51
GAP_UM = 0.84
# (NMOS device, PMOS device) of each gate column, chain by chain.
CHAINS = [
    [("XI2N", "XI2P"), ("XI1N", "XI1P"), ("XI1N", "XI1P"), ("XISN", "XISP"),
     ("XMTN", "XMTP"), ("XMKN1", "XMKP1"), ("XMKN2", "XMKP2"), ("XMIN", "XMIP"),
     ("XMIN", "XMIP")],
    [("XSTN", "XSTP")],
    [("XSTN", "XSTP")],
    [("XSKN1", "XSKP1"), ("XSKN2", "XSKP2"), ("XS3N", "XS3P"), ("XS3N", "XS3P"),
     ("XI4N", "XI4P"), ("XI4N", "XI4P"), ("XI4N", "XI4P")],
]
# Inner nodes of the keepers' series stacks: no contact (chain index, column index).
BARE = {0: frozenset({6}), 3: frozenset({1})}
FIRST_COL = 0.62  # TAB_X + pad half + Gat.d (0.07) + the Activ end (0.15)


class Geometry:
    """Both rows as drawn: gate and column centres by name, Activ edges per gate."""

    def __init__(self, n: list[Row], p: list[Row]):
        self.n, self.p = n, p
        self.g = [x for r in n for x in r.gates]
        self.c = [x for r in n for x in r.cols]
        self.n_top = [y for r in n for y in r.y1]
        self.p_bottom = [y for r in p for y in r.y0]
        self.n_half = [f.l_um / 2 for r in n for f in r.fingers]
        self.p_half = [f.l_um / 2 for r in p for f in r.fingers]


def _rows(b: CellBuilder, sch: Schematic) -> Geometry:
    count: dict[str, int] = {}
    for chain in CHAINS:
        for pair in chain:
            for dev in pair:
                count[dev] = count.get(dev, 0) + 1
    for dev, k in count.items():
        if sch.device(dev).ng != k:
            raise LayoutError(f"{sch.path}: {dev} has ng={sch.device(dev).ng}; the layout "
                              f"draws {k} fingers")
    n_rows, p_rows, x = [], [], FIRST_COL
    gaps = [BREAK_UM, GAP_UM, BREAK_UM]
    for k, chain in enumerate(CHAINS):
        nf = [Finger(d, sch.device(d).l_um, sch.device(d).finger_um) for d, _ in chain]
        pf = [Finger(d, sch.device(d).l_um, sch.device(d).finger_um) for _, d in chain]
        bare = BARE.get(k, frozenset())
        n_rows.append(draw_row(b, x, nf, NMOS_BOTTOM, pmos=False, bare=bare))
        p_rows.append(draw_row(b, x, pf, PMOS_TOP, pmos=True, bare=bare))
        if k < len(gaps):
            x = round(n_rows[-1].cols[-1] + gaps[k], 6)
    return Geometry(n_rows, p_rows)


# -- drawing helpers (zutile.diffusion's, under the names this module had) ---------
_line, _pad, _riser, _lane_xy = gate_line, gate_pad, riser, lane


def _lane(b: CellBuilder, x0: float, x1: float, lane: str) -> None:
    _lane_xy(b, x0, x1, LANE[lane])


def _comb(b: CellBuilder, geo: "Geometry", k0: int, k1: int) -> None:
    """GatPoly joining gates k0 to k1 just above their NMOS Activ, across the columns
    between (Gat.d to their Activ); it merges with each gate's end cap."""
    y = round(max(geo.n_top[k0:k1 + 1]) + GAT_D_UM, 6)
    b.rect("GatPoly", round(geo.g[k0] - geo.n_half[k0], 6), y,
           round(geo.g[k1] + geo.n_half[k1], 6), round(y + LINE_UM, 6))


def _straight(b: CellBuilder, geo: Geometry, k: int) -> None:
    """Gate k as one GatPoly line from its NMOS end cap to its PMOS end cap."""
    _line(b, geo.g[k], geo.n_top[k] + ENDCAP_UM, geo.p_bottom[k] - ENDCAP_UM)


def _col_n(b: CellBuilder, geo: Geometry, k: int, lane: str) -> None:
    """Column k's NMOS contact up to a lane."""
    _riser(b, geo.c[k], geo.n[0].contact_y, LANE[lane])


def _col_p(b: CellBuilder, geo: Geometry, k: int, lane: str) -> None:
    _riser(b, geo.c[k], geo.p[0].contact_y, LANE[lane])


def _rail(b: CellBuilder, geo: Geometry, k: int) -> None:
    """Column k's NMOS contact to VSS and PMOS contact to VDD."""
    e = CONT_UM / 2 + M1_CONT_ENC_UM
    x, t = geo.c[k], b.tpl
    b.m1(round(x - e, 6), 0, round(x + e, 6), round(geo.n[0].contact_y + CONT_UM / 2, 6))
    b.m1(round(x - e, 6), round(geo.p[0].contact_y - CONT_UM / 2, 6), round(x + e, 6),
         t.height_um)


# Gate and column indices (left to right over the four chains).
I2, I1A, I1B, IS, MT, MK1, MK2, MI1, MI2, STA, STB, SK1, SK2, I3A, I3B, I4A, I4B, I4C = range(18)
(C_CK, C_V1, C_CKB, C_V2, C_DN, C_MA, C_MK, C_V3, C_MB, C_V4,
 C_MBA, C_SAA, C_SAB, C_MBB,
 C_SA, C_SK, C_V5, C_SB, C_V6, C_Q1, C_V7, C_Q2) = range(22)


def build(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int = SITES
          ) -> CellBuilder:
    b = CellBuilder(tpl, sch.name, sites)
    b.frame()
    geo = _rows(b, sch)
    top_bus = (round(tpl.height_um - BUS[1], 6), round(tpl.height_um - BUS[0], 6))
    for k in (C_V1, C_V2, C_V3, C_V4, C_V5, C_V6, C_V7):
        _rail(b, geo, k)
    _clocks(b, geo, top_bus)
    _master(b, geo)
    _slave(b, geo)
    _output(b, geo)
    _pins(b, geo)
    return b


def _clocks(b: CellBuilder, geo: Geometry, top_bus: tuple[float, float]) -> None:
    g, c = geo.g, geo.c
    # ck buses: GatPoly under both rails, from the tab to the last gate on ck.
    b.rect("GatPoly", TAB_X - PAD_UM / 2, BUS[0], round(g[STB] + geo.n_half[STB], 6), BUS[1])
    b.rect("GatPoly", TAB_X - PAD_UM / 2, top_bus[0], round(g[SK1] + geo.p_half[SK1], 6),
           top_bus[1])
    for k in (MK1, STA, STB):  # NMOS on ck: the gate reaches down to the bus
        b.rect("GatPoly", round(g[k] - geo.n_half[k], 6), BUS[0],
               round(g[k] + geo.n_half[k], 6), round(NMOS_BOTTOM - ENDCAP_UM, 6))
    for k in (MT, SK1):  # PMOS on ck: up to the upper bus
        b.rect("GatPoly", round(g[k] - geo.p_half[k], 6), round(PMOS_TOP + ENDCAP_UM, 6),
               round(g[k] + geo.p_half[k], 6), top_bus[1])
    # The buses' tabs and contacts, joined by Metal1 to I2's ck column, a strap from its
    # NMOS to its PMOS contact: the strap is left of the ckb lane, which starts at I2's gate.
    for y, bus in ((BUS_M1[0], BUS), (BUS_M1[1], top_bus)):
        lo, hi = min(y - PAD_UM / 2, bus[0]), max(y + PAD_UM / 2, bus[1])
        b.rect("GatPoly", TAB_X - PAD_UM / 2, round(lo, 6), TAB_X + PAD_UM / 2, round(hi, 6))
        _pad(b, TAB_X, y)
        _lane_xy(b, TAB_X, c[C_CK], y)
    # Fill between the tabs' Metal1 and the column's contact pads (M1.b notch).
    e = CONT_UM / 2 + M1_CONT_ENC_UM
    b.m1(round(c[C_CK] - e, 6), round(BUS_M1[0] - LINE_UM / 2, 6), c[C_CK],
         round(geo.n[0].contact_y, 6))
    b.m1(round(c[C_CK] - e, 6), round(geo.p[0].contact_y, 6), c[C_CK],
         round(BUS_M1[1] + LINE_UM / 2, 6))
    _riser(b, c[C_CK], BUS_M1[0], BUS_M1[1])
    # ckb: I1's drain strap meets the lane; I2's gate and the clocked gates contact it.
    _riser(b, c[C_CKB], geo.n[0].contact_y, geo.p[0].contact_y)
    _lane(b, g[I2], g[SK1], "ckb")
    _straight(b, geo, I2)
    _pad(b, g[I2], LANE["ckb"])
    for k in (MT, SK1):  # NMOS on ckb: a stub up to the lane
        _line(b, g[k], geo.n_top[k] + ENDCAP_UM, LANE["ckb"])
        _pad(b, g[k], LANE["ckb"])
    for k in (MK1, STA, STB):  # PMOS on ckb: a stub down to the lane
        _line(b, g[k], geo.p_bottom[k] - ENDCAP_UM, LANE["ckb"])
        _pad(b, g[k], LANE["ckb"])
    # CLK: I1's two gates, joined by a comb on their NMOS end caps across the ckb strap.
    for k in (I1A, I1B):
        _straight(b, geo, k)
    _comb(b, geo, I1A, I1B)
    _pad(b, g[I1A], LANE["nA"])


def _master(b: CellBuilder, geo: Geometry) -> None:
    g, c = geo.g, geo.c
    # D: Iiso's gate, its contact shifted left, away from the dn bridge's (Gat.b).
    _straight(b, geo, IS)
    _pad(b, g[IS], LANE["nA"], dx=-0.07)
    # dn: a GatPoly bridge between Iiso and MTG joins its NMOS and PMOS sides.
    _col_n(b, geo, C_DN, "nB")
    _col_p(b, geo, C_DN, "pB")
    _line(b, c[C_DN], LANE["nB"], LANE["pB"])
    _pad(b, c[C_DN], LANE["nB"])
    _pad(b, c[C_DN], LANE["pB"])
    # ma: both sides run right to Minv's first gate, which joins them.
    _col_n(b, geo, C_MA, "nA")
    _col_p(b, geo, C_MA, "pA")
    _lane(b, c[C_MA], g[MI1], "nA")
    _lane(b, c[C_MA], g[MI1], "pA")
    _straight(b, geo, MI1)
    _straight(b, geo, MI2)
    _pad(b, g[MI1], LANE["nA"], reach=geo.n_top[MI1] + ENDCAP_UM)
    _pad(b, g[MI1], LANE["pA"], reach=geo.p_bottom[MI1] - ENDCAP_UM)
    # Minv's second gate: a comb just above the NMOS Activ (Gat.d), across mb's column.
    _comb(b, geo, MI1, MI2)
    # mb: MK2's gate joins its two sides; lanes nB and pB carry it on to the slave TG.
    _straight(b, geo, MK2)
    _pad(b, g[MK2], LANE["nB"])
    _pad(b, g[MK2], LANE["pB"])
    _col_n(b, geo, C_MB, "nB")
    _col_p(b, geo, C_MB, "pB")
    for k in (C_MBA, C_MBB):
        _col_n(b, geo, k, "nB")
        _col_p(b, geo, k, "pB")
    _lane(b, g[MK2], c[C_MBB], "nB")
    _lane(b, g[MK2], c[C_MBB], "pB")


def _slave(b: CellBuilder, geo: Geometry) -> None:
    g, c = geo.g, geo.c
    # sa: the two TG fingers' inner columns meet on n0 and p0; a bridge in the gap joins
    # the sides and carries sa out on nA and pA, over mb's lanes.
    xb = round((c[C_SAA] + c[C_SAB]) / 2, 6)
    for k in (C_SAA, C_SAB):
        _col_n(b, geo, k, "n0")
        _col_p(b, geo, k, "p0")
    _lane(b, c[C_SAA], c[C_SAB], "n0")
    _lane(b, c[C_SAA], c[C_SAB], "p0")
    _line(b, xb, LANE["n0"], LANE["p0"])
    for lane in ("n0", "nA", "pA", "p0"):
        _pad(b, xb, LANE[lane])
    _col_n(b, geo, C_SA, "nA")
    _col_p(b, geo, C_SA, "pA")
    _lane(b, xb, g[I3A], "nA")
    _lane(b, xb, c[C_SA], "pA")
    # I3 takes sa on its first gate; a comb on the NMOS end caps reaches the second.
    _straight(b, geo, I3A)
    _straight(b, geo, I3B)
    _pad(b, g[I3A], LANE["nA"], reach=geo.n_top[I3A] + ENDCAP_UM)
    _comb(b, geo, I3A, I3B)
    # sb: a strap (the ckb lane has ended), to SK2's gate on pB and I4's on the ckb level.
    _riser(b, c[C_SB], geo.n[0].contact_y, geo.p[0].contact_y)
    _straight(b, geo, SK2)
    _pad(b, g[SK2], LANE["pB"])
    _lane(b, g[SK2], c[C_SB], "pB")
    _lane(b, c[C_SB], g[I4A], "ckb")


def _output(b: CellBuilder, geo: Geometry) -> None:
    g = geo.g
    for k in (I4A, I4B, I4C):
        _straight(b, geo, k)
    _pad(b, g[I4A], LANE["ckb"])
    _comb(b, geo, I4A, I4C)


def _pins(b: CellBuilder, geo: Geometry) -> None:
    g, c = geo.g, geo.c
    h, s = LINE_UM / 2, 0.18  # M1.b
    e = CONT_UM / 2 + M1_CONT_ENC_UM
    # Pin bars are 0.21 tall where a Via1 (V1.a 0.19) lands with V1.c (0.01) above and
    # below: the lane, grown upwards, short of M1.b to the ckb lane.
    y0, y1 = LANE["nA"] - h, LANE["nA"] + PIN_UP
    # CLK: from M1.b right of the ck strap to I1's contact.
    b.pin("CLK", round(c[C_CK] + h + s, 6), y0, round(g[I1A] + e, 6), y1)
    # D: from M1.b right of the ckb strap to M1.b left of ma's riser.
    b.pin("D", round(c[C_CKB] + h + s, 6), y0, round(c[C_MA] - h - s, 6), y1)
    # Q: both output straps and a bar on pA.
    for k in (C_Q1, C_Q2):
        b.pin("Q", round(c[k] - h, 6), round(geo.n[0].contact_y - CONT_UM / 2, 6),
              round(c[k] + h, 6), round(geo.p[0].contact_y + CONT_UM / 2, 6))
    b.pin("Q", round(c[C_Q1] - h, 6), round(LANE["pA"] - PIN_UP, 6), round(c[C_Q2] + h, 6),
          round(LANE["pA"] + PIN_UP, 6))
    if c[C_Q2] + e > b.width - M1_EDGE_UM:
        raise LayoutError(f"{b.name}: {b.sites} sites leave no room right of Q")
