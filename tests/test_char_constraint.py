"""zutile.char.constraint: the setup and hold cases, the deck of one offset, and the verdict
read from a made-up run whose Clk-Q is known by hand; measure.crossings beneath it."""

import dataclasses
import re

import pytest

from conftest import ROOT
from zutile.char import constraint, corners, measure, settings
from zutile.char.constraint import Case
from zutile.char.measure import MeasureError

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3


@pytest.fixture(scope="module")
def st():
    return settings.load(CHAR)


def case(kind="setup", edge="rise", nominal=0.3) -> Case:
    return Case(kind, edge, 1, 1, 0.4, 0.4, 2.0, nominal, 4.096)


# -- cases --
@pytest.mark.parametrize("rise, fall", [(0.3, 0.4), (0.4, 0.3)])
def test_each_case_takes_its_own_edges_nominal(st, rise, fall):
    # Unequal nominals in both orders: setup rise and hold fall store 1 (Q rises), setup
    # fall and hold rise store 0 (Q falls); each is held to its own edge (F3).
    nominal = {(i, b): (rise if b else fall) for i in range(5) for b in (True, False)}
    cs = constraint.cases(st.cells["zt_tgff_1"], st, nominal)
    assert len(cs) == 4 * 25
    got = {(c.kind, c.edge): c.nominal_ns for c in cs}
    assert got == {("setup", "rise"): rise, ("hold", "fall"): rise,
                   ("setup", "fall"): fall, ("hold", "rise"): fall}
    assert {c.width_ns for c in cs} == {0.25 * 2 ** 14 / 1000}


def test_cases_read_the_nominal_of_their_clock_slew(st):
    # With a CLK->Q index of six slews, the constraint slews 0.02, 0.25, 0.5, 1, 2 ns are
    # CLK->Q slews 0, 2, 3, 4, 5.
    spec = st.cells["zt_tgff_1"]
    spec = dataclasses.replace(spec, flop=dataclasses.replace(
        spec.flop, clk_q_slew_ns=(0.02, 0.05, 0.25, 0.5, 1.0, 2.0)))
    nominal = {(i, b): 0.1 * (i + 1) + (0.01 if b else 0) for i in range(6) for b in (True, False)}
    cs = constraint.cases(spec, st, nominal)
    slews = (0.02, 0.25, 0.5, 1.0, 2.0)
    for c in cs:
        assert c.nominal_ns == nominal[((0, 2, 3, 4, 5)[c.i_clock], c.stores)]
        assert c.clock_ramp_ns == pytest.approx(slews[c.i_clock] / 0.6)
        assert c.data_ramp_ns == pytest.approx(slews[c.i_data] / 0.6)


def test_ends():
    assert case("setup", nominal=0.3).ends_ns == pytest.approx((-0.3, 3.796))
    assert case("hold", nominal=0.3).ends_ns == pytest.approx((-3.796, 0.3))
    for kind in ("setup", "hold"):
        lo, hi = case(kind).ends_ns
        assert hi - lo == pytest.approx(4.096)


# -- deck --
def pwl_points(deck: str, source: str) -> list[tuple[float, float]]:
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    return [(float(t[:-1]), float(v)) for t, v in zip(body[::2], body[1::2])]


def crossing_of(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise AssertionError("no crossing")


@pytest.mark.parametrize("offset", [-0.2, 0.15, 1.0])
def test_setup_deck_offset(st, tmp_path, offset):
    c = case("setup", "rise")
    text = constraint.deck(st.cells["zt_tgff_1"], st, CORNER, tmp_path / "n.spice",
                           ["CLK", "D", "Q", "VDD", "VSS"], c, offset)
    clk, d = pwl_points(text, "vclk"), pwl_points(text, "vd")
    t_clk = crossing_of(clk[4:], 1.65)  # the capturing edge, after the first pulse
    assert t_clk == pytest.approx(c.clock50_ns)
    assert d[0][1] == 0 and d[-1][1] == 3.3   # D starts at the level not stored
    assert t_clk - crossing_of(d, 1.65) == pytest.approx(offset)
    assert "cload q 0 0.02p" in text and "xdut clk d q vdd vss zt_tgff_1" in text
    # A capture takes [flop] capture_reltol, not the CLK->Q runs' reltol (1e-4).
    assert ".options reltol=1e-05 trtol=1" in text


def test_hold_deck_offset(st, tmp_path):
    c = case("hold", "rise")  # stores 0: D starts high, falls lead_ns early, rises after
    text = constraint.deck(st.cells["zt_tgff_1"], st, CORNER, tmp_path / "n.spice",
                           ["CLK", "D", "Q", "VDD", "VSS"], c, -0.1)
    d = pwl_points(text, "vd")
    assert [v for _, v in d] == [3.3, 3.3, 0, 0, 3.3]
    fall = crossing_of(d[:3], 1.65)
    rise = crossing_of(d[2:], 1.65)
    assert c.clock50_ns - fall == pytest.approx(c.lead_ns)
    assert rise - c.clock50_ns == pytest.approx(-0.1)
    assert rise - 0.2 > fall + 0.2  # the two edges never meet, even at the failing end


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_captures_take_capture_reltol(st, tmp_path, kind, edge):
    # Setup and hold captures are stepped at [flop] capture_reltol (1e-5), which decides the
    # push-out test under slow clock ramps by ps; the largest step stays the rule's. The
    # values differ, so a capture made at reltol (1e-4) is told apart.
    assert st.flop.capture_reltol < st.flop.reltol
    text = constraint.deck(st.cells["zt_tgff_1"], st, CORNER, tmp_path / "n.spice",
                           ["CLK", "D", "Q", "VDD", "VSS"], case(kind, edge), 0.1)
    assert re.findall(r"^\.options .*$", text, re.M) == [
        f".options reltol={st.flop.capture_reltol:g} trtol={st.flop.trtol:g}"]
    assert float(re.search(r"^tran (\S+)p ", text, re.M)[1]) == st.flop.step_ps(0.4)


@pytest.mark.parametrize("offset, ok", [(3.796, True), (3.797, False), (-0.3, True),
                                        (-0.301, False)])
def test_deck_offset_must_lie_in_the_bracket(st, tmp_path, offset, ok):
    args = (st.cells["zt_tgff_1"], st, CORNER, tmp_path / "n.spice",
            ["CLK", "D", "Q", "VDD", "VSS"], case("setup"), offset)
    if ok:
        constraint.deck(*args)
    else:
        with pytest.raises(ValueError, match="outside the bracket"):
            constraint.deck(*args)


# -- verdict on made-up runs --
def write_run(folder, c: Case, delay=None, end=None, glitch=False, start=None):
    """out.dat of a run: CLK's capturing edge (a 0.4 ns ramp centred on clock50), Q from
    the level not stored to `end`, crossing 50% `delay` ns after CLK's 50%."""
    folder.mkdir(parents=True, exist_ok=True)
    t50 = c.clock50_ns
    lo, hi = (0.0, VDD) if c.stores else (VDD, 0.0)
    start = lo if start is None else start
    end = hi if end is None else end
    clk = [(0, 0), (t50 - 0.2, 0), (t50 + 0.2, VDD), (t50 + 5, VDD)]
    q = [(0, start), (t50, start)]
    if delay is not None:
        tq = t50 + delay
        q += [(tq - 0.05, start), (tq + 0.05, start + 2 * (0.5 * VDD - start)),
              (tq + 0.15, end)]
        if glitch:
            q += [(tq + 0.3, end), (tq + 0.5, start), (tq + 0.8, end)]
    q.append((t50 + 5, q[-1][1]))
    times = sorted({t for t, _ in clk} | {t for t, _ in q})
    at = lambda pts, t: measure.value_at(([p[0] for p in pts], [p[1] for p in pts]), t)
    rows = [f"{t * 1e-9:.12e} {at(clk, t):.9g} {t * 1e-9:.12e} {at(q, t):.9g}" for t in times]
    (folder / "out.dat").write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"),
                                        ("hold", "rise"), ("hold", "fall")])
@pytest.mark.parametrize("delay, passed", [(0.329, True), (0.331, False), (0.2, True)])
def test_verdict_limit(st, tmp_path, kind, edge, delay, passed):
    # Nominal 0.3 ns: 10% more is 0.33 ns; just inside passes, just past fails.
    c = case(kind, edge)
    v = constraint.verdict(write_run(tmp_path / "r", c, delay), c, VDD, st)
    assert v.passed is passed
    assert v.clk_q_ns == pytest.approx(delay, abs=1e-6)
    if not passed:
        assert "over 1.1 x nominal" in v.why


def test_verdict_q_did_not_move(st, tmp_path):
    c = case()
    v = constraint.verdict(write_run(tmp_path / "r", c), c, VDD, st)
    assert (v.passed, v.clk_q_ns, v.why) == (False, None, "Q did not move")


def test_verdict_glitch_back(st, tmp_path):
    # Q reaches the stored rail in time, falls back across 50% and returns: not stored.
    c = case()
    v = constraint.verdict(write_run(tmp_path / "r", c, 0.3, glitch=True), c, VDD, st)
    assert not v.passed and "3 times" in v.why


def test_verdict_ends_off_the_rail(st, tmp_path):
    # Crosses 50% in time but stops 2% of VDD short of the rail (still resolving).
    c = case()
    v = constraint.verdict(write_run(tmp_path / "r", c, 0.3, end=VDD * 0.98), c, VDD, st)
    assert not v.passed and "ends at" in v.why
    ok = constraint.verdict(write_run(tmp_path / "s", c, 0.3, end=VDD * 0.995), c, VDD, st)
    assert ok.passed


def test_verdict_first_edge_did_not_set_q(st, tmp_path):
    # Q already at the stored level before the capturing edge: the bench failed.
    c = case()
    with pytest.raises(MeasureError, match="before the capturing edge"):
        constraint.verdict(write_run(tmp_path / "r", c, start=VDD), c, VDD, st)


def test_verdict_missing_or_garbled_file(st, tmp_path):
    c = case()
    with pytest.raises(MeasureError, match="no such waveform file"):
        constraint.verdict(tmp_path / "none", c, VDD, st)
    folder = write_run(tmp_path / "r", c, 0.3)
    text = (folder / "out.dat").read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    (folder / "out.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not a number"):
        constraint.verdict(folder, c, VDD, st)
    (folder / "out.dat").write_text("\n".join(text[:1]))
    with pytest.raises(MeasureError):
        constraint.verdict(folder, c, VDD, st)


# -- measure.crossings --
def test_crossings_by_hand():
    wave = ([0, 1, 2, 3, 4, 5], [0, 2, 0, 1, 1, 3])
    assert measure.crossings(wave, 1.0) == [(0.5, "rise"), (1.5, "fall"), (4.0, "rise")]
    assert measure.crossings(wave, 1.0, after=1.0) == [(1.5, "fall"), (4.0, "rise")]
    assert measure.crossings(wave, 5.0) == []


def test_crossings_touch_is_no_crossing():
    # Touching the level and turning back is no crossing; passing through it after a touch is.
    assert measure.crossings(([0, 1, 2], [0, 1, 0]), 1.0) == []
    assert measure.crossings(([0, 1, 2], [0, 1, 2]), 1.0) == [(1.0, "rise")]


def ramp_ends(points) -> list[float]:
    return [t1 for (_, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_deck_runs_a_full_window_past_the_last_edges(st, tmp_path):
    # Every case of the tables at both bracket ends and the middle: the run goes on a whole
    # window after D's last edge and CLK's capturing edge have ended, so Q can settle.
    nominal = {(i, b): 0.3 for i in range(5) for b in (True, False)}
    spec = st.cells["zt_tgff_1"]
    for c in constraint.cases(spec, st, nominal):
        lo, hi = c.ends_ns
        for offset in (lo, (lo + hi) / 2, hi):
            text = constraint.deck(spec, st, CORNER, tmp_path / "n.spice",
                                   ["CLK", "D", "Q", "VDD", "VSS"], c, offset)
            stop = float(re.search(r"^tran \S+ (\S+)n 0 ", text, re.M)[1])
            last = max(ramp_ends(pwl_points(text, "vd"))[-1],
                       ramp_ends(pwl_points(text, "vclk"))[-1])
            assert stop >= last + c.window_ns - 2e-4, (c, offset)  # 6 digits: 0.1 ps
