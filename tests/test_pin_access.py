"""Pin access by construction: every signal pin takes a Via1 on two Metal2 tracks.

A track x = 0.24 + k x 0.48 admits a pin when a 0.19 um Via1 (V1.a) with Metal1 enclosure
0.05 on its left and right (V1.c1) and 0.01 on its top and bottom (V1.c) lies inside the
pin's Metal1 (zutile.access.via_tracks).
"""

import pytest

from conftest import ROOT, lef_of
from zutile import access, lefread


def _pins(text: str, where: str) -> dict[str, list[tuple[float, ...]]]:
    (macro,) = lefread.parse(text, where)
    return {p.name: p.ports.get("Metal1", []) for p in macro.pins}


@pytest.mark.parametrize("pin, tracks", [("A", [0.24, 0.72]), ("Y", [1.68, 2.16])])
def test_inverter_pins_on_two_tracks(built, tpl, pin, tracks):
    rects = _pins(lef_of(built, "zt_inv_1", tpl), "built zt_inv_1")[pin]
    assert access.via_tracks(rects, tpl, 5) == tracks


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_committed_inverter_lef_pins_on_two_tracks(tpl, pin):
    path = ROOT / "lef" / "zt_inv_1.lef"
    rects = _pins(path.read_text(), str(path))[pin]
    assert len(access.via_tracks(rects, tpl, 5)) >= 2


@pytest.mark.parametrize("box, count", [
    ((0.09, 1.95, 0.40, 2.25), 1),     # covers track 0.24 only
    ((0.09, 1.95, 0.865, 2.25), 2),    # reaches 0.72 + 0.145 exactly
    ((0.09, 1.95, 0.86, 2.25), 1),     # 5 nm short of track 0.72
    ((0.095, 1.95, 0.385, 2.16), 1),   # 0.29 x 0.21: the enclosed via exactly
    ((0.10, 1.95, 0.385, 2.16), 0),    # 5 nm short on the left
    ((0.095, 1.95, 0.385, 2.155), 0),  # 5 nm short on top
])
def test_via_count_of_synthetic_pins(tpl, box, count):
    assert len(access.via_tracks([box], tpl, 5)) == count


def test_via_may_straddle_two_rects_of_one_pin(tpl):
    # The Y pin's strap and bar meet at x = 1.71: the via on track 1.68 spans both.
    assert access.via_tracks([(1.40, 0.63, 1.71, 4.13), (1.71, 1.95, 2.31, 2.25)], tpl, 5) == \
        [1.68, 2.16]
