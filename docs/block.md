# zt_hv block

The first OpenROAD block of the library (R7.4; *zutile — architecture*, section 12): the
drawn row cells placed and routed by OpenROAD-flow-scripts on our own platform, then judged
by signoff's `routed` check (the kit's DRC deck with LU.a and LU.b, and LVS) and by the
project's own block checks. Until `zt_mbff4_1` and the macro exist, the block holds the
cells drawn so far: `zt_tgff_1`, `zt_clkbuf_4`, `zt_inv_1`, `zt_tap_1`, `zt_fill_1`,
`zt_fill_2`.

## The design

- Netlist `flow/block/zt_block.v`, written by `zutile.block` from `flow/block/block.toml`
  and the committed LEF (`make block` fails when the committed file differs from what it
  writes): a serial-loaded trim-bank front end of 4 shift registers of 12 `zt_tgff_1`,
  with a `zt_inv_1` after each stage (Q to the next D, the last one to the port SOUT[i]),
  each chain clocked by its own `zt_clkbuf_4` from the port CLK. Ports CLK, SIN[3:0],
  SOUT[3:0]; VDD and VSS come from the power grid.
- Constraint `flow/block/constraint.sdc`: a 20 ns clock on CLK, 4 ns input and output
  delays, inputs driven with the FO4 slew and outputs loaded with 4 SL (figures file rows
  `fo4_slew` and `sl`, typ).
- Floorplan: die 140.64 x 83.16 um, core (9.60, 9.24) to (131.04, 73.92): 253 sites by 14
  rows, its origin on the 0.48 um and 4.62 um grid. The width is three tap pitches and one
  tap (3 x 83 + 4 sites), so the tap columns fall 83 sites apart with the last one on the
  rows' end.

## The platform (`flow/platform/`, `make platform`)

- The site LEF is read first (ORFS's `SC_LEF`); the cell LEFs follow as
  `ADDITIONAL_LEFS`, since ORFS reads `SC_LEF` as one file.
- Tracks (`make_tracks.tcl`) from the template: Metal1 0.42 um pitch at 0.21, Metal2
  0.48 at 0.24; Metal3 to Metal5 at the technology LEF's pitches on the same offsets.
- Taps (`tapcell.tcl`): `zt_tap_1` at the same x in every row, columns `tap_pitch_um`
  apart from each row's first site, the last column ending on the row's last site (both
  end caps). A column that would overlap the end cap abuts it instead, so no gap passes the
  pitch (`tests/test_tapcell.py`). OpenROAD's `tapcell` is not used.
- Power (`pdn.tcl`): Metal1 followpins 0.44 um wide on the rails, a VDD and a VSS strap
  (0.60 um) on Metal4 inside each tap column, Metal5 straps (1.6 um) every four rows; the
  Metal4 and Metal5 straps are the block's VDD and VSS pins. Supplies are joined by
  `global_connect.tcl`.
- Signals on Metal2 to Metal5 (`fastroute.tcl`). Fills `zt_fill_1` and `zt_fill_2`.
- No kit cell is named: no tie, MIN_BUF, ABC driver, latch or clock-gate map, and
  `DONT_USE_CELLS` lists only our tap and fills (`tests/test_platform.py` holds it).

## The netlist stays ours (design review T2)

Every instance and signal net is `dont_touch`; `DONT_BUFFER_PORTS`,
`SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR`, the antenna-repair skips and the
repair_timing skips are set; and `keep_netlist.tcl`, sourced before the floorplan, resize
and CTS steps, turns off the steps ORFS has no switch for (floorplan repair_timing,
repair_design, buffer removal, clock-tree synthesis and its inverter cloning). With our
Liberty those steps stop the flow anyway (RSZ-0022, "no buffers found"). The supplies are
joined before `dont_touch` is set, since `global_connect` skips a `dont_touch` instance
(ODB-0383) or net (ODB-0379); VDD and VSS stay touchable so the fills placed after routing
are joined too. Without that, the block's LVS found every cell's supply pins open (a run
of 2026-12-20 before the change: 639 nets in the layout against 839 in the schematic).

`make block-check` then compares the final ODB with `zt_block.v` (`zutile.blockcheck`, taps
and fills aside): the instances and their masters, and the connectivity, up to net names,
of every signal pin of those instances and of every port (`flow/block/insts.tcl` dumps each
instance's signal pins and each port with its net; supply pins and ports are the flow's).
Two pins or ports must share a net in the ODB exactly when they share one in the netlist,
so a pin swap, a pin or port moved to another net, or a net split by a buffer fails, while a
net the flow only renamed passes. Each difference is named.

## Figures

Run: `make block` inside `.ci/run` on a clean clone with an empty HOME, 2026-12-20, commit
97492ef, 8 cores (exit 0, SIGNOFF OPEN). The `.ci/run` at commit 7e3cc9e (the connectivity
comparison added; 8 cores, exit 0, SIGNOFF OPEN) and `make block` in the work tree at commit
7949d97 gave the same figures, bar the times.

| figure | value |
|---|---|
| instances | 802: 48 `zt_tgff_1`, 48 `zt_inv_1`, 4 `zt_clkbuf_4` (the netlist's 100), 56 `zt_tap_1`, 46 `zt_fill_1`, 600 `zt_fill_2` |
| netlist comparison | 100 instances compared, 0 differences |
| utilisation | 64.82%: cells and taps 5091.61 um2 over the core, 7854.74 um2 (`zutile.tappitch`; the limit is 60%) |
| tap pitch measured in the DEF | every row, the first and last included: 4 taps, at x = 9.60, 49.44, 89.28 and 129.12 um, gaps 39.84, 39.84, 39.84 um; first tap on the row's first site, last ending on its last; columns aligned in all 14 rows |
| routing violations | 1 after the first detailed-routing iteration, 0 after the second and last |
| signoff routed | uses every drawn row cell as now drawn; DRC in the kit's KLayout deck, LU.a and LU.b included: no violation; LVS: 1264 devices match |
| `make block` time | ORFS (`make block-flow`) 53.7 s wall, 54.1 + 10.9 s CPU; the block's checks (`make block-check`) 1.9 s wall, 1.6 + 0.3 s CPU |

Connectivity (`make block-check` in the `.ci/run` at commit 7e3cc9e): 100 instances, 248
instance pins and 9 ports (CLK, SIN[3:0], SOUT[3:0]) compared, 0 differences. 248 is also the
router's pin count below, and 48 x 3 + 48 x 2 + 4 x 2 as a hand count. On copies of the
routed ODB of the work tree (2026-12-20), c0_ff0's D and CLK exchanged failed naming both
pins, and c3_ck renamed (13 pins) passed.

Router pin access (the detailed router's summary, `build/block/router.txt`): 156
instances scanned, 8 unique instance patterns, 146 access points generated, 120 valid via
access points, 0 planar, 0 pins without an access point, 248 pins.

Preferred access point of each pin, as the router chose it, by cell and pin (all on
Metal1, through a Via1 to Metal2; um from the placed instance's lower-left corner; rows
are N and FS, so only R0 and MX occur):

| cell | pin | instances | without | R0 | MX |
|---|---|---|---|---|---|
| `zt_clkbuf_4` | A | 4 | 0 | (0.240, 2.100) | (0.240, 2.520) |
| `zt_clkbuf_4` | X | 4 | 0 | (3.120, 0.630) | (3.120, 0.630) |
| `zt_inv_1` | A | 48 | 0 | (0.240, 2.100) | (0.240, 2.520) |
| `zt_inv_1` | Y | 48 | 0 | (1.680, 0.630) | (1.680, 0.630) |
| `zt_tgff_1` | CLK | 48 | 0 | (1.200, 1.805) | (1.200, 2.815) |
| `zt_tgff_1` | D | 48 | 0 | (3.120, 1.805) | (3.120, 2.815) |
| `zt_tgff_1` | Q | 48 | 0 | (16.560, 2.520) | (16.560, 2.100) |

`zutile.drtreport --lef-dir lef` turns each of these points back into the cell's own frame
and finds it on the pin's Metal1 shape in the committed LEF (a second reading of the same
fact: the router's point against our pin geometry; `tests/test_drtreport.py` holds the
flip of each orientation and a point 1 nm off the pin).

The count of every valid access point per pin is not given: this OpenROAD's database API
returns a pin's access points as a C++ map that neither its Tcl nor its Python reads, so
`flow/block/pin_access.py` dumps the preferred point of each pin, and the per-pin Metal2
track count stays with `make access` (R7.3).

Timing with OpenSTA 3.1.0 (`zutile.blocksta`, `build/block/sta.txt`): the routed netlist
`6_final.v` with the parasitics OpenRCX extracted (`6_final.spef`, the flow's rules for the
kit's metal stack), the constraint's 20 ns clock propagated through the block's own
`zt_clkbuf_4`s, our Liberty at each corner:

| corner | worst setup slack | worst hold slack |
|---|---|---|
| typ_3p30V_25C | 15273.4 ps | 423.1 ps |
| slow_3p00V_125C | 14908.1 ps | 681.3 ps |

No missing cell, port or arc, no SPEF mismatch, no unannotated driver, no unconstrained
endpoint, no other warning at either corner.

## Planted faults

Both are patches that signoff's faults check applies to a copy of the project, which it
then rebuilds with `make block-flow`; both were caught in the signoff run of the `.ci/run`
above.

- `tap_pitch_doubled` (design review F4): the tap columns twice `tap_pitch_um` apart. The
  routed DRC failed on LU.a (110 markers) and LU.b (88 markers).
- `master_swapped` (design review T2): after routing, `c0_inv0` becomes a `zt_clkbuf_4`
  with the same name and nets. In the faults check of the `.ci/run` at commit 7e3cc9e,
  `make block-check` failed with three differences: the master ("master changed:
  c0_inv0"), the netlist's `c0_inv0.Y` that `zt_clkbuf_4` lacks, and `c0_inv0.X` on `c0_d1`
  where the netlist connects no such pin. `zt_clkbuf_4` is the only other drawn drive with
  an input A and one output; `zt_inv_4` comes in step 5.

## Not judged here

- Metal density: the kit deck's density rules belong to the chip, whose fill covers the
  block; signoff's routed check does not judge density, and the block has no metal fill
  (`USE_FILL = 0`).
- Antennas: no LEF of ours carries antenna areas yet (the combinational-cells issue adds
  them), so neither the router nor `check_antennas` sees gate areas; antenna repair is off.
- The MY and R180 orientations: the rows are N and FS and the placer flips no cell about
  the y axis, so only R0 and MX occur in this block.
- Double-height cells: none exists yet (`zt_mbff4_1`, step 4).
