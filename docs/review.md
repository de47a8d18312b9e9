# zt_hv review table

For each finding of the plan's design review (*zutile — design review of the plan*), the
test or signoff item that shows its fix holds, or the step of the order of work
(*zutile — architecture*, section 15) in which that comes. "Shown" means the named check
passed in the run named; everything else is still open and has a row in `signoff/pending`.

| id | finding, in short | shown by | state |
|---|---|---|---|
| F1 | a one-site tap cannot hold a contacted tie; bare row edges break the deck | `spec/row_template.toml` gives `zt_tap_1` four sites with the ties centred (0.81 um from each side); signoff `drc` on `zt_tap_1`, `zt_fill_1`, `zt_fill_2`, `zt_inv_1` between taps, and `abutment` (every pair and flip, rows sharing rails); `tests/test_template.py` refuses a tie under Act.d and a side margin under half of Act.b | cells shown: the signoff run inside `.ci/run` on a clean clone, 2026-12-20, on 8 cores and again under `taskset -c 0,1` (SIGNOFF OPEN, these items passing); the planted fault `tie_at_edge` stands on a 'tool:' row, with `tests/test_fault_tie_at_edge.py` in its place; block drc comes in step 4. With `zt_tgff_1` added (issue 8), abutment's sample of junctions took in a flipped `zt_tap_1` diagonally against a `zt_fill_1` and failed pSD.a (a 0.06 um neck from the first template's 0.03 um pSD overshoot); the template's pSD now reaches 0.16 um over the top edge and `zutile.template` refuses an overshoot between 0 and half of pSD.a, after which the same run passed |
| F2 | the macro could not be wired as drawn | macro `lvs` and `drc`; a tiler test with two nets forced onto one track, which must fail | step 7 (macro) |
| F3 | Clk-Q nominal was circular and mixed the output edges | unit tests of the bisection (`tests/test_char_search.py`: a bracket just inside and just outside at either end, a negative hold, a search that never brackets, the step limit exact and one grid step past, and a bracket of exactly the limit that the change from ns to ps left a few ulps wider, with the planted fault `search_width_unrounded`) and of the tgff bench's bisection and sweep on a made-up push-out curve (`tests/test_study_flop.py`); nominal Clk-Q per output edge with D changed half a period before CLK, each case against its own edge's nominal (`tests/test_char_constraint.py`, `tests/test_char_flopjob.py`, `tests/test_study_flop.py`); the `tgff_setup_agree` and `tgff_hold_agree` rows | shown for `zt_tgff_1`: the signoff run inside `make all` before commit e35fe0d, 2026-12-20, passes both rows (setup gap 0.09 and 0.04 ps, hold gap 0.10 and 0.19 ps, typ and slow; *The flip-flop bench*); signoff `arcs` finds the cell working at each Liberty setup and hold and disturbed 30% short of it; `zt_mbff4_1`'s rows pass too, on its worst bit: setup gap 0.22 and 0.30 ps, hold gap 0.34 and 0.51 ps, typ and slow (`signoff run --only spec`, 2026-12-21, *The flip-flop bench*); the seeded search (T4) has tests of seeds just inside and just outside and of far seeds, each ending on the whole search's offset (`tests/test_char_search.py`); `zt_gtgff_1`'s come in step 6 |
| F4 | `tapcell -distance` is not the in-row pitch | `tap.pitch_um` and `tap.max_cell_sites` in the template, whose limits `tests/test_template.py` holds (40.32 um pitch refused); the platform's own `flow/platform/tapcell.tcl` places `zt_tap_1` in aligned columns `tap.pitch_um` apart, end caps included (`tests/test_tapcell.py`: 253, 200, 87 and 88-site rows, rows of unequal span and too short refused); `zutile.tappitch` measures the pitch in the block's DEF and fails past the limit (`tests/test_tappitch.py`); signoff `routed` DRC (LU.a, LU.b) on the block; the planted fault `tap_pitch_doubled` | shown: `make block` and the signoff run inside `.ci/run` on a clean clone, 2026-12-20, commit 97492ef (*zt_hv block*, Figures): every row's taps 39.84 um apart, routed DRC clean; the planted fault (columns twice the pitch apart) fails the routed DRC on LU.a and LU.b in signoff's faults check |
| F5 | sizing read two constants from one FO4 figure | the `fo4` bench sweeps h = 1 to 6 and prints `tau_ps` and `pinv` (slope and intercept); `tests/test_study_fo4.py` holds the fit to a hand calculation on two made-up points (30 and 80 ps at h = 1 and 6: tau 10 ps, pinv 2), a three-point least-squares case and made-up waveforms; `tests/test_crosscheck.py` holds tau (4 + pinv) to the FO4 delay; `tests/test_study_sizing.py` holds `zutile.study.sizing` (which reads tau and pinv as two rows) to hand calculations of made-up paths and the committed `spec/tgff_sizes.toml` to what it writes | shown: the signoff run inside `make`, 2026-12-20, prints `fo4_tau` and `fo4_pinv` at both corners (*zt_hv characterisation*, Figures); `python -m zutile.study.sizing` reads both (*zt_tgff_1 sizing*, Inputs) |
| F6 | MBFF4 can outgrow the latch-up reach | `tap.max_cell_sites` = 79 in the template (checked at load); the MBFF4 width in its issue; signoff `drc` on the cell between taps | template shown in step 1. `zt_mbff4_1` is drawn double height (VSS / VDD / VSS on `zt_hv_site2`, two bits a row), 51 sites (24.48 um), so it fits between two tap columns; `tests/test_mbff4.py` holds the width to at most `max_cell_sites`; signoff `drc` and `abutment` (rows of 9.24 um with taps and fills beside the cell) pass on it: `signoff run --only drc,lvs,abutment,pex,lef,original`, 2026-12-21, at commit a49cfcd (*zt_hv cells*, zt_mbff4_1) |
| F7 | GTGFF stores !D at the first edge after power-up | signoff `logic` (all states); the stale-state bench | step 6 |
| F8 | `make lib` over budget | `make lib` wall and CPU time printed; one flip-flop at both corners within 10 min on 2 cores | shown: `zutile lib` prints runs, workers, wall and CPU time; after a change to `zt_tgff_1`'s netlist it redid that cell alone at both corners in 410.1 s wall and 810.8 s CPU under `taskset -c 0,1`, 2026-12-20, commit e35fe0d (*zt_hv characterisation*, Flip-flop run time); with the seeded searches (T4) the same change redid it in 266.3 s wall and 510.6 s CPU (838 runs, 2026-12-21, commit 74ba3b8, `taskset -c 2,3`). `zt_mbff4_1` alone: 858.6 s wall, 1642.5 s CPU, 883 runs: **over the budget by 43%**, a pending row (T4 below); on the 9 x 9 tables (issue 31) 4601.1 s wall, 8961 s CPU, 5141 runs, **7.7 times the budget**, and the whole library 1569.6 s wall on 8 cores (26.2 of its 30 min); on the 16 x 16 tables that readings between index points need, on a machine whose runs take 0.36 times the CPU, 4717.9 s wall, 9221 s CPU, 15070 runs (`taskset -c 0,1`, 2026-12-22), **7.9 times the budget**, and the whole library 1208.1 s wall on 8 cores (20.1 of its 30 min; 564.3 s there on the 9 x 9 tables); the macro's budget comes in step 7 |
| F9 | the study benches took 15 to 30 min of CI | bench wall and CPU time printed in CI | shown for `zt_tgff_1`: the `tgff` bench prints its wall and CPU time (two-level sweep, a pool of half the cores per corner; 143 s wall and 514 s CPU at typ on 8 cores, *The flip-flop bench*); the `mbff4` bench (the same command, `python -m zutile.study.flop zt_mbff4_1`, its worst bit) prints its own: 1277.5 s wall and 1269.6 s CPU at typ, 1168.1 and 1160.8 s at slow, one worker a corner under `taskset -c 0,1` (478 runs a corner, 2026-12-21); the gtgff bench comes in step 6 |
| F10 | 40 min on 8 cores does not keep a 2-core CI inside 120 | the timed 2-core run (`taskset -c 0,1`) in the issues that add a flip-flop or the macro; `.ci/run` prints each stage's wall and CPU time from step 1 | shown with `zt_tgff_1`: `.ci/run` on a clean clone with an empty HOME at commit b18b162, 2026-12-20, exit 0 and SIGNOFF OPEN: 174 s on 8 cores, 546 s under `taskset -c 0,1` (its signoff stage 490 s); the macro's measurement comes with it in step 7 (F11); with the first OpenROAD block and its two planted faults: `.ci/run` on a clean clone with an empty HOME at commit 97492ef, 2026-12-20, exit 0 and SIGNOFF OPEN: 320 s on 8 cores, 619 s under `taskset -c 0,1` (its signoff stage 517 s, `make block-flow` 48 s); with the nine faults of the characteriser's repair added to signoff's faults check: commit 0d5f3da, 2026-12-21, 419 s on 8 cores; commit 7a86171, 903 s under `taskset -c 0,1` (its signoff stage 755 s, the faults check 146 s of it), each exit 0 and SIGNOFF OPEN; with `zt_mbff4_1` (issue 17, its bench and signoff's checks of it): 810 s on 8 cores at commit 94b14e7 (signoff stage 662 s) and 2221 s under `taskset -c 0,1` at commit f2159b9 (signoff stage 2060 s: arcs 1894 s, spec 1620 s, logic 715 s, side by side), both exit 0 and SIGNOFF OPEN, 2026-12-21: inside 30 and 100 min; with the five cells of step 5, antenna areas, both flip-flops resized and the mbff4 sweep's one fine window (issue 18): `.ci/run` on a clean clone with an empty HOME at commit 4c999db took 1180 s on 8 cores (signoff stage 973 s: spec 733 s, arcs 752 s, logic 756 s side by side) and at commit e0ab6a6 (a test refactor and docs since) 2446 s (40.8 min) under `taskset -c 0,1` (signoff stage 2249 s: arcs 2026 s, logic 1719 s, spec 1404 s), both exit 0 and SIGNOFF OPEN, 2026-12-21, the same figures in `spec/values.csv`: inside 30 and 100 min; with the between-points benches and the denser tables (issue 31): commit df0b48d took 3652 s (60.9 min) under `taskset -c 0,1` (signoff stage 3448 s: arcs 3271 s, spec 3125 s, logic 1027 s side by side; the between-points benches 60 to 419 s each), and commit 65bd602 1255 s on 8 cores (signoff stage 1073 s), each exit 0 and SIGNOFF OPEN, 2026-12-21: inside 30 and 100 min; with the sixteen-slew tables and thirteen points in `spec/between.toml` (issue 31), on a machine whose ngspice runs take 0.36 times the CPU of the one before (*zt_hv characterisation*, Run time): commit 47c3301 took 1569 s (26.2 min) under `taskset -c 2,3` (signoff stage 1493 s: arcs 1443 s, spec 1384 s, logic 1145 s side by side; the between-points benches 27 to 312 s each), exit 0 and SIGNOFF OPEN, 2026-12-22; with the flip-flop between-points benches on their own finer steps and eighteen points (issue 40), on an 8-core Intel Xeon at 2.0 GHz: commit b183cb0 took 1731 s (28.9 min) on 8 cores (signoff stage 1576 s: spec 1408 s, arcs 1108 s, logic 804 s side by side; `between_mbff4` 697 and 986 s, `between_tgff` 639 and 660 s a corner), exit 0 and SIGNOFF OPEN, 2026-12-22; not timed under 2 cores since (`signoff/pending`) |
| F11 | the macro's logic and arcs checks are the heaviest part of CI | signoff run time with the macro, on 8 and 2 cores | step 7 |
| F12 | a three-hour issue could not fit a session after a layout change | incremental `make lib` (netlist hash); `make lib` after a one-cell change redoes only that cell | shown: each Liberty cell carries a stamp (netlist, LEF, corner, settings, characteriser source, and the kit's model files and ngspice's version: T3 below); `tests/test_libgen.py` changes one cell's netlist and finds only that cell redone, a second run byte-identical, and a LEF change found stale; a run of 2026-12-20 after a change to `zt_inv_1`'s netlist redid `zt_inv_1` alone; `make lib-check` in `make` fails on a stale committed cell; after a change to `zt_tgff_1`'s netlist, `zutile lib` on all six cells kept five and redid the flip-flop alone (2026-12-20, commit e35fe0d); after a change to `zt_mbff4_1`'s, `zutile lib` on all seven cells kept six and redid it alone (2026-12-21, commit 74ba3b8); step 5 (the combinational cells): SL from `zt_buf_1`'s layout moved every width of both flip-flops' Clk-Q paths, so `cells/zt_tgff_1.spice` and `cells/zt_mbff4_1.spice` follow `make sizing` and both cells were drawn, checked and characterised again in the same issue: `make lib` of every cell at both corners, 2309 runs, 432.2 s wall on 8 cores, 2026-12-21, work tree of commit f7d564b (every stamp had changed with the characteriser's sources, the settings and the LEFs' antenna areas) |
| F13 | R3.5 and R3.6 pulled against each other | `sl` row and `sl_ff` in each flip-flop bench, from `zt_buf_1`'s schematic until it is drawn | shown: `zt_buf_1` drawn after the first block routed (step 5); `signoff sim signoff/zutile.toml sl` on its extracted layout, 2026-12-21, commit 08bde4a's build, prints `sl_from_layout = 1` and SL 4.59998 fF at typ, 4.39991 fF at slow, against the schematic's 5.39274 and 5.14021 fF (14.7% less: the schematic's `pre_layout=1` model parameter lengthens each gate's overlap and adds a fringe capacitance; *zt_tgff_1 sizing*). `make sizing` with it moved every width of both flip-flops' Clk-Q paths on the grid, so both schematics follow and both cells were characterised again (F12); the `sl` row now comes from the signoff run itself and the 'tool:' row `plan:figure:sl` is gone. `tests/test_study_sl.py` holds the charge over swing to a hand calculation |

## Cases from the third review of the plan

| case | shown by | state |
|---|---|---|
| T2 ORFS rewrites the block's netlist | every instance and signal net `dont_touch` and the netlist-changing steps off (`flow/block/config.mk`, `flow/block/keep_netlist.tcl`); `make block-check` compares the final ODB's instances, masters and connectivity (up to net names: signal pins and ports) with `zt_block.v` (`zutile.blockcheck`; `tests/test_blockcheck.py`: a swapped master, a missing and an added instance, a pin pair swapped, a pin or port moved, a net split by a buffer, each named, and a consistent rename passing; `flow/block/insts.tcl` run in OpenROAD on a tiny ODB, one pin of it disconnected); the planted fault `master_swapped` | shown: `make block` and `.ci/run` on a clean clone, 2026-12-20, commit 97492ef (*zt_hv block*): 100 instances compared, 0 differences; the planted fault (c0_inv0 made a `zt_clkbuf_4` after routing) fails `make block-check` in signoff's faults check. Connectivity, on the routed ODB that `make block` left in the work tree (written 2026-12-20 23:51 UTC): 248 instance pins and 9 ports compared, 0 differences; the fault's swap on a copy of that ODB fails with the master, `c0_inv0.Y` and `c0_inv0.X` named; not yet through `.ci/run` |
| T1 the macro's word rows and a double-height MBFF4 | the macro's DRC and LVS; a tiler test with a flipped word that must fail | open: step 7 (macro) |
| T3 stale Liberty after a kit update | the stamp hashes the kit's model files (the three corner files, every file they include, the four OSDI models) and ngspice's version (`zutile.char.kit`); `tests/test_libgen.py`: a model file changed in a copy of the kit (one reached only through two includes, a corner file, an OSDI model) redoes every cell at both corners, another ngspice version does too, the same kit in another folder keeps every cell, a missing model file fails with its path, an ngspice missing or printing no version fails; `tests/test_char_kit.py`: each include form, a cycle of includes, the kit's thick-oxide parameter file found; the planted fault `stamp_blind_to_kit` | shown: the tests pass in `.ci/run`; `signoff run signoff/zutile.toml --only faults` at commit feb8fab, 2026-12-21, in the work tree: the planted fault (the kit's part left out of the stamp) makes `test_changed_model_file_redoes_every_cell` fail in a copy; `make lib` then renewed every stamp, each figure of both Liberty files unchanged |
| T4 MBFF4 and the `make lib` and CI budgets | the projection before drawing, and the measured `make lib` and 2-core CI times | projection: one setup transient of the four-bit schematic at slow took 1.84 to 2.05 s against 0.68 to 0.70 s for `zt_tgff_1`, so `make lib` as the search stood would have taken about 1190 s on 2 cores (*zt_hv characterisation*, zt_mbff4_1: the cost before drawing; probes `benches/probes/`, 2026-12-21, commit 98e6b08); the search was changed before drawing: seeded first brackets on the whole search's grid and the bits in lockstep (`zutile.char.search`, `tests/test_char_search.py`); `zt_tgff_1`'s figures proved too far to seed from (setup 200 to 315 ps off), so each flip-flop seeds from its own table's centre. Measured: `zt_mbff4_1`'s `make lib` 858.6 s wall on 2 cores (883 runs), **over the 10-minute budget by 43%**, on the 9 x 9 tables of issue 31 4601.1 s (5141 runs, **7.7 times**), and on its 16 x 16 tables 4717.9 s on a machine whose runs take 0.36 times the CPU (15070 runs, **7.9 times**), kept in `signoff/pending`; 2-core CI: `.ci/run` on a clean clone at commit f2159b9 took 2221 s (37.0 min) under `taskset -c 0,1`, 810 s on 8 cores at commit 94b14e7 (F10) |
| T5 ICG pulse rows inside the hold window | the `icg` bench's cases at and just past the Liberty's setup and hold, and its negative control | open: step 5 (`zt_icg_1`) |

## Faults found by outside runs over the landed code

A characterisation of a cell drawn elsewhere found the bracket fault; a random draw of 40
small faults, one at a time, over every module of `src/zutile` (a score, not a gate) found
seven faults that passed every test. Each now has a test, and a planted fault in
signoff's faults check (a patch applied to a copy of the project, which must make the test
fail there while it passes without it).

| fault | test that catches it | planted fault |
|---|---|---|
| the setup/hold bracket of exactly 0.25 ps x 2^14, made in ns, refused as needing 15 halvings | `tests/test_char_search.py::test_bracket_of_exactly_the_limit_after_a_change_of_unit` (the product mended: widths compared on the search's grid); one grid step wider refused with the same words | `search_width_unrounded` |
| the leakage deck's first plateau moved so that D changes as CLK does | `tests/test_char_floprun.py::test_leak_deck_d_never_moves_with_clk` | `flopleak_d_with_clk` |
| `END B` inside `PIN A` taken as the end of `A` | `tests/test_access.py::test_pin_end_must_name_its_pin` | `lefread_end_name` |
| the setup/hold run's stop time shortened, ending before a full window after its last edges | `tests/test_char_constraint.py::test_deck_runs_a_full_window_past_the_last_edges` (every case of the tables, at both bracket ends and the middle) | `constraint_stop_short` |
| the FO4 study's returned slew scaled by 2 | `tests/test_study_balance.py::test_fo4_slew_is_the_values_row_by_hand` | `balance_slew_scaled` |
| a leakage of exactly 0 refused as still moving (`>` made `>=`) | `tests/test_char_floprun.py::test_leak_read_zero` | `flopleak_zero_refused` |
| a gate length 5e-9 um under Gat.a3 accepted (the rule's comparison loosened) | `tests/test_template.py::test_gate_length_5e9_under_the_rule_refused`, on a 5e-9 um grid so that only the rule can refuse it, for Gat.a3 and Gat.a4 | `template_l_min_tolerance` |
| a Liberty cell block cut to its header and brace refused for the wrong reason | `tests/test_char_liberty.py::test_split_block_cut_to_its_brace`, first and last block | `liberty_cut_block` |
| setup, hold and inverter delay tables read up to 43 ps off between index points; D at a table's setup or hold could store the wrong bit | the `between_*` benches' binding rows, every signoff run (*zt_hv characterisation*, Between index points) | none |
| `zt_mbff4_1`'s hold tables 2 to 4 ps optimistic at slow_3p00V_125C under slow clocks: captures stepped at `reltol` 1e-4 | `between_mbff4` on finer steps (*zt_hv characterisation*, Flip-flop time step); `tests/test_study_capturestep.py`; `tests/test_char_constraint.py::test_captures_take_capture_reltol` | `capture_window_short`, `capture_reltol_dropped` |
| `zt_mbff4_1`'s energy summed over bits: a whole-word write read twice ngspice, a clock over a mixed word nothing | the `bankpower_mbff4` bench's binding rows, every signoff run (*zt_hv characterisation*, Energy summed over bits) | none |

Shown: `signoff run signoff/zutile.toml --only faults` at commit feb8fab, 2026-12-21, in the
work tree, 8 cores: each of the nine patches made its test fail in a copy (`FAILED` and the
test's name printed), the same command passing on a clean copy; the faults check took
188 s for all twelve faults, the two block faults included. The one planted fault that
signoff cannot judge, `tie_at_edge`, stays on its 'tool:' row. The same, inside `.ci/run` on a
clean clone with an empty HOME, 2026-12-21: commit 0d5f3da on 8 cores (faults check 116 s)
and commit 7a86171 under `taskset -c 0,1` (146 s), 11 of 12 faults caught in each,
`tie_at_edge` open on its row. With `capture_window_short` (issue 40), inside `.ci/run` on a
clean clone with an empty HOME at commit b183cb0, 8 cores, 2026-12-22: 12 of 13 caught,
`tie_at_edge` open on its row (faults check 166 s). With `capture_reltol_dropped` (issue
44), inside `.ci/run` on a clean clone with an empty HOME at commit aeec04a, 8 cores,
2026-12-26: 13 of 14 caught, `tie_at_edge` open on its row (faults check 229 s).

The tap's supply straps (the note after the second review's table in the design review):
`zt_tap_1`'s straps from its ties to the rails, and the source straps of `zt_inv_1`,
`zt_clkbuf_4` and `zt_tgff_1`, are now part of the VDD and VSS pins (`zutile.views` finds
Metal1 joined to a rail by connectivity; `tests/test_views_supply.py`), and the block routes
with them (*zt_hv block*).

## Cases from the second review of the plan

Four cases were raised by reading the plan; nothing was simulated for them. None of the
parts they concern is built yet, so each is written here as a rule for the part and stands
in `signoff/pending` under the project's own key until the part and its test exist.

| case | rule for the part | where it will be shown |
|---|---|---|
| S1 macro supplies | The tiler reserves vertical Metal2 VDD and VSS straps (over the end taps) joining every row's rails; the LEF exports them as power pins clear of OBS; `flow/platform/pdn.tcl` connects them; the block's supply connectivity is checked. | step 7: macro `lvs`, the routed block's `lvs`, and a tiler test |
| S2 GTGFF master gating | While CLK is low, D differing from the master's value sets a small latch that keeps the master open until CLK rises; the latch clears while CLK is high. The comparison never closes the master while it is transparent. | step 6: a bench with D rising while CLK is low from master 0, at both corners |
| S3 energy with input drive | Besides the locked DUT-supply figures, the energy bench also reports each Eij with the input drive energy (Cclk VDD^2 per cycle, Cd VDD^2 per D rise) added, and the project's own row asks that GTGFF still saves on E00 and E11 by that total; alpha* is given from both. | step 6: energy bench |
| S4 ICG blocked pulses | For a GATE edge that must block a pulse, GCLK stays below 10% of VDD for the whole high phase; for one that must pass it, GCLK reaches full swing with its full width. The ICG's constraint search uses these as its pass criteria. | step 5: the ICG's constraint bench |

## Cases from the fourth review of the plan

None of the parts these cases concern is built yet, but U8's flip-flop; each stands in
`signoff/pending` as `plan:review:U*` until the part and its test or run exist.

| case | where it will be shown | state |
|---|---|---|
| U1 signoff's logic and arcs on the macro | the `regbank` bench's binding rows at both corners, its cost counted first | open: step 8 |
| U2 the platform as a user runs it | `make example` in CI (issue 26) | open: step 7 |
| U3 the macro and the tap columns | a tap test with a blockage; the block with the macro through routed DRC and LVS; a planted fault moving the macro up one row | open: step 8 |
| U4 access of a block's pins | `make access` over the macro's pins; a pin planted off its track comes out short (issue 24) | open: step 6 |
| U5 the macro's timing tables | the macro's Liberty from one OpenSTA run per CLK slew | open: step 8 |
| U6 the macro's Verilog model checked | the `regbank` bench's expected Q from the committed model | open: step 8 |
| U7 a late GCLK at WE's setup | the `icg` bench's 5% delay rule (issue 19) | open: step 5, `zt_icg_1` |
| U8 `zt_mbff4_1`'s constraints a few ps optimistic | constraints and worst bit judged in every side state (issue 25) | open. Step 5 found the same coupling in the flip-flop bench: after the resize, the sweep put bit D0 20 ps before the other bits and missed `mbff4_hold_agree` at slow (3.95 ps); D0's hold moves about 0.25 ps for each ps the other bits' D edges move (*The flip-flop bench*, the bits' side states). The sweep's fine level is now one window for all bits, so both searches judge a bit alike (0.46 ps, `.ci/run` of 4c999db); the Liberty's constraints are unchanged. They hold only with all four bits moving together; with the other bits held still, a D rising at the tables' hold stores the wrong bit (issue 33) |

