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
