"""spec/char.toml for flip-flops: the [flop] method and a [cell.NAME.ff] table. Every bad
entry is refused with its key; each limit is tried just inside and just past."""

import copy

import pytest

from conftest import DELETE
from test_char_inputs import CHAR, _CHAR_DICT, char_with
from zutile.char import settings
from zutile.char.settings import SettingsError

FF = _CHAR_DICT["cell"]["zt_tgff_1"]["ff"]


def test_committed_flop_loads():
    st = settings.load(CHAR)
    spec = st.cells["zt_tgff_1"]
    ff = spec.flop
    assert (ff.clock, ff.data, spec.outputs) == ("CLK", "D", (("Q", "IQ"),))
    assert spec.inputs == ("CLK", "D")
    # CLK->Q 5 x 5 and setup and hold 5 x 5, from the [tables] indices.
    assert len(ff.clk_q_slew_ns) == 5 and len(ff.clk_q_load_pf) == 5
    assert len(ff.constraint_slew_ns) == 5
    assert set(ff.clk_q_slew_ns) <= set(st.slew_ns) and set(ff.clk_q_load_pf) <= set(st.load_pf)
    m = st.flop
    assert (m.pushout_share, m.bracket_ps, m.max_steps) == (0.1, 0.25, 14)
    assert st.cells["zt_inv_1"].flop is None


@pytest.mark.parametrize("key", [f"flop.{k}" for k in _CHAR_DICT["flop"]])
def test_flop_key_missing(tmp_path, key):
    with pytest.raises(SettingsError, match=f"key {key.replace('.', '[.]')} is missing"):
        settings.load(char_with(tmp_path, {key: DELETE}))


@pytest.mark.parametrize("key, value", [("flop.pushout_pct", "10"), ("flop.max_steps", 14.0),
                                        ("flop.max_steps", True), ("flop.reltol", True),
                                        ("flop.capture_reltol", "1e-5"),
                                        ("flop.step_share", [0.1])])
def test_flop_key_wrong_type(tmp_path, key, value):
    with pytest.raises(SettingsError, match=f"key {key.replace('.', '[.]')}: .* wrong type"):
        settings.load(char_with(tmp_path, {key: value}))


@pytest.mark.parametrize("key, value, ok", [
    ("flop.pushout_pct", 0, False), ("flop.pushout_pct", 0.001, True),
    ("flop.pushout_pct", 99.9, True), ("flop.pushout_pct", 100, False),
    ("flop.bracket_ps", 0, False), ("flop.bracket_ps", 100, True),
    ("flop.bracket_ps", 100.1, False),
    ("flop.max_steps", 0, False), ("flop.max_steps", 1, True), ("flop.max_steps", 30, True),
    ("flop.max_steps", 31, False),
    ("flop.reltol", 0, False), ("flop.reltol", 0.01, True), ("flop.reltol", 0.0101, False),
    ("flop.capture_reltol", 0, False), ("flop.capture_reltol", 1e-4, True),
    ("flop.capture_reltol", 1.01e-4, False),   # looser than reltol (1e-4)
    ("flop.trtol", 0.99, False), ("flop.trtol", 1, True), ("flop.trtol", 7, True),
    ("flop.trtol", 7.01, False),
    ("flop.step_share", 0, False), ("flop.step_share", 1, True),
    ("flop.step_share", 1.01, False),
    ("flop.step_max_ps", 1000, True), ("flop.step_max_ps", 1000.1, False),
    ("flop.step_min_ps", 0, False), ("flop.step_min_ps", 500, True),
    ("flop.step_min_ps", 500.1, False),
])
def test_flop_limits(tmp_path, key, value, ok):
    path = char_with(tmp_path, {key: value})
    if ok:
        settings.load(path)
    else:
        with pytest.raises(SettingsError, match="flop"):
            settings.load(path)


def test_step_rule():
    m = settings.load(CHAR).flop  # 10% of the ramp, between 50 and 500 ps
    assert m.step_ps(0.1) == 50            # 10 ps, raised to the floor
    assert m.step_ps(1.0) == pytest.approx(100)
    assert m.step_ps(10.0) == 500          # 1000 ps, cut to the ceiling


def flop_cell(ff_edits: dict | None = None, **cell_edits) -> dict:
    """The committed zt_tgff_1 entry with ff keys set (or DELETEd) and cell keys set."""
    cell = copy.deepcopy(_CHAR_DICT["cell"]["zt_tgff_1"])
    for k, v in (ff_edits or {}).items():
        if v is DELETE:
            del cell["ff"][k]
        else:
            cell["ff"][k] = v
    cell.update(cell_edits)
    return cell


@pytest.mark.parametrize("cell, words", [
    (flop_cell({"size": 2}), r"ff: unknown key size"),
    (flop_cell({"next_state": DELETE}), r"ff: missing key next_state"),
    (flop_cell({"clocked_on": "!CLK"}), r"ff[.]clocked_on"),         # falling edge: not yet
    (flop_cell({"next_state": "D & E"}), r"ff[.]next_state"),        # a function: not yet
    (flop_cell({"next_state": 1}), r"ff[.]next_state"),
    (flop_cell({"clocked_on": "IQ"}), r"ff[.]clocked_on"),
    (flop_cell({"next_state": "CLK"}), r"ff: clocked_on and next_state are the same"),
    (flop_cell(outputs={"Q": "!IQ"}), r"outputs: a flip-flop has one output"),
    (flop_cell(outputs={"Q": "IQ", "QN": "IQN"}), r"outputs: a flip-flop has one output"),
    (flop_cell(outputs={"CLK": "IQ"}), r"outputs[.]CLK"),
    (flop_cell({"clk_q_slew_ns": [0.02, 0.12, 0.25, 0.5]}),
     r"clk_q_slew_ns: at least 5 values are needed, not 4"),
    (flop_cell({"clk_q_slew_ns": [0.02, 0.12, 0.25, 0.5, 2.5]}), r"clk_q_slew_ns: 2.5 is not"),
    (flop_cell({"clk_q_slew_ns": [0.02, 0.25, 0.12, 0.5, 2.0]}), r"clk_q_slew_ns: must be"),
    (flop_cell({"clk_q_slew_ns": "0.02"}), r"clk_q_slew_ns"),
    (flop_cell({"clk_q_load_pf": [0.001, 0.004, 0.02, 0.08, 0.17]}), r"clk_q_load_pf: 0.17"),
    (flop_cell({"constraint_slew_ns": [0.02, 0.25, 0.5, 1.0]}),
     r"constraint_slew_ns: at least 5 values are needed, not 4"),
    (flop_cell({"clk_q_load_pf": [0.001, 0.004, 0.02, 0.08]}), r"clk_q_load_pf: 5 values"),
    (flop_cell({"clk_q_load_pf": [0.001, 0.002, 0.004, 0.02, 0.08, 0.16]}),
     r"clk_q_load_pf: 5 values are needed, not 6"),
    (flop_cell({"constraint_slew_ns": [0.02, 0.12, 0.25, 1.0, 2.0]}),
     r"constraint_slew_ns: each value"),
    (flop_cell({"clk_q_slew_ns": [0.02, 0.12, 0.5, 1.0, 2.0],
                "constraint_slew_ns": [0.02, 0.12, 0.5, 1.0, 2.0]}),
     r"clk_q_slew_ns: must hold the pin"),
    (flop_cell({"constraint_load_pf": 0.01}), r"constraint_load_pf: 0.01 must be one"),
    (flop_cell({"constraint_load_pf": True}), r"constraint_load_pf"),
    (flop_cell(ff="CLK"), r"ff: not a table"),
])
def test_bad_flop_cell(tmp_path, cell, words):
    with pytest.raises(SettingsError, match=f"cell[.]zt_tgff_1.*{words}"):
        settings.load(char_with(tmp_path, {"cell.zt_tgff_1": cell}))


def test_flop_cell_with_more_slews(tmp_path):
    # Five slews are the least; more load, every constraint slew a CLK->Q slew.
    slews = [0.02, 0.05, 0.12, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0]
    cell = flop_cell({"clk_q_slew_ns": slews, "constraint_slew_ns": slews[1:]})
    ff = settings.load(char_with(tmp_path, {"cell.zt_tgff_1": cell})).cells["zt_tgff_1"].flop
    assert ff.clk_q_slew_ns == tuple(slews) and ff.constraint_slew_ns == tuple(slews[1:])


def test_flop_cell_just_inside(tmp_path):
    # Other 5-point choices from [tables] load: the limits are the sizes and the subsets,
    # not these particular points.
    cell = flop_cell({"clk_q_slew_ns": [0.02, 0.05, 0.25, 1.0, 2.0],
                      "clk_q_load_pf": [0.001, 0.01, 0.02, 0.04, 0.16],
                      "constraint_slew_ns": [0.02, 0.05, 0.25, 1.0, 2.0],
                      "constraint_load_pf": 0.04})
    st = settings.load(char_with(tmp_path, {"cell.zt_tgff_1": cell}))
    assert st.cells["zt_tgff_1"].flop.constraint_load_pf == 0.04
    assert FF["clocked_on"] == "CLK"
