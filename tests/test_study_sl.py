"""The sl bench's charge over swing and its netlist flag, against hand calculations."""

from __future__ import annotations

import pytest

from zutile.study import sl

VDD = 3.3


def pulse(t0: float, width: float, peak: float) -> tuple[list[float], list[float]]:
    """A triangle of current: area = peak x width / 2."""
    return [t0, t0 + width / 2, t0 + width], [0.0, peak, 0.0]


def waves(c_rise: float, c_fall: float) -> dict:
    # Charge C x VDD in a 100 ps triangle: peak = 2 C VDD / 100 ps; out of A on the fall.
    w = 100e-12
    r = pulse(1.1e-9, w, 2 * c_rise * VDD / w)
    f = pulse(6.1e-9, w, -2 * c_fall * VDD / w)
    t = [0.0] + r[0] + f[0] + [11e-9]
    i = [0.0] + r[1] + f[1] + [0.0]
    a = ([0.0, 1.1e-9, 1.2e-9, 6.1e-9, 6.2e-9, 11e-9], [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    return {"a": a, "iamm": (t, i)}


def test_charge_over_swing_by_hand():
    # 4.5 fF on the rise and 5.5 fF on the fall: a factor of 2 or a swapped edge shows.
    got = sl.figures(waves(4.5e-15, 5.5e-15), VDD)
    assert got["sl_rise_ff"] == pytest.approx(4.5, rel=1e-9)
    assert got["sl_fall_ff"] == pytest.approx(5.5, rel=1e-9)
    assert got["sl_ff"] == pytest.approx(5.0, rel=1e-9)


def test_a_pin_that_never_moves_fails():
    w = waves(4.5e-15, 4.5e-15)
    t, _ = w["a"]
    w["a"] = (t, [0.0] * len(t))
    with pytest.raises(ValueError):
        sl.figures(w, VDD)


SCHEMATIC = "* The cells of bench sl\n* zt_buf_1\n.subckt zt_buf_1 A X VDD VSS\n.ends\n"
EXTRACTED = "* zt_buf_1, extracted by Magic\n.subckt zt_buf_1 A X VDD VSS\n.ends\n"


@pytest.mark.parametrize("text, flag", [(SCHEMATIC, 0), (EXTRACTED, 1)])
def test_netlist_flag(tmp_path, text, flag):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    assert sl.from_layout(cells) == flag


def test_netlist_without_the_buffer_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* zt_inv_1 only\n.subckt zt_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        sl.from_layout(cells)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert sl.main() == 1
    assert "sl.dat" in capsys.readouterr().err
