"""The characteriser's inputs: corners of the limits file, spec/char.toml, Liberty
functions, and the leakage and output-level files."""

import copy
import itertools
import json
import tomllib

import pytest

from conftest import DELETE, ROOT, edited
from zutile.char import corners, leakage, logic, settings
from zutile.char.corners import CornerError
from zutile.char.logic import LogicError
from zutile.char.settings import CellSpec, SettingsError

LIMITS = ROOT / "signoff" / "zutile.limits.toml"
CHAR = ROOT / "spec" / "char.toml"
with CHAR.open("rb") as _f:
    _CHAR_DICT = tomllib.load(_f)


# -- TOML writers for edited copies --
def _value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {_value(x)}" for k, x in v.items()) + " }"
    return repr(v)  # int, float; repr(nan) and repr(inf) are TOML's nan and inf


def _table(head: str, body: dict) -> list[str]:
    return [f"[{head}]", *(f"{k} = {_value(v)}" for k, v in body.items()), ""]


def char_with(tmp_path, edits: dict | None = None, drop_cells: bool = False):
    """spec/char.toml with 'section.key' (or 'cell.NAME') values set or DELETEd, written."""
    data = copy.deepcopy(_CHAR_DICT)
    if drop_cells:
        del data["cell"]
    data = edited(data, edits)
    lines = []
    for section, body in data.items():
        if section == "cell":
            for name, cell in body.items():
                lines += _table(f"cell.{name}", cell)
        else:
            lines += _table(section, body)
    path = tmp_path / "char.toml"
    path.write_text("\n".join(lines))
    return path


def limits_text(*corner_bodies: str) -> str:
    return 'kind = "cells"\n' + "".join(f"\n[[corner]]\n{b}\n" for b in corner_bodies)


GOOD_CORNER = 'name = "c1"\nprocess = "tt"\nvdd = 3.3\ntemp = 25'


# -- corners --
def test_corners_of_the_limits_file():
    got = corners.load(LIMITS)
    assert got == [corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0),
                   corners.Corner("slow_3p00V_125C", "ss", 3.0, 125.0)]


@pytest.mark.parametrize("text, words", [
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
    ('kind = "cells"\ncorner = 5\n', "no \\[\\[corner\\]\\]"),
    (limits_text('name = "c1"\nprocess = "tt"\ntemp = 25'), "'vdd' is missing"),
    (limits_text('process = "tt"\nvdd = 3.3\ntemp = 25'), "'name' is missing"),
    (limits_text('name = "c1"\nvdd = 3.3\ntemp = 25'), "'process' is missing"),
    (limits_text('name = "c1"\nprocess = "tt"\nvdd = 3.3'), "'temp' is missing"),
    (limits_text('name = "c1"\nprocess = "fs"\nvdd = 3.3\ntemp = 25'), "process 'fs'"),
    (limits_text('name = "c1"\nprocess = "TT"\nvdd = 3.3\ntemp = 25'), "process 'TT'"),
    (limits_text('name = "c1"\nprocess = "tt"\nvdd = 0\ntemp = 25'), "vdd 0.0 V"),
    (limits_text('name = "c1"\nprocess = "tt"\nvdd = 10\ntemp = 25'), "vdd 10.0 V"),
    (limits_text('name = "c1"\nprocess = "tt"\nvdd = "high"\ntemp = 25'), "corner 1"),
    (limits_text(GOOD_CORNER, 'name = "c2"\nprocess = "tt"\nvdd = -1\ntemp = 25'), "corner 2"),
    ('[[corner]\nname = "c1"\n', "cannot read"),
])
def test_corners_garbled(tmp_path, text, words):
    # Each error names the file (and the corner by its place, where there is one).
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=f"limits.toml.*{words}"):
        corners.load(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(CornerError, match="nolimits.toml"):
        corners.load(tmp_path / "nolimits.toml")


@pytest.mark.parametrize("vdd", [0.001, 9.999])
def test_corner_vdd_just_inside(tmp_path, vdd):
    path = tmp_path / "limits.toml"
    path.write_text(limits_text(f'name = "c1"\nprocess = "ff"\nvdd = {vdd}\ntemp = -40'))
    assert corners.load(path) == [corners.Corner("c1", "ff", vdd, -40.0)]


def test_corner_vdd_bool_refused(tmp_path):
    # `vdd = true` is a bool where a number goes; float(True) would make it 1 V.
    path = tmp_path / "limits.toml"
    path.write_text(limits_text('name = "c1"\nprocess = "tt"\nvdd = true\ntemp = 25'))
    with pytest.raises(CornerError, match="limits.toml.*vdd"):
        corners.load(path)


def test_corner_temp_nan_refused(tmp_path):
    # TOML's nan is a float; a corner at temperature nan is garbled.
    path = tmp_path / "limits.toml"
    path.write_text(limits_text('name = "c1"\nprocess = "tt"\nvdd = 3.3\ntemp = nan'))
    with pytest.raises(CornerError, match="limits.toml.*temp"):
        corners.load(path)


# -- settings --
def test_committed_settings_load():
    st = settings.load(CHAR)
    assert (st.delay_share, st.slew_low, st.slew_high) == (0.5, 0.2, 0.8)
    assert len(st.slew_ns) == 16 and len(st.load_pf) == 12 and st.pin_point == (5, 6)
    assert (st.slew_ns[5], st.load_pf[6]) == (0.25, 0.01)
    assert st.cells["zt_inv_1"] == CellSpec("zt_inv_1", 1.0, (("Y", "!A"),))
    assert st.cells["zt_inv_1"].inputs == ("A",)
    assert st.cells["zt_tap_1"].physical == "tap"
    assert st.cells["zt_fill_2"].physical == "fill"
    assert st.cells["zt_inv_4"] == CellSpec("zt_inv_4", 4.0, (("Y", "!A"),))
    assert st.cells["zt_buf_1"] == CellSpec("zt_buf_1", 1.0, (("X", "A"),))
    assert st.cells["zt_buf_2"] == CellSpec("zt_buf_2", 2.0, (("X", "A"),))
    # Tie cells: a constant, no input; drive is left at 1 (no load tables to scale).
    assert st.cells["zt_tiehi"] == CellSpec("zt_tiehi", 1.0, (("L_HI", "1"),))
    assert st.cells["zt_tielo"] == CellSpec("zt_tielo", 1.0, (("L_LO", "0"),))
    assert st.cells["zt_tiehi"].inputs == () and st.cells["zt_tielo"].inputs == ()
    assert st.text == CHAR.read_text()


REQUIRED = [f"{s}.{k}" for s in ("thresholds", "tables", "sim") for k in _CHAR_DICT[s]]


@pytest.mark.parametrize("key", REQUIRED)
def test_settings_key_missing(tmp_path, key):
    with pytest.raises(SettingsError, match=f"key {key.replace('.', '[.]')} is missing"):
        settings.load(char_with(tmp_path, {key: DELETE}))


@pytest.mark.parametrize("key, value", [
    ("thresholds.delay_pct", True), ("tables.slew_ns", 0.1), ("tables.pin_point", "3,2"),
    ("sim.step_share", True), ("sim.window_ns", "2"), ("sim.window_doublings", 4.0),
    ("sim.window_doublings", True),
])
def test_settings_wrong_type(tmp_path, key, value):
    with pytest.raises(SettingsError, match=f"key {key.replace('.', '[.]')}: .* wrong type"):
        settings.load(char_with(tmp_path, {key: value}))


@pytest.mark.parametrize("lo, mid, hi", [(50, 20, 80), (20, 80, 50), (20, 50, 20),
                                         (0, 50, 80), (20, 50, 100), (50, 50, 80)])
def test_settings_thresholds_out_of_order(tmp_path, lo, mid, hi):
    path = char_with(tmp_path, {"thresholds.slew_lower_pct": lo, "thresholds.delay_pct": mid,
                                "thresholds.slew_upper_pct": hi})
    with pytest.raises(SettingsError, match="thresholds"):
        settings.load(path)


def test_settings_thresholds_just_inside(tmp_path):
    path = char_with(tmp_path, {"thresholds.slew_lower_pct": 1, "thresholds.delay_pct": 2,
                                "thresholds.slew_upper_pct": 99})
    st = settings.load(path)
    assert (st.slew_low, st.delay_share, st.slew_high) == (0.01, 0.02, 0.99)


@pytest.mark.parametrize("key", ["tables.slew_ns", "tables.load_pf"])
@pytest.mark.parametrize("values", [[0.1, 0.1, 0.2], [0.2, 0.1], [0, 0.1], [-0.1, 0.1],
                                    [0.1], [0.1, True], [0.1, "0.2"]])
def test_settings_tables_not_rising(tmp_path, key, values):
    # The committed pin_point would fall outside these short tables; keep it at 0, 0.
    path = char_with(tmp_path, {key: values, "tables.pin_point": [0, 0]})
    with pytest.raises(SettingsError, match=f"key {key.replace('.', '[.]')}"):
        settings.load(path)


@pytest.mark.parametrize("point", [[16, 6], [5, 12], [-1, 6], [5, -1], [5], [5, 6, 1],
                                   [5.0, 6], [True, 6]])
def test_settings_pin_point_outside(tmp_path, point):
    with pytest.raises(SettingsError, match="tables[.]pin_point"):
        settings.load(char_with(tmp_path, {"tables.pin_point": point}))


@pytest.mark.parametrize("point", [[15, 11], [0, 0], [15, 0]])
def test_settings_pin_point_just_inside(tmp_path, point):
    assert settings.load(char_with(tmp_path, {"tables.pin_point": point})).pin_point == tuple(point)


@pytest.mark.parametrize("edits, ok", [
    ({"sim.step_share": 0.1}, True), ({"sim.step_share": 0.1001}, False),
    ({"sim.step_share": 0}, False),
    ({"sim.step_min_ps": 10, "sim.step_max_ps": 10}, True),
    ({"sim.step_min_ps": 10.001, "sim.step_max_ps": 10}, False),
    ({"sim.step_min_ps": 0}, False),
    ({"sim.settle_share": 0.05}, True), ({"sim.settle_share": 0.0501}, False),
    ({"sim.settle_share": 0}, False),
    ({"sim.window_doublings": 8}, True), ({"sim.window_doublings": 9}, False),
    ({"sim.window_doublings": 0}, True), ({"sim.window_doublings": -1}, False),
    ({"sim.window_ns": 0}, False), ({"sim.window_ns": 0.001}, True),
])
def test_settings_sim_limits(tmp_path, edits, ok):
    path = char_with(tmp_path, edits)
    if ok:
        settings.load(path)
    else:
        with pytest.raises(SettingsError, match="sim"):
            settings.load(path)


@pytest.mark.parametrize("key, value", [("sim.window_ns", float("nan")),
                                        ("sim.step_max_ps", float("inf")),
                                        ("tables.slew_ns", [0.02, 0.05, 0.12, 0.25, 0.5, 1.0,
                                                            float("inf")])])
def test_settings_nan_or_inf_refused(tmp_path, key, value):
    # TOML's nan and inf are floats; a window of nan ns or a slew of inf ns is garbled.
    with pytest.raises(SettingsError, match=key.split(".")[0]):
        settings.load(char_with(tmp_path, {key: value}))


@pytest.mark.parametrize("body, words", [
    ({"drive": 1, "outputs": {"Y": "!A"}, "size": 2}, "unknown key size"),
    ({"physical": "well"}, "physical"),
    ({"physical": "tap", "drive": 1}, "physical"),
    ({"drive": 1, "outputs": {"Y": "!A$"}}, r"outputs[.]Y"),
    ({"drive": 1, "outputs": {"Y": "A + B"}}, r"outputs[.]Y"),
    ({"drive": 1, "outputs": {"Y": "!a"}}, r"outputs[.]Y"),
    ({"drive": 1, "outputs": {"y": "!A"}}, r"outputs[.]y"),
    ({"drive": 1, "outputs": {"Y": 1}}, r"outputs[.]Y"),
    ({"drive": 0, "outputs": {"Y": "!A"}}, "drive"),
    ({"drive": True, "outputs": {"Y": "!A"}}, "drive"),
    ({"outputs": {"Y": "!A"}}, "drive"),
    ({"drive": 1}, "outputs"),
    ({"drive": 1, "outputs": {}}, "outputs"),
])
def test_settings_bad_cell(tmp_path, body, words):
    with pytest.raises(SettingsError, match=f"cell[.]zt_x.*{words}"):
        settings.load(char_with(tmp_path, {"cell.zt_x": body}))


@pytest.mark.parametrize("function", ["A &", "(A", "A B", "!"])
def test_settings_function_that_does_not_parse(tmp_path, function):
    # Characters of the Liberty set in an order that does not parse; the key is named
    # when the settings are loaded, not later by the arc search.
    with pytest.raises(SettingsError, match=r"cell[.]zt_x[.]outputs[.]Y"):
        settings.load(char_with(tmp_path, {"cell.zt_x": {"drive": 1, "outputs": {"Y": function}}}))


@pytest.mark.parametrize("outputs", [{"L_HI": "1"}, {"L_LO": "0"},
                                     {"L_LO": "0", "L_HI": "1"}, {"L_HI": "1", "L_LO": "0"}])
def test_settings_tie_cell(tmp_path, outputs):
    # A cell of constants only: no input, and no drive key (it scales no load table).
    got = settings.load(char_with(tmp_path, {"cell.zt_x": {"outputs": outputs}})).cells["zt_x"]
    assert got == CellSpec("zt_x", 1.0, tuple(sorted(outputs.items())))
    assert got.inputs == ()


@pytest.mark.parametrize("body, words", [
    ({}, r"outputs: a table"),                                  # the key missing
    ({"outputs": {}}, r"outputs: a table"),
    ({"outputs": "1"}, r"outputs: a table"),                    # wrong type
    ({"outputs": {"L_HI": 1}}, r"outputs[.]L_HI: 1 is not"),
    ({"outputs": {"L_HI": True}}, r"outputs[.]L_HI: True is not"),
    ({"outputs": {"l_hi": "1"}}, r"outputs[.]l_hi"),
    ({"drive": 1, "outputs": {"L_HI": "1"}}, r"[.]drive: a cell with no input"),
    ({"drive": 0, "outputs": {"L_LO": "0"}}, r"[.]drive: a cell with no input"),
    # Just past "1" and "0": other spellings of a constant, and numbers that are none.
    ({"outputs": {"L_HI": " 1"}}, r"outputs[.]L_HI: ' 1' names no pin"),
    ({"outputs": {"L_HI": "!0"}}, r"outputs[.]L_HI: '!0' names no pin"),
    ({"outputs": {"L_HI": "(1)"}}, r"outputs[.]L_HI: '\(1\)' names no pin"),
    ({"outputs": {"L_HI": "1 | 0"}}, r"outputs[.]L_HI: '1 \| 0' names no pin"),
    ({"outputs": {"L_HI": "10"}}, r"outputs[.]L_HI: function '10'"),
    ({"outputs": {"L_HI": "2"}}, r"outputs[.]L_HI: function '2'"),
])
def test_settings_bad_tie_cell(tmp_path, body, words):
    with pytest.raises(SettingsError, match=f"cell[.]zt_x.*{words}"):
        settings.load(char_with(tmp_path, {"cell.zt_x": body}))


@pytest.mark.parametrize("outputs", [{"Y": "!A", "L_HI": "1"}, {"L_HI": "1", "Y": "!A"},
                                     {"Y": "!A", "L_LO": "0"}])
def test_settings_constant_beside_inputs_refused(tmp_path, outputs):
    # arcs.points pairs every output with every input and logic.arc refuses A on a
    # constant, so the mix is refused when loaded, in either order of the outputs.
    const = next(p for p, f in outputs.items() if f in "01")
    with pytest.raises(SettingsError,
                       match=f"cell[.]zt_x[.]outputs[.]{const}: a constant output in a cell "
                             "with inputs"):
        settings.load(char_with(tmp_path, {"cell.zt_x": {"drive": 1, "outputs": outputs}}))


def test_constant_beside_inputs_fails_in_the_arcs_too():
    # What the refusal above stands for: the arc search has no arc from A to a constant.
    with pytest.raises(LogicError, match="A never switches the output"):
        logic.arc("1", ("A",), "A")


def test_settings_no_cells(tmp_path):
    with pytest.raises(SettingsError, match=r"char.toml: no \[cell.NAME\]"):
        settings.load(char_with(tmp_path, drop_cells=True))


@pytest.mark.parametrize("text", ["[thresholds\n", b"[thresholds]\ndelay_pct = 50 # \xff\n"])
def test_settings_garbled_file(tmp_path, text):
    path = tmp_path / "char.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(SettingsError, match="char.toml: cannot read"):
        settings.load(path)


def test_settings_missing_file(tmp_path):
    with pytest.raises(SettingsError, match="nochar.toml"):
        settings.load(tmp_path / "nochar.toml")


# -- logic --
def table(function: str, inputs: str) -> list[bool]:
    """The function's output for every input vector, first input slowest, 0 before 1."""
    fn = logic.parse(function)
    return [fn(dict(zip(inputs, v))) for v in itertools.product((False, True), repeat=len(inputs))]


@pytest.mark.parametrize("function, inputs, hand", [
    # ! binds tighter than ^: (!A)^B, not !(A^B).
    ("!A ^ B", "AB", [True, False, False, True]),
    # ^ binds tighter than &: A & (B^C).
    ("A & B ^ C", "ABC", [False] * 4 + [False, True, True, False]),
    # & binds tighter than |: A | (B&C).
    ("A | B & C", "ABC", [False, False, False, True, True, True, True, True]),
    # ^ binds tighter than |: (A^B) | C... with C=0 it is A^B, with C=1 it is 1.
    ("A ^ B | C", "ABC", [False, True, True, True, True, True, False, True]),
    ("(A | B) & C", "ABC", [False, False, False, True, False, True, False, True]),
    ("!(A & B)", "AB", [True, True, True, False]),
    ("A & 1", "A", [False, True]),
    ("A | 0", "A", [False, True]),
])
def test_parse_precedence(function, inputs, hand):
    assert table(function, inputs) == hand


@pytest.mark.parametrize("function", ["A &", "(A", "a", "", "   ", "A)", "A B", "& A", "A + B"])
def test_parse_garbled(function):
    with pytest.raises(LogicError):
        logic.parse(function)


def test_arc_sense():
    assert logic.arc("!A", ("A",), "A") == ({}, "negative_unate")
    assert logic.arc("A", ("A",), "A") == ({}, "positive_unate")


def test_arc_one_side_state():
    # In A & !B only B = 0 lets A through, positively; only A = 1 lets B through, negatively.
    assert logic.arc("A & !B", ("A", "B"), "A") == ({"B": False}, "positive_unate")
    assert logic.arc("A & !B", ("A", "B"), "B") == ({"A": True}, "negative_unate")


def test_arc_two_input_and():
    # In A & B each input has one side state, the other input high; both are handled.
    assert logic.arc("A & B", ("A", "B"), "A") == ({"B": True}, "positive_unate")
    assert logic.arc("!(A & B)", ("A", "B"), "B") == ({"A": True}, "negative_unate")


def test_arc_and_or_one_state():
    # In A & B | A & C the input B switches Y only with A = 1 and C = 0.
    assert logic.arc("A & B | A & C", ("A", "B", "C"), "B") == ({"A": True, "C": False},
                                                                 "positive_unate")


@pytest.mark.parametrize("function, inputs, pin, count", [
    ("A & (B | C)", ("A", "B", "C"), "A", 3),  # B | C holds for three states of B, C
])
def test_arc_side_states_not_handled(function, inputs, pin, count):
    with pytest.raises(LogicError, match=f"{pin} switches the output in {count} side states"):
        logic.arc(function, inputs, pin)


def test_arc_not_unate_named():
    # A ^ B: both states of B sensitise A, with opposite senses.
    with pytest.raises(LogicError, match="A is not unate"):
        logic.arc("A ^ B", ("A", "B"), "A")


def test_arc_pin_that_never_switches():
    # In A | (B & !B) the input B does not matter.
    with pytest.raises(LogicError, match="B never switches the output"):
        logic.arc("A | (B & !B)", ("A", "B"), "B")


def test_states_order():
    assert logic.states(("A", "B")) == [{"A": False, "B": False}, {"A": False, "B": True},
                                        {"A": True, "B": False}, {"A": True, "B": True}]
    assert logic.states(()) == [{}]


# -- leakage --
INV = CellSpec("zt_inv_1", 1.0, (("Y", "!A"),))
NAND = CellSpec("zt_x", 1.0, (("Y", "!(A & B)"),))


def test_when():
    assert leakage.when({"A": False}) == "!A"
    assert leakage.when({"A": True}) == "A"
    assert leakage.when({"A": True, "B": False}) == "A&!B"
    assert leakage.when({"A": False, "B": True}) == "!A&B"


def write_leak(tmp_path, text):
    (tmp_path / leakage.OUT).write_text(text)
    return tmp_path


def test_leak_read_gives_pw(tmp_path):
    # 1.5e-12 W is 1.5 pW; 2.25e-11 W is 22.5 pW.
    folder = write_leak(tmp_path, "!A 1.5e-12\nA 2.25e-11\n")
    got = leakage.read(folder, INV)
    assert [w for w, _ in got] == ["!A", "A"]
    assert [v for _, v in got] == pytest.approx([1.5, 22.5], rel=1e-12)


def test_leak_read_two_inputs(tmp_path):
    folder = write_leak(tmp_path, "!A&!B 1e-12\n!A&B 2e-12\nA&!B 3e-12\nA&B 4e-12\n")
    got = leakage.read(folder, NAND)
    assert [w for w, _ in got] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [v for _, v in got] == pytest.approx([1.0, 2.0, 3.0, 4.0], rel=1e-12)


@pytest.mark.parametrize("text", [
    "!A 1.5e-12\n",                       # a missing line
    "!A 1.5e-12\nA 2e-11\nA 2e-11\n",     # an extra line
    "!A 1.5e-12\nB 2e-11\n",              # a wrong state name
    "A 2e-11\n!A 1.5e-12\n",              # states out of order
    "!A 1.5e-12\nA x2e-11\n",             # a non-number
    "!A 1.5e-12\nA\n",                    # no value
    "!A 1.5e-12\nA 2e-11 W\n",            # a word after the value
    "",
])
def test_leak_read_garbled(tmp_path, text):
    with pytest.raises(ValueError, match="leak.txt"):
        leakage.read(write_leak(tmp_path, text), INV)


def test_leak_read_nan_refused(tmp_path):
    # float('nan') reads; a leakage of nan pW must not reach the Liberty file.
    with pytest.raises(ValueError, match="leak.txt"):
        leakage.read(write_leak(tmp_path, "!A nan\nA 2e-11\n"), INV)


def test_leak_read_missing_file(tmp_path):
    # A run folder without leak.txt: the module's error (ValueError) naming the file.
    with pytest.raises(ValueError, match="leak.txt"):
        leakage.read(tmp_path, INV)


# -- leakage of a cell with no input (tie cells) --
TIEHI = CellSpec("zt_tiehi", 1.0, (("L_HI", "1"),))
TIES = CellSpec("zt_ties", 1.0, (("H", "1"), ("L", "0")))


def test_when_of_no_input():
    assert leakage.when({}) == ""


def test_leak_deck_of_no_input(tmp_path):
    run = leakage.make_run(tmp_path / "leak", TIEHI, tmp_path / "zt_tiehi.spice",
                           ["L_HI", "VDD", "VSS"], 3.3)
    body = run.body.splitlines()
    assert "xdut l_hi vdd vss zt_tiehi" in body
    assert not [ln for ln in body if ln.startswith(("alter", "vl_hi"))]
    assert body.count("op") == 1
    # The one state is '-' in leak.txt; the output's level goes to level.txt.
    assert body[body.index("op") + 1:body.index(".endc")] == [
        "let p = -3.3 * i(vvdd)", 'echo "- $&p" > leak.txt', 'echo "L_HI $&v(l_hi)" > level.txt']
    assert run.outputs == ("leak.txt", "level.txt")


def test_leak_deck_of_two_constant_outputs(tmp_path):
    run = leakage.make_run(tmp_path, TIES, tmp_path / "n.spice", ["H", "L", "VDD", "VSS"], 3.0)
    assert 'echo "H $&v(h)" > level.txt\necho "L $&v(l)" >> level.txt\n.endc' in run.body


def test_leak_deck_of_an_input_cell_has_no_level_file(tmp_path):
    run = leakage.make_run(tmp_path, INV, tmp_path / "n.spice", ["A", "Y", "VDD", "VSS"], 3.3)
    assert run.outputs == ("leak.txt",) and "level.txt" not in run.body
    assert 'echo "!A $&p" > leak.txt' in run.body and 'echo "A $&p" >> leak.txt' in run.body


def test_leak_read_no_input(tmp_path):
    # 1.78893e-17 W is 1.78893e-5 pW; the state has no `when` ('').
    got = leakage.read(write_leak(tmp_path, "- 1.78893E-17\n"), TIEHI)
    assert [w for w, _ in got] == [""]
    assert [v for _, v in got] == pytest.approx([1.78893e-5], rel=1e-12)


@pytest.mark.parametrize("text", [
    " 1.78893E-17\n",              # the state's name empty, as when() alone would write it
    "-\n",                         # no value
    "- x1e-17\n",                  # a non-number
    "- 1e-17\n- 1e-17\n",          # an extra line
    "!A 1e-17\n",                  # an input cell's state
    "- nan\n",
    "",
])
def test_leak_read_no_input_garbled(tmp_path, text):
    with pytest.raises(ValueError, match="leak.txt"):
        leakage.read(write_leak(tmp_path, text), TIEHI)


def write_levels(tmp_path, text):
    (tmp_path / leakage.LEVELS).write_text(text)
    return tmp_path


@pytest.mark.parametrize("spec, text, ok", [
    # settle_share 0.01 of 3.3 V is 33 mV: 32.9 mV off the rail passes, 33.1 mV does not,
    # on either side of it.
    (TIEHI, "L_HI 3.2671\n", True), (TIEHI, "L_HI 3.2669\n", False),
    (TIEHI, "L_HI 3.3329\n", True), (TIEHI, "L_HI 3.3331\n", False),
    (TIEHI, "L_HI 3.3\n", True), (TIEHI, "L_HI 0\n", False),
    (CellSpec("zt_tielo", 1.0, (("L_LO", "0"),)), "L_LO 0.0329\n", True),
    (CellSpec("zt_tielo", 1.0, (("L_LO", "0"),)), "L_LO 0.0331\n", False),
    (CellSpec("zt_tielo", 1.0, (("L_LO", "0"),)), "L_LO -0.0331\n", False),
    (CellSpec("zt_tielo", 1.0, (("L_LO", "0"),)), "L_LO 3.3\n", False),
])
def test_levels_limit(tmp_path, spec, text, ok):
    folder, pin = write_levels(tmp_path, text), spec.outputs[0][0]
    if ok:
        assert leakage.levels(folder, spec, 3.3, 0.01) == {pin: float(text.split()[1])}
    else:
        with pytest.raises(ValueError, match=f"level.txt: {pin} = .* from its rail"):
            leakage.levels(folder, spec, 3.3, 0.01)


@pytest.mark.parametrize("text, bad", [("H 3.3\nL 0.05\n", "L"), ("H 3.25\nL 0\n", "H")])
def test_levels_every_output_judged(tmp_path, text, bad):
    # Two outputs, one off its rail: the first or the second, and the error names it.
    with pytest.raises(ValueError, match=f"level.txt: {bad} = "):
        leakage.levels(write_levels(tmp_path, text), TIES, 3.3, 0.01)


@pytest.mark.parametrize("text", [
    "", "L_HI\n", "L_HI x3.3\n", "L_LO 3.3\n", "L_HI 3.3\nL_HI 3.3\n", "L_HI nan\n",
    "L_HI 3.3 V\n",
])
def test_levels_garbled(tmp_path, text):
    with pytest.raises(ValueError, match="level.txt"):
        leakage.levels(write_levels(tmp_path, text), TIEHI, 3.3, 0.01)


def test_levels_missing_file(tmp_path):
    with pytest.raises(ValueError, match="level.txt: no such file"):
        leakage.levels(tmp_path, TIEHI, 3.3, 0.01)


def test_corner_name_used_twice_refused(tmp_path):
    # Two corners of one name would write one Liberty file twice.
    body = 'name = "c1"\nprocess = "tt"\nvdd = 3.3\ntemp = 25'
    path = tmp_path / "limits.toml"
    path.write_text(limits_text(body, body))
    with pytest.raises(CornerError, match="c1 is used twice"):
        corners.load(path)
