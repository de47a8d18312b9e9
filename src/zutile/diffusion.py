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
