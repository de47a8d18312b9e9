"""zt_mbff4_1: four zt_tgff_1 data paths on one clock pair, double height (VSS / VDD / VSS).

Four bits in one row pass 79 sites (design review F6), so the cell takes two rows, two bits a
row: bits 0 and 1 in the lower row, bits 2 and 3 in the upper row, which is the lower one
flipped about the middle VDD rail (*zutile — architecture*, section 4). Rows are drawn by
zutile.diffusion as zt_tgff_1's are; each bit is zt_tgff_1's circuit on one-finger devices,
in one chain (B orientation, the right-hand bits; the left-hand bits are its mirror):

  V IS db MT ma MK1 mk MK2 V MI mb STG sa SK1 sk SK2 V I3 sb || V I4 Q I4 V

Lower row:  bit 0 mirrored | I1 ckb I1 V I2 ck | clock break | bit 1
Upper row:  bit 2 mirrored | (empty)           | clock break | bit 3

Clocks. As in zt_tgff_1, ck reaches NMOS gates (MK1, STG) through a GatPoly bus under each
VSS rail and PMOS gates (MT, SK1) through one under the VDD rail; ckb is a Metal1 lane across
the middle of each row's channel, to which its gates reach. The middle VDD rail has both
rows' PMOS on ck beside it, so one GatPoly band (0.50 um tall, under the rail) serves both.
The clock break right of I2's ck column holds what crosses between the rows, all GatPoly:
- the ck line, 0.30 um wide, from the lower bus to the upper bus through the band's left
  piece; I2's NMOS drain contacts it at 0.48 um, its PMOS drain at 4.10 um, so it also joins
  the two drains, which the lower ckb lane keeps apart in Metal1;
- the ckb line, 0.16 um wide, from the lower ckb lane up to the upper ckb lane (4.88 um of
  GatPoly, through the gap it cuts in the band);
- a tab on the band's right piece, fed by I2's PMOS drain in Metal1 under the rail, over
  the ckb line.
GatPoly runs: ck line 9.06 um (0.30 wide), band pieces under the middle rail (0.50 tall),
buses under the VSS rails from STG to STG (0.16 tall, as zt_tgff_1's), ckb line 4.88 um.
Data. Below the ckb lane a net's NMOS side runs on lanes nB and nA, above it its PMOS side on
pA and pB; a net crosses the lane through a gate it drives (ma through MI, mb through MK2,
sa through I3) or a GatPoly bridge at its column (db). Outside the ckb lane, sb is a strap
and runs to SK2 and I4 on the lane's level.
Pins. D on lane nA over IS, CLK on lane nB over I1 and I2, Q the output strap and a bar on
pA over I4; each crosses at least two Metal2 tracks that no other pin of its column needs
(R2.5; `make access` assigns them).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..diffusion import (CONT_ENC_UM, END_UM, ENDCAP_UM, LINE_UM, PAD_UM, PITCH_UM,
                         Finger, draw_row, gate_line, gate_pad, lane, riser)
from ..layout import CONT_UM, M1_CONT_ENC_UM, M1_EDGE_UM, M1_SPACE_UM, CellBuilder, LayoutError
from ..schematic import Schematic
from ..template import RowTemplate
from .tgff import BREAK_UM, BUS, GAT_D_UM, LANE, NMOS_BOTTOM, PMOS_TOP

SITES = 51
# A side's Activ stands 0.18 in: the pSD band stops at the side, and a tap beside the cell
# has none in its upper band (pSD.c, P+ Activ in NWell).
SIDE_ACTIV_UM = 0.18
FIRST_COL = round(SIDE_ACTIV_UM + 0.15, 6)  # and the Activ end (END_UM)
E = CONT_UM / 2 + M1_CONT_ENC_UM  # half the Metal1 over a contact (0.13)
N_CY = round(NMOS_BOTTOM + CONT_ENC_UM + CONT_UM / 2, 6)  # contact rows (0.76, 3.86)
P_CY = round(PMOS_TOP - CONT_ENC_UM - CONT_UM / 2, 6)
# ck's Metal1 beside the rails: M1.b (0.18) clear of the VSS rail over a run under 1 um;
# M1.e (0.22) from the VDD rail, which it runs beside for more than 1 um.
CK_M1 = (0.48, 4.10)
PIN_UP = 0.13  # a pin bar reaches this far past its lane's half width (0.21 in all)
# The clock break, from I2's ck column: the Activ end (0.15), Gat.d (0.07) and half the ck
# line (0.15); Gat.b (0.18) from the ck line to the ckb line's pad and from the ckb line to
# the tab; then M1.b (0.18) from the tab's Metal1 to the next column's strap.
CK_LINE_DX = round(END_UM + GAT_D_UM + PAD_UM / 2 + 0.03, 6)   # 0.40: 0.03 to spare, so
#                                                                that Cnt.e holds 0.17
CKB_LINE_DX = round(PAD_UM / 2 + 0.18 + PAD_UM / 2, 6)         # 0.48
TAB_DX = round(LINE_UM / 2 + 0.18 + PAD_UM / 2, 6)             # 0.41
NEXT_DX = round(E + M1_SPACE_UM + E, 6)                        # 0.44

# One bit in B orientation: (gate, NMOS device, PMOS device) left to right, then columns.
BIT = [("IS", "XISN", "XISP"), ("MT", "XMTN", "XMTP"), ("MK1", "XMKN1", "XMKP1"),
       ("MK2", "XMKN2", "XMKP2"), ("MI", "XMIN", "XMIP"), ("STG", "XSTN", "XSTP"),
       ("SK1", "XSKN1", "XSKP1"), ("SK2", "XSKN2", "XSKP2"), ("I3", "XS3N", "XS3P")]
BIT_COLS = ["V0", "db", "ma", "mk", "V1", "mb", "sa", "sk", "V2", "sb"]
OUT = [("I4a", "XI4N", "XI4P"), ("I4b", "XI4N", "XI4P")]
OUT_COLS = ["V3", "Q", "V4"]
CLOCK = [("I1a", "XI1N", "XI1P"), ("I1b", "XI1N", "XI1P"), ("I2", "XI2N", "XI2P")]
CLOCK_COLS = ["ckb", "Vc", "ck"]  # after bit 0's V0, which I1 shares
CLOCK_GATES = frozenset(name for name, _, _ in CLOCK)
BARE = ("mk", "sk")  # inner nodes of the keepers' stacks: no contact
RAILS = ("V0", "V1", "V2", "V3", "V4")


@dataclass
class Part:
    """Gate and column centres of one bit (or of the clock pair) as drawn, by name, and
    each gate's NMOS Activ top, PMOS Activ bottom and half lengths."""

    g: dict[str, float] = field(default_factory=dict)
    c: dict[str, float] = field(default_factory=dict)
    n_top: dict[str, float] = field(default_factory=dict)
    p_bottom: dict[str, float] = field(default_factory=dict)
    n_half: dict[str, float] = field(default_factory=dict)
    p_half: dict[str, float] = field(default_factory=dict)


class Flipped:
    """The upper row: draws lower-row coordinates mirrored about the middle rail."""

    def __init__(self, b: CellBuilder):
        self.b, self.name, self.tpl, self.width = b, b.name, b.tpl, b.width
        self.h2 = b.tpl.height2_um

    def _y(self, y0: float, y1: float) -> tuple[float, float]:
        return round(self.h2 - y1, 6), round(self.h2 - y0, 6)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        ya, yb = self._y(y0, y1)
        self.b.rect(layer, x0, ya, x1, yb)

    def m1(self, x0: float, y0: float, x1: float, y1: float) -> None:
        ya, yb = self._y(y0, y1)
        self.b.m1(x0, ya, x1, yb)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        ya, yb = self._y(y0, y1)
        self.b.pin(net, x0, ya, x1, yb)


def _chains(bit_left: int, bit_right: int, clock: bool) -> list[tuple[list, list, dict]]:
    """The four chains of a row: (gates, columns, owner of each name) left to right.
    Gates are (name, NMOS device, PMOS device); the left bit is the mirror of the right."""
    def named(spec, bit):
        return [(n, f"{dn}_{bit}", f"{dp}_{bit}") for n, dn, dp in spec]

    left_bit = (named(BIT, bit_left)[::-1], BIT_COLS[::-1])
    if clock:
        left_bit = (left_bit[0] + [(n, dn, dp) for n, dn, dp in CLOCK],
                    left_bit[1] + CLOCK_COLS)
    return [(named(OUT, bit_left)[::-1], OUT_COLS[::-1]), left_bit,
            (named(BIT, bit_right), BIT_COLS), (named(OUT, bit_right), OUT_COLS)]


def _draw_row(cv, chains, starts: list[float], sch: Schematic, bits: tuple[int, int]
              ) -> dict[object, Part]:
    """Draw one row's chains (NMOS and PMOS) at the given first columns; return each bit's
    Part (and the clock pair's, under the key "clock")."""
    parts: dict[object, Part] = {bits[0]: Part(), bits[1]: Part()}
    for k, ((gates, cols), x0) in enumerate(zip(chains, starts)):
        owner = bits[0] if k < 2 else bits[1]
        bare = frozenset(i for i, name in enumerate(cols) if name in BARE)
        rows = []
        for pmos in (False, True):
            fingers = [Finger(dp if pmos else dn, sch.device(dp if pmos else dn).l_um,
                              sch.device(dp if pmos else dn).finger_um)
                       for _, dn, dp in gates]
            rows.append(draw_row(cv, x0, fingers, PMOS_TOP if pmos else NMOS_BOTTOM, pmos,
                                 bare))
        n, p = rows
        for i, name in enumerate(cols):
            who = "clock" if name in CLOCK_COLS else owner
            parts.setdefault(who, Part()).c[name] = n.cols[i]
        for i, (name, _, _) in enumerate(gates):
            who = "clock" if name in CLOCK_GATES else owner
            part = parts.setdefault(who, Part())
            part.g[name] = n.gates[i]
            part.n_top[name], part.p_bottom[name] = n.y1[i], p.y0[i]
            part.n_half[name] = n.fingers[i].l_um / 2
            part.p_half[name] = p.fingers[i].l_um / 2
    return parts


def _check_fingers(sch: Schematic) -> None:
    """Each device's ng must be the number of gate columns the layout draws for it."""
    drawn: dict[str, int] = {}
    for bit in range(4):
        for spec in (BIT, OUT):
            for _, dn, dp in spec:
                for dev in (f"{dn}_{bit}", f"{dp}_{bit}"):
                    drawn[dev] = drawn.get(dev, 0) + 1
    for _, dn, dp in CLOCK:
        for dev in (dn, dp):
            drawn[dev] = drawn.get(dev, 0) + 1
    for dev, k in sorted(drawn.items()):
        if sch.device(dev).ng != k:
            raise LayoutError(f"{sch.path}: {dev} has ng={sch.device(dev).ng}; the layout "
                              f"draws {k} fingers")
    extra = sorted({d.name for d in sch.devices} - set(drawn))
    if extra:
        raise LayoutError(f"{sch.path}: {extra[0]} is not drawn by the layout")


def _starts() -> list[float]:
    """First column of each lower-row chain; the upper row's are the same."""
    n_out, n_left = len(OUT), len(BIT) + len(CLOCK)
    x = [FIRST_COL]
    x.append(round(x[0] + n_out * PITCH_UM + BREAK_UM, 6))
    ck = round(x[1] + n_left * PITCH_UM, 6)
    x.append(round(ck + CK_LINE_DX + CKB_LINE_DX + TAB_DX + NEXT_DX, 6))
    x.append(round(x[2] + len(BIT) * PITCH_UM + BREAK_UM, 6))
    return x


def build(tpl: RowTemplate, sch: Schematic, devices: dict, sites: int = SITES
          ) -> CellBuilder:
    _check_fingers(sch)
    b = CellBuilder(tpl, sch.name, sites, rows=2)
    starts = _starts()
    last = round(starts[3] + len(OUT) * PITCH_UM + END_UM, 6)
    if last > b.width - SIDE_ACTIV_UM + 1e-9:
        raise LayoutError(f"{b.name}: {sites} sites leave no side margin right of the Activ "
                          f"ending at {last} um")
    b.frame()
    up = Flipped(b)
    lower = _draw_row(b, _chains(0, 1, True), starts, sch, (0, 1))
    upper = _draw_row(up, _chains(2, 3, False), starts, sch, (2, 3))
    for cv, parts, (left, right) in ((b, lower, (0, 1)), (up, upper, (2, 3))):
        for bit, sign in ((left, -1), (right, 1)):
            _bit(cv, parts[bit], sign)
        _row_clocks(cv, parts[left], parts[right])
    _clock_pair(b, lower["clock"], lower[1])
    _crossings(b, lower["clock"], lower[0], lower[1])
    _pins(b, up, lower, upper)
    return b


# -- drawing ----------------------------------------------------------------------
def _rail(cv, x: float) -> None:
    """Column x's NMOS contact to VSS and PMOS contact to VDD (of its own row)."""
    cv.m1(round(x - E, 6), 0, round(x + E, 6), round(N_CY + CONT_UM / 2, 6))
    cv.m1(round(x - E, 6), round(P_CY - CONT_UM / 2, 6), round(x + E, 6), cv.tpl.height_um)


def _straight(cv, t: Part, k: str) -> None:
    """Gate k as one GatPoly line from its NMOS end cap to its PMOS end cap."""
    gate_line(cv, t.g[k], t.n_top[k] + ENDCAP_UM, t.p_bottom[k] - ENDCAP_UM)


def _comb(cv, t: Part, k0: str, k1: str) -> None:
    """GatPoly joining two gates just above their NMOS Activ (Gat.d), across the column
    between; it merges with each gate's end cap."""
    y = round(max(t.n_top[k0], t.n_top[k1]) + GAT_D_UM, 6)
    x0 = min(t.g[k0] - t.n_half[k0], t.g[k1] - t.n_half[k1])
    x1 = max(t.g[k0] + t.n_half[k0], t.g[k1] + t.n_half[k1])
    cv.rect("GatPoly", round(x0, 6), y, round(x1, 6), round(y + LINE_UM, 6))


def _ck_n(cv, t: Part, k: str) -> None:
    """An NMOS gate on ck: down to the bus under the VSS rail."""
    cv.rect("GatPoly", round(t.g[k] - t.n_half[k], 6), BUS[0], round(t.g[k] + t.n_half[k], 6),
            round(NMOS_BOTTOM - ENDCAP_UM, 6))


def _ck_p(cv, t: Part, k: str) -> None:
    """A PMOS gate on ck: up into the band under the middle VDD rail."""
    cv.rect("GatPoly", round(t.g[k] - t.p_half[k], 6), round(PMOS_TOP + ENDCAP_UM, 6),
            round(t.g[k] + t.p_half[k], 6), round(cv.tpl.height_um - BUS[0], 6))


def _to_gate(cv, t: Part, col: str, k: str, n_lane: float, p_lane: float) -> None:
    """A net's column, NMOS and PMOS side, on two lanes to gate k that it drives: the gate
    line joins the two sides across the ckb lane."""
    riser(cv, t.c[col], N_CY, n_lane)
    riser(cv, t.c[col], P_CY, p_lane)
    lane(cv, t.c[col], t.g[k], n_lane)
    lane(cv, t.c[col], t.g[k], p_lane)
    _straight(cv, t, k)
    gate_pad(cv, t.g[k], n_lane)
    gate_pad(cv, t.g[k], p_lane)


def _bit(cv, t: Part, sign: int) -> None:
    """One bit's wiring; sign +1 for a bit in B orientation (IS left of I3), -1 mirrored."""
    g, c = t.g, t.c
    for k in RAILS:
        _rail(cv, c[k])
    ckb, nA, nB, pA, pB = (LANE[k] for k in ("ckb", "nA", "nB", "pA", "pB"))
    # D on IS's gate; its contact shifted away from db's bridge pads (Gat.b).
    _straight(cv, t, "IS")
    gate_pad(cv, g["IS"], nA, dx=-0.07 * sign)
    # db: a GatPoly bridge at its column joins the NMOS and PMOS sides across the ckb lane.
    riser(cv, c["db"], N_CY, nB)
    riser(cv, c["db"], P_CY, pB)
    gate_line(cv, c["db"], nB, pB)
    gate_pad(cv, c["db"], nB)
    gate_pad(cv, c["db"], pB)
    # Clocked gates: ck to the buses, ckb stubs to the lane.
    for k in ("MK1", "STG"):  # NMOS on ck, PMOS on ckb
        _ck_n(cv, t, k)
        gate_line(cv, g[k], t.p_bottom[k] - ENDCAP_UM, ckb)
        gate_pad(cv, g[k], ckb)
    for k in ("MT", "SK1"):  # NMOS on ckb, PMOS on ck
        gate_line(cv, g[k], t.n_top[k] + ENDCAP_UM, ckb)
        gate_pad(cv, g[k], ckb)
        _ck_p(cv, t, k)
    # ma: both sides to MI's gate on nA and pA.
    _to_gate(cv, t, "ma", "MI", nA, pA)
    # mb: both sides to MK2's gate on nB and pB; mb's column is STG's other side.
    _straight(cv, t, "MK2")
    gate_pad(cv, g["MK2"], nB)
    gate_pad(cv, g["MK2"], pB)
    riser(cv, c["mb"], N_CY, nB)
    riser(cv, c["mb"], P_CY, pB)
    lane(cv, g["MK2"], c["mb"], nB)
    lane(cv, g["MK2"], c["mb"], pB)
    # sa: both sides to I3's gate on nA and pA, past the keeper.
    _to_gate(cv, t, "sa", "I3", nA, pA)
    # sb: a strap (outside the ckb lane), to SK2 and I4 on the lane's level.
    riser(cv, c["sb"], N_CY, P_CY)
    _straight(cv, t, "SK2")
    gate_pad(cv, g["SK2"], ckb)
    lane(cv, g["SK2"], g["I4a"], ckb)
    # I4: both gates, joined by a comb above the NMOS Activ; Q is drawn with the pins.
    _straight(cv, t, "I4a")
    _straight(cv, t, "I4b")
    gate_pad(cv, g["I4a"], ckb)
    _comb(cv, t, "I4a", "I4b")


def _row_clocks(cv, left: Part, right: Part) -> None:
    """A row's ckb lane from SK1 to SK1 and its ck bus under its VSS rail from STG to STG."""
    lane(cv, left.g["SK1"], right.g["SK1"], LANE["ckb"])
    cv.rect("GatPoly", round(left.g["STG"] - left.n_half["STG"], 6), BUS[0],
            round(right.g["STG"] + right.n_half["STG"], 6), BUS[1])


def _clock_pair(b: CellBuilder, t: Part, right: Part) -> None:
    """I1 (CLK to ckb, two fingers) and I2 (ckb to ck) in the lower row."""
    g, c = t.g, t.c
    _rail(b, c["Vc"])
    for k in ("I1a", "I1b", "I2"):
        _straight(b, t, k)
    _comb(b, t, "I1a", "I1b")  # across the ckb strap
    gate_pad(b, g["I1b"], LANE["nB"])  # CLK
    riser(b, c["ckb"], N_CY, P_CY)  # meets the ckb lane
    gate_pad(b, g["I2"], LANE["ckb"])


def _crossings(b: CellBuilder, t: Part, left: Part, right: Part) -> None:
    """The clock break: the ck line, the ckb line, the band's pieces and tab, and ck's
    Metal1 from I2's drains."""
    h2, mid = b.tpl.height2_um, b.tpl.height_um
    band = (round(mid - BUS[1], 6), round(mid + BUS[1], 6))
    ck = t.c["ck"]
    x1 = round(ck + CK_LINE_DX, 6)
    x2 = round(x1 + CKB_LINE_DX, 6)
    x3 = round(x2 + TAB_DX, 6)
    if round(x3 + NEXT_DX, 6) > right.c["V0"] + 1e-9:
        raise LayoutError(f"{b.name}: the clock break ends past bit 1's first column")
    half = PAD_UM / 2
    # ck line: both buses, the band's left piece and both of I2's drains.
    gate_line(b, x1, BUS[0], round(h2 - BUS[0], 6), w=PAD_UM)
    for y in CK_M1:
        gate_pad(b, x1, y)
    # the band: left piece from bit 0's SK1 to the ck line, right piece from the tab to bit 1's.
    b.rect("GatPoly", round(left.g["SK1"] - left.p_half["SK1"], 6), band[0],
           round(x1 + half, 6), band[1])
    b.rect("GatPoly", round(x3 - half, 6), band[0],
           round(right.g["SK1"] + right.p_half["SK1"], 6), band[1])
    b.rect("GatPoly", round(x3 - half, 6), round(CK_M1[1] - half, 6), round(x3 + half, 6),
           band[0])
    gate_pad(b, x3, CK_M1[1])
    # ckb line: from the lower ckb lane, through the band's gap, to the upper ckb lane.
    ckb_lo, ckb_hi = LANE["ckb"], round(h2 - LANE["ckb"], 6)
    gate_line(b, x2, ckb_lo, ckb_hi)
    gate_pad(b, x2, ckb_lo)
    gate_pad(b, x2, ckb_hi)
    # ck in Metal1: NMOS drain down to the ck line, PMOS drain up to it and on to the tab.
    y0, y1 = round(CK_M1[0] - LINE_UM / 2, 6), round(CK_M1[1] + LINE_UM / 2, 6)
    b.m1(round(ck - E, 6), y0, round(ck + E, 6), N_CY)
    b.m1(round(ck - E, 6), y0, round(x1 + E, 6), round(y0 + LINE_UM, 6))
    b.m1(round(ck - E, 6), P_CY, round(ck + E, 6), y1)
    b.m1(round(ck - E, 6), round(y1 - LINE_UM, 6), round(x3 + E, 6), y1)


def _bar(cv, net: str, x0: float, x1: float, lane_y: float, up: bool) -> None:
    """A pin bar on a lane, 0.21 um tall: the lane grown by PIN_UP up (or down)."""
    h = LINE_UM / 2
    y0, y1 = (lane_y - h, lane_y + PIN_UP) if up else (lane_y - PIN_UP, lane_y + h)
    cv.pin(net, round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))


def _pins(b: CellBuilder, up: Flipped, lower: dict, upper: dict) -> None:
    s, h = M1_SPACE_UM, LINE_UM / 2
    clock = lower["clock"]
    nA, nB, pA = LANE["nA"], LANE["nB"], LANE["pA"]
    # CLK: from I1's contact over I2 and the break, M1.b short of bit 1's db pad.
    _bar(b, "CLK", clock.g["I1b"] - E, lower[1].c["db"] - E - s, nB, up=False)
    # D: over IS, between ma's riser and the next strap; in the upper row the empty place
    # of the clock pair is shared out between bits 2 and 3.
    mid = round((clock.c["Vc"] + clock.c["ck"]) / 2, 6)
    _bar(b, "D0", lower[0].c["ma"] + h + s, clock.c["ckb"] - h - s, nA, up=True)
    _bar(b, "D1", clock.c["ck"] - h, lower[1].c["ma"] - h - s, nA, up=True)
    _bar(up, "D2", upper[2].c["ma"] + h + s, mid - s / 2, nA, up=True)
    _bar(up, "D3", mid + s / 2, upper[3].c["ma"] - h - s, nA, up=True)
    # Q: the output strap and a bar on pA over I4, out to the side.
    for cv, parts, bits in ((b, lower, (0, 1)), (up, upper, (2, 3))):
        for bit in bits:
            t = parts[bit]
            q = t.c["Q"]
            cv.pin(f"Q{bit}", round(q - h, 6), round(N_CY - CONT_UM / 2, 6), round(q + h, 6),
                   round(P_CY + CONT_UM / 2, 6))
            inner = t.c["sb"] + h + s if bit % 2 else t.c["sb"] - h - s
            outer = b.width - M1_EDGE_UM if bit % 2 else M1_EDGE_UM
            y0, y1 = round(pA - PIN_UP, 6), round(pA + PIN_UP, 6)
            cv.pin(f"Q{bit}", round(min(inner, outer), 6), y0, round(max(inner, outer), 6), y1)
