"""zutile.char.measure: the wrdata reader, crossings, transitions and integrals against
hand values on made-up waveforms."""

import math

import pytest

from zutile.char import measure
from zutile.char.measure import MeasureError

VDD = 3.3


def write_wr(path, rows):
    path.write_text("".join(" ".join(str(v) for v in r) + "\n" for r in rows))
    return path


def ramp(t0, t1, y0, y1, t_end):
    """A piecewise-linear step: y0 until t0, straight to y1 at t1, held to t_end."""
    return [0.0, t0, t1, t_end], [y0, y0, y1, y1]


# -- read_wrdata --
def test_read_column_pairs(tmp_path):
    # Two vectors: time, a, time, b on each line; blank lines are skipped.
    path = write_wr(tmp_path / "out.dat", [(0, 1.0, 0, -2.0), (1e-9, 1.5, 1e-9, -2.5)])
    path.write_text(path.read_text() + "\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["a"] == ([0.0, 1e-9], [1.0, 1.5])
    assert waves["b"] == ([0.0, 1e-9], [-2.0, -2.5])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.dat"):
        measure.read_wrdata(tmp_path / "nothere.dat", ["a"])


@pytest.mark.parametrize("rows, words", [
    ([(0, 1, 0), (1, 2, 1)], "3 columns, expected 4"),
    ([(0, 1, 0, 2), (1, "x1", 1, 2)], "not a number"),
    ([(0, 1, 0, 2), (1, "nan", 1, 2)], "not finite"),
    ([(0, 1, 0, 2), (1, 1, 1, "inf")], "not finite"),
    ([(0, 1, 0, 2), (2, 1, 2, 2), (1, 1, 1, 2)], "backwards"),
    ([(0, 1, 0, 2)], "fewer than two"),
    ([], "fewer than two"),
])
def test_read_garbled(tmp_path, rows, words):
    # Each garbled file raises with the file's name and what is wrong.
    path = write_wr(tmp_path / "out.dat", rows)
    with pytest.raises(MeasureError, match=f"out.dat.*{words}"):
        measure.read_wrdata(path, ["a", "b"])


def test_read_equal_times_pass(tmp_path):
    # A repeated time point (ngspice writes one at breakpoints) is not running backwards.
    path = write_wr(tmp_path / "out.dat", [(0, 1), (1, 2), (1, 3)])
    assert measure.read_wrdata(path, ["a"])["a"][0] == [0.0, 1.0, 1.0]


# -- crossing --
def test_crossing_interpolates():
    # From 0 V at 1 ns to 3.3 V at 2 ns, 1.0 V is reached at 1 + 1.0 / 3.3 ns.
    wave = ([0.0, 1e-9, 2e-9], [0.0, 0.0, 3.3])
    assert measure.crossing(wave, 1.0, "rise") == pytest.approx(1e-9 + 1e-9 / 3.3, rel=1e-12)


def test_crossing_rise_and_fall_differ():
    # Up from 0 to 3.3 V over 1-2 ns, down over 5-7 ns: 50% at 1.5 ns rising and 6 ns falling.
    wave = ([0.0, 1e-9, 2e-9, 5e-9, 7e-9], [0.0, 0.0, 3.3, 3.3, 0.0])
    assert measure.crossing(wave, 1.65, "rise") == pytest.approx(1.5e-9, rel=1e-12)
    assert measure.crossing(wave, 1.65, "fall") == pytest.approx(6e-9, rel=1e-12)


def test_crossing_wrong_edge_raises():
    # A wave that only rises has no fall crossing.
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(ramp(1e-9, 2e-9, 0.0, VDD, 3e-9), 1.65, "fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(ramp(1e-9, 2e-9, VDD, 0.0, 3e-9), 1.65, "rise")


def test_crossing_after_skips_earlier_edge():
    # Two rising edges (1-2 ns and 5-6 ns); after 3 ns the second one is found.
    wave = ([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9],
            [0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 3.3, 3.3])
    assert measure.crossing(wave, 1.65, "rise") == pytest.approx(1.5e-9, rel=1e-12)
    assert measure.crossing(wave, 1.65, "rise", after=3e-9) == pytest.approx(5.5e-9, rel=1e-12)


def test_crossing_already_past_is_not_a_crossing():
    # At 1.8 ns the rising edge is already above 1.65 V; with no later edge that is an error.
    wave = ramp(1e-9, 2e-9, 0.0, VDD, 3e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(wave, 1.65, "rise", after=1.8e-9)
    # Exactly at the level at `after` is not from below either (numbers exact in binary).
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 4.0, 4.0]), 2.0, "rise", after=1.5)
    # Just before the level (1.4 ns, below 1.65 V) the same edge is found at 1.5 ns.
    assert measure.crossing(wave, 1.65, "rise", after=1.4e-9) == pytest.approx(1.5e-9)


def test_crossing_after_outside_span_raises():
    with pytest.raises(MeasureError):
        measure.crossing(ramp(1e-9, 2e-9, 0.0, VDD, 3e-9), 1.65, "rise", after=4e-9)


@pytest.mark.parametrize("edge", ["up", "Rise", "", "falling"])
def test_crossing_bad_edge(edge):
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossing(ramp(1e-9, 2e-9, 0.0, VDD, 3e-9), 1.65, edge)


# -- delay and transition --
def test_delay_input_rise_output_fall():
    # Input 50% at 1.5 ns, output 50% at 1.8 ns: 0.3 ns; the swapped output edge has none.
    inp = ramp(1e-9, 2e-9, 0.0, VDD, 5e-9)
    out = ramp(1.3e-9, 2.3e-9, VDD, 0.0, 5e-9)
    assert measure.delay(inp, out, VDD, "rise", "fall") == pytest.approx(0.3e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.delay(inp, out, VDD, "rise", "rise")


@pytest.mark.parametrize("edge, y0, y1", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_transition_of_straight_ramp(edge, y0, y1):
    # A straight 0-100% ramp of 2 ns spends 0.6 x 2 ns between 20% and 80%.
    wave = ramp(1e-9, 3e-9, y0, y1, 5e-9)
    assert measure.transition(wave, VDD, edge) == pytest.approx(1.2e-9, rel=1e-9)


def test_transition_other_thresholds():
    # 10-90% of the same 2 ns ramp is 0.8 x 2 ns.
    wave = ramp(1e-9, 3e-9, 0.0, VDD, 5e-9)
    assert measure.transition(wave, VDD, "rise", low=0.1, high=0.9) == pytest.approx(1.6e-9)


def test_transition_wrong_edge_raises():
    with pytest.raises(MeasureError):
        measure.transition(ramp(1e-9, 3e-9, 0.0, VDD, 5e-9), VDD, "fall")


# -- integral --
TRIANGLE = ([0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.0, 2e-3, 0.0, 0.0])  # 2 mA peak, 2 ns base


def test_integral_triangle():
    # Area 0.5 x 2 ns x 2 mA = 2 pC.
    assert measure.integral(TRIANGLE, 0.0, 4e-9) == pytest.approx(2e-12, rel=1e-12)


def test_integral_constant():
    # 1.5 uA for 3 ns between samples at 0 and 10 ns: 4.5 fC.
    wave = ([0.0, 10e-9], [1.5e-6, 1.5e-6])
    assert measure.integral(wave, 2e-9, 5e-9) == pytest.approx(4.5e-15, rel=1e-12)


def test_integral_window_between_samples():
    # 1.5 to 2.5 ns of the triangle: two trapezoids of (1 + 2) mA / 2 x 0.5 ns = 1.5 pC.
    assert measure.integral(TRIANGLE, 1.5e-9, 2.5e-9) == pytest.approx(1.5e-12, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 2e-9), (1e-9, 4.1e-9), (5e-9, 6e-9),
                                    (2e-9, 2e-9), (3e-9, 1e-9)])
def test_integral_window_outside_raises(t0, t1):
    with pytest.raises(MeasureError, match="window"):
        measure.integral(TRIANGLE, t0, t1)


def test_charge_over_swing_gives_capacitance():
    # A triangle pulse of input current, 200 ps wide with peak 2 Q / 200 ps, carries
    # Q = 4.5 fF x 3.3 V = 14.85 fC; divided by the 3.3 V swing it is 4.5 fF again.
    q = 4.5e-15 * VDD
    peak = 2 * q / 200e-12
    wave = ([0.0, 1e-9, 1.1e-9, 1.2e-9, 3e-9], [0.0, 0.0, peak, 0.0, 0.0])
    cap = measure.integral(wave, 0.5e-9, 2e-9) / VDD
    assert cap == pytest.approx(4.5e-15, rel=1e-9)


def test_value_at_outside_span_raises():
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(TRIANGLE, math.nextafter(4e-9, 1.0))
