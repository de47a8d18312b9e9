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
  netlist, its LEF, the corner, `spec/char.toml` and the source of `zutile.char`. A cell
  whose stamp is unchanged is copied from the committed file. `make lib-check`, part of
  `make`, fails when a committed stamp differs from the build's inputs.
- Cells handled today: single-output combinational cells whose every input has one
  sensitising side state, taps and fillers. Flip-flops (setup, hold, Clk-Q tables) come with
  `zt_tgff_1`; `plan:review:F8_flop_lib_time` stays on `signoff/pending` until then.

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
