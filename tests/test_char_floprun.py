"""zutile.char.floprun and flopleak on made-up runs whose delays, slews, energies, charges
and leakage are known by hand; the deck of one sequence run. No ngspice."""

import itertools
import re

import pytest

from conftest import ROOT
from zutile.char import corners, flopleak, floprun, measure, sequence, settings
from zutile.char.floprun import SeqPoint
from zutile.char.measure import MeasureError

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3
POINT = SeqPoint("clk_q", sequence.CLK_Q, 2, 2, 0.5, 1.5)  # slots of 2 ns from 0.1 ns
STATES = list(itertools.product((False, True), repeat=3))
# Unequal leakage in every state (W), so that the states before and after are told apart.
LEAK_W = {s: 1e-6 * (1 + k) for k, s in enumerate(STATES)}


@pytest.fixture(scope="module")
def st():
    return settings.load(CHAR)


def pwl_wave(text: str):
    body = text[len("pwl("):-1].split()
    return [(float(t[:-1]), float(v)) for t, v in zip(body[::2], body[1::2])]


def at(points, t):
    """A source's value at t; it holds its last level after its last point."""
    if t >= points[-1][0]:
        return points[-1][1]
    return measure.value_at(([p[0] for p in points], [p[1] for p in points]), t)


def write_seq(folder, q_points, ivdd=-1e-4, iclk=2e-6, end=None):
    """out.dat of the CLK->Q sequence: the deck's own CLK and D sources, Q as given, a
    constant supply current, and a current pulse into CLK in each of its slots: 0 at the
    slot's start, iclk from 0.1 ns to 1.1 ns into it, 0 again 0.1 ns later (a charge of
    iclk x 1.1 ns); negative while CLK rises, as a source's current is while it drives in."""
    seq = sequence.slots(POINT.events)
    clk = pwl_wave(sequence.pwl(seq, "CLK", 0.1, 2.0, 0.5, VDD))
    d = pwl_wave(sequence.pwl(seq, "D", 0.1, 2.0, 0.5, VDD))
    pulse = [(0.0, 0.0)]
    for k, s in enumerate(seq):
        t, i = 0.1 + 2.0 * k, (-iclk if s.edge == "rise" else iclk) if s.pin == "CLK" else 0.0
        pulse += [(t, 0.0), (t + 0.1, i), (t + 1.1, i), (t + 1.2, 0.0)]
    stop = POINT.stop_ns if end is None else end
    grid = sorted({round(0.01 * k, 6) for k in range(int(stop * 100) + 1)}
                  | {t for t, _ in clk + d + q_points + pulse if t <= stop})
    rows = []
    for t in grid:
        vals = [at(clk, t), at(d, t), at(q_points, t), ivdd, at(pulse, t), 0.0]
        rows.append(" ".join(f"{t * 1e-9:.12e} {v:.12g}" for v in vals))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "out.dat").write_text("\n".join(rows) + "\n")
    return folder


def q_by_hand(rise_delay=0.3, fall_delay=0.35, ramp=0.2):
    """Q: low; rises in slot 4, falls in slot 8, each crossing 50% `delay` after CLK's 50%."""
    pts = [(0.0, 0.0)]
    for slot, delay, (a, b) in ((4, rise_delay, (0.0, VDD)), (8, fall_delay, (VDD, 0.0))):
        t50 = 0.1 + 2.0 * slot + 0.25 + delay
        pts += [(t50 - ramp / 2, a), (t50 + ramp / 2, b)]
    pts.append((POINT.stop_ns, 0.0))
    return pts


def test_sequence_results_by_hand(st, tmp_path):
    folder = write_seq(tmp_path / "r", q_by_hand())
    res = floprun.results(folder, POINT, VDD, 0.02, st, LEAK_W)
    seq = sequence.slots(POINT.events)
    assert res[0] is None  # the first edge: the state before it is unknown
    rise, fall = res[4], res[8]
    assert rise.delay_ns == pytest.approx(0.3, abs=1e-9)
    assert fall.delay_ns == pytest.approx(0.35, abs=1e-9)
    assert rise.slew_ns == pytest.approx(0.12, abs=1e-9)   # 60% of a 0.2 ns ramp
    assert fall.slew_ns == pytest.approx(0.12, abs=1e-9)
    assert res[5].delay_ns is None and res[5].slew_ns is None
    # Energy: 0.33 mW for 2 ns, less the mean leakage of the states before and after,
    # less C VDD dV = 0.02 pF x 3.3 V x 3.3 V where Q rises.
    for k in (4, 5, 8):
        s = seq[k]
        want = 3.3e-4 * 2e-9 - 0.5 * (LEAK_W[s.before] + LEAK_W[s.after]) * 2e-9
        if k == 4:
            want -= 0.02e-12 * VDD * VDD
        assert res[k].energy_pj == pytest.approx(want * 1e12, rel=1e-6)
    # Charge into CLK along its swing: 2 uA for 1.1 ns on each of its edges, rising or falling.
    assert res[4].charge_pc == pytest.approx(2.2e-3, rel=1e-6)
    assert res[5].charge_pc == pytest.approx(2.2e-3, rel=1e-6)
    assert res[3].charge_pc == 0.0 and res[2].charge_pc == 0.0  # idle slot; D drew nothing


def test_unequal_edges_in_both_orders(st, tmp_path):
    # Rise slower than fall, then fall slower than rise: each edge keeps its own figure.
    for rd, fd in ((0.5, 0.25), (0.25, 0.5)):
        res = floprun.results(write_seq(tmp_path / f"r{rd}", q_by_hand(rd, fd)), POINT, VDD,
                              0.02, st, LEAK_W)
        assert (res[4].delay_ns, res[8].delay_ns) == pytest.approx((rd, fd), abs=1e-9)


def test_settled(st, tmp_path):
    assert floprun.settled(write_seq(tmp_path / "ok", q_by_hand()), POINT, VDD, st)
    # Q 2% of VDD short of its rail at the end of slot 5: not settled; 0.5% short is.
    for short, ok in ((0.02, False), (0.005, True)):
        t = 0.1 + 2.0 * 6  # the end of slot 5
        q = sorted(q_by_hand() + [(t - 0.5, VDD), (t - 0.01, VDD * (1 - short)),
                                  (t + 0.01, VDD * (1 - short)), (t + 0.02, VDD)])
        folder = write_seq(tmp_path / f"s{short}", q)
        assert floprun.settled(folder, POINT, VDD, st) is ok


def test_q_edge_past_its_slot_fails(st, tmp_path):
    # Q's rise crossing 50% 1.95 ns after CLK: its 80% point lies past the slot's end.
    folder = write_seq(tmp_path / "r", q_by_hand(rise_delay=1.95, ramp=0.2))
    with pytest.raises(MeasureError, match="ends after it"):
        floprun.results(folder, POINT, VDD, 0.02, st, LEAK_W)


def test_missing_leakage_state_fails(st, tmp_path):
    folder = write_seq(tmp_path / "r", q_by_hand())
    leak = dict(LEAK_W)
    del leak[(True, True, True)]
    with pytest.raises(MeasureError, match="no leakage for state CLK&D&Q"):
        floprun.results(folder, POINT, VDD, 0.02, st, leak)


def test_short_or_missing_run_fails(st, tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        floprun.results(tmp_path / "none", POINT, VDD, 0.02, st, LEAK_W)
    folder = write_seq(tmp_path / "r", q_by_hand(), end=9.0)  # stops inside slot 4
    with pytest.raises(MeasureError):
        floprun.results(folder, POINT, VDD, 0.02, st, LEAK_W)


def test_points_and_deck(st, tmp_path):
    spec = st.cells["zt_tgff_1"]
    pts = floprun.points(spec, st)
    assert sum(p.name == "clk_q" for p in pts) == 25 and sum(p.name == "power" for p in pts) == 5
    assert {p.i_load for p in pts if p.name == "power"} == {2}  # the constraint load, 0.02 pF
    p = next(p for p in pts if p.name == "clk_q" and (p.i_slew, p.i_load) == (4, 3))
    assert p.ramp_ns == pytest.approx(2.0 / 0.6) and p.window_ns == pytest.approx(10.0)
    text = floprun.deck(spec, st, CORNER, tmp_path / "n.spice", ["CLK", "D", "Q", "VDD", "VSS"], p)
    assert "cload q 0 0.08p" in text
    # Largest step: 10% of the 3.33 ns ramp, inside 50 to 500 ps.
    assert f"tran 333.3p {p.stop_ns:.6g}n 0 333.3p" in text
    assert "wrdata out.dat v(clk) v(d) v(q) i(vvdd) i(vclk) i(vd)" in text
    # CLK->Q, transition and power runs keep [flop] reltol; only captures take capture_reltol.
    assert ".options reltol=0.0001 trtol=1" in text and st.flop.capture_reltol < st.flop.reltol


# -- leakage --
def write_leak(folder, leak_pw, q_wrong=None, drift=0.0, stop=None):
    """leak.dat: Q by each held state's rule, the supply current of its leakage (pW); a
    state can be given the wrong Q, or a leakage that moves by `drift` over its hold."""
    states = dict(flopleak.states())
    rows, q = [], 0.0
    n = len(flopleak.PLATEAUS)
    stop = n if stop is None else stop
    for k in range(n):
        if k in states:
            q = VDD if states[k][2] else 0.0
            if k == q_wrong:
                q = VDD - q
        p = leak_pw.get(states.get(k), 1.0)
        for f in (0.01, 0.5, 0.999, 0.9999):
            t = (k + f) * flopleak.HOLD_S
            if t > stop:
                break
            # p at half the hold, p (1 + drift) at its end.
            now = p * (1 + drift * max(0.0, f - 0.5) / 0.499)
            rows.append(f"{t:.12e} {q:.9g} {t:.12e} {-now * 1e-12 / VDD:.12g}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / flopleak.OUT).write_text("\n".join(rows) + "\n")
    return folder


LEAK_PW = {s: 5.0 + k for k, s in enumerate(STATES)}


def test_leak_states_are_all_eight():
    got = [s for _, s in flopleak.states()]
    assert sorted(got) == STATES


def test_leak_read(st, tmp_path):
    spec = st.cells["zt_tgff_1"]
    got = flopleak.read(write_leak(tmp_path / "l", LEAK_PW), spec, VDD, 0.01)
    assert got == pytest.approx(LEAK_PW, rel=1e-9)


def test_leak_wrong_q_fails(st, tmp_path):
    spec = st.cells["zt_tgff_1"]
    with pytest.raises(MeasureError, match="Q is .* in state 6"):
        flopleak.read(write_leak(tmp_path / "l", LEAK_PW, q_wrong=6), spec, VDD, 0.01)


@pytest.mark.parametrize("drift, ok", [(0.0100, True), (0.0102, False)])
def test_leak_still_moving(st, tmp_path, drift, ok):
    # From half the hold to its end the leakage grows by `drift`: the change is
    # drift / (1 + drift) of the larger value, 0.990% (inside 1%) or 1.006% (just past).
    spec = st.cells["zt_tgff_1"]
    folder = write_leak(tmp_path / "l", LEAK_PW, drift=drift)
    if ok:
        flopleak.read(folder, spec, VDD, 0.01)
    else:
        with pytest.raises(MeasureError, match="still moves"):
            flopleak.read(folder, spec, VDD, 0.01)


def test_leak_short_run_fails(st, tmp_path):
    spec = st.cells["zt_tgff_1"]
    with pytest.raises(MeasureError, match="stops before state 9"):
        flopleak.read(write_leak(tmp_path / "l", LEAK_PW, stop=9.5), spec, VDD, 0.01)
    with pytest.raises(MeasureError, match="no such waveform file"):
        flopleak.read(tmp_path / "none", spec, VDD, 0.01)


def test_leak_read_zero(st, tmp_path):
    # No leakage at all in every state: nothing moves, so each state reads 0 pW.
    spec = st.cells["zt_tgff_1"]
    got = flopleak.read(write_leak(tmp_path / "l", {s: 0.0 for s in STATES}), spec, VDD, 0.01)
    assert got == {s: 0.0 for s in STATES}


def ramps(body: str, source: str) -> list[tuple[float, float]]:
    """(start, end) of each ramp of a PWL source of a deck whose times are in s."""
    nums = [float(x) for x in re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", body, re.M)[1].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 != v1]


def test_leak_deck_d_never_moves_with_clk(st, tmp_path):
    # Each step between states moves one input: no edge of D meets an edge of CLK, at
    # the same instant or along its ramp.
    body = flopleak.make_run(tmp_path, st.cells["zt_tgff_1"], tmp_path / "n.spice",
                             ["CLK", "D", "Q", "VDD", "VSS"], VDD).body
    clk, d = ramps(body, "vclk"), ramps(body, "vd")
    assert len(clk) >= 4 and len(d) >= 6  # CLK rises and falls twice; D moves six times
    for a0, a1 in d:
        assert all(a1 < b0 or b1 < a0 for b0, b1 in clk), f"D's edge {a0:g} s meets CLK's"
