"""zutile.study.capturestep: the between-points bench's own steps (each limit just inside
and just past, a missing or garbled file), the capture's window by hand, and the
breakpoint source that caps the step in it."""

from __future__ import annotations

import re

import pytest

from conftest import ROOT
from zutile.char import constraint, corners, settings
from zutile.char.constraint import Case
from zutile.study import capturestep
from zutile.study.capturestep import StepsError

POINTS = ROOT / "spec" / "between.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)


@pytest.fixture(scope="module")
def st():
    return settings.load(ROOT / "spec" / "char.toml")


def case(kind="setup", edge="rise", nominal=0.3, bit=0) -> Case:
    return Case(kind, edge, 1, 1, 0.4, 0.4, 2.0, nominal, 4.096, bit)


def brk_times(deck: str) -> list[float]:
    """The corner times (ns) of the source vbrk, its continuation lines joined."""
    m = re.search(r"^vbrk brk 0 pwl\((.*?)\)$", deck.replace("\n+ ", " "), re.M)
    body = m[1].split()
    assert set(body[1::2]) == {"0"}
    return [float(t.rstrip("n")) for t in body[::2]]


# -- the bench's steps --
def test_committed_steps_are_finer_than_make_libs(st):
    s = capturestep.load(POINTS)
    assert s.capture_step_ps < st.flop.step_min_ps   # make lib caps no window
    assert s.reltol <= st.flop.reltol and s.trtol <= st.flop.trtol
    got = capturestep.apply(st, s)
    assert (got.flop.reltol, got.flop.seed_steps) == (s.reltol, s.seed_steps)
    assert got.flop.capture_reltol == s.reltol <= st.flop.capture_reltol
    # The search's grid and its verdict stay make lib's.
    keep = ("pushout_share", "bracket_ps", "max_steps")
    assert [getattr(got.flop, k) for k in keep] == [getattr(st.flop, k) for k in keep]
    assert got.cells is st.cells and got.slew_ns == st.slew_ns


def edited(tmp_path, key, value):
    """The committed points file with [flop] key set to the TOML text value (None: gone)."""
    text = POINTS.read_text()
    line = re.search(rf"^{key} = .*\n", text, re.M)[0]
    p = tmp_path / "between.toml"
    p.write_text(text.replace(line, "" if value is None else f"{key} = {value}\n"))
    return p


@pytest.mark.parametrize("key, value, ok", [
    ("reltol", "0", False), ("reltol", "0.01", True), ("reltol", "0.0101", False),
    ("trtol", "0.99", False), ("trtol", "1", True), ("trtol", "7", True),
    ("trtol", "7.01", False),
    ("step_share", "0", False), ("step_share", "1", True), ("step_share", "1.01", False),
    ("step_min_ps", "20", True), ("step_min_ps", "19.99", False),   # under capture_step_ps
    ("step_max_ps", "1000", True), ("step_max_ps", "1000.1", False),
    ("step_max_ps", "49.9", False),                                # under step_min_ps
    ("capture_step_ps", "0", False), ("capture_step_ps", "50", True),
    ("capture_step_ps", "50.1", False),
    ("capture_tail_ns", "0", False), ("capture_tail_ns", "10", True),
    ("capture_tail_ns", "10.01", False),
    ("seed_steps", "0", True), ("seed_steps", "30", True), ("seed_steps", "31", False),
    ("seed_steps", "-1", False),
])
def test_step_limits(tmp_path, key, value, ok):
    p = edited(tmp_path, key, value)
    if ok:
        capturestep.load(p)
    else:
        with pytest.raises(StepsError, match=r"\[flop\]"):
            capturestep.load(p)


@pytest.mark.parametrize("key", capturestep.KEYS)
def test_step_key_missing(tmp_path, key):
    with pytest.raises(StepsError, match=f"key flop.{key} is missing"):
        capturestep.load(edited(tmp_path, key, None))


@pytest.mark.parametrize("key, value", [("reltol", '"1e-5"'), ("seed_steps", "3.0"),
                                        ("seed_steps", "true"), ("capture_step_ps", "nan"),
                                        ("trtol", "[1]")])
def test_step_key_wrong_type(tmp_path, key, value):
    with pytest.raises(StepsError, match=f"key flop.{key}: .* wrong type"):
        capturestep.load(edited(tmp_path, key, value))


@pytest.mark.parametrize("text, why", [("[flop\n", "cannot read"), ("", "no \\[flop\\]"),
                                       ("flop = 1\n", "no \\[flop\\]")])
def test_steps_file_garbled(tmp_path, text, why):
    p = tmp_path / "between.toml"
    p.write_text(text)
    with pytest.raises(StepsError, match=why):
        capturestep.load(p)


def test_steps_file_missing(tmp_path):
    with pytest.raises(StepsError, match="cannot read"):
        capturestep.load(tmp_path / "none.toml")


# -- the window by hand --
def test_window_of_a_setup_by_hand():
    # Setup, 0.4 ns ramps, nominal 0.3 ns, offset 0.5 ns: D's edge runs from clock50 - 0.7
    # to clock50 - 0.3; CLK's from clock50 - 0.2 to + 0.2; Q's 50% at the push-out limit
    # lies 1.1 x 0.3 = 0.33 ns after clock50; then the tail.
    c = case("setup", nominal=0.3)
    a, b = capturestep.window_ns([c], [0.5], 0.1, 0.5)
    assert a == pytest.approx(c.clock50_ns - 0.7)
    assert b == pytest.approx(c.clock50_ns + 0.33 + 0.5)


def test_window_of_a_hold_by_hand():
    # Hold, offset 0.4 ns: D's edge runs from clock50 + 0.2 to + 0.6, past the push-out
    # limit (0.33 ns), so the window ends 0.6 ns after clock50 plus the tail; it starts
    # with CLK's edge.
    c = case("hold", nominal=0.3)
    a, b = capturestep.window_ns([c], [0.4], 0.1, 0.25)
    assert a == pytest.approx(c.clock50_ns - 0.2)
    assert b == pytest.approx(c.clock50_ns + 0.6 + 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_window_spans_every_bit_in_both_orders(order):
    # A bank's bits: the earliest D edge starts the window, the largest nominal ends it.
    cs = [case("setup", nominal=n, bit=k) for k, n in enumerate([0.3, 0.5][::order])]
    a, b = capturestep.window_ns(cs, [0.5, 0.9][::order], 0.1, 0.5)
    t50 = cs[0].clock50_ns
    assert a == pytest.approx(t50 - 1.1)
    assert b == pytest.approx(t50 + 0.55 + 0.5)


@pytest.mark.parametrize("start, end, step, n", [(10.0, 10.1, 20, 5), (10.0, 10.101, 20, 6),
                                                 (10.0, 10.0999, 20, 5), (1.0, 1.001, 20, 1)])
def test_breakpoints_just_inside_and_just_past_a_step(start, end, step, n):
    times = brk_times("\n".join(capturestep.breakpoints(start, end, step)))
    assert times[0] == 0 and len(times) == n + 2     # 0 V from t = 0, then n + 1 corners
    assert times[1] == pytest.approx(start) and times[-1] == pytest.approx(end)
    gaps = [y - x for x, y in zip(times[1:], times[2:])]
    assert max(gaps) <= step / 1000 + 1e-6 and min(gaps) > 0


@pytest.mark.parametrize("start, end", [(0.0, 1.0), (-1.0, 1.0), (2.0, 2.0), (2.0, 1.0)])
def test_breakpoints_refuse_a_window_at_or_before_0_or_empty(start, end):
    with pytest.raises(ValueError, match="capture window"):
        capturestep.breakpoints(start, end, 20)


def test_deck_caps_the_step_in_the_window_only(st, tmp_path):
    s = capturestep.load(POINTS)
    stb = capturestep.apply(st, s)
    c = case("hold", "fall")
    body = constraint.deck(st.cells["zt_tgff_1"], stb, CORNER, tmp_path / "n.spice",
                           ["CLK", "D", "Q", "VDD", "VSS"], c, 0.1)
    text = capturestep.add_window(body, [c], [0.1], s, stb.flop.pushout_share)
    assert text.replace("\n".join(capturestep.breakpoints(
        *capturestep.window_ns([c], [0.1], 0.1, s.capture_tail_ns), s.capture_step_ps))
        + "\n", "") == body
    times = brk_times(text)
    a, b = capturestep.window_ns([c], [0.1], stb.flop.pushout_share, s.capture_tail_ns)
    assert times[1] == pytest.approx(a) and times[-1] == pytest.approx(b)
    assert max(y - x for x, y in zip(times[1:], times[2:])) <= s.capture_step_ps / 1000 + 1e-6
    assert text.index("vbrk") < text.index(".control")
    assert f".options reltol={s.reltol:g} " in text          # the bench's tolerance
    assert float(re.search(r"^tran (\S+)p ", text, re.M)[1]) == stb.flop.step_ps(0.4)


def test_deck_without_one_control_block_refused():
    with pytest.raises(ValueError, match="control"):
        capturestep.add_window("* no control\n.end\n", [case()], [0.1],
                               capturestep.load(POINTS), 0.1)
