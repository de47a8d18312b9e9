"""zutile.char.search on a made-up push-out curve (design review F3): Clk-Q grows as the
offset shrinks towards a wall, and an offset passes while Clk-Q stays within 10% of
nominal. No ngspice."""

import math

import pytest

from zutile.char import search
from zutile.char.search import SearchError

NOMINAL = 300.0   # ps
WALL = 200.0      # ps: below it the flip-flop stores nothing
SCALE = 4.0       # ps: Clk-Q = nominal (1 + SCALE / (offset - WALL))
# Clk-Q reaches 1.1 x nominal where SCALE / (offset - WALL) = 0.1: at WALL + 40 ps.
LIMIT = WALL + SCALE / 0.1


def curve(shift: float = 0.0):
    """A pass test over the made-up curve moved by `shift`, counting its calls."""
    calls = []

    def passes(offset: float) -> bool:
        calls.append(offset)
        x = offset - shift
        if x <= WALL:
            return False
        return NOMINAL * (1 + SCALE / (x - WALL)) <= 1.1 * NOMINAL

    passes.calls = calls
    return passes


def test_finds_the_limit_within_the_bracket():
    # A 4096 ps bracket needs exactly 14 halvings to reach 0.25 ps.
    f = search.least_passing(curve(), LIMIT - 2000, LIMIT + 2096, 0.25, 14)
    assert f.steps == 14 and f.width <= 0.25
    assert LIMIT <= f.offset <= LIMIT + 0.25
    # The answer is an offset that was run and passed, not one made up between runs.
    assert (f.offset, True) in f.trace
    assert len(f.trace) == 16  # two ends, fourteen halvings


def test_negative_hold():
    # The same curve moved so that the limit lies at -150 ps: a negative hold.
    shift = -150 - LIMIT
    f = search.least_passing(curve(shift), -1000, 500, 0.25, 14)
    assert -150 <= f.offset <= -149.75 and f.offset < 0


@pytest.mark.parametrize("inside", [True, False])
def test_passing_end_just_inside_and_just_outside(inside):
    # The passing end one step of 0.01 ps on either side of the limit.
    pass_at = LIMIT + 0.01 if inside else LIMIT - 0.01
    if inside:
        f = search.least_passing(curve(), LIMIT - 100, pass_at, 0.25, 14)
        assert pass_at - 0.25 <= f.offset <= pass_at
    else:
        with pytest.raises(SearchError, match="passing end .* fails"):
            search.least_passing(curve(), LIMIT - 100, pass_at, 0.25, 14)


@pytest.mark.parametrize("inside", [True, False])
def test_failing_end_just_inside_and_just_outside(inside):
    fail_at = LIMIT - 0.01 if inside else LIMIT + 0.01
    if inside:
        f = search.least_passing(curve(), fail_at, LIMIT + 100, 0.25, 14)
        assert LIMIT <= f.offset <= LIMIT + 0.25
    else:
        with pytest.raises(SearchError, match="failing end .* passes"):
            search.least_passing(curve(), fail_at, LIMIT + 100, 0.25, 14)


@pytest.mark.parametrize("verdict", [False, True])
def test_search_that_never_brackets_fails(verdict):
    # Always failing (a cell that never stores) or always passing (a test that sees
    # nothing): no bracket, no number.
    with pytest.raises(SearchError, match="no bracket"):
        search.least_passing(lambda x: verdict, -1000, 1000, 0.25, 14)


def test_step_limit_exact_and_just_past():
    width = 0.25 * 2 ** 14
    f = search.least_passing(curve(), LIMIT - width / 2, LIMIT + width / 2, 0.25, 14)
    assert f.steps == 14 and f.width <= 0.25
    # A bracket a hair wider needs 15 halvings: refused before anything runs.
    passes = curve()
    with pytest.raises(SearchError, match="needs 15 halvings .* more than the 14"):
        search.least_passing(passes, LIMIT - width / 2, LIMIT + width / 2 + 1e-6, 0.25, 14)
    assert passes.calls == []


def test_stops_by_count_not_by_more_halvings():
    # A bracket of 1 ps takes two halvings even where fourteen are allowed.
    f = search.least_passing(curve(), LIMIT - 0.5, LIMIT + 0.5, 0.25, 14)
    assert f.steps == 2 and len(f.trace) == 4


STEP = 0.25 / search.GRID  # one grid step of a 0.25 ps bracket


@pytest.mark.parametrize("width, steps", [
    (0.25, 0), (0.25 + STEP, 1), (0.25 + 0.4 * STEP, 0), (0.25 + 0.6 * STEP, 1),
    (0.5, 1), (0.5 + STEP, 2), (4096, 14), (4096 + STEP, 15), (4096.001, 15),
    (4096.000000000001, 14),
])
def test_steps_needed(width, steps):
    # On the grid: a width within half a step of a multiple counts as that multiple.
    assert search.steps_needed(width, 0.25) == steps


@pytest.mark.parametrize("width", [math.inf, math.nan, 0.25 * 2.0 ** 61])
def test_steps_needed_of_a_width_past_any_search_fails(width):
    with pytest.raises(SearchError, match="not within 2\\*\\*60"):
        search.steps_needed(width, 0.25)


def test_bracket_of_exactly_the_limit_after_a_change_of_unit():
    # The fault of design review issue 16: a nominal Clk-Q of 0.899926 ns puts the ends of a
    # setup case at -0.899926 and 3.196074 ns; in ps they lie 4096.000000000001 apart, a
    # hair over 0.25 x 2 ** 14. That bracket is solved in 14 halvings.
    lo, hi = -0.899926 * 1000, (4.096 - 0.899926) * 1000
    assert hi - lo > 4096
    limit = -0.5 * 1000
    f = search.least_passing(lambda x: x >= limit, lo, hi, 0.25, 14)
    assert f.steps == 14 and len(f.trace) == 16
    assert limit <= f.offset <= limit + 0.25 + STEP


def test_one_grid_step_over_the_limit_is_refused_with_the_limit_named():
    width = 0.25 * 2 ** 14 + STEP
    passes = curve()
    with pytest.raises(SearchError) as exc:
        search.least_passing(passes, LIMIT - width / 2, LIMIT + width / 2, 0.25, 14)
    # The refusal's words are those the characteriser has always given.
    assert str(exc.value) == (f"a bracket of {width:g} needs 15 halvings to reach 0.25, "
                              "more than the 14 allowed")
    assert passes.calls == []


@pytest.mark.parametrize("fail_at, pass_at, bracket, words", [
    (10, 10, 0.25, "must lie above"), (10, -10, 0.25, "must lie above"),
    (math.nan, 10, 0.25, "fail_at"), (0, math.inf, 0.25, "pass_at"),
    (0, 10, 0, "bracket"), (0, 10, -1, "bracket"), (0, 10, math.nan, "bracket"),
])
def test_garbled_search_refused(fail_at, pass_at, bracket, words):
    with pytest.raises(SearchError, match=words):
        search.least_passing(curve(), fail_at, pass_at, bracket, 14)


@pytest.mark.parametrize("verdict", [None, 1, "yes", 0.0])
def test_test_that_gives_no_verdict_fails(verdict):
    with pytest.raises(SearchError, match="not a verdict"):
        search.least_passing(lambda x: verdict, 0, 10, 0.25, 14)


def test_error_of_the_test_stops_the_search():
    def broken(offset):
        raise RuntimeError("ngspice failed on run.sp")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        search.least_passing(broken, 0, 10, 0.25, 14)


# -- the seeded first bracket (design review T4) --
FULL = (LIMIT - 2000, LIMIT + 2096)  # 4096 ps: 14 halvings of 0.25 ps


def unseeded():
    return search.least_passing(curve(), *FULL, 0.25, 14)


@pytest.mark.parametrize("seed_steps", [3, 5, 6])
def test_seed_just_inside_costs_two_ends_and_seed_steps_halvings(seed_steps):
    # The seed a hair off the limit: the first bracket (2**seed_steps grid steps around the
    # grid point nearest the seed) holds it, so 2 + seed_steps runs reach the same offset.
    f = search.least_passing(curve(), *FULL, 0.25, 14, seed=LIMIT + 0.1, seed_steps=seed_steps)
    assert f.offset == pytest.approx(unseeded().offset, abs=1e-9)
    assert len(f.trace) == 2 + seed_steps and f.steps == seed_steps
    assert f.width <= 0.25


def test_seeded_bracket_ends_lie_on_the_full_grid():
    lo, hi = search.seeded_ends(LIMIT + 0.1, *FULL, 14, 5)
    assert hi - lo == 32
    assert (lo + 16) * 0.25 + FULL[0] == pytest.approx(LIMIT, abs=0.125)


@pytest.mark.parametrize("side", [+1, -1])
def test_seed_just_outside_its_bracket_moves_once(side):
    # The limit just past the seeded bracket's upper end (seed below the limit) or below
    # its lower end (seed above): the bracket moves once by its width, and the answer is
    # the unseeded one. Up: the upper end fails and becomes the failing end, so the lower
    # end is never run (2 runs); down: both ends pass, then the new lower end fails (3).
    half = 2 ** 5 // 2 * 0.25  # 4 ps: the seeded bracket reaches this far from the seed
    seed = LIMIT - side * (half + 0.3)
    f = search.least_passing(curve(), *FULL, 0.25, 14, seed=seed, seed_steps=5)
    assert f.offset == pytest.approx(unseeded().offset, abs=1e-9)
    assert len(f.trace) == (2 if side > 0 else 3) + 5  # and five halvings of 8 ps
    (first, ok), = f.trace[:1]
    assert first == pytest.approx(seed + half, abs=0.25) and ok == (side < 0)


@pytest.mark.parametrize("seed", [-1e6, -2500, 0.0, 100.0, 2600, 1e6])
def test_far_seed_still_reaches_the_unseeded_answer(seed):
    f = search.least_passing(curve(), *FULL, 0.25, 14, seed=seed, seed_steps=5)
    assert f.offset == pytest.approx(unseeded().offset, abs=1e-9)
    assert f.width <= 0.25 and (f.offset, True) in f.trace
    assert len(f.trace) <= 2 + 14 + 14  # never more than every move and every halving


def test_seeded_search_without_a_bracket_fails():
    with pytest.raises(SearchError, match="passing end .* fails"):
        search.least_passing(lambda x: False, -1000, 1000, 0.25, 14, seed=0.0, seed_steps=4)
    with pytest.raises(SearchError, match="failing end .* passes"):
        search.least_passing(lambda x: True, -1000, 1000, 0.25, 14, seed=0.0, seed_steps=4)


@pytest.mark.parametrize("seed, steps, words", [
    (math.nan, 4, "seed nan"), (math.inf, 4, "seed inf"), (0.0, -1, "seed_steps"),
    (0.0, 2.5, "seed_steps")])
def test_garbled_seed_refused(seed, steps, words):
    with pytest.raises(SearchError, match=words):
        search.least_passing(curve(), *FULL, 0.25, 14, seed=seed, seed_steps=steps)


def test_seed_steps_of_the_whole_bracket_is_the_unseeded_search():
    f = search.least_passing(curve(), *FULL, 0.25, 14, seed=LIMIT, seed_steps=14)
    assert f.trace == unseeded().trace


# -- bits in lockstep --
def bits(*shifts):
    """One run for every bit: bit k passes on the curve moved by shifts[k]."""
    tests = [curve(s) for s in shifts]
    runs = []

    def passes_all(offsets):
        runs.append(offsets)
        return tuple(t(o) for t, o in zip(tests, offsets))

    passes_all.runs = runs
    return passes_all


@pytest.mark.parametrize("shifts", [(0.0, 30.0), (30.0, 0.0)])
def test_lockstep_unequal_bits_in_both_orders(shifts):
    run = bits(*shifts)
    found = search.lockstep(run, [FULL, FULL], 0.25, 14)
    for f, s in zip(found, shifts):
        assert LIMIT + s <= f.offset <= LIMIT + s + 0.25
    assert len(run.runs) == 16  # one run per step carries both bits


@pytest.mark.parametrize("shifts", [(0.0, 20.0), (20.0, 0.0)])
def test_lockstep_seeded_bits_of_unequal_cost_in_both_orders(shifts):
    # Bit 0 seeded right, bit 1 20 ps off: bit 1 needs more runs, and bit 0 rides along
    # at its found offset until bit 1 ends.
    run = bits(*shifts)
    found = search.lockstep(run, [FULL, FULL], 0.25, 14, seeds=[LIMIT, LIMIT], seed_steps=5)
    for f, s in zip(found, shifts):
        assert LIMIT + s <= f.offset <= LIMIT + s + 0.25
    longer = max(len(f.trace) for f in found)
    assert len(run.runs) == longer > min(len(f.trace) for f in found)
    done = min(range(2), key=lambda k: len(found[k].trace))
    assert all(r[done] == found[done].offset for r in run.runs[len(found[done].trace):])


def test_lockstep_tie_of_equal_bits():
    run = bits(5.0, 5.0)
    a, b = search.lockstep(run, [FULL, FULL], 0.25, 14)
    assert a.offset == b.offset and a.trace == b.trace


def test_lockstep_names_the_bit_that_cannot_bracket():
    def passes_all(offsets):
        return (True, False)
    with pytest.raises(SearchError, match="bit 1: no bracket"):
        search.lockstep(passes_all, [FULL, FULL], 0.25, 14)


@pytest.mark.parametrize("verdicts", [(True,), (True, True, True), [True, True], None])
def test_lockstep_run_without_one_verdict_per_bit_fails(verdicts):
    with pytest.raises(SearchError, match="not one verdict per bit"):
        search.lockstep(lambda o: verdicts, [FULL, FULL], 0.25, 14)


def test_lockstep_needs_a_seed_per_bit():
    with pytest.raises(SearchError, match="one of each per bit"):
        search.lockstep(bits(0, 0), [FULL, FULL], 0.25, 14, seeds=[0.0])
    with pytest.raises(SearchError, match="one of each per bit"):
        search.lockstep(bits(), [], 0.25, 14)
