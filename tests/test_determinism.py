"""Two builds of every cell from the same inputs give the same GDS and LEF bytes."""

from conftest import CELLS, ROOT
from zutile import cellgen, views


def test_two_builds_are_byte_identical(tmp_path):
    devices = tmp_path / "devices"
    outputs = []
    for run in ("one", "two"):
        gds = cellgen.build_cells(CELLS, ROOT, tmp_path / run / "gds", devices)
        lef = views.write_lefs(CELLS, ROOT, tmp_path / run / "gds", tmp_path / run / "lef")
        assert len(gds) == len(CELLS) and len(lef) == len(CELLS) + 1  # the site LEF too
        outputs.append({p.relative_to(tmp_path / run): p.read_bytes() for p in gds + lef})
    assert outputs[0] == outputs[1]
