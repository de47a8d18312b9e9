"""zutile.char.flop: which run and slot fills which Liberty table, with made-up results that
differ in every run, slot and case (a swapped edge, index or orientation shows). No ngspice."""

import re

import pytest

from conftest import ROOT
from test_char_libflop import group, tables
from zutile.char import corners, flop, flopview, search, sequence, settings
from zutile.char.floprun import SlotResult

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)


@pytest.fixture
def job(tmp_path):
    st = settings.load(CHAR)
    net = tmp_path / "zt_tgff_1.spice"
    net.write_text(".subckt zt_tgff_1 CLK D Q VDD VSS\n.ends zt_tgff_1\n")
    j = flop.FlopJob(st.cells["zt_tgff_1"], CORNER, st, net, tmp_path / "x.lef", tmp_path,
                     lambda: 57.6576)
    # Each slot's figures: delay 1000 x run + slot (ps), slew that + 0.5, energy run + slot
    # / 100 (pJ), charge 3.3 x (run + slot / 100) fC, so that C = charge / 3.3 V names them.
    fake = {}
    for k, p in enumerate(j.points):
        seq = sequence.slots(p.events)
        fake[k] = [None if s.before is None else
                   SlotResult((1000 * k + n) * 1e-3 if s.q_moves else None,
                              (1000 * k + n + 0.5) * 1e-3 if s.q_moves else None,
                              k + n / 100, 3.3e-3 * (k + n / 100))
                   for n, s in enumerate(seq)]
    j.slots = lambda k, bit=0: fake[k]
    j._leak = {s: 1.0 + i for i, s in enumerate(sorted(
        [(a, b, c) for a in (False, True) for b in (False, True) for c in (False, True)]))}
    return j


def run_index(j, name, i, jj=None):
    return next(k for k, p in enumerate(j.points) if p.name == name and p.i_slew == i
                and (jj is None or p.i_load == jj))


def fill_found(j):
    for c in j.cases():
        # Unequal in every case: kind, edge, data and clock index all show in the value.
        value = ({"setup": 1, "hold": -1}[c.kind] * (0.1 + 0.01 * (c.edge == "fall"))
                 + 0.001 * c.i_data + 0.0001 * c.i_clock)
        f = search.Found(value * 1000, 0.25, 14, ((value * 1000, True),))
        j.found[c] = flop.Constraint(value, c.nominal_ns * 1.05, f)


def test_nominal_of_each_case_is_its_own_edge(job):
    # Constraint load 0.02 pF is load index 2; each clock slew is its CLK->Q index's.
    ff = job.spec.flop
    for c in job.cases():
        k = run_index(job, "clk_q", ff.clk_q_slew_ns.index(ff.constraint_slew_ns[c.i_clock]), 2)
        slot = 4 if c.stores else 8  # Q rises in slot 4, falls in slot 8
        assert c.nominal_ns == pytest.approx((1000 * k + slot) * 1e-3)


def test_block_tables(job):
    fill_found(job)
    text = job.block("0123")
    q = tables(group(group(text, "pin (Q)"), "timing ()"))
    for i in range(5):
        for jj in range(5):
            k = run_index(job, "clk_q", i, jj)
            assert q["cell_rise"][2][i][jj] == pytest.approx((1000 * k + 4) * 1e-3)
            assert q["cell_fall"][2][i][jj] == pytest.approx((1000 * k + 8) * 1e-3)
            assert q["rise_transition"][2][i][jj] == pytest.approx((1000 * k + 4.5) * 1e-3)
    power = tables(group(group(text, "pin (Q)"), "internal_power ()"))
    k = run_index(job, "clk_q", 3, 1)
    assert power["rise_power"][2][3][1] == pytest.approx(k + 0.04)
    assert power["fall_power"][2][3][1] == pytest.approx(k + 0.08)
    d = group(text, "pin (D)")
    for kind, sign in (("setup", 1), ("hold", -1)):
        body = re.search(rf"timing_type : {kind}_rising;(.*?)\n      \}}", d, re.S)[1]
        got = tables(body)
        for edge, extra in (("rise", 0), ("fall", 0.01)):
            rows = got[f"{edge}_constraint"][2]
            for i in range(5):      # data slew: index_1, the rows
                for jj in range(5):  # clock slew: index_2, the columns
                    want = sign * (0.1 + extra) + 0.001 * i + 0.0001 * jj
                    assert rows[i][jj] == pytest.approx(want)


def test_block_clock_and_data_power_and_caps(job):
    fill_found(job)
    text = job.block("0123")
    clk = group(text, "pin (CLK)")
    groups = dict(re.findall(r'when : "([^"]*)";(.*?)\n      \}', clk, re.S))
    # POWER slots: CLK rise with D = Q = 0 is slot 2, with D = Q = 1 slot 9; CLK falls
    # with D = Q = 0 in slot 1, D = Q = 1 in slot 8, D = 1 Q = 0 in 4, D = 0 Q = 1 in 11.
    runs = [run_index(job, "power", i) for i in range(5)]
    want = {"!D&!Q": (2, 1), "D&Q": (9, 8), "D&!Q": (None, 4), "!D&Q": (None, 11)}
    for when, (rise, fall) in want.items():
        got = tables(groups[when])
        assert got["fall_power"][2][0] == pytest.approx([k + fall / 100 for k in runs])
        if rise is None:
            assert got["rise_power"][2] == [[0.0]]
        else:
            assert got["rise_power"][2][0] == pytest.approx([k + rise / 100 for k in runs])
    d = group(text, "pin (D)")
    dg = dict(re.findall(r'when : "([^"]*)";(.*?)\n      \}', d, re.S))
    # D with CLK high: rise slot 3, fall slot 10; with CLK low: rise slot 6, fall slot 5.
    assert tables(dg["CLK"])["rise_power"][2][0] == pytest.approx([k + 0.03 for k in runs])
    assert tables(dg["!CLK"])["fall_power"][2][0] == pytest.approx([k + 0.05 for k in runs])
    # Capacitance from the pin_point slew's run (0.25 ns: clock slew index 1): CLK rises
    # in slots 2 and 9, falls in 1 and 8 (their means); D while CLK is low.
    k = runs[1]
    cap = lambda name: float(re.search(rf"\n      {name} : ([^;]*);", clk)[1])
    assert cap("rise_capacitance") == pytest.approx(1e-3 * (k + 0.055))
    assert cap("fall_capacitance") == pytest.approx(1e-3 * (k + 0.045))
    d_rise = float(re.search(r"rise_capacitance : ([^;]*);", d)[1])
    assert d_rise == pytest.approx(1e-3 * (k + 0.06))


def test_block_leakage_in_state_order(job):
    fill_found(job)
    text = job.block("0123")
    whens = re.findall(r'when : "([^"]*)";\s*value : ([^;]*);', text)[:8]
    assert [w for w, _ in whens][:2] == ["!CLK&!D&!Q", "!CLK&!D&Q"]
    assert [float(v) for _, v in whens] == [1.0 + i for i in range(8)]


def test_block_without_a_search_result_fails(job):
    fill_found(job)
    job.found.pop(next(iter(job.found)))
    with pytest.raises(flop.FlopError, match="zt_tgff_1 typ_3p30V_25C: no search result for"):
        job.block("0123")


def test_energy_run_with_a_slot_twice_fails():
    events = sequence.POWER + (("CLK", "fall"), ("CLK", "rise"))  # D = Q = 0 fall again
    seq = sequence.slots(events)
    res = [None if s.before is None else SlotResult(None, None, 0.0, 0.0) for s in seq]
    with pytest.raises(flopview.ViewError, match="two slots are"):
        flopview.roles(events, res)


def test_summary_names_the_middle(job):
    fill_found(job)
    line = job.summary()
    assert line.startswith("zt_tgff_1 typ_3p30V_25C: characterised (30 sequence runs, 100 searches")
    assert "setup rise 102.20 fall 112.20" in line and "at 0.5 ns both" in line
