"""The between-points bench (zutile.study.between): the bilinear reading against a hand
calculation, the 5% or 2 ps rule just inside and just past, grid centres, the points
file, the figures (worst in both orders) and the command's refusals."""

from __future__ import annotations

import math

import pytest

from conftest import ROOT
from zutile.study import between, betweenflop, betweenlogic, tablepoint
from zutile.study.tablepoint import PointError

# index_1 (rows) 0, 1, 3; index_2 (columns) 10, 20: unequal spans on both axes.
T = ([0.0, 1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]])


def test_bilinear_by_hand():
    # x = 2 lies half way from row 1 to row 2, y = 15 half way between the columns:
    # row 1 reads 3 + 0.5 (5 - 3) = 4, row 2 reads 7 + 0.5 (11 - 7) = 9; 4 + 0.5 (9 - 4).
    assert tablepoint.bilinear(T, 2.0, 15.0) == pytest.approx(6.5)
    # A quarter along each: row 0 reads 1 + 0.25 = 1.25, row 1 3 + 0.5 = 3.5.
    assert tablepoint.bilinear(T, 0.25, 12.5) == pytest.approx(1.25 + 0.25 * 2.25)


def test_bilinear_axes_not_swapped():
    # index_1 is the first argument: (x, y) and (y, x) read different rows or none.
    assert tablepoint.bilinear(T, 1.0, 20.0) == 5.0
    with pytest.raises(PointError, match="index_1 value 20"):
        tablepoint.bilinear(T, 20.0, 1.0)


@pytest.mark.parametrize("x, y, want", [(0.0, 10.0, 1.0), (3.0, 20.0, 11.0),
                                        (3.0, 10.0, 7.0), (0.0, 20.0, 2.0), (1.0, 10.0, 3.0)])
def test_bilinear_at_grid_points_and_edges(x, y, want):
    assert tablepoint.bilinear(T, x, y) == want


@pytest.mark.parametrize("x, y, what", [(3.0 + 1e-9, 15.0, "index_1"), (-1e-9, 15.0, "index_1"),
                                        (1.0, 20.0 + 1e-9, "index_2"),
                                        (1.0, 10.0 - 1e-9, "index_2"),
                                        (math.nan, 15.0, "index_1"), (1.0, math.inf, "index_2")])
def test_bilinear_refuses_points_just_outside(x, y, what):
    with pytest.raises(PointError, match=f"{what} value"):
        tablepoint.bilinear(T, x, y)


@pytest.mark.parametrize("table, why", [
    (([0.0, 1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0]]), "not 3 x 2"),
    (([0.0, 1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [3.0], [7.0, 11.0]]), "not 3 x 2"),
    (([0.0, 1.0, 1.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]), "rising"),
    (([0.0], [10.0, 20.0], [[1.0, 2.0]]), "rising"),
])
def test_bilinear_refuses_a_garbled_table(table, why):
    with pytest.raises(PointError, match=why):
        tablepoint.bilinear(table, 0.0, 10.0)


@pytest.mark.parametrize("table_ps, sim_ps, ok", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
    (12.0, 10.0, True), (12.01, 10.0, False), (8.0, 10.0, True), (7.99, 10.0, False),
    (-47.5, -50.0, True), (-47.49, -50.0, False), (-52.5, -50.0, True), (-52.51, -50.0, False),
])
def test_rule_just_inside_and_just_past(table_ps, sim_ps, ok):
    assert tablepoint.holds(table_ps, sim_ps) is ok


def test_rule_refuses_a_figure_that_is_no_number():
    with pytest.raises(PointError, match="simulated figure nan"):
        tablepoint.holds(1.0, math.nan)
    with pytest.raises(PointError, match="table figure inf"):
        tablepoint.holds(math.inf, 1.0)


def test_centres():
    assert tablepoint.centres(*T[:2]) == [(0.5, 15.0), (2.0, 15.0)]


def test_committed_points_load_and_lie_inside_the_constraint_index():
    from zutile.char import settings
    pts = tablepoint.load_points(ROOT / "spec" / "between.toml", "flop")
    ff = settings.load(ROOT / "spec" / "char.toml").cells["zt_tgff_1"].flop
    lo, hi = ff.constraint_slew_ns[0], ff.constraint_slew_ns[-1]
    assert pts and all(lo <= v <= hi for p in pts for v in p)


@pytest.mark.parametrize("text, why", [
    ("", "no list of points"),
    ("[flop]\npoints = []\n", "no list of points"),
    ("[flop]\npoints = [[1.0, -0.25]]\n", "point 1"),
    ("[flop]\npoints = [[1.0, 0.25, 3.0]]\n", "point 1"),
    ("[flop]\npoints = [[1.0, 0.25], ['a', 0.25]]\n", "point 2"),
    ("[flop]\npoints = [[1.0, true]]\n", "point 1"),
    ("[flop]\npoints = [[1.0, 0.25], [1.0, 0.25]]\n", "twice"),
    ("[flop\n", "cannot read"),
])
def test_points_file_refused(tmp_path, text, why):
    p = tmp_path / "between.toml"
    p.write_text(text)
    with pytest.raises(PointError, match=why):
        tablepoint.load_points(p, "flop")


def test_points_file_missing(tmp_path):
    with pytest.raises(PointError, match="cannot read"):
        tablepoint.load_points(tmp_path / "none.toml", "flop")


# -- figures --
def flop_reading(table_ps, sim_ps, at="stores"):
    return betweenflop.Reading("setup", "rise", 1.0, 0.25, "D", table_ps, sim_ps, at, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_count_misses_and_wrong_and_pick_the_worst(order):
    # A CLK->Q reading (the nominal against its table) counts as a case and a miss, never
    # as a wrong bit.
    clk_q = betweenlogic.Reading("cell_rise", "CLK", "Q", 0.75, 0.02, 350.0, 330.0)
    rs = [flop_reading(100.0, 100.0), flop_reading(130.0, 100.0, "Q did not move"),
          flop_reading(80.0, 100.0, "late"), flop_reading(-10.0, -10.5), clk_q][::order]
    f = between.figures(rs, True)
    assert f == {"cases": 5.0, "misses": 3.0, "worst_err_ps": 30.0, "wrong": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_of_a_logic_cell(order):
    r = lambda t, s: betweenlogic.Reading("cell_fall", "A", "Y", 0.75, 0.01, t, s)
    f = between.figures([r(58.7, 63.0), r(10.0, 11.0)][::order], False)
    assert f == {"cases": 2.0, "misses": 1.0, "worst_err_ps": pytest.approx(4.3)}


def test_figures_of_nothing_refused():
    with pytest.raises(between.BenchError, match="no readings"):
        between.figures([], True)


def test_late_stores_but_a_wrong_bit_does_not():
    assert flop_reading(1.0, 1.0, "late").stores and flop_reading(1.0, 1.0).stores
    assert not flop_reading(1.0, 1.0, "Q crossed 50% 2 times").stores


# -- the command --
@pytest.mark.parametrize("argv", [[], ["-x"], ["zt_tgff_1", "zt_mbff4_1"],
                                  ["zt_tgff_1", "--centres", "--centres"], [""]])
def test_usage(argv, capsys):
    assert between.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_outside_signoff_refused(monkeypatch, capsys):
    for k in between.ENV:
        monkeypatch.delenv(k, raising=False)
    assert between.main(["zt_tgff_1"]) == 1
    assert "not set: SIGNOFF_CORNER" in capsys.readouterr().err


def test_garbled_corner_refused(monkeypatch, capsys, tmp_path):
    env = {"SIGNOFF_CORNER": "typ_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3V",
           "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(tmp_path / "h"),
           "SIGNOFF_NETLIST": str(tmp_path / "n")}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert between.main(["zt_tgff_1"]) == 1
    assert "is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("cell", ["zt_tiehi", "zt_tap_1", "nocell"])
def test_cell_without_tables_refused(monkeypatch, capsys, tmp_path, cell):
    monkeypatch.chdir(ROOT)
    for name in ("h", "n"):
        (tmp_path / name).write_text("* empty\n")
    env = {"SIGNOFF_CORNER": "typ_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(tmp_path / "h"),
           "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_DIR": str(tmp_path)}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert between.main([cell]) == 1
    assert "not a cell of spec/char.toml with input pins" in capsys.readouterr().err
