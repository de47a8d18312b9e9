# zutile: the zt_hv library

zt_hv is a 3.3 V thick-oxide standard-cell library (`sg13_hv_nmos`, `sg13_hv_pmos`) and a
4 x 8 register-bank macro for IHP SG13G2, for trim, mode and calibration bits that keep
their state in the 3.3 V domain while the 1.2 V core is off. Devices come from the kit's
Magic generators; cells are placed and wired with `klayout.db` on one row template
(`spec/row_template.toml`: 4.62 um rows, 0.48 um site `zt_hv_site`; the double-height
`zt_mbff4_1` stands on `zt_hv_site2`, 0.48 by 9.24 um, VSS / VDD / VSS).

## Set-up commands

| command | what it does |
|---|---|
| `make` | the main job: a Python 3.11 venv, Magic devices, every drawn cell's GDS (`build/gds/`) and LEF (`build/lef/`), the extracted netlists (`build/extracted/`), a check that the committed Liberty is current for them, the OpenROAD block (`make block`), then `signoff run signoff/zutile.toml`, whose last line is the verdict, the figures file `spec/values.csv`, and the pin-access check of every committed LEF (`make access`) |
| `make test` | the unit tests (`pytest`), then the main job; fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what these use (Debian packages, the venv and its pip packages), runs
`make test` and prints `signoff/pending`. Other targets:

| target | does |
|---|---|
| `make lib` | characterises the cells into `lib/zt_hv_typ_3p30V_25C.lib` and `lib/zt_hv_slow_3p00V_125C.lib` (not in CI; commit the result). Incremental: a cell is simulated again only when its stamp changed (its netlist, LEF, corner, settings, the characteriser's source, the kit's model files or ngspice's version). `ZUTILE_JOBS` sets the number of one-thread ngspice runs at once (default: the cores the process may use). It prints its wall and CPU time. |
| `make lib-check` | fails when a committed Liberty cell was made from other inputs than the build's (part of `make`) |
| `make figures` | writes `spec/values.csv` from the signoff run, SL among its rows (`zt_buf_1`'s A capacitance on its extracted layout) (part of `make`) |
| `make access` | pin access of every committed LEF (R2.5, R7.3): for each signal pin, the Metal2 tracks on which a Via1 lands inside it, one track to one pin; prints `pins_checked` and `pins_short` and fails unless no pin is short (part of `make`; it stands in for signoff's `access` bench, which signoff does not run: `signoff/pending`); then `zutile.antenna`, which fails when a signal input of a committed LEF lacks `ANTENNAGATEAREA`, an output lacks `ANTENNADIFFAREA`, or a figure is garbled |
| `make sizing` | logical-effort sizes of the Clk-Q path of `zt_tgff_1` and of `zt_mbff4_1` (four bits on one clock pair) from `spec/values.csv` and the typical Liberty, written to `spec/tgff_sizes.toml` and `spec/mbff4_sizes.toml` (commit them); *zt_tgff_1 sizing* (`docs/sizing.md`) shows the method and numbers |
| `make platform` | assembles the ORFS platform `zt_hv` into `build/platform/` from `flow/platform/`, the committed LEF and Liberty, the built GDS, and run-time copies of the kit's technology LEF and KLayout files (never committed) |
| `make block` | the first OpenROAD block (*zt_hv block*, `docs/block.md`): checks that `flow/block/zt_block.v` is what `zutile.block` writes, runs ORFS (`$FLOW_HOME`) on it from scratch into `build/block/` (`make block-flow`; log `build/block/flow.txt`), then `make block-check`: first `make block-compare`, the final instances, masters and connectivity against `zt_block.v` (`zutile.blockcheck`); the tap columns, their pitch measured in the DEF, the utilisation, and every double row and double-height cell on a VSS-bottom row pair (`zutile.tappitch`), the router's pin access and violations (`zutile.drtreport`), OpenROAD's `check_antennas`, which ORFS runs on the routed block with the kit tech LEF's rules (`zutile.antreport`, `build/block/antennas.txt`), and OpenSTA at both corners with the extracted parasitics (`zutile.blocksta`, `build/block/sta.txt`); each fails the build on a difference, a tap gap past `tap.pitch_um`, utilisation under 60%, a routing violation, an antenna violation or a missing arc. Part of `make`; it prints its wall and CPU time |
| `make pending` | prints the list of open items |
| `make lef-commit` | copies the built LEF into the committed `lef/` (signoff's `rebuilt` check holds the two equal) |
| `make clean` | removes `build/` |

After a change to a cell: `make lef-commit`, `make lib`, then commit `lef/` and `lib/`.
*zt_hv characterisation* (`docs/characterisation.md`) describes the method and the figures.

## Tools it needs

Magic 8.3, KLayout 0.30 (its Python module comes from PyPI into the venv), ngspice,
OpenROAD and OpenSTA (`openroad`, `sta`), Yosys, and `signoff`, the project's sign-off tool,
all on PATH, with the kit under `$PDK_ROOT/ihp-sg13g2` and OpenROAD-flow-scripts under
`$FLOW_HOME`. `signoff` judges what the build made (DRC and LVS in the kit's decks,
abutment, extraction, LEF, logic, Liberty, the specification's rows, the routed block
and the planted faults) and prints its verdict
on the last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on `signoff/pending`, the list of open items, which CI prints; no release is
made while it holds a row.

## Layout of the repository

| path | holds |
|---|---|
| `spec/row_template.toml` | every number of the row template, read by `zutile.template` |
| `cells/NAME.spice`, `cells/NAME.v` | schematics (written apart from the layout) and Verilog models |
| `src/zutile/` | `devices` (Magic batch), `layout` (CellBuilder), `diffusion` (transistor rows on shared diffusion and their wiring helpers, for `zt_tgff_1` and `zt_mbff4_1`), `cells/` (one module per cell family: `inv` for `zt_inv_1` and `zt_inv_4`, `buf` for the two-stage buffers `zt_buf_1`, `zt_buf_2` and `zt_clkbuf_4`, `tie` for `zt_tiehi` and `zt_tielo`, `tap`, `fill`, `tgff`, `mbff4`), `views` (LEF), `antenna` (the pins' antenna areas from the layout, and the check that each LEF carries them), `lefread` and `access` (the pin-access check), `platform` (assembles the ORFS platform), `block` (the block's netlist), `defread`, `blockcheck`, `tappitch`, `drtreport`, `antreport` and `blocksta` (the block's checks), `char/` (characterisation to Liberty), `libread` (figures read back from Liberty), `libpower` (a pin's internal_power groups, whether a `when` holds in a state, and a state's leakage, read back from Liberty), `study/` (the fo4 and sl benches' measurements, the flip-flop bench `zutile.study.flop`, the between-points bench `zutile.study.between` (each cell's Liberty read between its index points against ngspice; `tablepoint` reads a table there as a timer does; `capturestep` steps a flip-flop's runs finer than `make lib`), the bank-power bench `zutile.study.bankpower` (`zt_mbff4_1`'s Liberty energy summed over bits as a power tool sums it, against ngspice: `bankruns` holds the runs, `banksta` OpenSTA's `report_power`), the figures file, logical-effort sizing, a cell's FO4 rise and fall from Liberty), `cli` |
| `spec/char.toml`, `spec/between.toml`, `spec/values.csv`, `spec/tgff_sizes.toml`, `spec/mbff4_sizes.toml` | characterisation settings; the points at which the between-points bench checks the flip-flops' setup and hold, and how it steps their runs; the figures of the specification's benches (generated by `make figures`); `zt_tgff_1`'s and `zt_mbff4_1`'s sizes (generated by `make sizing`) |
| `benches/` | SPICE decks of the specification's benches (`fo4`, `sl`, and the flip-flop bench's `flop.sp` and `flop_pins.sp`); `probes/`, probes run by hand: the timing probes run once before `zt_mbff4_1` was drawn (design review T4) and the flip-flop time step probe (`flop_steps.py`) |
| `flow/platform/` | the ORFS platform `zt_hv`: `config.mk`, `make_tracks.tcl` and `tapcell.tcl` (aligned tap columns) reading the template's numbers, `pdn.tcl`, `global_connect.tcl`, `fastroute.tcl` |
| `flow/block/` | the block: `config.mk`, `constraint.sdc`, `block.toml` (its size, its `zt_mbff4_1` stages and the revision its tie cells drive), `zt_block.v` (generated by `zutile.block`, says so), `keep_netlist.tcl` (dont_touch; the netlist-changing steps off), `insts.tcl` and `pin_access.py` (dumps of the final ODB), `sta.tcl` |
| `lef/`, `lib/` | generated LEF and Liberty, committed (headers name the generator) |
| `signoff/` | `zutile.toml` (paths, benches, planted faults), `zutile.limits.toml` (the locked specification), `pending`, `faults/` (the planted faults' patches) |
| `docs/review.md`, `docs/characterisation.md`, `docs/cells.md`, `docs/sizing.md`, `docs/block.md` | for each finding of the design review, the test or run that shows its fix; the characterisation method and figures; the drawn cells' sizes and figures; the flip-flop's logical-effort sizing; the block's figures (pin access, violations, tap pitch, utilisation, slack) |
| `tests/` | pytest |

The locked specification is copied in with `rsync -rl --exclude pending ../shared/lock/ .`
and never edited here.
