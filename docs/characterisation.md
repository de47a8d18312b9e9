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
  sensitising side state, taps and fillers, and positive-edge flip-flops with one data pin
  and Q = IQ (*Flip-flops* below).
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

`make lib` from an empty `lib/` for the four cells at both corners (118 ngspice runs),
2026-12-20: 20 to 22 s wall and about 80 s CPU on 8 cores; 45.3 s wall under
`taskset -c 0,1`. Two runs from an empty `lib/` (once on 8 cores, once on 2) gave
byte-identical files. With the stamps current it runs nothing (0.1 s). After a comment was
added to `build/extracted/zt_inv_1.spice`, `zutile lib` characterised `zt_inv_1` at both
corners and kept the tap and the fillers.

## Flip-flops

Definitions of *zutile — architecture*, section 9, and design review F3. A flip-flop's
`[cell.NAME.ff]` in `spec/char.toml` names its clock and data pin and its own indices, taken
from `[tables]`: CLK->Q by clock slew (0.02, 0.25, 0.5, 1 and 2 ns) and load (0.001 to
0.16 pF; 5 x 5, middle 0.5 ns and 0.02 pF, about four standard loads), setup and hold by data
slew and clock slew (0.02, 0.25 and 2 ns). The clock slews are closer above 0.25 ns, where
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
  before and after it, less C VDD dV where Q charges its load. Q's `internal_power`
  (related_pin CLK, 5 x 5) holds the whole of a CLK rise that moves Q. One energy run per
  clock slew, at 0.02 pF, gives CLK's groups by `when` over D and Q (rise and fall with
  D = Q; fall with D unequal to Q; the rise with D unequal to Q is written 0, being Q's) and
  D's by `when` over CLK.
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
  D rising or falling, 3 x 3 slews) stores one bit, and its nominal is the CLK->Q table's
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
  `build/char/CORNER/CELL/KIND_EDGE_dIcJ.txt`.
- Liberty (`libflop`, `flopview`): `ff (IQ, IQN)` with `clocked_on` and `next_state`, Q's
  `function : "IQ"` and its `rising_edge` arc, `setup_rising` and `hold_rising` on D with
  `rise_constraint` and `fall_constraint` (index_1 D's slew, index_2 CLK's), `clock : true`
  on CLK. OpenSTA reads it with no complaint; Yosys reads it, and `dfflibmap` maps
  `$_DFF_P_` to `zt_tgff_1` (`tests/test_char_libflop.py`).
- Runs: the leakage and sequence runs join the combinational runs in the pool; then each
  search is one task of the pool, its 16 runs one after another.

### Flip-flop time step

Flip-flop runs leave the step to ngspice's truncation-error control, tightened (`reltol`
1e-4, `trtol` 1), under a largest step of 10% of the run's longest ramp, between 50 and
500 ps: most of a run is quiet, where a step cap tied to the fastest edge costs 5 to 30
times as much (a probe at 0.25 ns and 0.02 pF, typ_3p30V_25C, on an earlier revision of the
schematic: 0.8 s against 26 s for a fixed 1 ps step, Clk-Q within 0.06 ps and 0.12 ps of it).

Against a finer run (`reltol` 1e-5, step 1% of the ramp between 5 and 50 ps), every table of
`zt_tgff_1` at typ_3p30V_25C on its schematic differed by at most: Clk-Q 0.53 ps (0.16%);
transition 3.2 ps (0.7%, at 460 ps; 0.48 ps at 21 ps); setup and hold 0.90 ps (0.41%);
energy 3.3 fJ (0.92%), but D's edges with CLK high, small figures, by up to 1.9 fJ (11% of
a 0.5 fJ figure); capacitance
0.23%; leakage unchanged (its own run). Run: `zutile lib zt_tgff_1` in a scratch project
holding a copy of `cells/zt_tgff_1.spice` as its extracted netlist, typ_3p30V_25C only,
4 workers, 2026-12-20: 106.5 s wall and 384 s CPU against 316.6 s and 1156 s.

### Flip-flop run time (design review F8)

`zutile lib` on all six cells of `make lib` in a copy of the project at commit e35fe0d,
after a comment line was added to `build/extracted/zt_tgff_1.spice` so that only its stamp
changed, under `taskset -c 0,1` (two workers), 2026-12-20: it kept the other five cells and
redid `zt_tgff_1` at both corners, 1216 ngspice runs (per corner one leakage run, 30
sequence runs, 36 searches of 16 runs), in 410.1 s wall and 810.8 s CPU. The budget is 10
minutes. The files it wrote equal the committed ones but for the stamp. The first run on the
schematic, before the layout existed: 290 s wall and 570 s CPU under the same conditions.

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
centre of the 3 x 3 table is searched in full, and the other eight points are seeded from
it, each bit from its own. With 5 seed steps (an 8 ps first bracket) and a seed 9 to 15 ps
off, a search takes 8 runs against 16: per corner 1 + 30 + 4 x 16 + 32 x 8 = 351 runs
against 607, which projects to about 690 s on 2 cores: still over the budget by about 15%,
before the extraction's effect. The measured time follows in the next section.

### zt_tgff_1

The committed Liberty, from `make lib` on the extracted netlist (2026-12-20, before this
issue's commit; 1451 ngspice runs for all cells on 8 workers, 165.0 s wall), at the middle
of its tables: CLK->Q at 0.5 ns clock slew and 0.02 pF, setup and hold at 0.25 ns data and
clock slew, in ps; pin capacitance in fF.

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q rise, fall (`cell_rise`, `cell_fall`) | 332.16, 370.93 | 508.52, 569.88 |
| Q transition rise, fall (20-80%) | 69.71, 52.29 | 110.25, 78.47 |
| setup, D rise and fall (`setup_rising`) | 237.04, 354.55 | 325.21, 541.00 |
| hold, D rise and fall (`hold_rising`) | -150.55, -199.29 | -197.25, -291.71 |
| CLK, D capacitance | 5.577, 2.540 | 5.385, 2.495 |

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
current over each edge and divides by the swing. `zt_buf_1` is a schematic until it is drawn
(R3.6): signoff run measures the stretch row `sl` on layouts only, so `make` runs
`signoff sim signoff/zutile.toml sl --schematic` in its place (`plan:figure:sl`, a 'tool:'
row) and `make figures` writes those rows into `spec/values.csv` with netlist `schematic`.
In that run the driving `zt_inv_1` cells are schematics too.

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

signoff's `arcs` simulates the Liberty again: every `zt_inv_1` delay, slew, capacitance,
leakage and energy item it drew passed at both corners (typical energy sum 24.55 fJ in the
table against 24.52 fJ in its run at slew 20 ps and load 1 fF).
