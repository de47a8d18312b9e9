"""The fo4 bench's fit and measurement (design review F5) against hand calculations."""

from __future__ import annotations

import pytest

from zutile.study import fit, fo4

VDD = 3.3


def test_line_through_two_made_up_points():
    # d(1) = 30 ps, d(6) = 80 ps: tau = 50 / 5 = 10 ps, intercept 20 ps, pinv = 2.
    assert fit.line([1.0, 6.0], [30.0, 80.0]) == pytest.approx((10.0, 20.0))


def test_line_ignores_point_order():
    assert fit.line([6.0, 1.0], [80.0, 30.0]) == pytest.approx((10.0, 20.0))


def test_least_squares_of_three_points_by_hand():
    # x = 1, 2, 3; y = 1, 2, 4: slope = sum dx dy / sum dx^2 = 3 / 2; intercept = 7/3 - 3 = -2/3.
    slope, icpt = fit.line([1.0, 2.0, 3.0], [1.0, 2.0, 4.0])
    assert (slope, icpt) == pytest.approx((1.5, -2.0 / 3.0))


@pytest.mark.parametrize("xs, ys", [([1.0], [2.0]), ([1.0, 2.0], [1.0]), ([2.0, 2.0], [1.0, 3.0])])
def test_line_refuses_too_few_or_equal_points(xs, ys):
    with pytest.raises(fit.FitError):
        fit.line(xs, ys)


def ramp(t50: float, edge: str, width: float = 40e-12) -> tuple[list[float], list[float]]:
    """A wave at one rail until a straight edge whose 50% point is t50, then the other."""
    lo, hi = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    return [0.0, t50 - width / 2, t50 + width / 2, 12e-9], [lo, lo, hi, hi]


def chain(d_fall: float, d_rise: float) -> dict:
    """Stage 2 of one chain: n2 rises at 1.1 ns and falls at 6.1 ns; n3 follows inverted."""
    t_up, t_down = 1.1e-9, 6.1e-9
    n2 = ramp(t_up, "rise")
    n2 = (n2[0][:3] + [t_down - 20e-12, t_down + 20e-12, 12e-9], [0, 0, VDD, VDD, 0, 0])
    n3 = ([0.0, t_up + d_fall - 40e-12, t_up + d_fall + 40e-12,
           t_down + d_rise - 60e-12, t_down + d_rise + 60e-12, 12e-9],
          [VDD, VDD, 0.0, 0.0, VDD, VDD])
    return {"n2": n2, "n3": n3}


def waves(tau: float, pinv: float, skew: float, off: dict[int, float] | None = None) -> dict:
    out = {}
    for h in fo4.FANOUTS:
        mean = tau * (h + pinv) + (off or {}).get(h, 0.0)
        c = chain(mean - skew, mean + skew)
        out[f"n2_h{h}"], out[f"n3_h{h}"] = c["n2"], c["n3"]
    return out


def test_figures_recover_tau_pinv_and_edges():
    # Made-up chains: delay(h) = 25 ps x (h + 0.7), rise 15 ps slower than fall.
    got = fo4.figures(waves(25e-12, 0.7, 15e-12), VDD)
    assert got["tau_ps"] == pytest.approx(25.0, abs=1e-6)
    assert got["pinv"] == pytest.approx(0.7, abs=1e-6)
    assert got["delay_ps"] == pytest.approx(25.0 * 4.7, abs=1e-6)
    assert got["delay_rise_ps"] == pytest.approx(25.0 * 4.7 + 15.0, abs=1e-6)
    assert got["delay_fall_ps"] == pytest.approx(25.0 * 4.7 - 15.0, abs=1e-6)
    # 20-80% of straight edges 80 ps (fall) and 120 ps (rise) wide: 48 and 72 ps.
    assert got["slew_fall_ps"] == pytest.approx(48.0, abs=1e-6)
    assert got["slew_rise_ps"] == pytest.approx(72.0, abs=1e-6)
    assert got["slew_ps"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("h", [2, 5])
def test_fit_residual_is_the_largest(h):
    # Delays 10 h + 20 ps with 3 ps more at one h: least squares moves the line by
    # 3 (x - 3.5)(h - 3.5) / 17.5 + 0.5 at x, so the residual there is 3 - 0.8857 ps, the
    # largest of the six; h = 2 and h = 5 give it in both orders.
    got = fo4.figures(waves(10e-12, 2.0, 0.0, {h: 3e-12}), VDD)
    assert got["fit_residual_ps"] == pytest.approx(3 - 0.5 - 1.5 * 1.5 * 3 / 17.5, abs=1e-6)


def test_missing_output_edge_fails():
    w = waves(25e-12, 0.7, 0.0)
    t, y = w["n3_h4"]
    w["n3_h4"] = (t, [VDD] * len(y))  # stage 2 at h = 4 never switches
    with pytest.raises(ValueError):
        fo4.figures(w, VDD)


def test_main_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert fo4.main() == 1
    assert "fo4.dat" in capsys.readouterr().err
    (tmp_path / "fo4.dat").write_text("0 1 2\n")
    assert fo4.main() == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert fo4.main() == 1
