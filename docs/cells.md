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
falls at its FO4 point (151.5 ps against 103.5 ps at typ, below). A PMOS finger is at most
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
netlist, 2026-12-22, the 16 x 12 tables of *zt_hv characterisation*, "Between index
points"), read at the FO4 point by `python -m zutile.study.balance zt_clkbuf_4`
(bilinear interpolation in `cell_rise` and `cell_fall`):

| corner | FO4 slew | Cin(A) | load (4 Cin) | rise | fall | apart |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | 128.6 ps | 3.98 fF | 15.94 fF | 199.2 ps | 199.9 ps | 0.4% |
| slow_3p00V_125C | 189.5 ps | 3.82 fF | 15.28 fF | 288.2 ps | 302.3 ps | 4.6% |

`tests/test_study_balance.py` holds both corners within 10%. The same command gives
`zt_inv_1` 151.5 / 103.5 ps at typ (31.7% apart) and 224.8 / 153.1 ps at slow.

## The combinational cells: zt_inv_4, zt_buf_1, zt_buf_2, zt_tiehi, zt_tielo

The rest of R3's combinational set (architecture section 15, step 5), drawn after the first
block routed. Layouts: `src/zutile/cells/inv.py` (`zt_inv_4`), `buf.py` (the two-stage
buffers, `zt_clkbuf_4` among them: one generator, `zt_clkbuf_4`'s GDS byte-identical to the
one its own module drew), `tie.py` (the ties).

| cell | function | sites | width | area | kit cell (1.2 V) | kit area | ours against it |
|---|---|---|---|---|---|---|---|
| `zt_inv_4` | Y = !A | 9 | 4.32 um | 19.958 um2 | `sg13g2_inv_4` (2.88 x 3.78) | 10.886 um2 | 1.83 x |
| `zt_buf_1` | X = A | 7 | 3.36 um | 15.523 um2 | `sg13g2_buf_1` (1.92 x 3.78) | 7.258 um2 | 2.14 x |
| `zt_buf_2` | X = A | 9 | 4.32 um | 19.958 um2 | `sg13g2_buf_2` (2.40 x 3.78) | 9.072 um2 | 2.20 x |
| `zt_tiehi` | L_HI = 1 | 9 | 4.32 um | 19.958 um2 | `sg13g2_tiehi` (1.92 x 3.78) | 7.258 um2 | 2.75 x |
| `zt_tielo` | L_LO = 0 | 9 | 4.32 um | 19.958 um2 | `sg13g2_tielo` (1.92 x 3.78) | 7.258 um2 | 2.75 x |

Areas: width x 4.62 um, as signoff's `lvs` figure `CELL.area_um2` gives them; the kit's from
the SIZE lines of `sg13g2_stdcell.lef`. Our rows are 4.62 um against the kit's 3.78, and a
thick-oxide gate is 0.45 / 0.40 um long against 0.13: a contacted gate column is 0.83 um
against the kit's 0.48.

**Devices** (`cells/NAME.spice`, w the total over ng fingers):

| cell | stage | NMOS | PMOS |
|---|---|---|---|
| `zt_inv_4` | one | 4.0 um, four fingers of 1.0 | 5.6 um, four fingers of 1.4 |
| `zt_buf_1` | input, output | 1.0 um | 1.4 um | 
| `zt_buf_2` | input | 0.8 um | 1.4 um |
| `zt_buf_2` | output | 2.0 um, two fingers of 1.0 | 2.8 um, two fingers of 1.4 |
| `zt_tiehi` | MN0 (diode, N1), MP0 (N2), MN1 (N3), MP1 (L_HI) | 0.5, 0.5 um | 0.5, 1.4 um |
| `zt_tielo` | MP0 (diode, N1), MN0 (N2), MP1 (N3), MN1 (L_LO) | 0.5, 1.0 um | 0.5, 0.5 um |

`zt_inv_4` is four `zt_inv_1` in fingers; `zt_buf_1` is two `zt_inv_1` (the unit inverter at
its output, R3.5: SL is its A capacitance); `zt_buf_2`'s output stage is twice `zt_inv_1`.

**Choosing the buffers' input stages.** The aim, as for `zt_clkbuf_4`: rise and fall delay
at the FO4 point within 10% of each other at typ. A comparison on schematic netlists before
drawing, one run each, the buffer driving four copies of itself from a ramp of the FO4 slew
(128.56 ps at typ, 189.49 ps at slow; `spec/values.csv`), 1 ps step, delays 50% to 50%
(a one-off deck in a scratch folder, not kept, 2026-12-21):

| output N/P (um) | input N/P (um) | typ rise / fall (ps) | apart | slow rise / fall (ps) | apart |
|---|---|---|---|---|---|
| 1.0 / 1.4 | **1.0 / 1.4** | 182.0 / 172.2 | +5.4% | 272.7 / 250.6 | +8.1% |
| 1.0 / 1.4 | 1.0 / 1.2 | 171.3 / 176.8 | -3.1% | 257.3 / 258.6 | -0.5% |
| 1.0 / 1.4 | 0.8 / 1.4 | 183.8 / 162.5 | +11.6% | 275.1 / 237.0 | +13.9% |
| 1.0 / 1.4 | 1.0 / 1.0 | 160.4 / 184.0 | -12.8% | 241.6 / 270.7 | -10.7% |
| 2.0 / 2.8 (2) | 1.0 / 1.4 | 153.4 / 171.3 | -10.4% | 228.8 / 253.8 | -9.8% |
| 2.0 / 2.8 (2) | 0.7 / 1.4 | 172.5 / 161.5 | +6.4% | 254.4 / 239.9 | +5.7% |
| 2.0 / 2.8 (2) | 1.0 / 2.0 | 170.2 / 155.1 | +8.9% | 253.0 / 227.8 | +10.0% |
| 2.0 / 2.8 (2) | **0.8 / 1.4** | 164.5 / 164.8 | -0.2% | 243.7 / 244.6 | -0.4% |

In a buffer the two stages' unequal edges partly cancel: X rises after the input stage's
fall, and falls after its rise. `zt_buf_1` keeps `zt_inv_1`'s sizes in both stages (5.4% apart
at typ), so that SL stays the unit inverter's input; a 1.0 / 1.2 input stage would balance it
better but would make SL a gate of its own. `zt_buf_2` takes 0.8 / 1.4.

**Layout.** `zt_inv_4`'s four gates meet in a GatPoly comb between the bands (as
`zt_clkbuf_4`'s output stage), its contact on the left under the A bar; the PMOS starts
0.075 um right of the NMOS, half the drift of three 0.05 um pitch differences; the NMOS starts
at 0.50 um so that its fingers end Act.b / 2 inside nine sites, and the A bar runs on past
the contact over the second Metal2 track. The buffers are `zt_clkbuf_4`'s plan (input stage
as `zt_inv_1`, N1 wire to the output stage's comb contact); their output stage starts at
1.95 um (`zt_clkbuf_4`'s at 2.10), Act.b from the input stage, and the X bar runs through the
channel from M1.b past the N1 contact to the right side. The ties have three gate columns:
A, the diode device and the opposite device on one gate (N1), whose diode drain turns back
to A's gate contact; B, a lone device of the diode's kind (gate N2 from A's other drain,
contact 0.50 um from the channel's middle towards its own band); C, the output device in the
other band, its gate contact right over B's drain column, so N3 is one straight strap. The
output pin is C's drain with a bar between the bands. No gate contact is joined to a rail in
any cell (`tests/test_combcells.py`).

**Pins** (`make access`, committed LEF): A of every cell on the tracks at 0.24 and 0.72 um;
`zt_inv_4` Y 1.68 to 3.12; `zt_buf_1` X 2.64 and 3.12; `zt_buf_2` X 2.64 to 4.08; L_HI and
L_LO 3.60 and 4.08; each pin has two tracks of its own.

**Checks** (`signoff run signoff/zutile.toml --only drc,lvs,lef,abutment,original`,
2026-12-21, at commit 08bde4a's build): `drc` no violation on each; `lvs` 2 devices (`zt_inv_4`)
or 4 devices and 4 ports (3 for the ties) match; `lef` size, pins and cover; `original`
differs from all 168 kit cells; `abutment` rows_4.62um no violation on 253 side-by-side
junctions in 20 rows.

**Figures at the FO4 point.** From the committed Liberty (`make lib` on the extracted
netlists, 2026-12-22, the 16 x 12 tables of *zt_hv characterisation*, "Between index
points"), read by `python -m zutile.study.balance CELL` (input slew the FO4 slew, load four
times the cell's own Cin(A), bilinear interpolation in `cell_rise` and `cell_fall`):

| cell | corner | FO4 slew | Cin(A) | load (4 Cin) | rise | fall | apart |
|---|---|---|---|---|---|---|---|
| `zt_buf_1` | typ_3p30V_25C | 128.6 ps | 4.60 fF | 18.40 fF | 171.8 ps | 167.5 ps | 2.5% |
| `zt_buf_1` | slow_3p00V_125C | 189.5 ps | 4.40 fF | 17.60 fF | 261.1 ps | 243.3 ps | 6.8% |
| `zt_buf_2` | typ_3p30V_25C | 128.6 ps | 4.19 fF | 16.75 fF | 157.4 ps | 157.3 ps | 0.1% |
| `zt_buf_2` | slow_3p00V_125C | 189.5 ps | 4.01 fF | 16.05 fF | 235.1 ps | 233.7 ps | 0.6% |
| `zt_inv_4` | typ_3p30V_25C | 128.6 ps | 17.86 fF | 71.45 fF | 146.8 ps | 100.3 ps | 31.7% |
| `zt_inv_4` | slow_3p00V_125C | 189.5 ps | 17.06 fF | 68.25 fF | 217.1 ps | 148.0 ps | 31.8% |

`zt_inv_4` is `zt_inv_1` four times over, and rises 1.46 times slower than it falls, as
`zt_inv_1` does (151.5 / 103.5 ps at typ); no ratio was chosen for it, since an inverter's
imbalance is the unit inverter's, which the method fixes. `tests/test_study_balance.py`
holds the three buffers within 10% at both corners. `zt_buf_1`'s Cin(A) is SL: the `sl`
bench's 4.60 / 4.40 fF and the Liberty's A capacitance agree within 2%
(`tests/test_crosscheck.py`).

The ties have no arc. Their Liberty cells carry `function : "1"` (`"0"`) on the output and
one `cell_leakage_power` from an operating point, where `make lib` also refuses an output
more than 1% from its rail: 2.1e-5 and 1.1e-5 pW (`zt_tiehi`, typ and slow), 9.4e-5 and
6.6e-6 pW (`zt_tielo`). Every device of a tie is on or diode-connected with no voltage from
drain to source, so only gate leakage is left. L_HI sits at 3.3 V (3.0 V at slow), L_LO at
0 V, in the extracted netlists' operating points.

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

## zt_mbff4_1

Qi = Di at CLK rising for four bits on one local clock pair (R3.3): `zt_tgff_1`'s data
path four times (device and net names with the bit's number appended), I1 and I2 once.
Double height, on SITE `zt_hv_site2`: 51 sites by two rows, 24.48 by 9.24 um, 226.2 um2
(signoff's `lvs` figure `zt_mbff4_1.area_um2`), **56.55 um2 a bit** (24.48 x 9.24 / 4)
against `zt_tgff_1`'s 82.05 um2, 31% less. Its setup and hold (Liberty, Verilog
`$setuphold`, *The flip-flop bench*) hold only with all four bits moving together: with the
other bits held still, the hold of D rising at the tables' value stores the wrong bit (open
item U8 in `signoff/pending`).

**Why two rows** (design review F6). In one row the four bits' 44 gate columns and the
clock pair's three come to 47 x 0.83 = 39.0 um at the gate pitch alone, past the 79 sites
(37.92 um) between two tap columns. So two bits a row: VSS / VDD / VSS, the upper row the
lower one flipped about the middle rail (`CellBuilder(rows=2)`: the rails on the three
lines, NWell and pSD of the lower row and their mirror, ThickGateOx over the whole box), so
that it abuts single-height cells in both rows of a row pair whose bottom row has VSS at
its bottom. The LEF says `SYMMETRY X Y` and `SITE zt_hv_site2`; the site LEF
(`lef/zt_hv_site.lef`) holds both sites, the second's height derived from the template's
row height.

**Circuit** (`cells/zt_mbff4_1.spice`). Widths are `spec/mbff4_sizes.toml`'s (logical
effort for four bits on one clock pair); `tests/test_mbff4.py` holds every device to its
group there. Every per-bit device is one finger but I4 (two). I1 is drawn in two fingers
where the sizing gave one (1.0 / 1.4 um in all), as in `zt_tgff_1`: with the Activ standing
back from the clock buses, the NMOS band holds at most 0.95 um (0.61 to 1.56) and the PMOS
band 1.21 um (2.80 to 4.01).

**Rows** (`zutile.diffusion`, as `zt_tgff_1`'s). One bit is one chain and the output
inverter, left to right in the right-hand bits (the left-hand bits are the mirror):

    V IS db MT ma MK1 mk MK2 V MI mb STG sa SK1 sk SK2 V I3 sb  |  V I4 Q I4 V

    lower row:  bit 0 (mirrored) + I1 ckb I1 V I2 ck | clock break | bit 1
    upper row:  bit 2 (mirrored)      (empty)        | clock break | bit 3

With one-finger devices the whole data path but I4 shares one diffusion: each device's
other side is the next one's (db between IS and MT, ma between MT and the master keeper, mb
between the master inverter and the slave TG, sa between the slave TG and the slave keeper).
I1's first source is bit 0's IS source.

**Clocks.** ck reaches the NMOS gates on ck (MK1, STG) through a GatPoly bus under each VSS
rail and the PMOS gates on ck (MT, SK1) through one band under the middle VDD rail, 0.50 um
tall, which serves both rows; ckb is a Metal1 lane across each row's channel from SK1 to
SK1, to which its gates reach. The clock break right of I2's ck column holds what crosses
between the rows, all in GatPoly:

| run | from, to | size |
|---|---|---|
| ck line | lower bus to upper bus, through the band's left piece; I2's NMOS drain contacts it at y 0.48, its PMOS drain at 4.10 (so it also joins the two drains, which the lower ckb lane keeps apart in Metal1) | 9.06 by 0.30 um, x 12.86 |
| ckb line | lower ckb lane (y 2.18) to upper ckb lane (7.06), through the gap it cuts in the band | 4.88 by 0.16 um, x 13.34 |
| band, left piece | bit 0's and 2's SK1 to the ck line | 8.64 by 0.50 um |
| band, right piece | a tab fed from I2's PMOS drain in Metal1 (y 4.10, over the ckb line; 0.22 from the VDD rail, M1.e) to bit 1's and 3's SK1 | 6.19 by 0.50 um |
| buses | STG to STG under each VSS rail | 13.80 by 0.16 um each |

The gates reach the buses as in `zt_tgff_1`. Neither the extracted netlist nor the
characterisation sees these runs' resistance: signoff's `pex` extracts capacitance only
(`parasitics = "c"`), and the kit's Magic extraction rules give GatPoly no sheet
resistance. By hand, at the kit's silicided GatPoly sheet resistance (`rsh_rsil` = 7 ohm
per square in `cornerRES.lib`; no SalBlock is drawn): the ck line 30.2 squares, 211 ohm;
the ckb line 30.5 squares, 214 ohm; a bus 86 squares, 604 ohm end to end. A bus carries
two bits' NMOS gates on ck (MK1 0.30 and STG 0.375 um each, 2.6 fF at the sizing's
1.91 fF/um), so its far end lags by about R C / 2 = 0.8 ps, and the ck line's 211 ohm
into the 9.75 fF of ck (*zt_tgff_1 sizing*, zt_mbff4_1) adds at most about 2 ps (all of ck's load behind all of the line, a bound): under 0.4% of a
Clk-Q of 565 ps (typ). Not simulated.

**Data** as in `zt_tgff_1`: a net's NMOS side on lanes nB and nA below the ckb lane, its PMOS
side on pA and pB above; it crosses the lane through a gate it drives (ma through MI, mb
through MK2, sa through I3) or a GatPoly bridge at its column (db). Outside the ckb lane sb
is a strap and reaches SK2 and I4 on the lane's level.

**Pins.** D on lane nA over IS, CLK on lane nB from I1 over I2 and the clock break, Q the
output strap with a bar on pA over I4 out to the side; the upper row's D2 and D3 share the
empty place of the clock pair. `make access` (committed LEF, 2026-12-21; 0.8 s): D0 on the
tracks at 8.88 to 10.32 um, D2 8.88 to 11.76, CLK 11.28 to 14.16, D1 and D3 12.72 to 15.12,
Q0 and Q2 0.24 to 1.68, Q1 and Q3 22.32 to 24.24; each pin has two assigned, none short
(pins_checked 16, pins_short 0 over the library). Mirrored in x (MY, R180) the same holds
(`tests/test_mbff4.py`); MX keeps every x.

**Checks** (`signoff run signoff/zutile.toml --only drc,lvs,abutment,pex,lef,original -v`,
2026-12-21, 3 cores: 47 s wall, 98 s CPU): `drc` no violation; `abutment` rows_9.24um no
violation on 27 side-by-side junctions in 10 rows (and rows_4.62um on 78 in 11); `lvs` 84
devices and 11 ports match; `pex` 49.6 fF of wiring (`zt_tgff_1`: 19.8 fF); `lef` size,
pins and cover; `original` differs from all 168 kit cells. `--only logic` (2 min 29 s
wall): Q0 to Q3 agree with the Verilog model over 225 steps at both corners.
