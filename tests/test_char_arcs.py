"""zutile.char.arcs: table points, the deck of one point, and the results of one run read
from a made-up out.dat whose delays, slews, energies and charges are known by hand."""

import re

import pytest

from conftest import ROOT
from zutile.char import arcs, corners, settings
from zutile.char.measure import MeasureError
from zutile.char.settings import CellSpec

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3
NS = 1e-9


@pytest.fixture(scope="module")
def st():
    return settings.load(CHAR)


# -- points and deck --
def test_points_of_inv(st):
    pts = arcs.points(st.cells["zt_inv_1"], st)
    assert len(pts) == 16 * 12
    assert {(p.pin, p.out, p.sense, p.side) for p in pts} == {("A", "Y", "negative_unate", ())}
    assert sorted((p.i_slew, p.i_load) for p in pts) == [(i, j) for i in range(16)
                                                        for j in range(12)]
    for p in pts:
        ramp = st.slew_ns[p.i_slew] / 0.6
        assert p.ramp_ns == pytest.approx(ramp, rel=1e-12)
        assert p.window_ns == pytest.approx(max(2.0, 3 * ramp), rel=1e-12)
    # By hand: 0.25 ns gives a 0.41667 ns ramp and the 2 ns window; 2 ns a 3.3333 ns
    # ramp and a 10 ns window (three ramps).
    by = {(p.i_slew, p.i_load): p for p in pts}
    assert (by[(5, 0)].ramp_ns, by[(5, 0)].window_ns) == pytest.approx((0.416667, 2.0), rel=1e-5)
    assert (by[(15, 0)].ramp_ns, by[(15, 0)].window_ns) == pytest.approx((3.33333, 10.0), rel=1e-5)


def test_points_physical_cell_none(st):
    assert arcs.points(st.cells["zt_tap_1"], st) == []


@pytest.mark.parametrize("name", ["zt_tiehi", "zt_tielo"])
def test_points_tie_cell_none(st, name):
    # A constant output and no input: no arc, so no table point.
    assert arcs.points(st.cells[name], st) == []


def test_ports(tmp_path):
    net = tmp_path / "zt_x.spice"
    net.write_text("* x\n.subckt zt_y A Y\n.ends\n.SUBCKT zt_x VDD A Y VSS\n.ends\n")
    assert arcs.ports(net, "zt_x") == ["VDD", "A", "Y", "VSS"]
    with pytest.raises(MeasureError, match="zt_x.spice: no .subckt zt_z"):
        arcs.ports(net, "zt_z")


def test_deck_ramp_and_load(st, tmp_path):
    # Drive 4: the 0.01 pF column loads the output with 0.04 pF.
    spec = CellSpec("zt_inv_4", 4.0, (("Y", "!A"),))
    p = next(p for p in arcs.points(spec, st) if (p.i_slew, p.i_load) == (1, 6))
    net = tmp_path / "zt_inv_4.spice"
    net.write_text(".subckt zt_inv_4 A Y VDD VSS\n.ends\n")
    text = arcs.deck(spec, st, CORNER, net, ["A", "Y", "VDD", "VSS"], p)
    # 0.05 ns slew: 0.083333 ns ramp, 2 ns window; edges at 0.1 and 0.1 + r + 2 ns.
    r = 0.05 / 0.6
    t2 = 0.1 + r + 2.0
    assert f"vin a 0 pwl(0 0 0.1n 0 {0.1 + r:.6g}n 3.3 {t2:.6g}n 3.3 {t2 + r:.6g}n 0)" in text
    assert "0.183333n 3.3 2.18333n 3.3 2.26667n 0)" in text
    assert re.search(r"^cload y 0 0\.04p$", text, re.M)
    assert "xdut a y vdd vss zt_inv_4" in text
    # Step: 1% of the 83.3 ps ramp is 0.83 ps, inside 0.5 to 10 ps; stop at t2 + r + 2 ns.
    assert f"tran 0.8333p {t2 + r + 2.0:.6g}n 0 0.8333p" in text
    assert "wrdata out.dat v(a) v(y) i(vvdd) i(vin)" in text


def test_deck_side_pin(st, tmp_path):
    # An AND with A switching: B is held at VDD.
    spec = CellSpec("zt_and2_1", 1.0, (("Y", "A & B"),))
    p = next(p for p in arcs.points(spec, st) if p.pin == "A")
    text = arcs.deck(spec, st, CORNER, tmp_path / "n.spice", ["A", "B", "Y", "VDD", "VSS"], p)
    assert "vside_b b 0 3.3" in text and "cload y 0 0.001p" in text


# -- results of one run, from a made-up out.dat --
def pwl(points, t):
    """The piecewise-linear wave through (time, value) points, at t (held at the ends)."""
    if t <= points[0][0]:
        return points[0][1]
    for (ta, ya), (tb, yb) in zip(points, points[1:]):
        if t <= tb:
            return ya + (yb - ya) * (t - ta) / (tb - ta)
    return points[-1][1]


def triangle(t0, t1, area):
    """Points of a triangle pulse from t0 to t1 of the given area."""
    return [(t0, 0.0), ((t0 + t1) / 2, 2 * area / (t1 - t0)), (t1, 0.0)]


ILEAK = 1e-6          # A from VDD all the time: 3.3 uW
LEAK_W = (2e-6, 4.6e-6)  # low and high input state; mean 3.3 uW
Q_SC = (10e-15, 5e-15)   # short-circuit charge from VDD on each window's edge (C)
Q_IN = (4.5e-15 * VDD, 5.0e-15 * VDD)  # into the input on its rise and fall: 4.5 fF, 5 fF
LOAD_PF = 0.01


def write_run(folder, p: arcs.Point, out_high_first: bool, out_at_t2=None):
    """out.dat of an ideal run of point p (ramp 1 ns, window 2 ns: t2 = 3.1, stop 6.1 ns).

    The output's first edge goes 0.3 to 1.3 ns (50% at 0.8 ns), its second 3.4 to 4.9 ns
    (50% at 4.15 ns). The supply gives ILEAK, plus the short-circuit charge on each edge
    and C VDD more on the edge where the output rises.
    """
    t2, stop = p.t2_ns * NS, p.stop_ns * NS
    start = VDD if out_high_first else 0.0
    first = VDD - start  # output level after the first edge
    inp = [(0, 0), (0.1 * NS, 0), (1.1 * NS, VDD), (t2, VDD), (4.1 * NS, 0), (stop, 0)]
    settle = first if out_at_t2 is None else out_at_t2
    out = [(0, start), (0.3 * NS, start), (1.3 * NS, first), (t2, settle), (3.4 * NS, settle),
           (4.9 * NS, start), (stop, start)]
    cv = LOAD_PF * 1e-12 * VDD
    q1 = Q_SC[0] + (cv if first > start else 0.0)
    q2 = Q_SC[1] + (cv if start > first else 0.0)
    # i(vvdd) is negative while the supply gives current.
    ivdd = [(0, -ILEAK), *[(t, -ILEAK - y) for t, y in triangle(0.3 * NS, 0.9 * NS, q1)],
            *[(t, -ILEAK - y) for t, y in triangle(3.4 * NS, 4.9 * NS, q2)], (stop, -ILEAK)]
    # i(vin) is negative while the source drives charge into the pin (input rise).
    iin = [(0, 0.0), *[(t, -y) for t, y in triangle(0.1 * NS, 1.1 * NS, Q_IN[0])],
           *triangle(3.1 * NS, 4.1 * NS, Q_IN[1]), (stop, 0.0)]
    times = sorted({t for w in (inp, out, ivdd, iin) for t, _ in w})
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for t in times:
        vals = [pwl(w, t) for w in (inp, out, ivdd, iin)]
        lines.append(" ".join(f"{t:.15e} {v:.15e}" for v in vals))
    (folder / "out.dat").write_text("\n".join(lines) + "\n")
    return folder


def a_point(sense: str) -> arcs.Point:
    return arcs.Point("A", "Y", sense, (), 0, 0, 1.0, 2.0)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_results_by_hand(st, tmp_path, sense):
    # Input rise: the output moves after 0.8 - 0.6 = 0.2 ns, slew 0.6 x 1 ns; energy the
    # short-circuit 10 fC x VDD (leakage 3.3 uW x 3 ns is taken off again).
    # Input fall: 4.15 - 3.6 = 0.55 ns, slew 0.6 x 1.5 ns; energy the short-circuit 5 fC x
    # VDD. Whichever window the output rises in has the load's C VDD^2 taken off; for the
    # positive arc that is the first, so the same numbers come out with other output edges.
    p = a_point(sense)
    folder = write_run(tmp_path / "p", p, out_high_first=sense == "negative_unate")
    rise, fall = arcs.results(folder, p, VDD, LOAD_PF, st, LEAK_W)
    assert (rise.delay_ns, rise.slew_ns) == pytest.approx((0.2, 0.6), rel=1e-9)
    assert (fall.delay_ns, fall.slew_ns) == pytest.approx((0.55, 0.9), rel=1e-9)
    assert rise.energy_pj == pytest.approx(VDD * 10e-15 * 1e12, rel=1e-6)
    assert fall.energy_pj == pytest.approx(VDD * 5e-15 * 1e12, rel=1e-6)
    # Charge over the 3.3 V swing: 4.5 fF on the rise, 5 fF on the fall.
    assert rise.charge_pc / VDD == pytest.approx(0.0045, rel=1e-9)
    assert fall.charge_pc / VDD == pytest.approx(0.005, rel=1e-9)


def test_results_wrong_sense_raises(st, tmp_path):
    # An inverter's run read as a positive arc: after t2 the output never falls, so the
    # input-fall window has no output edge.
    p = a_point("negative_unate")
    folder = write_run(tmp_path / "p", p, out_high_first=True)
    with pytest.raises(MeasureError):
        arcs.results(folder, a_point("positive_unate"), VDD, LOAD_PF, st, LEAK_W)


@pytest.mark.parametrize("at_t2, ok", [(0.0329, True), (0.0331, False), (0.0, True)])
def test_settled_limit(st, tmp_path, at_t2, ok):
    # settle_share 0.01 of 3.3 V is 33 mV: 32.9 mV off the rail at t2 is settled, 33.1 not.
    p = a_point("positive_unate")
    folder = write_run(tmp_path / "p", p, out_high_first=False, out_at_t2=VDD - at_t2)
    assert arcs.settled(folder, p, VDD, st) is ok
