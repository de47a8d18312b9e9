"""zt_mbff4_1's characterisation: the settings of a flip-flop of four bits, the lockstep deck
(each D at its own offset, each Q loaded), the verdict of each bit on its own Q, the
sequence and leakage runs read bit by bit, the energy shared among the bits by hand, the
Liberty block's groups (four ff groups; OpenSTA and Yosys read it) and the seeds of each
chain. Made-up runs whose figures differ in every bit; no ngspice."""

import copy
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, opensta_report
from test_char_constraint import crossing_of, pwl_points
from test_char_flop_settings import flop_cell
from test_char_inputs import _CHAR_DICT, char_with
from test_char_libflop import group, tables
from zutile.char import (constraint, corners, flop, flopleak, floprun, flopview, liberty,
                         libflop, measure, search, sequence, settings)
from zutile.char.constraint import Case
from zutile.char.floprun import SeqPoint, SlotResult
from zutile.char.measure import MeasureError
from zutile.char.settings import SettingsError

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3
PORTS = ["CLK", "D0", "D1", "D2", "D3", "Q0", "Q1", "Q2", "Q3", "VDD", "VSS"]
BANK = _CHAR_DICT["cell"]["zt_mbff4_1"]


@pytest.fixture(scope="module")
def st():
    return settings.load(CHAR)


@pytest.fixture(scope="module")
def spec(st):
    return st.cells["zt_mbff4_1"]


# -- settings --
def test_committed_bank_loads(spec):
    ff = spec.flop
    assert ff.clock == "CLK"
    assert [(b.data, b.out, b.state, b.state_n) for b in ff.bits] == [
        (f"D{k}", f"Q{k}", f"IQ{k}", f"IQN{k}") for k in range(4)]
    assert spec.inputs == ("CLK", "D0", "D1", "D2", "D3")
    # Sixteen slews on both tables (the constraint slews give each search its nominal).
    assert len(ff.clk_q_slew_ns) == 16 and ff.constraint_slew_ns == ff.clk_q_slew_ns
    with pytest.raises(ValueError, match="4 bits has no one data pin"):
        ff.data


def bank_cell(bits=None, outputs=None, **ff_edits) -> dict:
    cell = copy.deepcopy(BANK)
    if bits is not None:
        cell["ff"]["bits"] = bits
    if outputs is not None:
        cell["outputs"] = outputs
    cell["ff"].update(ff_edits)
    return cell


def bit(k, d=None, q=None, s=None):
    return {"next_state": d or f"D{k}", "output": q or f"Q{k}", "state": s or f"IQ{k}"}


THREE = [bit(0), bit(1), bit(2)]


@pytest.mark.parametrize("cell, words", [
    # A missing bit: Q3 has no bit; a bit whose output the cell does not have.
    (bank_cell(THREE), r"outputs[.]Q3: no bit of .*[(]a missing bit[)]"),
    (bank_cell(THREE + [bit(3, q="Q4")]), r"bits\[3\]: output Q4 is not in"),
    # A bit named twice: its data pin, its output, its state.
    (bank_cell(THREE + [bit(3, d="D2")]), r"bits: next_state D2 is named twice"),
    (bank_cell(THREE + [bit(3, q="Q2")]), r"bits: output Q2 is named twice"),
    (bank_cell(THREE + [bit(3, s="IQ2")], outputs={"Q0": "IQ0", "Q1": "IQ1", "Q2": "IQ2",
                                                   "Q3": "IQ2"}), r"bits: state IQ2 is named"),
    # The output's function is another bit's state.
    (bank_cell(outputs={"Q0": "IQ1", "Q1": "IQ0", "Q2": "IQ2", "Q3": "IQ3"}),
     r"outputs[.]Q0: 'IQ1' must be its bit's state 'IQ0'"),
    (bank_cell(THREE + [bit(3, s="Q3")]), r"bits\[3\][.]state: 'Q3' is not IQ"),
    (bank_cell(THREE + [bit(3, d="CLK")]), r"clocked_on and next_state are the same pin"),
    (bank_cell(THREE + [bit(3, d="IQN3")]), r"bits\[3\][.]next_state"),
    (bank_cell(THREE + [{"next_state": "D3", "output": "Q3"}]), r"bits\[3\]: needs exactly"),
    (bank_cell([]), r"bits: a list"),
    (bank_cell(next_state="D0"), r"both next_state and bits"),
])
def test_bad_bank_refused(tmp_path, cell, words):
    with pytest.raises(SettingsError, match=f"cell[.]zt_mbff4_1.*{words}"):
        settings.load(char_with(tmp_path, {"cell.zt_mbff4_1": cell}))


def test_one_bit_needs_next_state_or_bits(tmp_path):
    cell = flop_cell()
    del cell["ff"]["next_state"]
    with pytest.raises(SettingsError, match=r"missing key next_state \(one bit\) or bits"):
        settings.load(char_with(tmp_path, {"cell.zt_tgff_1": cell}))


def test_bank_of_one_bit_and_bits_in_another_order_load(tmp_path):
    # Limits just inside: one bit listed as bits, and four bits listed out of order (the
    # order of the settings is the order of the ff groups).
    one = bank_cell([bit(0)], outputs={"Q0": "IQ0"})
    shuffled = bank_cell([bit(2), bit(0), bit(3), bit(1)])
    st = settings.load(char_with(tmp_path, {"cell.zt_mbff4_1": shuffled,
                                            "cell.zt_one": one}))
    assert [b.data for b in st.cells["zt_mbff4_1"].flop.bits] == ["D2", "D0", "D3", "D1"]
    assert st.cells["zt_one"].flop.bits[0].state == "IQ0"


def netlist(tmp_path, ports) -> object:
    path = tmp_path / "zt_mbff4_1.spice"
    path.write_text(f".subckt zt_mbff4_1 {' '.join(ports)}\n.ends zt_mbff4_1\n")
    return path


@pytest.mark.parametrize("ports, words", [
    ([p for p in PORTS if p != "D2"], "has no port D2"),
    ([p.replace("Q3", "QN3") for p in PORTS], "has no port Q3"),
    (PORTS + ["SE"], "port SE of .subckt zt_mbff4_1 is not a pin"),
    (PORTS[:5] + ["D4"] + PORTS[5:], "port D4 .* is not a pin"),
    (PORTS + ["Q0"], "port Q0 .* is named twice"),
])
def test_pin_not_in_the_netlist_refused(st, spec, tmp_path, ports, words):
    net = netlist(tmp_path, ports)
    with pytest.raises(flop.FlopError, match=f"{re.escape(str(net))}: .*{words}"):
        flop.FlopJob(spec, CORNER, st, net, tmp_path / "x.lef", tmp_path, lambda: 1.0)


def test_committed_schematic_ports_are_the_banks(st, spec, tmp_path):
    j = flop.FlopJob(spec, CORNER, st, ROOT / "cells" / "zt_mbff4_1.spice", tmp_path / "x.lef",
                     tmp_path, lambda: 1.0)
    assert sorted(j.order) == sorted(PORTS)


# -- the lockstep deck --
def group_of(kind="setup", edge="rise", nominals=(0.6, 0.7, 0.8, 0.9)) -> list[Case]:
    return [Case(kind, edge, 1, 1, 0.4, 0.4, 2.0, n, 4.096, k) for k, n in enumerate(nominals)]


@pytest.mark.parametrize("offsets", [(-0.2, 0.15, 1.0, 0.3), (1.0, 0.3, 0.15, -0.2)])
def test_lockstep_setup_deck_moves_each_d_at_its_own_offset(st, spec, tmp_path, offsets):
    # Unequal offsets in both orders: each bit's D keeps its own.
    g = group_of()
    text = constraint.deck_bits(spec, st, CORNER, tmp_path / "n.spice", PORTS, g, list(offsets))
    t_clk = crossing_of(pwl_points(text, "vclk")[4:], 1.65)
    assert t_clk == pytest.approx(g[0].clock50_ns)
    for k, offset in enumerate(offsets):
        d = pwl_points(text, f"vd{k}")
        assert d[0][1] == 0 and d[-1][1] == 3.3
        assert t_clk - crossing_of(d, 1.65) == pytest.approx(offset)
        assert f"cload{k} q{k} 0 0.02p" in text  # each Q loaded
    assert "xdut clk d0 d1 d2 d3 q0 q1 q2 q3 vdd vss zt_mbff4_1" in text
    assert "wrdata out.dat v(clk) v(q0) v(q1) v(q2) v(q3)" in text
    # The run lasts a whole window past the latest D edge of any bit.
    stop = float(re.search(r"^tran \S+ (\S+)n 0 ", text, re.M)[1])
    assert stop == pytest.approx(max(c.stop_ns(o) for c, o in zip(g, offsets)), abs=1e-4)


def test_lockstep_hold_deck(st, spec, tmp_path):
    g = group_of("hold", "fall")  # stores 1: D rises lead_ns early, falls at the offset
    offsets = [-0.1, -0.3, 0.05, -0.2]
    text = constraint.deck_bits(spec, st, CORNER, tmp_path / "n.spice", PORTS, g, offsets)
    for k, offset in enumerate(offsets):
        d = pwl_points(text, f"vd{k}")
        assert [v for _, v in d] == [0, 0, 3.3, 3.3, 0]
        assert crossing_of(d[2:], 1.65) - g[0].clock50_ns == pytest.approx(offset)


@pytest.mark.parametrize("edit, words", [
    (lambda g, o: (g[:3], o[:3]), "3 cases and 3 offsets for 4 bits"),
    (lambda g, o: (g, o[:3]), "4 cases and 3 offsets"),
    (lambda g, o: ([g[1], g[0], g[2], g[3]], o), "in order"),
    (lambda g, o: (g[:3] + [group_of("hold")[3]], o), "same kind"),
    (lambda g, o: (g, o[:3] + [3.3]), "bit 3: offset 3.3 ns lies outside"),
])
def test_lockstep_deck_refuses_a_wrong_group(st, spec, tmp_path, edit, words):
    g, o = edit(group_of(), [0.1, 0.1, 0.1, 0.1])
    with pytest.raises(ValueError, match=words):
        constraint.deck_bits(spec, st, CORNER, tmp_path / "n.spice", PORTS, g, o)


# -- the verdict of each bit --
def write_bits(folder, g: list[Case], delays, start=None):
    """out.dat: CLK's capturing edge and each Q from the level not stored crossing 50%
    `delays[k]` ns after CLK's 50% (None: it does not move)."""
    folder.mkdir(parents=True, exist_ok=True)
    t50 = g[0].clock50_ns
    lo, hi = (0.0, VDD) if g[0].stores else (VDD, 0.0)
    clk = [(0, 0), (t50 - 0.2, 0), (t50 + 0.2, VDD), (t50 + 5, VDD)]
    qs = []
    for k, dly in enumerate(delays):
        s0 = lo if start is None or k != start else hi
        q = [(0, s0), (t50, s0)]
        if dly is not None:
            q += [(t50 + dly - 0.05, s0), (t50 + dly + 0.05, hi), (t50 + dly + 0.15, hi)]
        q.append((t50 + 5, q[-1][1]))
        qs.append(q)
    times = sorted({t for t, _ in clk} | {t for q in qs for t, _ in q})
    at = lambda pts, t: measure.value_at(([p[0] for p in pts], [p[1] for p in pts]), t)
    rows = [" ".join(f"{t * 1e-9:.12e} {at(w, t):.9g}" for w in [clk] + qs) for t in times]
    (folder / "out.dat").write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("delays, passed", [
    # Nominals 0.6, 0.7, 0.8, 0.9 ns: 1.1 x is 0.66, 0.77, 0.88, 0.99. Each bit is held to
    # its own: just inside and just past, in both orders over the bits.
    ((0.659, 0.771, 0.879, 0.991), (True, False, True, False)),
    ((0.661, 0.769, 0.881, 0.989), (False, True, False, True)),
    ((0.5, None, 0.5, 0.5), (True, False, True, True)),
])
def test_verdict_per_bit_on_its_own_q(st, tmp_path, delays, passed):
    g = group_of()
    vs = constraint.verdicts(write_bits(tmp_path / "r", g, delays), g, VDD, st)
    assert tuple(v.passed for v in vs) == passed
    for v, d in zip(vs, delays):
        if d is None:
            assert v.why == "Q did not move"
        else:
            assert v.clk_q_ns == pytest.approx(d, abs=1e-6)


def test_verdict_bit_whose_first_edge_did_not_set_q(st, tmp_path):
    g = group_of()
    folder = write_bits(tmp_path / "r", g, (0.5, 0.5, 0.5, 0.5), start=2)
    with pytest.raises(MeasureError, match="Q2: Q is .* before the capturing edge"):
        constraint.verdicts(folder, g, VDD, st)


def test_verdict_file_with_too_few_bits_fails(st, tmp_path):
    g = group_of()
    folder = write_bits(tmp_path / "r", g[:3], (0.5, 0.5, 0.5))
    with pytest.raises(MeasureError, match="8 columns, expected 10"):
        constraint.verdicts(folder, g, VDD, st)


# -- sequence runs, bit by bit --
POINT = SeqPoint("clk_q", sequence.CLK_Q, 2, 2, 0.5, 1.5)  # slots of 2 ns from 0.1 ns
LEAK_W = {(a, b, c): 1e-6 * (1 + 4 * a + 2 * b + c)
          for a in (False, True) for b in (False, True) for c in (False, True)}


def write_seq_bits(folder, delays, ivdd=-1e-4, id_amp=(1e-6, 2e-6, 3e-6, 4e-6)):
    """out.dat of the CLK->Q sequence of four bits: Q of bit k rises in slot 4 and falls in
    slot 8, crossing 50% delays[k] (rise, fall) ns after CLK's 50%; a constant supply
    current; into D of bit k, a pulse of id_amp[k] from 0.1 to 1.1 ns into each D slot."""
    seq = sequence.slots(POINT.events)
    clk = [(t, v) for t, v in _pwl(sequence.pwl(seq, "CLK", 0.1, 2.0, 0.5, VDD))]
    d = [(t, v) for t, v in _pwl(sequence.pwl(seq, "D", 0.1, 2.0, 0.5, VDD))]
    stop = POINT.stop_ns
    qs, ids = [], []
    for (rd, fd), amp in zip(delays, id_amp):
        q = [(0.0, 0.0)]
        for slot, dly, (a, b) in ((4, rd, (0.0, VDD)), (8, fd, (VDD, 0.0))):
            t = 0.1 + 2.0 * slot + 0.25 + dly
            q += [(t - 0.1, a), (t + 0.1, b)]
        q.append((stop + 1.0, 0.0))
        qs.append(q)
        pulse = [(0.0, 0.0)]
        for k, s in enumerate(seq):
            if s.pin == "D":
                t, i = 0.1 + 2.0 * k, -amp if s.edge == "rise" else amp
                pulse += [(t, 0.0), (t + 0.1, i), (t + 1.1, i), (t + 1.2, 0.0)]
        ids.append(pulse)
    grid = sorted({round(0.01 * k, 6) for k in range(int(stop * 100) + 1)})
    at = lambda pts, t: pts[-1][1] if t >= pts[-1][0] else \
        measure.value_at(([p[0] for p in pts], [p[1] for p in pts]), t)
    rows = []
    for t in grid:
        vals = [at(clk, t)] + [at(d, t)] * 4 + [at(q, t) for q in qs] + [ivdd, 0.0] + \
            [at(p, t) for p in ids]
        rows.append(" ".join(f"{t * 1e-9:.12e} {v:.12g}" for v in vals))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "out.dat").write_text("\n".join(rows) + "\n")
    return folder


def _pwl(text):
    body = text[len("pwl("):-1].split()
    return [(float(t[:-1]), float(v)) for t, v in zip(body[::2], body[1::2])]


DELAYS = [(0.30, 0.35), (0.40, 0.32), (0.33, 0.45), (0.36, 0.31)]


@pytest.mark.parametrize("delays", [DELAYS, DELAYS[::-1]])
def test_sequence_results_bit_by_bit(st, tmp_path, delays):
    folder = write_seq_bits(tmp_path / "r", delays)
    res = floprun.results_bits(folder, POINT, VDD, 0.02, st, LEAK_W, 4)
    assert floprun.settled(folder, POINT, VDD, st, 4)
    for k, (rd, fd) in enumerate(delays):
        assert res[4][k].delay_ns == pytest.approx(rd, abs=1e-9)
        assert res[8][k].delay_ns == pytest.approx(fd, abs=1e-9)
    # The energy is the cell's: 0.33 mW for 2 ns, less leakage, less C VDD dV of all four
    # Q that rise (4 x 0.02 pF x 3.3 V x 3.3 V), the same in each bit's record.
    s = sequence.slots(POINT.events)[4]
    want = 3.3e-4 * 2e-9 - 0.5 * (LEAK_W[s.before] + LEAK_W[s.after]) * 2e-9 \
        - 4 * 0.02e-12 * VDD * VDD
    assert {round(r.energy_pj, 9) for r in res[4]} == {round(want * 1e12, 9)}
    # Charge into each D along its swing: its own pulse, 1.1 ns x k uA.
    d_slot = 2  # D rises in slot 2
    assert [r.charge_pc for r in res[d_slot]] == pytest.approx(
        [1.1e-3 * (k + 1) for k in range(4)], rel=1e-6)


def test_sequence_bit_that_does_not_settle(st, tmp_path):
    # Bit 2's Q rises 1.7 ns after CLK: three quarters of VDD at its slot's end, so it has
    # not settled there, and reading its edge fails naming the bit.
    delays = [(0.3, 0.3), (0.3, 0.3), (1.7, 0.3), (0.3, 0.3)]
    folder = write_seq_bits(tmp_path / "r", delays)
    assert not floprun.settled(folder, POINT, VDD, st, 4)
    with pytest.raises(MeasureError, match="Q2's rise in slot 4 ends after it"):
        floprun.results_bits(folder, POINT, VDD, 0.02, st, LEAK_W, 4)


def test_sequence_deck_of_four_bits(st, spec, tmp_path):
    p = next(p for p in floprun.points(spec, st) if p.name == "clk_q" and p.i_load == 3)
    text = floprun.deck(spec, st, CORNER, tmp_path / "n.spice", PORTS, p)
    waves = [re.search(rf"^vd{k} d{k} 0 (pwl\(.*\))$", text, re.M)[1] for k in range(4)]
    assert len(set(waves)) == 1  # every D plays the same waveform
    assert all(f"cload{k} q{k} 0 0.08p" in text for k in range(4))
    assert ("wrdata out.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(q0) v(q1) v(q2) v(q3) i(vvdd) "
            "i(vclk) i(vd0) i(vd1) i(vd2) i(vd3)") in text


# -- leakage of a bank --
def test_leak_runs_uniform_and_alternating(st, spec, tmp_path):
    runs = [flopleak.make_run(tmp_path / flopleak.folder_name(p), spec, tmp_path / "n.spice",
                              PORTS, VDD, p) for p in flopleak.patterns(4)]
    assert [r.folder.name for r in runs] == ["leak", "leak_alt"]
    same = [re.search(rf"^vd{k} d{k} 0 (pwl\(.*\))$", runs[0].body, re.M)[1] for k in range(4)]
    alt = [re.search(rf"^vd{k} d{k} 0 (pwl\(.*\))$", runs[1].body, re.M)[1] for k in range(4)]
    assert len(set(same)) == 1
    assert alt[0] == alt[2] == same[0] and alt[1] == alt[3] != alt[0]
    # The inverted bits play the complement of D, plateau by plateau.
    lv = lambda w: [float(x) for x in w[len("pwl("):-1].split()[1::2]]
    assert [VDD - v for v in lv(alt[0])] == pytest.approx(lv(alt[1]))
    assert "wrdata leak.dat v(q0) v(q1) v(q2) v(q3) i(vvdd)" in runs[1].body


def write_leak_bits(folder, pattern, q_wrong_bit=None):
    states = dict(flopleak.states())
    rows = []
    for k in range(len(flopleak.PLATEAUS)):
        st_ = states.get(k)
        for f in (0.01, 0.5, 0.999, 0.9999):
            t = (k + f) * flopleak.HOLD_S
            qs = []
            for b, inv in enumerate(pattern):
                q = (st_[2] != inv) if st_ else False
                if b == q_wrong_bit and st_:
                    q = not q
                qs.append(VDD if q else 0.0)
            p = 10.0 + k
            rows.append(" ".join(f"{t:.12e} {v:.9g}" for v in qs + [-p * 1e-12 / VDD]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / flopleak.OUT).write_text("\n".join(rows) + "\n")
    return folder


def test_leak_read_alternating_and_the_bit_off_its_rail(st, spec, tmp_path):
    alt = flopleak.patterns(4)[1]
    assert alt == (False, True, False, True)
    got = flopleak.read(write_leak_bits(tmp_path / "a", alt), spec, VDD, 0.01, alt)
    assert len(got) == 8 and got[(True, True, True)] > 0
    with pytest.raises(MeasureError, match="Q3 is .* in state"):
        flopleak.read(write_leak_bits(tmp_path / "b", alt, q_wrong_bit=3), spec, VDD, 0.01, alt)


def test_when_of_a_bank(spec):
    ff = spec.flop
    assert flopview.when(ff, (False, True, False)) == \
        "!CLK&D0&D1&D2&D3&!Q0&!Q1&!Q2&!Q3"
    assert flopview.when(ff, (True, False, True), "DQ", (False, True, False, True)) == \
        "!D0&D1&!D2&D3&Q0&!Q1&Q2&!Q3"
    assert flopview.when(ff, (True, False, True), "C") == "CLK"


# -- the job: which result fills which table, bit by bit --
@pytest.fixture
def job(st, spec, tmp_path):
    j = flop.FlopJob(spec, CORNER, st, netlist(tmp_path, PORTS), tmp_path / "x.lef", tmp_path,
                     lambda: 184.8)
    # Slot figures: delay 1000 x run + 10 x slot + bit (ps); energy run + slot / 100 (pJ,
    # the cell's); charge 3.3 x (run + slot / 100 + bit / 1000) fC.
    fake = {}
    for k, p in enumerate(j.points):
        seq = sequence.slots(p.events)
        fake[k] = [None if s.before is None else
                   [SlotResult((1000 * k + 10 * n + b) * 1e-3 if s.q_moves else None,
                               (1000 * k + 10 * n + b + 0.5) * 1e-3 if s.q_moves else None,
                               k + n / 100, 3.3e-3 * (k + n / 100 + b / 1000))
                    for b in range(4)]
                   for n, s in enumerate(seq)]
    j._slots = fake
    j._leak = {s: 1.0 + i for i, s in enumerate(sorted(LEAK_W))}
    j._leak_more = {(False, True, False, True): {s: 100.0 + i for i, s in enumerate(sorted(LEAK_W))}}
    return j


def run_index(j, name, i, jj=None):
    return next(k for k, p in enumerate(j.points) if p.name == name and p.i_slew == i
                and (jj is None or p.i_load == jj))


def fill_found(j):
    for c in j.cases():
        value = ({"setup": 1, "hold": -1}[c.kind] * (0.1 + 0.01 * (c.edge == "fall"))
                 + 0.001 * c.i_data + 0.0001 * c.i_clock + 0.00001 * c.bit)
        f = search.Found(value * 1000, 0.25, 14, ((value * 1000, True),))
        j.found[c] = flop.Constraint(value, c.nominal_ns, f)


def test_cases_take_each_bits_own_nominal(job):
    cs = job.cases()
    ff = job.spec.flop
    n = len(ff.constraint_slew_ns)
    assert len(cs) == 4 * n * n * 4
    for c in cs:
        k = run_index(job, "clk_q", ff.clk_q_slew_ns.index(ff.constraint_slew_ns[c.i_clock]), 2)
        slot = 4 if c.stores else 8
        assert c.nominal_ns == pytest.approx((1000 * k + 10 * slot + c.bit) * 1e-3)


def test_bank_block_groups(job):
    fill_found(job)
    text = job.block("0123")
    assert text.count("    ff (") == 4
    for k in range(4):
        assert re.search(rf'ff \(IQ{k}, IQN{k}\) \{{\s*clocked_on : "CLK";\s*'
                         rf'next_state : "D{k}";\s*\}}', text)
        q = group(text, f"pin (Q{k})")
        assert f'function : "IQ{k}";' in q
        timing = group(q, "timing ()")
        assert 'related_pin : "CLK";' in timing and "timing_type : rising_edge;" in timing
        got = tables(timing)
        for i in range(len(job.spec.flop.clk_q_slew_ns)):
            for jj in range(5):
                r = run_index(job, "clk_q", i, jj)
                assert got["cell_rise"][2][i][jj] == pytest.approx((1000 * r + 40 + k) * 1e-3)
                assert got["cell_fall"][2][i][jj] == pytest.approx((1000 * r + 80 + k) * 1e-3)
        d = group(text, f"pin (D{k})")
        for kind, sign in (("setup", 1), ("hold", -1)):
            body = re.search(rf"timing_type : {kind}_rising;(.*?)\n      \}}", d, re.S)[1]
            assert 'related_pin : "CLK"' in re.search(
                rf"timing \(\) \{{(.*?)timing_type : {kind}_rising", d, re.S)[1]
            rows = tables(body)["rise_constraint"][2]
            n = len(job.spec.flop.constraint_slew_ns)
            for i in range(n):
                for jj in range(n):
                    want = sign * 0.1 + 0.001 * i + 0.0001 * jj + 0.00001 * k
                    assert rows[i][jj] == pytest.approx(want)
        # Each D's capacitance from its own charge: run + 6 / 100 + bit / 1000 (slot 6), in
        # the energy run at pin_point's slew, 0.25 ns.
        pr = run_index(job, "power", job.spec.flop.clk_q_slew_ns.index(0.25))
        assert float(re.search(r"rise_capacitance : ([^;]*);", d)[1]) == \
            pytest.approx(1e-3 * (pr + 0.06 + k / 1000))
    assert text.count("pin (CLK)") == 1 and 'clock : true;' in group(text, "pin (CLK)")


def test_bank_energy_shared_out_by_hand(job):
    # Q's arc: a quarter of what moving all four adds to the CLK rise that moves no Q (the
    # mean of D = Q = 0, slot 2, and D = Q = 1, slot 9, of the energy run at that clock
    # slew); D's edges: a quarter of the cell's.
    fill_found(job)
    text = job.block("0123")
    i, jj = 3, 1
    r = run_index(job, "clk_q", i, jj)
    pr = run_index(job, "power", i)
    none = 0.5 * ((pr + 0.02) + (pr + 0.09))
    power = tables(group(group(text, "pin (Q2)"), "internal_power ()"))
    assert power["rise_power"][2][i][jj] == pytest.approx(((r + 0.04) - none) / 4, rel=1e-5)
    assert power["fall_power"][2][i][jj] == pytest.approx(((r + 0.08) - none) / 4, rel=1e-5)
    d = group(text, "pin (D1)")
    dg = dict(re.findall(r'when : "([^"]*)";(.*?)\n      \}', d, re.S))
    runs = [run_index(job, "power", s) for s in range(len(job.spec.flop.clk_q_slew_ns))]
    assert tables(dg["CLK"])["rise_power"][2][0] == pytest.approx([(k + 0.03) / 4 for k in runs])


def test_bank_clock_groups_cover_every_state_by_hand(job):
    # CLK: one group per pattern of bits whose D differs from Q, 16 in all. The rise that
    # moves no Q in each (slots 2 and 9); the fall with D = Q (slots 1 and 8, D = Q = 0 and
    # 1) plus, per differing bit, a quarter of what the fall with every bit differing adds
    # (slots 4 and 11: D = 1, Q = 0 and D = 0, Q = 1).
    fill_found(job)
    clk = group(job.block("0123"), "pin (CLK)")
    cg = dict(re.findall(r'when : "([^"]*)";(.*?)\n      \}', clk, re.S))
    assert len(cg) == 16
    assert list(cg)[0] == "!(D0^Q0)&!(D1^Q1)&!(D2^Q2)&!(D3^Q3)"
    assert list(cg)[-1] == "(D0^Q0)&(D1^Q1)&(D2^Q2)&(D3^Q3)"
    runs = [run_index(job, "power", s) for s in range(len(job.spec.flop.clk_q_slew_ns))]
    same = [k + 0.045 for k in runs]         # (k + 0.01 + k + 0.08) / 2
    extra = 0.0075                           # ((k + 0.04 + k + 0.11) / 2 - same) / 4
    for when, body in cg.items():
        moving = when.count("(") - when.count("!(")
        got = tables(body)
        assert got["rise_power"][2][0] == pytest.approx([k + 0.055 for k in runs])
        assert got["fall_power"][2][0] == pytest.approx(
            [s + moving * extra for s in same])
    mixed = "!(D0^Q0)&(D1^Q1)&!(D2^Q2)&(D3^Q3)"
    assert mixed in cg


def test_bank_leakage_states(job):
    fill_found(job)
    text = job.block("0123")
    whens = re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([^;]*);', text)
    assert len(whens) == 16
    assert whens[0] == ("!CLK&!D0&!D1&!D2&!D3&!Q0&!Q1&!Q2&!Q3", "1")
    assert whens[8] == ("!CLK&!D0&D1&!D2&D3&!Q0&Q1&!Q2&Q3", "100")
    assert "cell_leakage_power : 54;" in text  # (36 + 828) / 16


def test_bank_block_without_one_bits_result_fails(job):
    fill_found(job)
    job.found.pop(next(c for c in job.found if c.bit == 2))
    with pytest.raises(flop.FlopError, match="D2: no search result for"):
        job.block("0123")


def test_summary_names_every_bit(job):
    fill_found(job)
    line = job.summary()
    assert line.startswith("zt_mbff4_1 typ_3p30V_25C: characterised (96 sequence runs, "
                           "1024 searches of 4 bits each of 1024 runs)")
    # The middle of sixteen slews is index 8 (0.5 ns): 0.1 + 0.008 + 0.0008 + 3 x 0.00001 ns.
    assert "Q3: Clk-Q" in line and "setup rise 108.83" in line and "at 0.5 ns both" in line


# -- chains and seeds --
@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_chain_seeds_each_bit_from_its_own_results(job, monkeypatch, order):
    # Results differ by bit (in both orders) and by point: the centre (8, 8) of the
    # sixteen slews runs unseeded; a point on its row or column gets each bit's figure of its neighbour one
    # step nearer; any other each bit's f(i, j') + f(i', j) - f(i', j'), i' and j' one step
    # nearer the centre.
    calls = []
    value = lambda g: -100.0 * order[g.bit] + 10.0 * g.i_data + 1.0 * g.i_clock \
        + 0.5 * g.i_data * g.i_clock + 0.25 * g.i_data ** 2

    def fake_lockstep(passes_all, brackets, bracket, max_steps, seeds=None, seed_steps=0):
        calls.append((seeds, seed_steps))
        return [search.Found(v, 0.25, 14, ((v, True),)) for v in now["values"]]

    now = {}

    def fake_search(self, group, init, seeds):
        now["values"] = [value(g) for g in group]
        found = search.lockstep(None, [g.ends_ns for g in group], 0.25, 14, seeds,
                                self.st.flop.seed_steps if seeds else 0)
        for g, f in zip(group, found):
            self.found[g] = flop.Constraint(f.offset / 1000, 0.5, f)
        return 1

    monkeypatch.setattr(search, "lockstep", fake_lockstep)
    monkeypatch.setattr(flop.FlopJob, "_search", fake_search)
    chains = job.chains()
    n, c = 16, 8
    assert [len(ch) for ch in chains] == [n * n] * 4
    assert [(ch[0][0].kind, ch[0][0].edge) for ch in chains] == [
        ("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    steps_from = lambda p: abs(p[0] - c) + abs(p[1] - c)
    for ch in chains:
        pts = [(g[0].i_data, g[0].i_clock) for g in ch]
        assert pts[0] == (c, c) and sorted(pts) == [(i, j) for i in range(n) for j in range(n)]
        assert [steps_from(p) for p in pts] == sorted(steps_from(p) for p in pts)
        assert all(len(g) == 4 and [b.bit for b in g] == [0, 1, 2, 3] for g in ch)
    assert job._chain(chains[0], "") == n * n
    f = lambda b, i, j: -100.0 * order[b] + 10.0 * i + 1.0 * j + 0.5 * i * j + 0.25 * i * i
    near = lambda k: k - (k > c) + (k < c)
    assert calls[0] == (None, 0)
    for (seeds, steps), g in zip(calls[1:], chains[0][1:]):
        i, j = g[0].i_data, g[0].i_clock
        assert steps == 5
        if j == c:
            want = [f(b, near(i), c) for b in range(4)]
        elif i == c:
            want = [f(b, c, near(j)) for b in range(4)]
        else:
            want = [f(b, i, near(j)) + f(b, near(i), j) - f(b, near(i), near(j))
                    for b in range(4)]
        assert seeds == pytest.approx(want)
    # By hand, bit 0 of order (1, 2, 3, 4): (0, 0) from (0, 1), (1, 0) and (1, 1):
    # -99 + (-89.75) - (-88.25) = -100.5 (the figure there is -100; the cross term's 0.5).
    i00 = [g[0].i_data == 0 and g[0].i_clock == 0 for g in chains[0][1:]].index(True)
    if order[0] == 1:
        assert calls[1 + i00][0][0] == pytest.approx(-100.5)


@pytest.mark.parametrize("move", [1.1, 13.0, -15.0])
def test_chain_search_gives_the_unseeded_answer(st, spec, tmp_path, monkeypatch, move):
    # On made-up monotonic curves, one limit per bit (unequal), moved by `move` ps per
    # slew index between points (plus a part no sum of the two shifts gives, 0.3 move times
    # the product of both steps from the centre): the chain's seeded searches end on the
    # same offsets as the whole-bracket searches; near seeds (1.1 ps per index, inside the
    # 8 ps first bracket) take 2 ends and 5 halvings, far ones more. Every limit lies inside
    # its bracket on the sixteen slews (setup's fails at -600 ps, hold's passes at 600 ps,
    # nominals of 600 ps and up): at -15 ps an index setup's least is -220 ps and hold's
    # greatest 338.5 ps (at -40 ps an index, which nine slews allowed, setup's least is
    # -720 ps).
    j = flop.FlopJob(spec, CORNER, st, netlist(tmp_path, PORTS), tmp_path / "x.lef", tmp_path,
                     lambda: 1.0)
    limit = lambda c: 80.0 + 7.0 * c.bit + move * (c.i_data - 8) - 1.1 * move * (c.i_clock - 8) \
        + 0.3 * move * (c.i_data - 8) * (c.i_clock - 8) \
        + (50.0 if c.edge == "fall" else 0) + (-300 if c.kind == "hold" else 0)
    runs = {"n": 0}

    def fake_search(self, group, init, seeds):
        passes = lambda offs: tuple(o >= limit(g) for o, g in zip(offs, group))
        ends = [tuple(o * 1000 for o in g.ends_ns) for g in group]
        found = search.lockstep(passes, ends, st.flop.bracket_ps, st.flop.max_steps, seeds,
                                st.flop.seed_steps if seeds else 0)
        whole = search.lockstep(passes, ends, st.flop.bracket_ps, st.flop.max_steps)
        assert [f.offset for f in found] == [w.offset for w in whole]
        runs["n"] += max(len(f.trace) for f in found)
        for g, f in zip(group, found):
            self.found[g] = flop.Constraint(f.offset / 1000, 0.5, f)
        return 0

    nominal = {(i, s, b): 0.6 + 0.01 * b for i in range(16) for s in (True, False)
               for b in range(4)}
    monkeypatch.setattr(flop.FlopJob, "cases", lambda self: constraint.cases(spec, st, nominal))
    monkeypatch.setattr(flop.FlopJob, "_search", fake_search)
    for ch in j.chains():
        j._chain(ch, "")
    assert len(j.found) == 4 * 256 * 4
    # 1024 points: 4 centres of 16 runs, 1020 others of 2 ends and 5 halvings when near.
    if abs(move) < 2:
        assert runs["n"] == 4 * 16 + 1020 * 7
    else:
        assert runs["n"] > 4 * 16 + 1020 * 7


# -- Liberty of the bank: OpenSTA and Yosys --
def library_file(job, tmp_path):
    fill_found(job)
    st = settings.load(CHAR)
    path = tmp_path / "zt_hv_typ_3p30V_25C.lib"
    path.write_text(liberty.library(CORNER, st, [job.block("feedf00d")]))
    return path


def test_opensta_reads_the_bank_with_no_warning(job, tmp_path):
    log = opensta_report(library_file(job, tmp_path), ["zt_mbff4_1"], tmp_path)
    for k in range(4):
        # Each Q follows its own bit's state, with its clock-to-Q arc from CLK.
        assert re.search(rf"Q{k} output function=IQ{k}\b", log), log
        assert f"CLK -> Q{k}" in log
    assert log.count("Reg Clk to Q") == 4 and log.count("setup") >= 4


def test_yosys_reads_the_bank(job, tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    path = library_file(job, tmp_path)
    out = subprocess.run([yosys, "-p", f"read_liberty -lib {path}; select -list =*"],
                         capture_output=True, text=True, timeout=120)
    log = out.stdout + out.stderr
    assert out.returncode == 0, log
    assert not re.search(r"(?i)warning", log), log
    assert "Imported 1 cell types" in log
    for pin in PORTS[:-2]:
        assert f"zt_mbff4_1/{pin}\n" in log


# -- reading a bank's Liberty back, pin by pin (zutile.libread) --
def test_libread_reads_each_pins_own_tables(job, tmp_path):
    from zutile import libread
    path = library_file(job, tmp_path)
    with pytest.raises(libread.LibertyReadError, match="has 4 cell_rise tables, not one"):
        libread.table(path, "zt_mbff4_1", "cell_rise")
    r = run_index(job, "clk_q", 1, 2)
    for k in range(4):
        xs, ys, rows = libread.table(path, "zt_mbff4_1", "cell_fall", f"Q{k}")
        assert rows[1][2] == pytest.approx((1000 * r + 80 + k) * 1e-3)
        for kind, sign in (("setup_rising", 1), ("hold_rising", -1)):
            xs, ys, rows = libread.constraint(path, "zt_mbff4_1", f"D{k}", kind, "fall")
            assert xs == ys == [0.02, 0.05, 0.085, 0.12, 0.185, 0.25, 0.3125, 0.375, 0.5,
                                0.625, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
            assert rows[2][0] == pytest.approx(sign * 0.11 + 0.002 + 0.00001 * k)
            assert rows[0][3] == pytest.approx(sign * 0.11 + 0.0003 + 0.00001 * k)


def test_libread_missing_pin_or_group_or_garbled_value_fails(job, tmp_path):
    from zutile import libread
    path = library_file(job, tmp_path)
    with pytest.raises(libread.LibertyReadError, match=f"{re.escape(str(path))}: .* no pin D4"):
        libread.constraint(path, "zt_mbff4_1", "D4", "setup_rising", "rise")
    with pytest.raises(libread.LibertyReadError, match="pin Q1 has 0 setup_rising groups"):
        libread.constraint(path, "zt_mbff4_1", "Q1", "setup_rising", "rise")
    text = path.read_text()
    d2 = text.index("pin (D2)")
    bad = text[:d2] + text[d2:].replace("1.5, 1.75, 2", "1.5, 1.75, 2x", 1)
    path.write_text(bad)
    with pytest.raises(libread.LibertyReadError, match="D2 setup_rising rise_constraint"):
        libread.constraint(path, "zt_mbff4_1", "D2", "setup_rising", "rise")


@pytest.mark.parametrize("lengths", [(7, 9, 8, 7), (7, 8, 9, 7)[::-1]])
def test_search_runs_count_the_longest_bit_of_each_point(job, lengths):
    # A run holds every bit: a point's runs are its longest bit's trace, whichever bit that
    # is (unequal in both orders), not the sum over bits.
    for c in job.cases():
        n = lengths[c.bit] + (3 if (c.kind, c.edge, c.i_data, c.i_clock) ==
                              ("hold", "fall", 2, 2) and c.bit == 0 else 0)
        f = search.Found(0.0, 0.25, 5, tuple((float(k), True) for k in range(n)))
        job.found[c] = flop.Constraint(0.0, 0.5, f)
    assert job.search_runs() == 1023 * 9 + 10  # bit 0 ran 10 times at one point
