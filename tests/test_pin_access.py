"""Pin access by construction: every signal pin takes a Via1 on two Metal2 tracks.

A track x = 0.24 + k x 0.48 admits a pin when a 0.19 um Via1 with Metal1 enclosure 0.05
on its left and right and 0.01 on its top and bottom lies inside the pin's Metal1.
"""

import pytest

from conftest import ROOT, lef_of, lef_pins, via_tracks


@pytest.mark.parametrize("pin, tracks", [("A", [0.24, 0.72]), ("Y", [1.68, 2.16])])
def test_inverter_pins_on_two_tracks(built, tpl, pin, tracks):
    rects = lef_pins(lef_of(built, "zt_inv_1", tpl))[pin]
    assert via_tracks(rects, tpl, 5) == tracks


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_committed_inverter_lef_pins_on_two_tracks(tpl, pin):
    rects = lef_pins((ROOT / "lef" / "zt_inv_1.lef").read_text())[pin]
    assert len(via_tracks(rects, tpl, 5)) >= 2


@pytest.mark.parametrize("box, count", [
    ((0.09, 1.95, 0.40, 2.25), 1),     # covers track 0.24 only
    ((0.09, 1.95, 0.865, 2.25), 2),    # reaches 0.72 + 0.145 exactly
    ((0.09, 1.95, 0.86, 2.25), 1),     # 5 nm short of track 0.72
    ((0.095, 1.95, 0.385, 2.16), 1),   # 0.29 x 0.21: the enclosed via exactly
    ((0.10, 1.95, 0.385, 2.16), 0),    # 5 nm short on the left
    ((0.095, 1.95, 0.385, 2.155), 0),  # 5 nm short on top
])
def test_via_count_of_synthetic_pins(tpl, box, count):
    assert len(via_tracks([box], tpl, 5)) == count


def test_via_may_straddle_two_rects_of_one_pin(tpl):
    # The Y pin's strap and bar meet at x = 1.71: the via on track 1.68 spans both.
    assert via_tracks([(1.40, 0.63, 1.71, 4.13), (1.71, 1.95, 2.31, 2.25)], tpl, 5) == \
        [1.68, 2.16]
