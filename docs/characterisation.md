# zt_hv characterisation

How `make lib` turns the netlists that signoff simulates into `lib/zt_hv_CORNER.lib`, how the
`fo4` and `sl` benches measure the method's reference figures, and the figures themselves.
Definitions follow *zutile — architecture*, sections 9 and 10.

## make lib

- Input: `build/extracted/NAME.spice`, written by `signoff extract` (the `extract` target),
  the committed LEF (for the area), `spec/char.toml` (thresholds, table indices, step and
  settling rules, each cell's function) and the corners of the locked limits file.
- Corners: `typ_3p30V_25C` (mos_tt, 3.3 V, 25 C) and `slow_3p00V_125C` (mos_ss, 3.0 V,
  125 C), with the kit's `cornerMOShv`, `cornerMOSlv` and `cornerDIO` sections.
- Runs: each ngspice run in its own folder under `build/char/CORNER/CELL/`, with
  `set num_threads=1`, in a pool of `ZUTILE_JOBS` workers (default: the cores the process
  may use, as `nproc` counts them). A deck that errors stops `make lib` with its path.
- Combinational arcs: one transient per (input pin, input slew, load), a straight rising
  ramp and then a falling one, the full ramp being slew / 0.6 (20-80% thresholds). Delay is
  50% to 50%; transition 20% to 80% of the output. The output must sit within 1% of a rail
  before the second edge and at the end; a run that has not settled is run again with its
  window doubled, at most four times, and an unsettled run after that is an error.
- Internal energy (`rise_power`, `fall_power`, pJ): the energy drawn from VDD over the
  edge's window, less the leakage of the two states over that window, less C VDD dV where
  the output charges the load. For an output fall the supply gives back the charge that the
  input's edge pushed through the PMOS gate, so `fall_power` is below zero at fast input
  slews; the sum of the two, which signoff's `arcs` compares, is positive everywhere.
- Pin capacitance: the charge into the input over each edge's whole window, over the swing,
  at input slew 0.25 ns and load 0.01 pF (`pin_point`). Over whole settled windows the rise
  and fall charges are the same charge, so the two figures agree to 5 digits.
- Leakage: an operating point in every input state (`leakage_power` with `when`), and
  their mean as `cell_leakage_power`. Taps and fillers hold no device in their extracted
  netlists, so their leakage is 0; they carry `dont_use`, `dont_touch` and their power pins.
- Incremental (design review F12): each cell block starts with a stamp, the hash of its
  netlist, its LEF, the corner, `spec/char.toml`, the source of `zutile.char`, and the
  kit's model files with ngspice's version (design review T3, `zutile.char.kit`): the
  three corner files a header may name (`cornerMOSlv`, `cornerMOShv`, `cornerDIO`), every
  file they include, followed through includes whichever section names them (19 `.lib`
  files today), and the four OSDI models; the files by their names under the kit's
  `libs.tech`, so a copy of the kit elsewhere keeps every stamp, and the version as
  `ngspice -v` prints it (`ngspice-45` here). A missing model file, an ngspice that is not
  found or prints no version, stop `make lib` and `make lib-check` naming it. A cell
  whose stamp is unchanged is copied from the committed file. `make lib-check`, part of
  `make`, fails when a committed stamp differs from the build's inputs.
- Cells handled today: single-output combinational cells whose every input has one
  sensitising side state, tie cells (constant outputs, no input), taps and fillers, positive-edge flip-flops with one data pin
  and Q = IQ (*Flip-flops* below), and banks of them on one clock pin (`zt_mbff4_1`,
  *zt_mbff4_1* below).
- Model sections: a netlist that holds only thick-oxide MOS, R and C loads `cornerMOShv`
  alone (about 0.3 s less per run). `zt_inv_1`'s and `zt_clkbuf_4`'s runs (three table
  points and the leakage run of each, both corners) gave byte-identical output both ways.

### Time step

The largest step is 1% of the input ramp, between 0.5 ps and 10 ps. Against a run with a
step four times finer (0.25% of the ramp, 0.125 ps to 2.5 ps), `zt_inv_1`'s tables differed
by at most 0.6 ps and 0.51% (delays at most 0.14 ps), energies by at most 1.2e-5 pJ, and the
pin capacitance by 0.002%. Run: `make lib` against the same code with the finer settings in
a scratch copy of `spec/char.toml`, 2026-12-20, 8 cores: 77.5 s against 16.4 s.

### Run time

`make lib` of the whole library at both corners (every stamp changed with the
characteriser's sources and `spec/char.toml`), 2026-12-26, 8 workers on an 8-core Intel
Xeon at 2.0 GHz, the machine otherwise idle but for two unit-test runs of about 80 s, in a
scratch copy of this tree: 18992 ngspice
runs, 5731.9 s wall (95.5 min, 3.2 times the 30-minute budget) and 42621 s CPU. The
flip-flops' searches are most of it: 14839 runs for `zt_mbff4_1`'s 2048 searches (16 x 16
tables, *Between index points*) and 1748 for `zt_tgff_1`'s 200; the combinational cells'
16 x 12 tables take 1920 runs. The last minutes run few chains side by side: the searches
of a table run one point after another from its centre (*Seeded searches*). The run before
it, with the captures at `reltol` 1e-4 (*Flip-flop time step*), on an 8-core AMD EPYC,
2026-12-22: 18989 runs, 1208.1 s wall and 9095 s CPU; the two machines' runs were not
timed against each other, so the share of the tolerance in the 4.7 times the CPU is not
measured here (the probe of *Flip-flop time step*, on this Intel machine: 1.3 times at
six slow points). On the AMD machine the tables before (9 x 9 for `zt_mbff4_1`, 11 x 12
combinational; a scratch copy of commit 7268502 from an empty `lib/`, 2026-12-22) took
8397 runs, 564.3 s wall and 4024 s CPU (so the sixteen-slew tables took 2.14 times the
wall time there); the library before any tables of *Between index
points* took 2309 runs, 432.2 s wall and 2878 s CPU on an older machine, 2026-12-21 (*make
lib of step 5*).

`make lib` from an empty `lib/` for the first four cells at both corners (118 ngspice
runs), 2026-12-20: 20 to 22 s wall and about 80 s CPU on 8 cores; 45.3 s wall under
`taskset -c 0,1`. Two runs from an empty `lib/` (once on 8 cores, once on 2) gave
byte-identical files. With the stamps current it runs nothing (0.1 s). After a comment was
added to `build/extracted/zt_inv_1.spice`, `zutile lib` characterised `zt_inv_1` at both
corners and kept the tap and the fillers.

### make lib of step 5

The five combinational cells of step 5 joined `spec/char.toml`, and the characteriser
learnt tie cells: a cell whose outputs are all the constant "1" or "0" has no input, no
arc and no `drive`; its one operating point gives `cell_leakage_power` (no `when`) and each
output's level, which must lie within `sim.settle_share` (1%) of its rail or `make lib`
stops; its Liberty pin carries the constant `function` and no `max_capacitance`. A constant
beside an input in one cell is refused when the settings load. Tests:
`tests/test_char_inputs.py`, `tests/test_char_liberty.py`, `tests/test_libgen.py`.

The settings and the characteriser's sources are in every stamp, and every LEF gained
antenna areas, so every cell was characterised again, the two flip-flops also with the
widths that SL from `zt_buf_1`'s layout gave them (*zt_tgff_1 sizing*). Run: `make lib` on
the work tree of commit f7d564b, 2026-12-21, 8 cores: 2309 ngspice runs, 432.2 s wall,
2878 s CPU (the budget for the whole library on 8 cores is 30 minutes). `zt_inv_1`'s and
`zt_clkbuf_4`'s blocks came out the same but for their stamps (their netlists did not
change). The flip-flops' figures at the table points the run prints (Clk-Q at 0.5 ns and
0.02 pF, setup and hold at 0.25 ns data and clock slew), before (commit f7d564b's Liberty)
and after:

| corner | cell | Clk-Q rise / fall (ps) | setup D rise / fall (ps) | hold D rise / fall (ps) | CLK pin (fF) |
|---|---|---|---|---|---|
| typ | `zt_tgff_1` before | 332.16 / 370.93 | 237.04 / 354.55 | -150.55 / -199.29 | 5.577 |
| typ | `zt_tgff_1` after | 338.80 / 374.83 | 230.57 / 347.33 | -146.58 / -196.32 | 5.580 |
| typ | `zt_mbff4_1` Q0 before | 565.05 / 642.47 | 84.09 / 147.13 | -32.38 / -48.34 | 5.978 |
| typ | `zt_mbff4_1` Q0 after | 580.82 / 652.99 | 83.74 / 146.15 | -31.65 / -47.74 | 5.976 |
| slow | `zt_tgff_1` before | 508.52 / 569.88 | 325.21 / 541.00 | -197.25 / -291.71 | 5.385 |
| slow | `zt_tgff_1` after | 520.02 / 576.11 | 316.35 / 529.33 | -192.33 / -287.60 | 5.388 |
| slow | `zt_mbff4_1` Q0 before | 839.81 / 964.45 | 136.25 / 232.91 | -53.91 / -80.25 | 5.785 |
| slow | `zt_mbff4_1` Q0 after | 866.68 / 981.34 | 136.56 / 230.75 | -53.00 / -79.31 | 5.779 |

At a fixed load of 0.02 pF the resized cells are 1 to 3% slower: their output stages were
sized for 4 SL, which is now 18.4 fF at typ rather than 21.6 fF.

## Flip-flops

Definitions of *zutile — architecture*, section 9, and design review F3. A flip-flop's
`[cell.NAME.ff]` in `spec/char.toml` names its clock and data pin and its own indices, taken
from `[tables]`: CLK->Q by clock slew (0.02, 0.25, 0.5, 1 and 2 ns) and load (0.001 to
0.16 pF; 5 x 5, middle 0.5 ns and 0.02 pF, about four standard loads), setup and hold by data
slew and clock slew on the same slews (5 x 5; `zt_mbff4_1` takes sixteen slews for both
tables, *Between index points* below). The clock slews are closer above 0.25 ns, where
Clk-Q bends with the clock ramp: on the schematic, with 0.5 straight to 2 ns, signoff's
between-points reading at 1.25 ns gave 254.7 ps from the table against 267.6 ps simulated
(4.8%); with 1 ns added, the table holds the bend (Clk-Q rises to 1 ns and falls again at
2 ns, where the clock inverter switches before CLK reaches 50%). `[flop]`
holds the method: the 10% push-out, the 0.25 ps bracket, the 14 halvings, the step rule.

- Sequence runs (`zutile.char.sequence`, `floprun`). Every slot of a run has one input edge
  and then a settling window, as for combinational arcs (window doubled until Q sits within
  1% of its rail at each slot's end). A first rising CLK stores D = 0, the power-up state
  being unknown. CLK->Q: one run per (clock slew, load); D rises, then falls, half a
  four-slot period before the edge that stores it, and that edge gives `cell_rise` or
  `cell_fall` (50% to 50%) and the 20-80% transition of Q; D's ramp is the clock's.
- Energy (pJ): drawn from VDD over the edge's slot, less the mean leakage of the states
  before and after it, less C VDD dV where Q charges its load. In `zt_tgff_1`, Q's
  `internal_power` (related_pin CLK) holds the whole of a CLK rise that moves Q (a bank
  splits it, under zt_mbff4_1). One energy run per clock slew, at 0.02 pF, gives CLK's
  groups by `when` over D and Q (rise and fall with D = Q; fall with D unequal to Q; the
  rise with D unequal to Q is written 0, being Q's) and D's by `when` over CLK.
- Pin capacitance: charge over swing in that energy run at 0.25 ns (`pin_point`'s slew):
  CLK, the mean of its two edges of each direction with D = Q; D, its edges while CLK is low.
- Leakage (`flopleak`): all eight states of (CLK, D, Q). An operating point cannot set Q
  (the slave holds either level with CLK low, and ngspice starts each `op` afresh), and a DC
  sweep carrying the state lost it where a latch flipped. So one transient sets each state
  by clock edges and holds it for 1 s, the step growing to 0.1 s under `method=gear`: each
  hold ends as a DC solution in its state's basin. On the schematic at typ_3p30V_25C every
  state agreed with a DC sweep's operating point within 0.01%; a state whose leakage still
  moves by 1% over the second half of its hold is an error.
- Setup and hold (`constraint`, `search`). Offsets are signed, 50% to 50%: setup is CLK's
  time less D's, hold the time of D's edge after CLK less CLK's. Each case (setup or hold,
  D rising or falling, at each point of the table) stores one bit, and its nominal is the CLK->Q table's
  figure for that bit's Q edge at its clock slew and 0.02 pF: D changed half a period
  before CLK. A run passes when Q, which a first edge set to the other level, crosses 50%
  once, towards the stored bit, with Clk-Q at most 1.1 x nominal, and ends within 1% of the
  stored rail. The search checks both ends of a 4.096 ns bracket (setup fails at
  -nominal, where D's 50% meets Q's; hold passes at +nominal), then halves it 14 times to
  0.25 ps and gives the least offset that was run and passed. Widths are counted in whole
  steps of 2^-20 of the 0.25 ps bracket, rounded to the nearest: the ends, made in ns and
  searched in ps, can lie a few ulps over 4096 ps apart (4096.000000000001 ps for a
  nominal of 0.899926 ns), which must still take
  14 halvings, not 15 (`tests/test_char_search.py`). An end that does not hold
  stops `make lib` with the case and its last run; each search leaves its record in
  `build/char/CORNER/CELL/KIND_EDGE_dIcJ.txt` (its seeds, then each run's offset, verdict,
  Clk-Q and reason, bit by bit). Only the centre of each table is searched so from the
  whole bracket; the other points are seeded (*Seeded searches* below).
- Liberty (`libflop`, `flopview`): `ff (IQ, IQN)` with `clocked_on` and `next_state`, Q's
  `function : "IQ"` and its `rising_edge` arc, `setup_rising` and `hold_rising` on D with
  `rise_constraint` and `fall_constraint` (index_1 D's slew, index_2 CLK's), `clock : true`
  on CLK. OpenSTA reads it with no complaint; Yosys reads it, and `dfflibmap` maps
  `$_DFF_P_` to `zt_tgff_1` (`tests/test_char_libflop.py`).
- Runs: the leakage and sequence runs join the combinational runs in the pool; then each
  chain of searches (the points of one kind and edge of D at one corner: 25 for
  `zt_tgff_1`, 256 for `zt_mbff4_1`) is one task
  of the pool, its runs one after another, the banks' chains first.

### Seeded searches (design review T4)

Per corner and per kind and edge of D, the centre of the table (0.5 ns data and clock
slew) is searched over the whole 4.096 ns bracket. Every other point starts from a bracket
of `seed_steps` halvings (`[flop]`, 5: 8 ps) around a seed from its neighbours one step
nearer the centre: on the centre's row or column, that neighbour's figure; elsewhere the
figure that adds both shifts, f(i, j') + f(i', j) - f(i', j'), with i' and j' one step
nearer. The points go in order of their steps from the centre, so each point's seeds are
searched before it. Each bit of a bank seeds from its own figures. The first bracket lies
on the whole search's grid, both its ends are run, and an end that is wrong moves it by
doubling (`zutile.char.search`), so on a curve that passes above one offset and fails
below it the seeded search ends on the same offset as the whole one
(`tests/test_char_bank.py`: made-up curves, every point of a chain against its whole
search). The seeds come from the same `make lib` and the same netlist, so they add nothing
to the stamp.

In the committed Liberty's run (*Run time*), `zt_tgff_1`'s 100 searches a corner took 869
runs at typ_3p30V_25C and 879 at slow_3p00V_125C, and `zt_mbff4_1`'s 1024 took 7390 and
7449: against 4 x 16 + 96 x 7 = 736 and 4 x 16 + 1020 x 7 = 7204 if every seed lay inside
its first bracket, and 1600 and 16384 for whole searches.

At some points the verdict is not monotonic in the offset. `zt_tgff_1` at
slow_3p00V_125C, setup with D falling, 2 ns data and clock slew, at `reltol` 1e-4 (the
captures' tolerance before `capture_reltol`): run one by one at 1079.82,
1080.07, 1080.32, 1080.57, 1080.82, 1081.07 and 1081.32 ps, Clk-Q was 699.17, 698.65,
698.12, 697.63, 698.90, 698.49 and 698.06 ps against a limit of 1.1 x 635.18 = 698.69 ps:
the run at 1080.82 ps fails between passing ones (its Clk-Q lies about 1.8 ps above the
line through its neighbours, where Clk-Q falls by 2 ps per ps of offset). There a search's
answer depends on the offsets it meets: the whole search ends on 1081.07 ps, the seeded
chain of the file then on 1067.35 ps. Both are offsets that were run and passed. The
committed file, at `reltol` 1e-5, gives 1066.35 ps there.

### Flip-flop time step

`make lib`'s flip-flop runs leave the step to ngspice's truncation-error control,
tightened (`trtol` 1), under a largest step of 10% of the run's longest ramp, between 50
and 500 ps: most of a run is quiet, where a step cap tied to the fastest edge costs 5 to
30 times as much (a probe at 0.25 ns and 0.02 pF, typ_3p30V_25C, on an earlier revision of
the schematic: 0.8 s against 26 s for a fixed 1 ps step, Clk-Q within 0.06 ps and 0.12 ps
of it). The CLK->Q, transition and power runs take `reltol` 1e-4; the setup and hold
captures take `capture_reltol` 1e-5 (`[flop]` of `spec/char.toml`), which the comparison
with converged runs below chose.

With `reltol` 1e-4 in every run, against a finer run (`reltol` 1e-5, step 1% of the ramp
between 5 and 50 ps), every table of `zt_tgff_1` at typ_3p30V_25C on its schematic differed by at most: Clk-Q 0.53 ps (0.16%);
transition 3.2 ps (0.7%, at 460 ps; 0.48 ps at 21 ps); setup and hold 0.90 ps (0.41%);
energy 3.3 fJ (0.92%), but D's edges with CLK high, small figures, by up to 1.9 fJ (11% of
a 0.5 fJ figure); capacitance
0.23%; leakage unchanged (its own run). Run: `zutile lib zt_tgff_1` in a scratch project
holding a copy of `cells/zt_tgff_1.spice` as its extracted netlist, typ_3p30V_25C only,
4 workers, 2026-12-20: 106.5 s wall and 384 s CPU against 316.6 s and 1156 s.

That comparison did not reach a slow clock edge meeting D at the slow corner, where
`reltol` 1e-4 is too coarse for a capture. Against converged runs: `zt_mbff4_1`'s
extracted netlist at slow_3p00V_125C, hold, at six points (D falling at 0.625, 0.5625 and 0.6875 ns data
under a 1.125 ns clock, 0.28125 ns under 0.875 ns and 0.25 ns under 1 ns; D rising at
1.875 ns under 1.875 ns), each bit's least passing offset searched as the between-points
bench searches it (its own nominal, the table's value as the seed, `make lib`'s grid and
definition), under each setting below: 24 offsets a setting, against runs at a fixed 1 ps
step with `reltol` 1e-5 (a negative distance is a least passing offset below the
converged one: a table made so would be optimistic):

| setting | largest distance | mean distance | CPU of the six points |
|---|---|---|---|
| `reltol` 1e-4, no window (`make lib`'s CLK->Q runs) | 3.44 ps | -2.63 ps | 105 s |
| `reltol` 1e-5, no window (`make lib`'s captures) | 0.46 ps | -0.22 ps | 136 s |
| `reltol` 1e-5, 20 ps in the capture's window (the between-points bench) | 0.29 ps | -0.07 ps | 225 s |
| `reltol` 1e-5, 10 ps in the window | 0.28 ps | -0.03 ps | 346 s |
| `reltol` 1e-5, 5 ps in the window | 0.23 ps | -0.01 ps | 450 s |
| `reltol` 1e-4, a fixed 5 ps step | 0.22 ps | -0.01 ps | 945 s |
| `reltol` 1e-5, a fixed 1 ps step | 0 | 0 | 4385 s |

`reltol` 1e-4 puts every offset 2.0 to 3.4 ps too low. With a window the distances are
about the search's 0.25 ps bracket: the two fixed steps, both converged, differ by up to
0.22 ps, and the verdict is not monotonic at that scale (*Seeded searches*); `reltol` 1e-5
alone leaves a mean bias of -0.22 ps and at most 0.46 ps, under a quarter of the rule's
2 ps, at 1.3 times the CPU of `reltol` 1e-4, where the 20 ps window costs 2.1 times (one
capture: 368 time points at `reltol` 1e-4, 577 at 1e-5, 915 with the window; below). So
`make lib`'s captures take `reltol` 1e-5 without a window, and the between-points bench
keeps the window, finer than `make lib`. Run: a scratch probe, 2026-12-22, the searches that
`benches/probes/flop_steps.py` makes (seed steps 5), on the deck of commit f6563bb with the
window added by a patch (its corners exactly 5, 10 or 20 ps apart from the window's
start), eight searches side by side on 8 cores, so the CPU times are a rough guide. One
run of each setting at one offset (D0, D falling at 0.625 ns under a 1.125 ns clock, 54 ps
before CLK's 50%), Clk-Q: 1066.82 ps at the fixed 1 ps step, 1066.81 ps at the fixed 5 ps
step, 1061.52 ps at `reltol` 1e-4, 1066.17 ps with `reltol` 1e-5 alone; with a window
then ending 0.5 ns after the later ramp, 1066.76 ps at 5 ps and 1066.69 ps at 10 ps.

The window (`zutile.study.capturestep`) runs from the start of the first of the capturing
CLK edge and the D edges at their offsets to the last of their ends and of Q's 50% at the
push-out limit (1.1 x the largest nominal), plus 0.5 ns. ngspice has one largest step for a
whole run but ends a step at each corner of a PWL source, so the deck holds a source at
0 V on a node of its own whose corners lie at most the window's step apart across it; the
rest of a run keeps the step rule. The steps there come out shorter than the gap: one
capture of `zt_mbff4_1` at slow_3p00V_125C (hold, 0.5 ns data and clock slew, a deck
that `make lib` wrote in a scratch copy set to `reltol` 1e-5 and a 20 ps window) took 915
time points with 95 corners 19.9 ps apart across its 1.87 ns window against 577 without
them, about 3.6 points a gap, and 368 at `reltol` 1e-4 (the lines ngspice's `wrdata`
wrote, 2026-12-22). The between-points bench steps its own runs so (`[flop]` of
`spec/between.toml`: `reltol` 1e-5, 20 ps in the window), finer than `make lib`, so
that a bias of `make lib`'s steps shows as a miss. On the tables made with `make lib`'s
captures at `reltol` 1e-5 it finds none at its points, nor at any centre of either grid
(*Between index points*).

### Flip-flop run time (design review F8)

`zutile lib` on all six cells of `make lib` in a copy of the project at commit e35fe0d,
after a comment line was added to `build/extracted/zt_tgff_1.spice` so that only its stamp
changed, under `taskset -c 0,1` (two workers), 2026-12-20: it kept the other five cells and
redid `zt_tgff_1` at both corners, 1216 ngspice runs (per corner one leakage run, 30
sequence runs, 36 searches of 16 runs), in 410.1 s wall and 810.8 s CPU. The budget is 10
minutes. The files it wrote equal the committed ones but for the stamp. The first run on the
schematic, before the layout existed: 290 s wall and 570 s CPU under the same conditions.

With the seeded chains (*Seeded searches*), the same measurement in a copy at commit 74ba3b8,
under `taskset -c 2,3`, 2026-12-21: 838 runs (per corner 1 leakage run, 30 sequence runs,
and 380 search runs at typ_3p30V_25C, 394 at slow_3p00V_125C, against 576), in 266.3 s wall
and 510.6 s CPU. Its figures are those of the committed file but one (*Seeded searches*).

### zt_mbff4_1: the cost before drawing (design review T4)

Timed before the layout was drawn, on the schematics (`cells/zt_tgff_1.spice`,
`cells/zt_mbff4_1.spice` at commit 98e6b08), slow corner, one ngspice thread a run, on this
machine (8 cores), 2026-12-21; the probes are `benches/probes/t4_transient.py` and
`t4_search.py` (run once, not part of the build).

One setup transient (the characteriser's deck; all four D of `zt_mbff4_1` on one stimulus,
each Q loaded as Q), alone on the machine:

| ramps (data / clock) | zt_tgff_1 | zt_mbff4_1 | ratio |
|---|---|---|---|
| 0.033 / 0.033 ns | 0.68 s | 2.05 s | 3.0 |
| 0.417 / 0.417 ns | 0.70 s | 1.92 s | 2.7 |
| 3.33 / 3.33 ns | 0.70 s | 1.84 s | 2.6 |

Full searches (16 runs each; eight probes side by side on the eight cores): `zt_tgff_1`
9.2 to 10.8 s, `zt_mbff4_1` 28.4 to 31.8 s, a ratio of 2.9 to 3.1.

Projection: a search's runs are the same for both cells (the four bits share each run,
architecture section 9), so `make lib` for `zt_mbff4_1` as the search stood would take about
2.9 times `zt_tgff_1`'s 410.1 s on 2 cores (Flip-flop run time, above): about 1190 s, twice
the 10-minute budget (design review F8). The search is changed before drawing, with fewer
runs and no longer limit (`zutile.char.search`): a seeded first bracket on the full
search's grid, both ends checked and moved by doubling when wrong, and the bits in lockstep.

Where the seeds come from. The plan's example, `zt_tgff_1`'s figure at the same grid point,
does not serve: the same probe's full searches (bit 0, slow) found

| case (data slew, clock slew index) | zt_tgff_1 | zt_mbff4_1 |
|---|---|---|
| setup, D rise, (0, 0) | 312.50 ps | 111.41 ps |
| setup, D rise, (1, 1) | 331.64 ps | 120.42 ps |
| setup, D rise, (1, 2) | 420.34 ps | 105.68 ps |
| hold, D fall, (2, 2) | -752.99 ps | -371.14 ps |
| nominal Clk-Q of those cases | 373 to 480 ps | 596 to 809 ps |

`zt_mbff4_1`'s logical-effort sizes (*zt_tgff_1 sizing*, zt_mbff4_1) give each bit a master
inverter a quarter of `zt_tgff_1`'s, so its setup is 200 to 315 ps shorter: a seed that far
costs more runs than none. Within one cell the figure moved 9 to 15 ps between neighbouring
grid points. So each flip-flop seeds from itself: per corner and per kind and edge, the
centre of the table is searched in full, and the other points are seeded from
it, each bit from its own. With 5 seed steps (an 8 ps first bracket) and a seed 9 to 15 ps
off, a search takes 8 runs against 16: per corner 1 + 30 + 4 x 16 + 32 x 8 = 351 runs
against 607, which projects to about 690 s on 2 cores: still over the budget by about 15%,
before the extraction's effect. The measured time: *zt_mbff4_1 run time* below.

### zt_mbff4_1

Four flip-flops on one clock pair (architecture section 7, MBFF4). `[cell.zt_mbff4_1.ff]`
names each bit: `bits = [{ next_state = "D0", output = "Q0", state = "IQ0" }, ...]`; each
output's function must be its bit's state, and a missing bit, a pin, output or state named
twice, and (when `make lib` reads the netlist) a pin that is not a port of the
`.subckt`, or a port that is no pin, are refused with the key or file
(`tests/test_char_bank.py`). `zt_tgff_1` keeps `next_state = "D"`.

- Runs. The bits run side by side: every D has its own source, all playing the sequence's
  one waveform, and every Q its own load. So one CLK->Q run gives each bit's Clk-Q and
  transition (5 x 5 per bit from the same 25 runs), and one energy run each D's charge from
  its own source. Setup and hold: one run holds each bit's D at its own offset from the one
  capturing CLK edge, each bit judged on its own Q against its own nominal, the four
  bisections advanced in lockstep (`search.lockstep`); a bit whose search has ended rides
  along at its offset, unjudged. So the setup and hold tables (and the Verilog `$setuphold`
  taken from them) hold only when the bits move together: with the other bits held still,
  the hold of D rising is later than the tables, and a D change at the table's value stores
  the wrong bit (open item U8 in `signoff/pending`). Leakage: two runs, the bits alike (all
  0, all 1) and alternating (bits 1 and 3 play the complement of D: 0101 and 1010), each in
  CLK low and high with D equal and unequal to Q: 16 states, `when` naming CLK, every D and
  every Q.
- Energy. Every bit moves alike in those runs, and the supply is the cell's. The split
  makes a power tool's sum for an edge (CLK's group that holds, plus the arc of each Q
  that moves) right however many bits move and whatever word is stored (Energy summed
  over bits, below). A D edge's energy is shared equally among the four D pins. CLK has
  16 groups, one for each pattern of bits whose D differs from Q (`when` as
  `!(D0^Q0)&(D1^Q1)&!(D2^Q2)&!(D3^Q3)`; exactly one holds in any state). Each holds the
  CLK rise that moves no Q (the mean of the all-0 and all-1 states, same clock slew) and
  the fall with D equal to Q (the same mean) plus, for each bit that differs, a quarter of
  what the fall with all four differing adds. Each Q's arc holds a quarter of what moving
  all four bits adds to the rise. Per-bit differences of the layout's energy are not seen
  (each bit gets the mean), nor the difference between words of 0s and of 1s (about 10%
  for the idle rise, the mean taken).
- Liberty of a bank. One cell with four `ff (IQi, IQNi)` groups, `clocked_on : "CLK"`,
  `next_state : "Di"`, `function : "IQi"` on Qi, each Qi with its `rising_edge` arc from CLK
  and each Di with `setup_rising` and `hold_rising`. Both forms were tried on a small
  library made from `zt_tgff_1`'s block: four `ff` groups read with no message in OpenSTA
  (`report_lib_cell` shows Q0 to Q3 with functions IQ0 to IQ3 and four clock-to-Q arcs) and
  in Yosys (`read_liberty -lib`). An `ff_bank (IQ, IQN, 4)` with `bus` pins (a `bus4` type, bit 0 to 3)
  reads as pins D[0] to D[3], not the netlist's, LEF's and Verilog model's D0 to D3, and
  OpenSTA gave Q[0] the function IQ[3] and Q[3] IQ[0]; with `bundle` pins D and Q over the
  members D0 to D3 and Q0 to Q3 the names stay, but OpenSTA again mapped Q0 to IQ[3], the
  bits in reverse. So four `ff` groups: each bit named where it is used, which signoff's
  `liberty` check reads as the other views' pins.
- Verilog. `cells/zt_mbff4_1.v` carries a `specify` block as `zt_tgff_1`'s: each
  `(posedge CLK => (Qi +: Di))` at 0.25 ns and 0.02 pF, each `$setuphold` the larger of the
  D rise and fall constraints at 0.25 ns both, from the typical Liberty;
  `tests/test_crosscheck.py` holds each bit to its own pins' tables.

`make lib` on the extracted netlist (build/extracted/zt_mbff4_1.spice, 94 devices and 261
capacitors, from the layout at commit da2c4da; the run of *Run time*, 2026-12-26):
CLK->Q at 0.5 ns clock slew and 0.02 pF (the middle of its table), setup and hold at 0.25 ns
data and clock slew (the point of the Verilog `specify` block), in ps; capacitance in fF.

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q rise, fall, Q0 to Q3 | 580.82 to 580.98, 652.98 to 653.08 | 866.68 to 866.92, 981.30 to 981.45 |
| Q transition rise, fall | 125.17 to 125.32, 95.39 to 95.49 | 197.76 to 197.95, 143.53 to 143.66 |
| setup, D rise | 82.99, 84.32, 82.96, 82.84 | 135.81, 137.80, 135.78, 135.58 |
| setup, D fall | 145.65, 144.57, 143.92, 143.82 | 230.50, 228.14, 227.79, 227.64 |
| hold, D rise | -31.40, -33.07, -31.42, -31.57 | -52.50, -54.64, -52.54, -52.64 |
| hold, D fall | -47.24, -46.32, -45.21, -45.34 | -78.56, -76.80, -75.77, -75.83 |
| CLK capacitance | 5.976 | 5.779 |
| D0, D1, D2, D3 capacitance | 2.546, 3.280, 2.863, 2.892 | 2.497, 3.230, 2.814, 2.842 |
| leakage, 16 states (pW) | 7.98 to 12.24, mean 9.79 | 786 to 1329, mean 1037 |

Against `zt_tgff_1` (same corner and points): Clk-Q 1.7 times longer (581 against 339 ps
rising, typ), setup 145 to 205 ps shorter, hold 113 to 151 ps nearer zero: each bit's master
inverter is a quarter of `zt_tgff_1`'s and its output inverter narrower (*zt_tgff_1 sizing*,
zt_mbff4_1). D0's capacitance equals `zt_tgff_1`'s D (2.546 against 2.549 fF, the same
input inverter); D1 to D3 carry 0.3 to 0.7 fF more of the layout's wiring.

signoff simulates the Liberty again bit by bit (`signoff run signoff/zutile.toml --only
logic,liberty,arcs -v` on the Liberty and Verilog of commit c6547a3, under `taskset -c
2,3`): OpenSTA and Yosys read both files with no complaint; `liberty` passed every `zt_mbff4_1` item (pins, area, tables,
senses, no arc missing, the specify block); `logic` 602 steps agree for each Q against
Liberty and Verilog at both corners; `arcs` passed all 50 `zt_mbff4_1` items of each corner:
Clk-Q and transition of each bit at a grid point (against one bit moving alone the tables
read Q rising 0.4 to 1.4% slower, e.g. 449.3 against 443.3 ps, and Q falling up to 0.7%
faster: here all four bits move at once), each setup and hold worked at and disturbed 30% short, the pin
capacitances (D0 2.545 fF against 2.509 fF), three leakage states (the alternating one
11.33 pW against 11.32 pW) and each pin's energy. With the energy split above, the same
three checks on this tree's Liberty (in a copy, 2026-12-21) passed every `zt_mbff4_1`
item again at both corners. Of the energies at typ_3p30V_25C: CLK 499 fJ against 497.4 fJ
in the group where no bit differs; Q0 printed as its arc alone, 250.2 fJ, beside the
663 fJ of the edges that move Q0 alone (the arc plus two idle rises of CLK's group,
216.2 fJ each at 20 ps, is 682.6 fJ).

On the sixteen-slew tables with the captures at `reltol` 1e-5 (the signoff run inside
`.ci/run` of commit aeec04a, 2026-12-26) `arcs` fails one `zt_mbff4_1` item, the hold of D0
rising at typ_3p30V_25C: signoff drew the grid point CLK 1 ns, D0 0.75 ns, where the table
gives -40.38 ps (-41.13 ps at `reltol` 1e-4), and from the state CLK = 0, D0 = 0, D1 = 1,
D2 = D3 = 0, Q0 = 1, the other bits held still, the cell still fails at -25.83 ps (-26.58
ps then): the same 14.55 ps short. That is open item U8 (above, Runs); it stands on
`signoff/pending`. The other 49 items at typ and all 50 at slow pass.

### zt_mbff4_1 run time (design review F8, T4)

`zutile lib` on all the cells of `make lib` in a scratch copy of this tree, after a comment
line was added to `build/extracted/zt_mbff4_1.spice` so that only its stamp changed, under
`taskset -c 0,1` (two workers; cores 2 and 3 ran the 2-core `.ci/run` meanwhile),
2026-12-22: it kept the other cells and redid `zt_mbff4_1` at both corners, 15070 ngspice
runs (per corner 1024 lockstep searches: 7391 runs at typ_3p30V_25C, 7448 at
slow_3p00V_125C; the leakage and 96 sequence runs), in 4717.9 s wall and 9221 s CPU (0.61 s
a run). The files it wrote equal the committed ones but for the stamp. **Over the 10-minute
budget 7.9 times.** On the machine before, whose runs took 2.75 times the CPU (*Run time*),
the same measurement took 4601.1 s wall and 8961 s CPU for the 9 x 9 tables (5141 runs,
commit df0b48d, 2026-12-21) and 858.6 s wall and 1642.5 s CPU for the 3 x 3 constraint and
5 x 5 CLK->Q tables before them (883 runs, commit 74ba3b8), 43% over the budget.

The searches are near their floor: with every seed inside its first 8 ps bracket they
would take 4 x 16 + 1020 x 7 = 7204 runs a corner, against 7391 and 7448 (7390 and 7449
with the captures at `reltol` 1e-5, *Run time*). On a 16 x 16 grid
the neighbours lie close, so a narrower first bracket (fewer seed steps) or a seed from
two neighbours on a line would save runs a point; cheaper runs would save more. Either
changes the method, not the tables, and neither is done here.

Finer captures cost more (*Flip-flop time step*). With the committed `capture_reltol`
1e-5, the whole library's `make lib` on an 8-core Intel Xeon at 2.0 GHz (not the machine of
the figures above) took 5731.9 s wall, 14839 of its 18992 runs `zt_mbff4_1`'s searches
(*Run time*, 2026-12-26); its share of the wall time was not measured alone. The 20 ps
window in each capture as well was tried: `make lib` in a scratch copy of this tree with
the window then in `zutile.char.constraint`, 8 workers, on the same Intel machine,
2026-12-22: the runs before the seeded points
(the other cells', the sequence runs, the eight whole searches at the tables' centres)
took 8.7 min, then the seeded points went at 12.9 a minute (312 of 2048 in 24.1 min, 8.0
runs a point), and the run was stopped: about 170 min for `zt_mbff4_1` at both corners on
8 cores. One capture at 0.5 ns slews on that
machine, ten runs sharing its cores: 3.35 s against 1.62 s on `make lib`'s steps.

### zt_tgff_1

The committed Liberty, from `make lib` on the extracted netlist (the run of *Run time*,
2026-12-26): CLK->Q at 0.5 ns clock slew and 0.02 pF, setup and hold at 0.25 ns data
and clock slew, in ps; pin capacitance in fF.

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q rise, fall (`cell_rise`, `cell_fall`) | 338.80, 374.83 | 520.02, 576.11 |
| Q transition rise, fall (20-80%) | 77.42, 56.44 | 122.65, 85.17 |
| setup, D rise and fall (`setup_rising`) | 230.32, 347.58 | 316.10, 529.08 |
| hold, D rise and fall (`hold_rising`) | -145.83, -196.07 | -192.08, -287.35 |
| CLK, D capacitance | 5.580, 2.549 | 5.388, 2.498 |

These setup and hold figures take a 10% push-out (architecture section 9); the `tgff`
bench's take 5% at other slews and load (*The flip-flop bench*), so the two do not
meet.

Not committed: the same run on the schematic, before the layout existed (0.25 ns slews,
0.02 pF, with the first clock slew grid), in ps:

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q rise, fall | 285.24, 305.72 | 425.84, 459.70 |
| setup rise, fall | 243.26, 342.28 | 331.66, 507.55 |
| hold rise, fall | -154.78, -194.51 | -202.05, -270.66 |

Cross-check of setup (rise, typ_3p30V_25C, middle of the table), in
`tests/test_char_flop_crosscheck.py`: a sweep of offsets 200 to 300 ps in steps of 10 ps
through a deck written in the test (its own timing, a fixed 10 ps step, its own nominal of
285.58 ps), read where Clk-Q crosses 1.1 x nominal, gave 243.38 ps; the bisection with that
nominal gave 242.92 ps, and `make lib`'s with the table's nominal 243.26 ps. The test holds
the two within 2 ps; setup for D falling lies about 100 ps away.

signoff's own `liberty` and `arcs` checks, run on a scratch configuration of kind models
with the schematic as netlist and the two files above: OpenSTA and Yosys read both with no
complaint; 42 of 42 `arcs` items passed (each delay and slew, at a grid point and between
points, within 5% or 2 ps; the cell works at each setup and hold it drew, four per corner,
and is disturbed 30% short of it; capacitance, leakage and energy). One `liberty` item failed:
`cells/zt_tgff_1.v` has no `specify` block for CLK -> Q.

## Between index points

A timer reads a Liberty table between its index points by bilinear interpolation, so every
table must hold there too: within 5% of ngspice or 2 ps, as at its points. The
between-points bench (`python -m zutile.study.between CELL`, a signoff command bench per
cell, `between_*` in `signoff/zutile.toml`) checks it on the netlist signoff extracts, at
each corner:

- Combinational cells: `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`
  at the centre of every cell of the grid (165 centres of the 16 x 12 grid, 660 readings a
  cell), each run as `make lib` runs a table point (`zutile.char.arcs`) at that slew and
  load.
- Flip-flops: setup and hold, both D edges, every bit, at the points of
  `spec/between.toml` (1 ns D with a 0.25 ns clock and the reverse, index points of both
  cells; five points between `zt_tgff_1`'s index points, where setup and hold bend most;
  six midway between `zt_mbff4_1`'s index points, where the centres of its grid read
  nearest the rule; five where, with the captures at `reltol` 1e-4, runs at a converged step found
  `zt_mbff4_1`'s hold tables optimistic under slow clock ramps, issue 40). At each: the table read
  bilinearly; one run with every bit's D at its table's offset, which must store the bit
  (`wrong` counts those that do not); and the least passing offset by `make lib`'s own
  bisection, grid and definition (10% push-out over a nominal simulated at that clock
  slew and 0.02 pF), seeded at the table's value with a 2 ps first bracket, which the
  reading must meet within the rule (`misses`). The bench steps its runs finer than
  `make lib` (`reltol` 1e-5 in every run and at most 20 ps in each capture's window, where
  `make lib`'s captures take `reltol` 1e-5 under the step rule alone: *Flip-flop time
  step*), so a bias of `make lib`'s steps shows as a miss. The bits of `zt_mbff4_1` move
  together, one offset each, as its tables were made. The nominals also hold the CLK->Q
  tables (`cell_rise`, `cell_fall`) to the rule at those clock slews and 0.02 pF. With `--centres` the bench takes every centre of
  the constraint grid instead (a run by hand, not in CI).
- Rows: `*_between_misses` and `*_between_wrong` at most 0 (binding, in the project's own
  `signoff/zutile.toml`), `*_between_worst` the largest distance (stretch).
- The reading (`zutile.study.tablepoint.bilinear`, which `zutile.study.balance` uses too)
  is held to a hand calculation in `tests/test_study_between.py`; at the index points of
  the flip-flops' tables (1 ns and 0.25 ns are points of both) the bench's own search
  repeats `make lib`'s figure, a second simulation of it.

The grids:

- Combinational: slews 0.02, 0.05, 0.085, 0.12, 0.185, 0.25, 0.3125, 0.375, 0.5, 0.625,
  0.75, 1, 1.25, 1.5, 1.75 and 2 ns; loads 0.001, 0.002, 0.003, 0.004, 0.006, 0.008, 0.01,
  0.015, 0.02, 0.04, 0.08 and 0.16 pF for a drive of 1. These are the `[tables]` slews,
  from which each flip-flop takes its own; 0.185, 0.3125, 0.375, 0.625 and 1.75 ns are
  there for `zt_mbff4_1` (below). The other eleven and the loads were chosen from a fine
  grid simulated once for each of the five combinational cells at both corners (17 slews
  and 16 loads, those points among them and most of the centres between them; 272 runs a
  cell and corner, by `zutile.study.betweenlogic` from a scratch script on the committed
  tables' netlists, 2026-12-21): read from those eleven slews and the loads, every fine
  point off them lay within 67% of the rule's allowance. Read from a 7 x 7 grid (0.02, 0.05, 0.12, 0.25, 0.5, 1, 2 ns;
  0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16 pF), 125 fine readings lay past the rule,
  every one at an input slew of 0.375 ns or more and a load of 0.015 pF or less: 120 in
  the inverters' `cell_fall`, 5 in `zt_buf_1`'s `cell_rise`.
- `zt_tgff_1`: setup and hold on 0.02, 0.25, 0.5, 1 and 2 ns (5 x 5), the CLK->Q slews.
  On the bench's own steps every centre of its grid holds the rule at both corners: 64
  setup and hold readings and 8 CLK->Q readings a corner, no miss, and every run at a
  table's offset stored the bit. The nearest to the rule: at typ_3p30V_25C setup with D
  rising at 0.135 ns data and clock (217.17 ps in the table, 209.27 ps simulated, 76% of
  the 10.46 ps allowed), at slow_3p00V_125C hold with D rising at the same point (-175.36
  against -169.48 ps, 69%). Run: a scratch script calling
  `zutile.study.betweenflop.check` one clock-slew centre at a time, slowest first, on the
  committed Liberty and the extracted netlist (`make extract`), with the kit's model
  sections for the corner from `zutile.char.ngspice.header`, 2026-12-26, 2 workers a
  corner beside the other runs of that day on 8 cores of the Intel machine.
- `zt_mbff4_1`: setup, hold and CLK->Q on all sixteen slews (16 x 16; CLK->Q 16 x 5).
  On the bench's own steps every centre of its grid holds the rule at both corners: 225
  centres, 3600 setup and hold readings (4 kinds and edges, 4 bits) and 120 CLK->Q
  readings a corner, no miss, and every run at a table's offset stored the bit. The
  nearest to the rule: at slow_3p00V_125C hold with D falling at 0.4375 ns data and
  0.875 ns clock (D3: -26.29 ps in the table, -24.97 ps simulated, 66% of the 2 ps
  allowed), at typ_3p30V_25C the same point (D1: -31.69 against -30.51 ps, 59%). The
  largest distances: 1.93 ps at slow (setup with D rising at 0.875 ns data and 0.035 ns
  clock, within 5% there), 1.36 ps at typ. Run: the scratch script of `zt_tgff_1`'s
  centres (above), 2026-12-26, 4 workers a corner, the fastest clocks taken by a second
  copy of the script with 3 workers from the other end, sharing the 8 cores with the other
  runs of that day; 21652 runs at typ and 21684 at slow.
  Fewer slews missed, on `make lib`'s steps before `capture_reltol` (the bench then
  stepping its runs alike). On nine (0.02, 0.05, 0.12,
  0.25, 0.5, 0.75, 1, 1.5, 2 ns; the centres run of 2026-12-21) 46 of 1088 centre
  readings missed at typ and 60 at slow, up to 4.55 ps off. With 0.085, 0.375, 0.625 and
  1.25 ns added (`make lib` and `--centres` in a scratch copy, 2026-12-22) 4 of 2400
  missed at typ, hold with D rising at 1.375 ns data and 0.185 ns clock, up to 2.82 ps: a
  reading on the grid's data line 1.25 ns under that clock missed too, one on its clock
  line 0.25 ns at that data slew held, so the clock axis bends between 0.12 and 0.25 ns.
  At slow 9 missed, up to 2.95 ps: setup with D falling under a 1.75 ns clock at 0.035
  and 0.185 ns data, and hold with D falling at 0.3125 ns data and 0.875 ns clock; readings
  on the grid lines beside them held (0.02 and 0.12 ns data under 1.75 ns, 0.185 ns
  under 1.5 ns, 0.25 ns under 0.875 ns, 0.3125 ns under 0.75 ns). So 0.185, 0.3125 and
  1.75 ns joined.
  On five slews, with `zt_tgff_1`'s grid, every centre of the
  constraint grid was run (`--centres`, a scratch copy characterised so, 2026-12-21):
  `zt_tgff_1` held at all 64 with the 16 CLK->Q readings (worst 8.1 ps typ, 8.9 ps slow,
  within 5% there), while `zt_mbff4_1` missed 65 of 288 readings at typ and 63 at slow,
  by up to 11 ps, and at slow three bits' D at the table's hold stored the wrong bit (D
  rising, 0.135 ns D, 1.5 ns clock). Its constraints are tens of ps, so the rule's 2 ps
  binds where `zt_tgff_1`'s 5% of hundreds of ps does not.

The committed Liberty against the bench: `python -m zutile.study.between CELL` for each
of the seven benches at both corners (the last column the largest distance of a reading
from its simulation, whatever the rule allowed there). The combinational cells: in a
scratch copy of this tree on the corner settings, header and extracted netlist that the
`.ci/run` of commit 7268502 gave each bench, 2026-12-22, 4 workers a corner, the two
corners side by side on 8 cores (their tables have not changed since; the signoff run in
the `.ci/run` of commit aeec04a printed the same largest distances). The flip-flops: the
runs of 2026-12-26 below.

| bench | readings a corner | misses, typ / slow | wrong bits, typ / slow | largest distance, typ / slow |
|---|---|---|---|---|
| `between_inv_1` | 660 | 0 / 0 | | 13.64 / 18.09 ps |
| `between_inv_4` | 660 | 0 / 0 | | 13.72 / 18.22 ps |
| `between_buf_1` | 660 | 0 / 0 | | 1.17 / 6.21 ps |
| `between_buf_2` | 660 | 0 / 0 | | 1.82 / 6.07 ps |
| `between_clkbuf_4` | 660 | 0 / 0 | | 4.54 / 3.09 ps |
| `between_tgff` | 98 (72 setup and hold, 26 CLK->Q) | 0 / 0 | 0 / 0 | 5.33 / 6.35 ps |
| `between_mbff4` | 392 (288 setup and hold, 104 CLK->Q) | 0 / 0 | 0 / 0 | 0.89 / 1.33 ps |

On the bench's own steps (*Flip-flop time step*), the committed tables of both flip-flops
at the eighteen points of `spec/between.toml` (`python -m zutile.study.between CELL` by
hand in a clone of commit a55315b, on the headers and extracted netlist that its `.ci/run`
gave each bench, 2 workers a bench, the four benches side by side with the centres runs
on 8 cores of the Intel machine, 2026-12-26): `zt_mbff4_1`, 392 readings a corner (288
setup and hold, 104 CLK->Q), no miss and no wrong bit at either corner; the largest
distances 1.33 ps at slow_3p00V_125C (setup with D rising at 1.625 ns data and 0.1025 ns
clock, D1: 271.59 ps in the table against 272.92 ps simulated) and 0.90 ps at
typ_3p30V_25C (setup with D falling at 0.28125 ns data and 0.875 ns clock, D1: 87.39
against 86.49 ps).
At the points of issue 40's table, slow_3p00V_125C, D0: hold with D falling at 0.625,
0.5625 and 0.6875 ns data under a 1.125 ns clock -53.18, -36.55 and -69.62 ps in the
table against -52.11, -35.61 and -68.61 ps simulated, at 0.28125 ns under 0.875 ns
16.11 against 17.05 ps, at 0.25 ns under 1 ns (an index point) 39.19 against 39.20 ps;
hold with D rising at 1.875 ns under 1.875 ns -53.05 against -53.04 ps. At typ_3p30V_25C
the hold with D rising at 1.625 ns data under a 0.1025 ns clock reads 0.27 to 0.40 ps
over the simulation (D2: -15.95 against -16.28 ps). `zt_tgff_1`, 98 readings a corner,
no miss and no wrong bit; the largest distances 5.33 ps at typ and 6.35 ps at slow
(within 5% there). CPU 2104 s and 2094 s for `zt_mbff4_1`, 947 s and 960 s for
`zt_tgff_1` (typ, slow).

The largest distances of the combinational cells lie where the figure is hundreds of ps (a
1.875 ns ramp into a heavy load: `zt_inv_1`'s `cell_fall` at slow, 1078.95 ps in the table,
1097.05 ps simulated), inside its 5%. `zt_mbff4_1`'s largest are those of the centres run
above, whose two nearest points the list holds. The bench's CPU time a corner in these
runs: 32 to 60 s a combinational cell, 144 to 154 s `zt_tgff_1`, 337 to 343 s
`zt_mbff4_1`.

At the two index points of both flip-flops (1 ns D with 0.25 ns clock, and the reverse) the
bench's own search repeats `make lib`'s figure (the runs above): `zt_tgff_1`'s 16 setup
and hold figures within 0.89 ps (slow, hold with D falling at 0.25 ns data and 1 ns clock:
-246.37 ps in the table, -247.26 ps by the bench, whose nominal comes from its own run),
and the CLK->Q tables at 0.25 and 1 ns within 0.40 ps; the bench's nominal differs from
`make lib`'s only in when D last moved (about 3.7 ns before CLK against half a period)
and in its steps. At the six points of the list that are index points of `zt_mbff4_1`,
its 96 setup and hold figures a corner lie within 0.47 ps (typ) and 0.59 ps (slow) of the
bench's, and its CLK->Q tables within 0.58 ps. Between index points `zt_tgff_1`'s CLK->Q
tables read 1.4 to 5.7 ps under the bench's runs (at 1.375 ns: 563.91 against 569.57 ps
for Q rising at slow): the bilinear reading's own error, inside the rule; `zt_mbff4_1`'s,
on sixteen slews, read from 0.76 ps under to 0.70 ps over.


## Energy summed over bits

A power tool composes a bank's internal energy for a clock edge: the CLK `internal_power`
group whose `when` holds in the state before the edge, plus, on a rise, the arc (related
pin CLK) of each Q that moves. The bank-power bench (`python -m zutile.study.bankpower
zt_mbff4_1`, the command bench `bankpower_mbff4` in `signoff/zutile.toml`) sums the
Liberty so and holds the sum against ngspice on the netlist signoff extracts, at each
corner, at 0.25 ns ramps (`pin_point`'s slew) on CLK and every D and 0.02 pF on every Q:

- Word runs (`zutile.study.bankruns`), each D on its own source: a word A is stored, the Ds
  that differ move to B while CLK is high, then CLK falls (D = B, Q = A), rises (writes
  B), falls and rises again (D = Q = B). Four runs: every bit 0 to 1, every bit 1 to 0, bit
  0 alone, and the last two bits of the mixed word 0101 (to 0110): 16 edges. Energy as
  `make lib` defines it, over make lib's first window, less the Liberty's leakage for the
  states before and after (pW to nW, under 0.01 fJ over a slot).
- A running clock: CLK at 100 MHz over the stored word 0101, D static, the mean power over
  three whole periods after the first, less leakage; against OpenSTA's `report_power` of
  one instance on the shipped Liberty (`zutile.study.banksta`), each D at activity 0 with
  its duty the level it holds (as a waveform of that state gives), and, as a stretch row,
  OpenSTA's default duty 0.5 on each D.
- Rows: `mbff4_power_edge_factor` (the worst edge, the larger figure over the smaller, at
  most 1.35, signoff's bound for a Liberty energy), `mbff4_power_edge_misses` (at most 0)
  and `mbff4_power_sta_factor` (at most 1.35); `mbff4_power_sta_half_factor` is a stretch
  row.

On the committed Liberty (the bench outside signoff with the kit's header, 2026-12-21,
and the same line for line in `.ci/run` of commit 57c861c), all 16 edges hold at both
corners. The
worst is 1.056 at typ_3p30V_25C and 1.059 at slow_3p00V_125C: an idle edge over a word of
all 0s or all 1s, which the one mean of the two gives (the idle rise over 1111 215.5 fJ
simulated against 227.6 fJ). A whole-word write sums to ngspice within 0.1 fJ (639.9 fJ
0 to 1, 761.1 fJ 1 to 0, typ); bit 0 alone 330.7 against 339.1 fJ; the two bits of the
mixed word 464.0 against 463.5 fJ, and the fall before it, with those two bits differing,
423.9 against 425.5 fJ. The running clock: OpenSTA 52.03 uW against 51.64 uW simulated
(typ, factor 1.007), 41.16 against 40.83 uW (slow). At duty 0.5 OpenSTA takes each D and
Q as unrelated, so two bits of four differ on average and the fall reads high: 65.15 uW
(1.26), the stretch row.

## The fo4 bench (design review F5)

`benches/fo4.sp` holds six chains of `zt_inv_1`, one for each fanout h = 1 to 6: stage k is
h^k copies in parallel (`m`), so every copy drives h copies of itself. Stage 2 is measured:
its input comes through two stages of the same fanout, stage 3 loads it and stage 4 loads
stage 3. `zutile.study.fo4` (the bench's post step) reads the waveforms and prints, at each
corner:

- `delay_ps`: 50% delay at h = 4, the mean of the rising and falling output edge;
- `slew_ps`: 20-80% output transition at h = 4, the mean of both edges;
- `tau_ps` and `pinv`: slope and intercept / slope of the least-squares line through the
  mean delay against h (an inverter's logical effort is 1);
- the delay at each h and the fit's largest residual.

The step (5 ps largest) was chosen against 1 ps: the delay at h = 4 moved 0.01 ps, tau 0.03%
and pinv 0.3%; at 20 ps pinv moved 6%, so 20 ps was not taken. Run: ngspice on the deck that
signoff wrote at typ_3p30V_25C, 2026-12-20 (4.7 s against 16.6 s).

## The sl bench (design review F13)

`benches/sl.sp` drives `zt_buf_1`'s A pin from a `zt_inv_1` with three more `zt_inv_1` on its
output (a fanout-of-4 edge) through a 0 V source; `zutile.study.sl` integrates that source's
current over each edge and divides by the swing. `zt_buf_1` was a schematic until it was
drawn in step 5 (R3.6): signoff run measures the stretch row `sl` on layouts only, so until
then `make` ran `signoff sim signoff/zutile.toml sl --schematic` in its place (a 'tool:'
row) and `make figures` wrote its rows with netlist `schematic`. Since `zt_buf_1` is drawn,
the signoff run measures `sl` on its extracted layout and prints `sl_from_layout = 1`:
4.59998 fF at typ and 4.39991 fF at slow (`signoff sim signoff/zutile.toml sl`, 2026-12-21,
commit 08bde4a's build), against the schematic's 5.39274 and 5.14021 fF, 14.7% and 14.4%
less. The schematic netlist takes the kit model's default `pre_layout=1`, which lengthens
each gate's overlap by 10 nm and adds a fringe capacitance (`sg13g2_moshv_parm.lib`, `lov`
and `cfrw`); Magic's extraction sets `pre_layout=0` and adds the drawn wiring, 0.65 fF on A.

## Figures

Run: `make` on 2026-12-20 at commit e48c32d (the signoff run inside it, and the
`signoff sim ... sl --schematic` run after it); the cells' layouts are those of the landed
commit 93f2a49. The same figures came from every later `make` of this issue's work.
`spec/values.csv` holds them.

| figure | definition | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|---|
| FO4 slew | 20-80% output transition of `zt_inv_1` at h = 4, mean of both edges | 128.6 ps | 189.5 ps |
| FO4 delay | 50% delay of `zt_inv_1` at h = 4, mean of both edges | 120.3 ps | 180.0 ps |
| tau | slope of delay against h = 1..6 | 25.88 ps | 38.51 ps |
| pinv | intercept of that line over tau | 0.649 | 0.676 |
| SL | charge over swing into `zt_buf_1` A (schematic) | 5.39 fF | 5.14 fF |
| Cin(A) of `zt_inv_1` | Liberty `capacitance`, charge over swing (extracted) | 4.58 fF | 4.38 fF |

At h = 4 the rising output is slower than the falling one: 134.9 ps against 105.6 ps (typ),
198.4 ps against 161.7 ps (slow).

### Compared with a hand calculation or a second simulation

`tests/test_crosscheck.py` holds these against the committed files:

- SL and Cin(A) against Cox W L of the gates, with toxo from the kit's HV model parameters
  (7.4256 nm NMOS, 6.945 nm PMOS): 4.88 fF by hand. SL is 1.10 and 1.05 of it; Cin(A) is
  0.94 (typ) and 0.898 (slow) of it. The slow Cin(A) falls under the test's lower bound of
  0.9, written before the figure was known: a listed miss (the hand figure leaves out the
  lower capacitance of the gate while the channel is depleted).
- The FO4 delay and slew against `zt_inv_1`'s Liberty tables read at the FO4 slew and a
  load of 4 Cin(A): within 15% at both corners.
- tau (4 + pinv) against the FO4 delay: within 1%.
- The Verilog specify delays of `zt_inv_1` against the typical table at 0.25 ns and 0.01 pF.

- The bank-power bench against `make lib`'s energy runs (a second simulation): the mean
  of its idle rises over 0000 and 1111 (239.6 and 215.5 fJ, typ) is 227.55 fJ against
  227.6 fJ in CLK's groups; on the Liberty before the split the all-0 idle rise read
  239.6 fJ in both. The running clock's 51.64 uW (typ) against the word runs' idle rise
  and fall over the mixed word 0110, (227.9 + 290.8) fJ over 10 ns: 51.87 uW. OpenSTA's
  figure for a held word against its hand calculation, (rise
  plus fall of CLK's group that holds) over the period:
  `tests/test_study_bankpower.py::test_opensta_on_the_committed_liberty_by_hand`, within
  0.2%.

signoff's `arcs` simulates the Liberty again: every `zt_inv_1` delay, slew, capacitance,
leakage and energy item it drew passed at both corners (typical energy sum 24.55 fJ in the
table against 24.52 fJ in its run at slew 20 ps and load 1 fF).
