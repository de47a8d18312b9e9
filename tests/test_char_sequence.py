"""zutile.char.sequence: the states of a flip-flop run's slots, its sources and `when`."""

import pytest

from zutile.char import sequence
from zutile.char.sequence import SequenceError


def test_clk_q_slots():
    s = sequence.slots(sequence.CLK_Q)
    assert s[0].before is None and s[0].after == (True, False, False)  # first edge stores 0
    moves = [(k, x.after[2]) for k, x in enumerate(s) if x.q_moves]
    assert moves == [(4, True), (8, False)]
    # D moved two slots (half the four-slot period) before each edge that moves Q.
    for k, _ in moves:
        assert s[k - 2].pin == "D" and s[k - 4].pin == "CLK" and s[k - 4].edge == "rise"


def test_power_slots_cover_each_edge_once():
    s = sequence.slots(sequence.POWER)
    seen = [(x.pin, x.edge, x.before) for x in s if x.before is not None and not x.q_moves]
    keys = [("CLK", e, b[1], b[2]) if p == "CLK" else ("D", e, b[0]) for p, e, b in seen]
    assert len(keys) == len(set(keys))
    want = {("CLK", "rise", False, False), ("CLK", "rise", True, True),
            ("CLK", "fall", False, False), ("CLK", "fall", True, True),
            ("CLK", "fall", True, False), ("CLK", "fall", False, True),
            ("D", "rise", True), ("D", "fall", True), ("D", "rise", False), ("D", "fall", False)}
    assert set(keys) == want


@pytest.mark.parametrize("events, words", [
    ((("CLK", "fall"),), "already 0"),
    ((("D", "rise"), ("D", "rise")), "already 1"),
    ((("Q", "rise"),), "not a CLK or D"),
    ((("CLK", "up"),), "not a CLK or D"),
    ((("", "rise"),), "idle slot"),
])
def test_bad_sequence(events, words):
    with pytest.raises(SequenceError, match=words):
        sequence.slots(events)


def test_pwl_by_hand():
    s = sequence.slots((("CLK", "rise"), ("D", "rise"), ("", ""), ("CLK", "fall")))
    # Slots of 2 ns from 0.1 ns, ramps of 0.5 ns: CLK up at 0.1, down at 6.1; D up at 2.1.
    assert sequence.pwl(s, "CLK", 0.1, 2.0, 0.5, 3.3) == \
        "pwl(0n 0 0.1n 0 0.6n 3.3 6.1n 3.3 6.6n 0)"
    assert sequence.pwl(s, "D", 0.1, 2.0, 0.5, 3.3) == "pwl(0n 0 2.1n 0 2.6n 3.3)"


def test_when():
    assert sequence.when((False, True, False)) == "!CLK&D&!Q"
    assert sequence.when((True, False, True), pins="DQ") == "!D&Q"
    assert sequence.when((True, False, True), clock="CK", pins="C") == "CK"
