"""zutile.template: the committed row template loads; a bad value is refused by its key."""

import re

import pytest

from conftest import DELETE, SPEC, spec_keys, spec_with
from zutile import template
from zutile.template import TemplateError


def refused(edits: dict, key: str, *words: str) -> str:
    """from_dict on the edited spec must raise TemplateError naming key (and words)."""
    with pytest.raises(TemplateError, match=re.escape(key)) as exc:
        template.from_dict(spec_with(edits))
    for word in words:
        assert word in str(exc.value)
    return str(exc.value)


def test_committed_spec_loads():
    t = template.load(SPEC)
    assert (t.tracks, t.track_um, t.height_um, t.site_um) == (11, 0.42, 4.62, 0.48)
    assert (t.tap_sites, t.tap_pitch_um, t.max_cell_sites) == (4, 39.84, 79)
    assert t.m2_tracks(5) == [0.24, 0.72, 1.2, 1.68, 2.16]


@pytest.mark.parametrize("full", spec_keys())
def test_missing_key_is_named(full):
    refused({full: DELETE}, f"missing key {full}")


@pytest.mark.parametrize("full, value", [
    ("row.track_um", "0.42"),      # a string for a number
    ("row.tracks", 11.0),          # a float for a count
    ("row.tracks", "11"),
    ("row.tracks", True),          # TOML true is not 1
    ("row.track_um", True),
    ("row.site_name", 5),
    ("tap.pitch_um", float("nan")),
    ("tap.pitch_um", float("inf")),
])
def test_wrong_type_names_key(full, value):
    refused({full: value}, full)


@pytest.mark.parametrize("full, value", [("row.site_um", 0.4825),
                                         ("tap.tie_width_um", 0.3025)])
def test_off_grid_names_key(full, value):
    refused({full: value}, full, "grid")


@pytest.mark.parametrize("edits", [{"row.height_um": 4.625}, {"row.tracks": 12},
                                   {"row.tracks": 10}])
def test_height_not_whole_tracks(edits):
    refused(edits, "row.height_um", "tracks")


def test_height_of_twelve_tracks_accepted():
    t = template.from_dict(spec_with({"row.tracks": 12, "row.height_um": 5.04}))
    assert t.height_um == 5.04


@pytest.mark.parametrize("full", ["row.nokit", "nokit.pitch_um"])
def test_unknown_key_refused(full):
    refused({full: 1}, f"unknown key {full}")


def test_garbled_toml_names_file_and_line(tmp_path):
    bad = tmp_path / "row_template.toml"
    bad.write_text(SPEC.read_text().replace("tracks = 11", "tracks = = 11"))
    with pytest.raises(TemplateError, match="not valid TOML") as exc:
        template.load(bad)
    assert str(bad) in str(exc.value) and "line" in str(exc.value)


def test_missing_file_named(tmp_path):
    with pytest.raises(TemplateError, match=re.escape(str(tmp_path / "nokit.toml"))):
        template.load(tmp_path / "nokit.toml")


# -- limits: one case just inside, one just past --
@pytest.mark.parametrize("edits", [
    {},                                        # committed: pitch 39.84, margin 0.105, ...
    {"bands.activ_side_margin_um": 0.105},     # half of Act.b exactly
    {"devices.nmos_l_min_um": 0.45},           # Gat.a3 exactly
    {"devices.pmos_l_min_um": 0.40},           # Gat.a4 exactly
    {"tap.tie_width_um": 0.295},               # 0.295 x 0.42 = 0.1239 >= Act.d 0.122
    {"tap.max_cell_sites": 79},
])
def test_limit_just_inside_accepted(edits):
    template.from_dict(spec_with(edits))


def test_tap_pitch_past_latchup_refused():
    # 84 sites: a diffusion 40.32 / 2 - 0.15 = 20.01 um from a tie. max_cell_sites is
    # set to match, so only LU.a/LU.b can refuse it.
    refused({"tap.pitch_um": 40.32, "tap.max_cell_sites": 80}, "tap.pitch_um", "LU.a")


@pytest.mark.parametrize("edits, key, rule", [
    ({"bands.activ_side_margin_um": 0.100}, "bands.activ_side_margin_um", "Act.b"),
    ({"devices.nmos_l_min_um": 0.445}, "devices.nmos_l_min_um", "Gat.a3"),
    ({"devices.pmos_l_min_um": 0.395}, "devices.pmos_l_min_um", "Gat.a4"),
    ({"tap.tie_height_um": 0.40}, "tap.tie_height_um", "Act.d"),   # 0.120 um2
    ({"tap.tie_width_um": 0.29}, "tap.tie_", "Act.d"),             # 0.1218 um2
    ({"bands.psd_top_um": 4.77}, "bands.psd_top_um", "pSD.a"),     # 0.15 above the edge
    ({"bands.psd_top_um": 4.65}, "bands.psd_top_um", "pSD.a"),     # the first template's
])
def test_limit_just_past_refused(edits, key, rule):
    refused(edits, key, rule)


@pytest.mark.parametrize("key, rule, least", [
    ("devices.nmos_l_min_um", "Gat.a3", template.GAT_A3_UM),
    ("devices.pmos_l_min_um", "Gat.a4", template.GAT_A4_UM),
], ids=["nmos", "pmos"])
def test_gate_length_5e9_under_the_rule_refused(key, rule, least):
    # On a grid fine enough to hold it (5e-9 um), so that only the rule can refuse it:
    # 5e-9 um under is refused, the rule's value itself accepted.
    fine = {"grid.mfg_um": 5e-9}
    refused({**fine, key: least - 5e-9}, key, rule)
    template.from_dict(spec_with({**fine, key: least}))


@pytest.mark.parametrize("key, least", [("devices.nmos_l_min_um", template.GAT_A3_UM),
                                        ("devices.pmos_l_min_um", template.GAT_A4_UM)])
def test_gate_length_5e9_under_the_rule_refused_on_the_committed_grid(key, least):
    # On the 5 nm grid the value is a millionth of a step off it: refused, for either reason.
    refused({key: least - 5e-9}, key)


@pytest.mark.parametrize("top", [4.62, 4.775])
def test_psd_overshoot_at_the_limit_accepted(top):
    # none, or exactly half of pSD.a: the neck across offset rows is 0 or 0.31
    assert template.from_dict(spec_with({"bands.psd_top_um": top})).psd_top_um == top


@pytest.mark.parametrize("sites", [78, 80])
def test_max_cell_sites_is_pitch_less_tap(sites):
    refused({"tap.max_cell_sites": sites}, "tap.max_cell_sites")


def test_pitch_not_whole_sites_refused():
    refused({"tap.pitch_um": 39.85, "tap.max_cell_sites": 79}, "tap.pitch_um", "sites")


@pytest.mark.parametrize("edits, key", [
    # NMOS band upside down, in both orders of the two values
    ({"bands.nmos_activ_top_um": 0.50}, "bands.nmos_activ_top_um"),
    ({"bands.nmos_activ_bottom_um": 1.56, "bands.nmos_activ_top_um": 0.56},
     "bands.nmos_activ_top_um"),
    ({"bands.psd_bottom_um": 2.10}, "bands.psd_bottom_um"),         # below the NWell
    ({"bands.nwell_bottom_um": 1.50}, "bands.nwell_bottom_um"),     # into the NMOS band
    ({"bands.pmos_activ_top_um": 4.45}, "row.height_um"),           # under the VDD rail
])
def test_bands_out_of_order_refused(edits, key):
    refused(edits, key, "order")


# -- the double-height site (zt_mbff4_1; architecture section 4) --
def test_second_site_is_named_and_its_height_derived():
    t = template.load(SPEC)
    assert (t.site_name, t.site2_name) == ("zt_hv_site", "zt_hv_site2")
    assert t.height2_um == 9.24  # two rows of 4.62, by hand
    t12 = template.from_dict(spec_with({"row.tracks": 12, "row.height_um": 5.04}))
    assert t12.height2_um == 10.08  # follows the row height; no second number to edit


@pytest.mark.parametrize("value", [5, True])
def test_second_site_name_of_wrong_type_refused(value):
    refused({"row.site2_name": value}, "row.site2_name")


@pytest.mark.parametrize("value", ["", "zt hv site2", "2site", "zt_hv_site2;"])
def test_second_site_name_not_a_lef_name_refused(value):
    refused({"row.site2_name": value}, "row.site2_name", "LEF site name")


def test_second_site_name_equal_to_the_first_refused():
    refused({"row.site2_name": "zt_hv_site"}, "row.site2_name", "single-height")


def test_first_site_name_not_a_lef_name_refused():
    refused({"row.site_name": "zt hv"}, "row.site_name", "LEF site name")
