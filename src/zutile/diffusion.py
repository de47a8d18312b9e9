"""Transistor rows on shared diffusion, drawn with klayout.db (zt_tgff_1).

Magic's device generator draws one device on its own diffusion. A flip-flop shares
diffusion between neighbouring devices of different widths, so its rows are drawn here,
on the same four layers that the Magic devices carry (Activ, GatPoly, Cont, Metal1); the
template's ThickGateOx, NWell and pSD make them sg13_hv_nmos and sg13_hv_pmos, and LVS
extracts them from the drawn layers as it does Magic's.

A row is a run of gates on one pitch with a contact column between each pair and at both
ends. NMOS and PMOS rows use the same pitch (the NMOS one), so a PMOS gate lies straight
above its NMOS gate. Every column has one contact, in a row that every width shares: at the
bottom of the NMOS Activ and at the top of the PMOS Activ.

The wiring helpers at the end (gate_line, gate_pad, lane, riser) draw the GatPoly lines,
gate contacts and Metal1 lanes and risers between such rows; zt_tgff_1 and zt_mbff4_1 use
them. Each takes anything with CellBuilder's rect and m1 (zt_mbff4_1 passes a flipped view
for its upper row).
"""

from __future__ import annotations

from dataclasses import dataclass

from .layout import CONT_UM, M1_CONT_ENC_UM, CellBuilder, LayoutError

PITCH_UM = 0.83      # gate to gate: Gat.a3 (0.45) + 2 x Cnt.f (0.11) + Cnt.a (0.16)
HALF_UM = PITCH_UM / 2  # column centre to gate centre
END_UM = 0.15        # column centre to the Activ end: Cnt.a / 2 + Cnt.c (0.07)
STEP_UM = 0.27       # a wider gate's Activ reaches this far into a shared column:
#                      at least Act.c (0.23), and Gat.d (0.07) short of the narrower gate
ENDCAP_UM = 0.18     # Gat.c
CONT_ENC_UM = 0.07   # Cnt.c: Activ around a diffusion contact


@dataclass(frozen=True)
class Finger:
    """One gate of a row: the device it belongs to, its length and its width (um)."""

    device: str
    l_um: float
    w_um: float


@dataclass
class Row:
    """A drawn row: column and gate centres, left to right, and each gate's Activ span."""

    cols: list[float]
    gates: list[float]
    fingers: list[Finger]
    y0: list[float]  # Activ bottom under each gate
    y1: list[float]  # Activ top under each gate
    contact_y: float


def draw_row(b: CellBuilder, x0: float, fingers: list[Finger], edge_um: float,
             pmos: bool, bare: frozenset[int] = frozenset()) -> Row:
    """Draw a row whose first column is centred at x0.

    edge_um is the NMOS Activ bottom (pmos False) or the PMOS Activ top (pmos True):
    every finger starts there, so the contact row lies inside every width. Columns whose
    index is in bare get no contact: the inner node of a series stack needs none.
    """
    if not fingers:
        raise LayoutError(f"{b.name}: a row needs at least one gate")
    n = len(fingers)
    cols = [round(x0 + k * PITCH_UM, 6) for k in range(n + 1)]
    gates = [round(c + HALF_UM, 6) for c in cols[:-1]]
    narrowest = min(f.w_um for f in fingers)
    if narrowest < CONT_UM + 2 * CONT_ENC_UM - 1e-9:
        raise LayoutError(f"{b.name}: a {narrowest} um finger cannot take a contact")
    y0s, y1s = [], []
    for k, f in enumerate(fingers):
        y0, y1 = (edge_um - f.w_um, edge_um) if pmos else (edge_um, edge_um + f.w_um)
        y0, y1 = round(y0, 6), round(y1, 6)
        y0s.append(y0)
        y1s.append(y1)
        g, half = gates[k], f.l_um / 2
        left = (cols[0] - END_UM if k == 0 else
                gates[k - 1] if fingers[k - 1].w_um >= f.w_um else g - half - STEP_UM)
        right = (cols[-1] + END_UM if k == n - 1 else
                 gates[k + 1] if fingers[k + 1].w_um >= f.w_um else g + half + STEP_UM)
        b.rect("Activ", round(left, 6), y0, round(right, 6), y1)
        b.rect("GatPoly", round(g - half, 6), round(y0 - ENDCAP_UM, 6),
               round(g + half, 6), round(y1 + ENDCAP_UM, 6))
    # One contact per column, in the row that the narrowest finger still covers.
    cy = round(edge_um - CONT_ENC_UM - CONT_UM / 2 if pmos
               else edge_um + CONT_ENC_UM + CONT_UM / 2, 6)
    h, e = CONT_UM / 2, CONT_UM / 2 + M1_CONT_ENC_UM
    for k, c in enumerate(cols):
        if k in bare:
            continue
        b.rect("Cont", round(c - h, 6), round(cy - h, 6), round(c + h, 6), round(cy + h, 6))
        b.m1(round(c - e, 6), round(cy - h, 6), round(c + e, 6), round(cy + h, 6))
    return Row(cols, gates, list(fingers), y0s, y1s, cy)


# -- wiring between the rows --
LINE_UM = 0.16   # GatPoly line in the channel (Gat.a 0.13), Metal1 lane and riser (M1.a)
PAD_UM = CONT_UM + 2 * 0.07  # GatPoly around a Cont (Cnt.d)


def gate_line(b: CellBuilder, x: float, y0: float, y1: float, w: float = LINE_UM) -> None:
    """A vertical GatPoly line of width w centred at x."""
    b.rect("GatPoly", round(x - w / 2, 6), round(min(y0, y1), 6), round(x + w / 2, 6),
           round(max(y0, y1), 6))


def gate_pad(b: CellBuilder, x: float, y: float, dx: float = 0.0,
             reach: float | None = None) -> None:
    """A GatPoly contact at (x + dx, y) on a line at x. reach: stretch the GatPoly pad to
    this y, to merge it with an end cap that would otherwise leave a notch (Gat.b)."""
    cx, h, p = round(x + dx, 6), CONT_UM / 2, PAD_UM / 2
    y0, y1 = y - p, y + p
    if reach is not None:
        y0, y1 = min(y0, reach), max(y1, reach)
    b.rect("GatPoly", round(cx - p, 6), round(y0, 6), round(cx + p, 6), round(y1, 6))
    b.rect("Cont", round(cx - h, 6), round(y - h, 6), round(cx + h, 6), round(y + h, 6))
    e = h + M1_CONT_ENC_UM
    b.m1(round(cx - e, 6), round(y - h, 6), round(cx + e, 6), round(y + h, 6))


def lane(b: CellBuilder, x0: float, x1: float, y: float) -> None:
    """A horizontal Metal1 lane centred at y from x0 to x1, ends grown by half its width."""
    h = LINE_UM / 2
    b.m1(round(min(x0, x1) - h, 6), round(y - h, 6), round(max(x0, x1) + h, 6),
         round(y + h, 6))


def riser(b: CellBuilder, x: float, y0: float, y1: float) -> None:
    """A vertical Metal1 riser centred at x from y0 to y1, ends grown by half its width."""
    h = LINE_UM / 2
    b.m1(round(x - h, 6), round(min(y0, y1) - h, 6), round(x + h, 6),
         round(max(y0, y1) + h, 6))
