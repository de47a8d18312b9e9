# zutile: the zt_hv library

zt_hv is a 3.3 V thick-oxide standard-cell library (`sg13_hv_nmos`, `sg13_hv_pmos`) and a
4 x 8 register-bank macro for IHP SG13G2, for trim, mode and calibration bits that keep
their state in the 3.3 V domain while the 1.2 V core is off. Devices come from the kit's
Magic generators; cells are placed and wired with `klayout.db` on one row template
(`spec/row_template.toml`: 4.62 um rows, 0.48 um site `zt_hv_site`).

## Set-up commands

| command | what it does |
|---|---|
| `make` | the main job: a Python 3.11 venv, Magic devices, every drawn cell's GDS (`build/gds/`) and LEF (`build/lef/`), then `signoff run signoff/zutile.toml`, whose last line is the verdict |
| `make test` | the unit tests (`pytest`), then the main job; fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what these use (Debian packages, the venv and its pip packages), runs
`make test` and prints `signoff/pending`. Other targets: `make pending` prints the list of
open items; `make lef-commit` copies the built LEF into the committed `lef/`
(signoff's `rebuilt` check holds the two equal); `make clean` removes `build/`.

## Tools it needs

Magic 8.3, KLayout 0.30 (its Python module comes from PyPI into the venv), ngspice, and
`signoff`, the project's sign-off tool, all on PATH, with the kit under
`$PDK_ROOT/ihp-sg13g2`. `signoff` judges what the build made (DRC and LVS in the kit's decks,
abutment, extraction, LEF, logic, Liberty, the specification's rows) and prints its verdict
on the last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on `signoff/pending`, the list of open items, which CI prints; no release is
made while it holds a row.

## Layout of the repository

| path | holds |
|---|---|
| `spec/row_template.toml` | every number of the row template, read by `zutile.template` |
| `cells/NAME.spice`, `cells/NAME.v` | schematics (written apart from the layout) and Verilog models |
| `src/zutile/` | `devices` (Magic batch), `layout` (CellBuilder), `cells/` (one module per cell family), `views` (LEF), `cli` |
| `lef/` | generated LEF, committed (headers name the generator) |
| `signoff/` | `zutile.toml` (paths), `zutile.limits.toml` (the locked specification), `pending` |
| `docs/review.md` | for each finding of the design review, the test or run that shows its fix |
| `tests/` | pytest |

The locked specification is copied in with `rsync -rl --exclude pending ../shared/lock/ .`
and never edited here.
