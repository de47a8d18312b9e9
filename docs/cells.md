# zt_hv cells

The drawn cells, their sizes and the figures that chose them. Each cell's devices and sizes
are in `cells/NAME.spice`, its layout in `src/zutile/cells/`; *zutile — architecture*,
section 6, gives the rules that every cell keeps.

## zt_clkbuf_4

X = A, the root of the macro's clock spine (R3.6). Fourteen sites (6.72 um). Two inverting
stages:

| stage | NMOS | PMOS | P/N |
|---|---|---|---|
| input (A to N1) | 0.70 um, one finger | 1.40 um, one finger | 2.0 |
| output (N1 to X) | 4.00 um, five fingers of 0.80 | 7.00 um, five fingers of 1.40 | 1.75 |

The output NMOS is four times `zt_inv_1`'s (1.0 um): four times its pull-down. Its PMOS is
wider than four times `zt_inv_1`'s 1.4 um, because `zt_inv_1` rises 1.5 times slower than it
falls at its FO4 point (151.5 ps against 103.1 ps at typ, below). A PMOS finger is at most
1.4 um tall (the PMOS band of the row template), so the output stage takes five fingers
and its NMOS fingers are 0.8 um.

**Layout.** The input stage is drawn as `zt_inv_1`: one gate column, contact on its left.
NMOS (L 0.45 um) and PMOS (L 0.40 um) fingers differ in pitch, 0.83 against 0.78 um, so the
output stage's gates are not drawn straight through: each gate stripe runs into a GatPoly
bar between the bands (a comb), with one contact on its left under the N1 wire. The PMOS
starts 0.10 um right of the NMOS, so the two drift at most 0.10 um apart. Output columns 1,
3 and 5 meet the X bar between the bands; columns 0, 2 and 4 go to the rails. Pins: A
crosses the Metal2 tracks of sites 0 and 1, X those of sites 6 to 12.

**Choosing the ratios.** The aim: rise and fall delay at a FO4 load within 10% of each other
at typ. The FO4 point of a cell is its input driven by a ramp of the FO4 slew (the `fo4`
bench's figure at that corner) and a load of four times its own input capacitance. A first
comparison was made on schematic netlists at typ, before the cell was drawn: one run each,
the buffer driving four copies of itself, 1 ps step (ngspice, a one-off deck that the
build does not keep). Delays 50% to 50%:

| input N/P (um) | output N/P (um, fingers) | rise (ps) | fall (ps) | rise against fall |
|---|---|---|---|---|
| 1.0 / 1.4 | 4.0 / 5.6 (4) | 171.3 | 204.1 | -16.0% |
| 1.0 / 1.4 | 4.0 / 7.0 (5) | 172.8 | 225.3 | -23.3% |
| 1.0 / 2.0 | 4.0 / 7.0 (5) | 182.3 | 190.1 | -4.1% |
| 0.8 / 1.4 | 4.0 / 7.0 (5) | 195.3 | 220.4 | -11.4% |
| 0.75 / 1.4 | 4.0 / 7.0 (5) | 202.8 | 219.1 | -7.4% |
| **0.7 / 1.4** | **4.0 / 7.0 (5)** | **211.3** | **217.8** | **-3.0%** |
| 1.0 / 2.8 | 4.0 / 8.4 (6) | 194.9 | 178.4 | +8.5% |

The output fall waits on the input stage's rise, which drives the output stage's 11 um of
gate through one PMOS: with `zt_inv_1`'s ratio in the input stage the fall is the slow edge.
0.7 / 1.4 keeps one finger in each input device (1.0 / 2.0 would need two PMOS fingers)
and was 7.7% apart at the slow corner in the same comparison (302.6 against 328.0 ps).

**Figures of the drawn cell.** From the committed Liberty (`make lib` on the extracted
netlist, 2026-12-20), read at the FO4 point by `python -m zutile.study.balance zt_clkbuf_4`
(bilinear interpolation in `cell_rise` and `cell_fall`):

| corner | FO4 slew | Cin(A) | load (4 Cin) | rise | fall | apart |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | 128.6 ps | 3.98 fF | 15.94 fF | 199.2 ps | 199.9 ps | 0.4% |
| slow_3p00V_125C | 189.5 ps | 3.82 fF | 15.28 fF | 288.1 ps | 302.1 ps | 4.6% |

`tests/test_study_balance.py` holds both corners within 10%. The same command gives
`zt_inv_1` 151.5 / 103.1 ps at typ (31.9% apart) and 224.6 / 152.6 ps at slow.

## zt_tgff_1

Q = D at CLK rising: the transmission-gate master-slave flip-flop with input isolation of
*Analysis and Design of Low-Energy Flip-Flops* (its Figure 3(a)), on thick-oxide devices at
3.3 V. 37 sites (17.76 um, 82.05 um2); the issue's goal was 22 sites, and the miss stands on
`signoff/pending` (`plan:goal:tgff_sites`).

**Circuit** (`cells/zt_tgff_1.spice`). CLK -> I1 -> ckb -> I2 -> ck. D -> isolation
inverter -> db -> master TG (open while CLK is low: NMOS gate ckb, PMOS gate ck) -> ma;
the master forward inverter gives mb = !ma, and a clocked inverter (on while CLK is high)
holds ma = !mb. mb -> slave TG (open while CLK is high) -> sa; I3 gives sb = !sa, a clocked
inverter (on while CLK is low) holds sa = !sb, and I4 gives Q = !sb. Widths are
`spec/tgff_sizes.toml`'s (*zt_tgff_1 sizing*); `tests/test_tgff.py` holds every device's
total width to its group there. I1 is drawn in two fingers where the sizing gave one (the
same 1.0 / 1.4 um): its PMOS must stay under the upper clock bus (below).

**Devices on shared diffusion.** The rows are drawn by `zutile.diffusion` rather than as
Magic devices: a row is a run of gates on the NMOS gate pitch (0.83 um), one contact column
between each pair, and neighbouring devices of different widths share a column, the wider
one's Activ stepping down 0.27 um past its gate (Act.c 0.23 on that side, Gat.d 0.07 to the
narrower gate). Each column has one contact, at the bottom of the NMOS Activ or the top of
the PMOS Activ, where the narrowest finger still encloses it; the inner nodes of the two
keeper stacks have none. PMOS gates sit straight above NMOS gates on the same pitch. Four
chains, left to right:

    ck I2 . I1 ckb I1 . Iiso dn MTG ma MK1 mk MK2 . Minv mb Minv .  (9 gates)
    mb STGa sa                                                       (1)
    sa STGb mb                                                       (1, after the gap)
    sa SK1 sk SK2 . I3 sb I3 . I4 Q I4 . I4 Q                        (7)

(`.` a rail column.) The slave TG's two fingers stand apart: drawn side by side they would
enclose one net's middle column inside the other's, which only a crossing could reach.

**Clocks.** ck goes to NMOS gates in MK1 and the slave TG and to PMOS gates in the master TG
and the slave keeper. It runs in two GatPoly buses, one under each rail (0.09 um from the
edge, so a flipped row's bus keeps Gat.b): those gates simply reach the bus, and ck needs no
wire across the channel. The NMOS Activ therefore starts at 0.61 um and the PMOS Activ ends
at 4.01 um, so that every other gate's end cap clears the buses. ckb is the one Metal1 lane
across the middle of the channel; its eight gates come up or down to it, and I1's drain
strap meets it. I2's ck column is the leftmost, left of where that lane starts, so its
strap joins I2's two drains and both buses without crossing it.

**Data.** Each data net's NMOS side uses Metal1 lanes below the ckb lane (n0, nB, nA), its
PMOS side lanes above it (pA, pB, p0), and it crosses the ckb lane in GatPoly: through a
gate that it drives (ma through Minv, mb through MK2, sa through I3) or a GatPoly bridge
between two contact columns (dn between Iiso and MTG; sa in the 0.84 um gap between the
slave TG's fingers, where sa joins on n0 and p0 under and over mb's lanes nB and pB). Right
of SK1, where the ckb lane ends, sb and Q are plain straps.

**Pins.** CLK and D are bars on lane nA, 0.21 um tall (a Via1 with V1.c above and below),
Q the two output straps with a bar over I4 on lane pA. `make access`: CLK on the Metal2
tracks at 1.20 and 1.68 um, D on 3.12, 3.60 and 4.08 um, Q on 16.08, 16.56 and 17.04 um
(each pin has two of them assigned).

**Why 37 sites and not 22.** The width is the 18 gate columns at the 0.83 um pitch that
Gat.a3 (0.45 um), two Cnt.f (0.11 um) and a contact set (14.94 um), the three breaks between
chains (0.51, 0.84 and 0.51 um) and the two ends. A break stands where two neighbouring
columns carry different nets (a rail against mb, mb against sa); the gap holds sa's
crossing under mb, which Metal1 and GatPoly alone cannot make between two gates 0.83 um
apart. The fingers are as wide as the bands beside the clock buses allow. A smaller cell
would need another layer for crossings inside the cell, and the row template keeps Metal2
free over every cell for routing (R2.5).

**Row template: pSD at the top edge.** The signoff run of this issue's build (the
abutment check with `zt_tgff_1` added, whose sample of row junctions then included
`zt_fill_1` under a flipped `zt_tap_1`) failed pSD.a in the row above a `zt_fill_1` that sat
diagonally against a tap: the first template let pSD overshoot the top edge by 0.03 um, so a
cell's band and the flipped row's band beside a tap overlapped by 0.06 um. `psd_top_um` is
now 4.78 (0.16 um over the edge, an overlap of 0.32 um against pSD.a's 0.31), and
`zutile.template` refuses an overshoot between 0 and 0.155 um (`tests/test_template.py`,
4.77 and the old 4.65 refused, 4.62 and 4.775 taken). The N+ tie of a flipped tap then lies
0.20 um from that pSD (pSD.d1: 0.03).
