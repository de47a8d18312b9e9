# The flip-flop bench (R6.1 to R6.5, R7.2)

One bench measures Clk-Q, setup, hold, D, R and the pin capacitances of every flip-flop of
the library at each corner, on the netlist signoff extracts: `python -m zutile.study.flop
CELL`. `signoff/zutile.toml` runs it as `command` benches, one for each flip-flop: `tgff`
(cell `zt_tgff_1`) and `mbff4` (cell `zt_mbff4_1`); `gtgff` follows with `zt_gtgff_1`.
signoff runs each once for each corner with the corner's header and the extracted netlist,
and judges the figures it prints as `name = number`. Definitions follow *zutile —
architecture*, section 10, and *zutile — design review of the plan*, rows F3 and F9.

## Conditions

- Load: a capacitor of 4 SL on every Q. Input ramps: straight, 0-100% time = FO4 slew / 0.6
  (the FO4 slew is a 20-80% time). SL (row `sl`) and the FO4 slew (row `fo4_slew`) of the
  running corner are read from the committed `spec/values.csv`; a missing file, a missing or
  garbled row, or a value that is not a positive number stops the bench (exit 1).
- Clock: period 10 ns, 50% duty. Delays 50% to 50%.
- Netlist: `$SIGNOFF_NETLIST`. The bench reads the cell's pins from its `.subckt` line
  (continuation lines joined), never from a fixed list (`zutile.study.flopports`): one
  clock pin (`CLK` or `CK`), each bit's data and output pair (`Di` with `Qi` by the
  digit; a lone `D` with `Q`), `VDD` and `VSS`, case aside. The DUT is connected in the
  netlist's port order. A netlist whose ports cannot be paired stops the bench with exit 1
  and the file's name: no clock or two (`CLK` and `CK`, or `CLK0` and `CLK1`), a Q without
  its D or a D without its Q, no pair at all, a port of any other kind (`RESET_B`, `QN`), a
  supply missing, a name given twice, or not one `.subckt` of the cell. The bench prints the
  netlist it used, whether it is the extracted layout or the schematic (design review F13),
  the clock and the bits.

## Runs

Two fixed decks, each a plain ngspice deck with a title line, copied into every run's
folder beside two files that `zutile.study.flopdeck` writes: `params.spice` (the corner's
header, the netlist, the ramp, the load and each bit's D waveform) and `dut.spice` (each
bit's D source, the cell with its ports in the netlist's order, each Q's load, and the
vectors the run writes, as the control variable `probes`):

- `benches/flop.sp`, one capture of every bit: CLK rises at 2 ns (each Q takes its D's
  first level), falls at 7 ns and rises again at 12 ns (the capture). Each D starts at the
  level not stored, moves to the stored level at its 50% point 12 ns - ts, and for hold
  moves back at 12 ns + th; ts and th are the bit's own.
- `benches/flop_pins.sp`, one run for each bit: CLK rises and falls with every D low and
  every Q low, then that bit's D rises and falls with CLK low and the other D held low
  (the master follows, the slave holds Q), so no output edge adds to a pin's charge.

A lone D keeps the lines of the single-bit decks that came before (source `vd`, nets `d`
and `q`, load `cload`, the vectors `v(clk) v(d) v(q)`): `zt_tgff_1`'s runs write the same
waveforms as before to the byte (checked on one setup run), and its figures are the same
(Figures, below).

Every ngspice run has its own folder under `$SIGNOFF_DIR/CELL/` with a `.spiceinit` holding
`set num_threads=1` and the kit's OSDI models. The pool runs `ZUTILE_JOBS` at once (default:
half the cores the process may use, at least one, since signoff runs the two corners side by
side). Every search has a count of runs bounded before it starts (fixed, but for the sweep
of several bits, whose fine window adds 19 runs for each coarse pair past the first, at most
82 pairs) and no run has a time limit. A run that exits non-zero, prints an ngspice error or
writes no waveform, a capture whose first edge did not set a Q, and a search whose bracket
ends do not fail and pass as they must, each stop the bench with exit 1 and no figures. Each
case leaves a trace (`bisect.txt`, `sweep.txt`: run, bit, offset, verdict, Clk-Q, reason)
beside its runs.

## Several bits

Each transient drives every bit, each D with its own stimulus, and each bit is judged on
its own Q against its own nominals. The nominal runs store the same bit in every bit at
once (two runs, Q rise and Q fall). The bits are searched together, one offset per bit, as
the characteriser searches them (architecture section 9): for each case the four
bisections run in lockstep (`zutile.char.search.lockstep`, each bit's bracket from its own
nominal; one run a step for all bits), and the two-level sweep runs on every bit, point k
of every bit's grid in one run (`zutile.study.flopsearch.sweep_bits`): the coarse grid of
each bit from its own failing end, then one fine window for all bits, the union of the
coarse pairs that bracket some bit (The bits' side states in the sweep, below). A bit's
answer is what its search alone would give on the same verdicts (`tests/test_study_flop.py`,
unequal bits in both orders), and a bit whose search cannot bracket stops the bench, naming
the bit. So a four-bit cell takes the runs of a one-bit cell, 474 and one pin run a bit,
each run carrying four bits, and 19 more for each case and each coarse pair past the first
in its fine window.

The printed figures are the worst bit's, figure by figure (`zutile.study.flopfigures`): the
largest Clk-Q, setup, hold, D, gap (and each per-edge figure, and the sweep's setup and
hold), the least R; D and R are each one bit's own (never 1.05 x one bit's Clk-Q plus
another's setup). A tie names the first bit. `cclk_ff` is the CLK pin's, the whole cell's
(read in the first bit's pin run; CLK moves with every D low in each); `cd_ff` the largest
of the D pins. The bench also prints each bit's figures on a line of its own, and which bit
is worst for each figure, as plain lines that signoff does not read (no `=`).

## Definitions

| figure | definition |
|---|---|
| `clkq_rise_ps`, `clkq_fall_ps` | nominal Clk-Q of each Q edge: 50% CLK to 50% Q, D changed half a period (5 ns) before CLK |
| `clkq_ps` | the larger of the two |
| pass | Q, at the other level before the capture, crosses 50% once towards the stored bit, ends within 1% of VDD of its rail, and its Clk-Q is at most 1.05 x the nominal of that Q edge |
| setup offset | CLK's 50% time less D's (positive: D before CLK); a D rise stores 1 (Q rise nominal), a D fall stores 0 (Q fall nominal) |
| hold offset | the 50% time of D's change after CLK less CLK's (negative: D moves back before CLK); D moved to the captured level half a period before CLK; a D rise keeps 0 (Q fall nominal), a D fall keeps 1 (Q rise nominal) |
| `setup_drise_ps` and so on | the least passing offset of that case, by bisection |
| `setup_ps`, `hold_ps` | the larger over D rise and D fall, by bisection (signed) |
| `setup_sweep_ps`, `hold_sweep_ps` (and per D edge) | the same by the two-level sweep |
| `setup_gap_ps`, `hold_gap_ps` | the larger over the two D edges of \|bisection - sweep\| |
| `d_ps`, `r_ps` | D = 1.05 `clkq_ps` + `setup_ps`; R = `clkq_ps` - `hold_ps` |
| `cclk_ff`, `cd_ff` | charge into the pin over its rising edge and out over its falling edge, each over the swing, their mean (each edge also printed) |
| `sl_ff` | the SL the load was made of |

Each figure above is one bit's; the cell's printed figure is the worst bit's (Several bits,
above): for a cell of one bit, that bit's.

## Bisection and sweep (R7.2)

Both methods use the same verdict and the same bracket, whose ends are checked before
anything else: for setup, the failing end is D's 50% one nominal Clk-Q after CLK (the
master has long closed) and the passing end 1638.4 ps above it; for hold, the passing end
is one nominal after CLK and the failing end 1638.4 ps below.

- Bisection (`zutile.char.search`, one bit's search as `least_passing` walks it, the bits
  in `lockstep`): 14 halvings of the 1638.4 ps bracket, to 0.1 ps; 16 runs. Its answer is
  the last offset that passed.
- Sweep: a fixed coarse grid from the failing end in 20 ps steps (83 points, the last at
  or past the passing end; the first must fail and the last pass), then a 1 ps grid on the
  19 points inside the coarse pair where the verdict first turns to pass (for several bits,
  inside every bit's such pair); 102 runs for one bit. Its answer is Clk-Q interpolated
  linearly between the last failing and the first passing point of its own pair to where
  it meets 1.05 x the nominal (*zutile — architecture*, section 10). Both points must have
  a Clk-Q, the failing one over the limit and the passing one at or under it; otherwise
  the bench stops with exit 1 (a capture that failed for another reason next to the
  crossing leaves nothing to interpolate).

How the two are compared: for each case, |bisection - sweep|; the gap figure is the larger
of the two D edges' gaps (never smaller than the gap between `setup_ps` and
`setup_sweep_ps`). Why the bracket is small enough: where Clk-Q meets the limit at an
offset x and the verdict stays pass above it, bisection lands in [x, x + 0.1 ps], and the
sweep, a straight line through two points 1 ps apart on a push-out curve that bends
little over 1 ps, lands within a few hundredths of a ps of x. So the two differ by about
0.1 ps, well inside the 2 ps rows; a larger gap comes from verdicts that flip back and
forth near x (simulation noise) or a curve far from straight, which is what the rows bound.
`tests/test_study_flop.py` holds both searches to a made-up push-out curve (crossing just
inside the bracket, just outside either end, negative hold, the sweep within 0.02 ps of
the crossing), checks the fixed counts, and refuses a crossing that cannot be interpolated.

### The bits' side states in the sweep

A bit's Clk-Q near its crossing moves with the other bits' D edges: each run carries every
bit, and another bit's D edge near the same time is a side state of the run. The lockstep
bisection ends with every bit near its own crossing, and the bits' crossings lie within
about 3 ps of one another, so each bit is judged with the others' edges near its own. The
sweep's fine grid used to be each bit's own coarse pair, point j of every bit's in one run;
where the bits' pairs differed, the bits' fine points stood 20 ps apart.

What was seen: `signoff run signoff/zutile.toml` on the work tree of commit 3c7c1df
(2026-12-21, the bench's log `build/signoff/zutile/spec/mbff4/slow_3p00V_125C/command.log`
of 09:11) missed `mbff4_hold_agree` at slow_3p00V_125C: 3.95 ps, bit D0, D fall, -50.64 ps
by bisection against -54.59 ps by sweep. The coarse run at about -49.9 ps passed D0 and
failed D1 to D3, so D0's fine grid (-68.94 to -50.94 ps) ran with the other bits 20.04 to
20.28 ps later (D1: -48.66 to -30.66 ps): at D0's crossing they stood at -34.3 to -34.6 ps,
against -48.4 to -49.4 ps in the bisection's last runs.

Runs of D0 alone, hold of D fall at slow_3p00V_125C: the run's deck `bisect15` (its
`run.sp`, `dut.spice` and `.spiceinit` of one thread; its `params.spice` with the same
header and extracted netlist, copied, and only `th0` to `th3` changed), `ngspice -b run.sp`
in a folder of its own for each run, Clk-Q and verdict read by `zutile.study.flopwave.judge`
against D0's nominal (limit 806.88 ps); 2026-12-21 09:16 UTC, on commit ac44be4, 20 runs
(8.1 s wall for the first 18 on 3 cores). The other bits: (a) at the bisection's last
offsets (-49.36, -48.40, -48.40 ps); (b) those 20 ps later; (c) each at D0's offset plus its
nominal's difference from D0's (+0.28, +0.04, +0.24 ps), as on one grid. D0's Clk-Q (ps):

| D0 offset | (a) | (b) | (c) |
|---|---|---|---|
| -50 ps | | | 806.14 pass |
| -51 ps | 806.84 pass | 801.93 pass | 807.37 fail |
| -52 ps | 807.93 fail | 802.86 pass | 808.64 fail |
| -53 ps | 808.89 fail | 803.81 pass | |
| -54 ps | 809.97 fail | 804.84 pass | |
| -55 ps | 811.05 fail | 805.82 pass | |
| -56 ps | | 806.86 pass | |
| -57 ps | | 807.99 fail | |
| crossing, linear to the limit | -51.04 ps | -56.02 ps | -50.61 ps |

The run's decks `bisect15` and `fine15` run again as they were gave D0's Clk-Q of the trace
to the last printed digit (806.5068 and 805.9983 ps). So D0's crossing moves about 0.25 ps
earlier for each ps the other bits' D edges move later (20 ps: 4.98 ps); (a) less 0.25 ps
for each of the 14.3 ps (on average) by which the sweep's other bits stood later than the
bisection's gives -54.6 ps, the sweep's -54.59 ps. With the bits on one grid (c), the
crossing is -50.61 ps, 0.03 ps from the bisection's. The bisection has side states of its
own: its first runs near the crossing had every bit near -50.6 ps (`bisect02`, -50.74 ps
failed), its last ones the others at -48.4 to -49.4 ps, where D0 passes down to -51.04 ps
(a); so its answer may lie anywhere between the crossings of (c) and (a), 0.43 ps apart, as
its path goes.

The change (commit d0550d4): the sweep's fine level is one window for all bits, the union of
the coarse pairs that bracket some bit, 1 ps steps on each bit's own grid (19 runs for each
pair in it, the coarse points not run again), so at each fine run every bit stands at the
same point of its own grid, as in its coarse runs; each bit's answer is read in its own
pair, by the same rule. A bit alone, or bits whose pairs agree, take 19 fine runs as before:
`zt_tgff_1`'s runs are the same. Where the bits' crossings lay more than a coarse step
apart, the window would put the other bits at this bit's offset rather than near their own
crossings, as the bisection does; zt_mbff4_1's lie within 3.1 ps of one another (below).
`tests/test_study_flop.py` holds the window to pairs that differ (both orders) and agree, a
bit alone to its old grid, a made-up coupled curve (0.25 ps a ps, crossings 0.3 ps apart
across a coarse point: the old windows 4.9 ps from the lockstep bisection, the one window
0.1 ps), and refuses a garbled fine level.

The bench after the change: `taskset -c 5,6,7 env ZUTILE_JOBS=3 signoff sim
signoff/zutile.toml mbff4`, 2026-12-21 09:20 to 09:35 UTC, commit d0550d4, after `make venv
PYTHON=/usr/bin/python3.11 && make cells extract` in the same tree (the extracted netlist
equal to the run's above); logs
`build/signoff/zutile.sim.mbff4/spec/mbff4/CORNER/command.log`. Each case's `sweep.txt` ends
with one line a bit: its fine window, first pass and answer. Both agreement rows met at both
corners: setup gap 0.33 ps (typ, D3) and 0.15 ps (slow, D0); hold gap 0.38 ps (typ, D2) and
0.46 ps (slow, D0, D rise). At typ every case's pairs agreed (478 runs) and every printed
line is the same as the run above. At slow three cases had pairs that differed (setup of D
fall, hold of D rise and of D fall: 38 fine runs each, 535 runs); every figure but the
sweep's and the gaps is the same as the run above, whose slow gaps were 0.57 ps (setup) and
3.95 ps (hold). Bisection / sweep (gap), ps:

| bit | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|
| typ D0 | 102.07 / 102.01 (0.06) | 143.47 / 143.43 (0.04) | -25.77 / -25.65 (0.12) | -20.07 / -19.86 (0.21) |
| typ D1 | 103.29 / 103.26 (0.03) | 142.59 / 142.30 (0.29) | -27.29 / -27.55 (0.26) | -19.09 / -19.12 (0.03) |
| typ D2 | 101.94 / 101.91 (0.03) | 142.29 / 142.17 (0.12) | -25.89 / -25.82 (0.07) | -18.24 / -18.62 (0.38) |
| typ D3 | 101.91 / 101.92 (0.01) | 142.49 / 142.16 (0.33) | -25.89 / -25.81 (0.08) | -18.61 / -18.60 (0.01) |
| slow D0 | 168.24 / 168.26 (0.02) | 249.87 / 249.72 (0.15) | -44.57 / -44.11 (0.46) | -50.64 / -50.61 (0.03) |
| slow D1 | 169.96 / 170.05 (0.09) | 248.04 / 248.02 (0.02) | -46.74 / -47.13 (0.39) | -49.26 / -49.22 (0.04) |
| slow D2 | 168.20 / 168.13 (0.07) | 247.60 / 247.72 (0.12) | -44.70 / -44.33 (0.37) | -48.40 / -48.57 (0.17) |
| slow D3 | 168.10 / 168.09 (0.01) | 247.64 / 247.71 (0.07) | -44.64 / -44.35 (0.29) | -48.40 / -48.53 (0.13) |

(Gaps from the unrounded figures.) The cell's figures (worst bit): setup 143.47 ps typ,
249.87 ps slow by bisection (143.43 and 249.72 by sweep); hold -18.24 ps typ, -44.57 ps slow
(-18.60 and -44.11 by sweep). The bench's own lines: typ_3p30V_25C 905.0 s wall, 1296.9 s
CPU, 478 ngspice runs; slow_3p00V_125C 935.8 s wall, 1377.0 s CPU, 535 runs; 3 workers each,
the two corners side by side on 3 cores (15 min 39 s wall, 2625 s user CPU for all of
`signoff sim`). The same command for `tgff` (2026-12-21 09:36 to 09:43 UTC, commit d0550d4)
printed every figure line of the run above at both corners again, and wrote the same sweep
traces but the new note lines (475 runs a corner).

## Time step

ngspice's truncation-error control, tightened (`reltol=1e-4 trtol=1`), under a 50 ps largest
step; against a 1 ps largest step with the default tolerances on the same deck at
typ_3p30V_25C (the extracted netlist of 19:34, 2026-12-20, an earlier revision of the layout whose pin bars were 0.16 um tall): nominal Clk-Q 300.786 against
300.787 ps (Q rise) and 337.676 against 337.625 ps (Q fall); at the setup point of D rise
(+234.51 ps) Clk-Q 315.81 against 315.65 ps, which with the curve's slope there (0.55 ps per
ps) moves setup by about 0.3 ps; at the hold point of D rise (-111.12 ps) 354.5 against
354.25 ps (about 0.45 ps of hold). Cclk 5.438 against 5.443 fF, Cd 2.419 against 2.423 fF. A
capture run takes 1.25 s against 16 s. Between neighbouring offsets Clk-Q wanders by about
0.1 ps (the step pattern changes), which is the noise the gap rows see: the run before the
one below, which wrote the offsets into `params.spice` to 6 digits instead of 10, gave a
slow setup of 560.28 ps (gap 0.6 ps) and every other figure the same.

## Figures

Every `zt_mbff4_1` figure of this section is taken with all four bits moving together, each
D at its own offset from the one capturing CLK edge (Several bits, above). With the other
bits held still, a bit's hold is later than these figures, and the cell fails against them
(open item U8 in `signoff/pending`).

### After step 5: SL from zt_buf_1's layout, both flip-flops resized

Step 5 drew `zt_buf_1`, so SL comes from its extracted layout (4.600 fF typ, 4.400 fF slow,
against the schematic's 5.393 and 5.140), the load is 4 SL = 18.40 and 17.60 fF, and both
flip-flops carry the widths `make sizing` gave with it (*zt_tgff_1 sizing*). Run: the signoff
run inside `.ci/run` on a clean clone of commit 4c999db with an empty HOME, 2026-12-21,
8 cores (`build/signoff/zutile/spec/CELL/CORNER/command.log`); the sections after this one
are the runs before step 5.

| figure | `zt_tgff_1` typ | `zt_tgff_1` slow | `zt_mbff4_1` typ (worst bit) | `zt_mbff4_1` slow (worst bit) |
|---|---|---|---|---|
| Clk-Q (Q rise / Q fall) | 337.97 ps (302.03 / 337.97) | 522.16 ps (463.72 / 522.16) | 579.82 ps, D1 | 891.46 ps, D1 |
| setup by bisection | 326.44 ps (D rise 227.27, D fall 326.44) | 547.14 ps (335.48 / 547.14) | 143.47 ps, D0 | 249.87 ps, D0 |
| setup by sweep | 326.39 ps | 547.27 ps | 143.43 ps, D0 | 249.72 ps, D0 |
| setup gap (at most 2 ps) | 0.09 ps | 0.13 ps | 0.33 ps, D3 | 0.15 ps, D0 |
| hold by bisection | -106.44 ps (D rise -106.44, D fall -128.77) | -152.84 ps (-152.84 / -218.98) | -18.24 ps, D2 | -44.57 ps, D0 |
| hold by sweep | -106.44 ps | -152.94 ps | -18.60 ps, D3 | -44.11 ps, D0 |
| hold gap (at most 2 ps) | 0.01 ps | 0.14 ps | 0.38 ps, D2 | 0.46 ps, D0 |
| D = 1.05 Clk-Q + setup | 681.30 ps | 1095.41 ps | 752.19 ps, D0 | 1185.87 ps, D0 |
| R = Clk-Q - hold (`zt_mbff4_1`: all four bits moving together; with the other bits held still, hold is later and R less) | 444.40 ps | 675.00 ps | 597.95 ps, D2 | 936.00 ps, D0 |
| Cclk | 5.580 fF | 5.387 fF | 5.975 fF | 5.789 fF |
| Cd | 2.546 fF | 2.499 fF | 3.278 fF, D1 | 3.223 fF, D1 |
| bench time (wall / CPU, 4 workers a corner) | 379.4 / 556.7 s, 475 runs | 358.6 / 533.4 s, 475 runs | 692.2 / 1283.0 s, 478 runs | 725.3 / 1363.9 s, 535 runs |

Against the runs before step 5 (below): `zt_tgff_1`'s Clk-Q 1.1 ps shorter at typ, its setup
7.7 ps shorter, D 8.9 ps shorter; `zt_mbff4_1`'s Clk-Q 1.8 ps longer at typ, D 0.8 ps longer:
its path devices came out narrower with the smaller load, and the sizing keeps its stage
effort near 3. Every agreement row is met for every bit at both corners, with the sweep's
one fine window (*The bits' side states in the sweep*); before that window the same netlists
gave `zt_mbff4_1` a hold gap of 3.95 ps at slow (the signoff run of 2026-12-21 on the work
tree of commit 3c7c1df).

### zt_tgff_1

Run: the signoff run inside `make all`, 2026-12-20 20:10, on commit 7d54230 with this
issue's `zt_tgff_1` work before its commit (the netlist signoff extracted from the layout);
the bench's own log is `build/signoff/zutile/spec/tgff/CORNER/command.log`. The one bench
(`python -m zutile.study.flop zt_tgff_1`) printed every figure below again to the last
printed digit, on the same extracted netlist: `signoff sim signoff/zutile.toml tgff`
(2026-12-21 02:45, before the bits' searches were put on the characteriser's lockstep) and
`signoff run signoff/zutile.toml --only spec` (2026-12-21 03:14, commit 7389075, the run of
`zt_mbff4_1` below).

| figure | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q (Q rise / Q fall) | 339.06 ps (302.11 / 339.06) | 523.12 ps (462.72 / 523.12) |
| setup by bisection (D rise / D fall) | 334.14 ps (233.39 / 334.14) | 560.38 ps (343.08 / 560.38) |
| setup by sweep | 334.05 ps (233.40 / 334.05) | 560.37 ps (343.04 / 560.37) |
| setup gap (row: at most 2 ps) | 0.09 ps | 0.04 ps |
| hold by bisection (D rise / D fall) | -109.74 ps (-109.74 / -131.89) | -157.18 ps (-157.18 / -224.38) |
| hold by sweep | -109.84 ps (-109.84 / -131.83) | -157.21 ps (-157.21 / -224.57) |
| hold gap (row: at most 2 ps) | 0.10 ps | 0.19 ps |
| D = 1.05 Clk-Q + setup | 690.15 ps | 1109.66 ps |
| R = Clk-Q - hold | 448.80 ps | 680.30 ps |
| Cclk (rise / fall) | 5.582 fF (5.580 / 5.584) | 5.389 fF (5.388 / 5.391) |
| Cd (rise / fall) | 2.549 fF (2.551 / 2.546) | 2.496 fF (2.496 / 2.495) |
| SL used (4 SL load) | 5.393 fF (21.57 fF) | 5.140 fF (20.56 fF) |
| input ramp 0-100% (FO4 slew) | 214.3 ps (128.56 ps) | 315.8 ps (189.49 ps) |

Both agreement rows are met at both corners, with the gap about the bisection's 0.1 ps
bracket. The slower D edge sets setup at both corners: D fall, which reaches the master
through the minimum-width isolation inverter's PMOS. Hold is negative at both corners, so
R exceeds Clk-Q.

Run time (the bench's own line): typ_3p30V_25C 143.4 s wall, 513.7 s CPU; slow_3p00V_125C
137.3 s wall, 486.2 s CPU; 475 ngspice runs each on 4 workers, the two corners side by side
on 8 cores, within the signoff run (169.9 s wall for all of it). On 2 cores (`taskset -c
0,1`, one worker a corner, the run of 03:14 below): 475.0 s wall, 472.5 s CPU (typ) and
442.2 s wall, 439.7 s CPU (slow).

### zt_mbff4_1

Run: `signoff run signoff/zutile.toml --only spec` under `taskset -c 0,1`, 2026-12-21
03:14 to 03:43, commit 7389075 (37d7056 before a rebase that changed only the block), with
the layout of commit 27fcd04 built and extracted by `make cells extract` in the same tree;
the bench's log is `build/signoff/zutile/spec/mbff4/CORNER/command.log`. Each figure is the worst bit's, and
the bit that gives it is named; then each bit's own.

| figure (worst bit) | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| Clk-Q (Q rise / Q fall) | 577.97 ps, D1 (497.03 / 577.97) | 887.48 ps, D1 (759.50 / 887.48) |
| setup by bisection | 144.60 ps, D0 (D fall) | 251.52 ps, D0 (D fall) |
| setup by sweep | 144.59 ps, D0 | 251.82 ps, D0 |
| setup gap (row: at most 2 ps) | 0.22 ps, D2 | 0.30 ps, D0 |
| hold by bisection | -19.19 ps, D2 (D fall) | -45.42 ps, D0 (D rise) |
| hold by sweep | -19.51 ps, D3 | -45.43 ps, D0 |
| hold gap (row: at most 2 ps) | 0.34 ps, D2 | 0.51 ps, D1 |
| D = 1.05 Clk-Q + setup | 751.40 ps, D0 | 1183.27 ps, D0 |
| R = Clk-Q - hold (the least) | 597.08 ps, D2 | 932.80 ps, D0 |
| Cclk, the CLK pin (rise / fall) | 5.975 fF (5.976 / 5.973) | 5.783 fF (5.779 / 5.788) |
| Cd, the largest D | 3.280 fF, D1 | 3.227 fF, D1 |

| bit | Clk-Q | setup (sweep, gap) | hold (sweep, gap) | D | R | Cd |
|---|---|---|---|---|---|---|
| typ D0 | 577.90 | 144.60 (144.59, 0.17) | -20.94 (-20.76, 0.19) | 751.40 | 598.84 | 2.548 |
| typ D1 | 577.97 | 143.53 (143.42, 0.10) | -19.98 (-20.01, 0.32) | 750.40 | 597.95 | 3.280 |
| typ D2 | 577.88 | 143.42 (143.28, 0.22) | -19.19 (-19.53, 0.34) | 750.19 | 597.08 | 2.915 |
| typ D3 | 577.97 | 143.33 (143.28, 0.22) | -19.29 (-19.51, 0.22) | 750.20 | 597.26 | 2.942 |
| slow D0 | 887.38 | 251.52 (251.82, 0.30) | -45.42 (-45.43, 0.26) | 1183.27 | 932.80 | 2.496 |
| slow D1 | 887.48 | 249.82 (249.92, 0.23) | -47.72 (-48.23, 0.51) | 1181.67 | 935.20 | 3.227 |
| slow D2 | 887.34 | 249.56 (249.58, 0.18) | -45.66 (-45.67, 0.08) | 1181.27 | 933.00 | 2.858 |
| slow D3 | 887.48 | 249.42 (249.59, 0.17) | -45.72 (-45.69, 0.07) | 1181.27 | 933.20 | 2.884 |

(ps, fF.) Both agreement rows are met at both corners, for every bit: the largest gap is
0.51 ps. The bits' timing differs by at most 0.14 ps in Clk-Q and 2.3 ps in setup and
hold, from their wiring; Cd differs by up to 0.73 fF,
from the D pins' coupling to `ckb` and CLK (Compared with a hand calculation, below).
Against `zt_tgff_1`, each bit's Clk-Q is 239 ps (typ) longer and its setup 190 ps shorter:
the master inverter and slave stages sized for four bits on one clock pair (*zt_tgff_1
sizing*, zt_mbff4_1).

Run time (the bench's own line): typ_3p30V_25C 1277.5 s wall, 1269.6 s CPU; slow_3p00V_125C
1168.1 s wall, 1160.8 s CPU; 478 ngspice runs each (four pin runs) on one worker, the two
corners side by side on 2 cores; the whole `--only spec` run took 1727 s (fo4, sl, tgff
and mbff4 benches). A run of the four-bit cell takes about 2.5 s against 1.0 s for
`zt_tgff_1`, so on 8 cores (4 workers a corner) the bench should take about 330 s (an
estimate from the CPU time; not run).

Time step, checked for `zt_mbff4_1` as for `zt_tgff_1` (Time step, above), on the run's
extracted netlist at typ_3p30V_25C, every bit against a 1 ps largest step with the default
tolerances: nominal Clk-Q 577.90 to 577.97 against 577.64 to 577.74 ps (Q fall) and 496.86
to 497.03 against 496.61 to 496.75 ps (Q rise), at most 0.28 ps or 0.06%; at each bit's setup point
of D fall Clk-Q within 0.05 ps, at its hold point of D fall within 0.23 ps. A capture run
takes 2.2 to 2.6 s against 33 to 38 s.

## Compared with a hand calculation

Cclk, from the gate widths: the clock inverter I1 has `zt_inv_1`'s widths and lengths
(1.0/0.45 um NMOS, 1.4/0.40 um PMOS), so its gates draw `zt_inv_1`'s Liberty Cin(A) less
that cell's own A wiring (extracted: 0.556 fF to the rails and 0.090 fF to Y, counted
twice since Y swings the other way: 0.737 fF), 3.843 fF at typ and 3.643 fF at slow. CLK's
wiring in the run's netlist adds 1.631 fF: each coupling capacitance once to still nets,
twice to `ckb` (which swings the other way) and not at all to `ck` (which follows CLK). By
hand 5.474 fF (typ) and 5.274 fF (slow) against the bench's 5.582 and 5.390 fF: 2.0% and
2.2% below. A factor of 2, or CLK swapped with D (2.5 fF), would stand far outside. The
same calculation is `test_cclk_against_the_gate_and_wiring_by_hand` in
`tests/test_study_flop.py`, which builds and extracts `zt_inv_1`, `zt_tgff_1` and
`zt_mbff4_1` in a copy of the project as the main job does, runs the pins deck once (about
2 s) and allows 10%.

`zt_mbff4_1`, the same way: I1 has `zt_inv_1`'s widths, and CLK's wiring with the same
shares adds 2.027 fF: 5.871 fF (typ) and 5.670 fF (slow) by hand against the bench's
5.975 and 5.783 fF, 1.7% and 2.0% below. Cd of each bit, for the worst-bit rule: each
bit's isolation inverter has `zt_tgff_1`'s widths, so its gates draw `zt_tgff_1`'s Liberty
Cd (2.540 fF typ, 2.495 fF slow) less `zt_tgff_1`'s own D wiring (1.460 fF), 1.080 and 1.035
fF; each Di's wiring adds, with the shares of a D edge while CLK is low (`dbi` and `mai`
swing the other way: twice; `mbi` follows D: not at all; every other net, the other bits'
D too, still: once), 1.460, 2.193, 1.823 and 1.851 fF. By hand D0 to D3: 2.540, 3.273,
2.903, 2.932 fF (typ) and 2.495, 3.228, 2.858, 2.886 fF (slow), against the bench's 2.548,
3.280, 2.915, 2.942 and 2.496, 3.227, 2.858, 2.884 fF: each within 0.5%, and D1 the
largest both ways. `test_mbff4_cd_of_each_bit_and_cclk_by_hand` holds each bit within 5%
(so D0 and D1, or D1 and D2, swapped would fail), the largest bit to the hand's, and Cclk
within 10%, at typ.
