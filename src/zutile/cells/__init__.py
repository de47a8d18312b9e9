"""Leaf-cell generators: one module per cell family, each a build() on a CellBuilder.

BUILDERS maps a cell name to (module build function, sites). A build function gets the
template, the cell's schematic and the GDS path of each device, and returns the builder.
OWN_DEVICES lists the cells that draw their transistors themselves (zutile.diffusion), so
no Magic device is generated for them.
"""

from . import clkbuf, fill, inv, mbff4, tap, tgff

BUILDERS = {
    "zt_inv_1": (inv.build_inv_1, inv.SITES),
    "zt_clkbuf_4": (clkbuf.build, clkbuf.SITES),
    "zt_tgff_1": (tgff.build, tgff.SITES),
    "zt_mbff4_1": (mbff4.build, mbff4.SITES),
    "zt_tap_1": (tap.build, None),
    "zt_fill_1": (fill.build, 1),
    "zt_fill_2": (fill.build, 2),
}
OWN_DEVICES = frozenset({"zt_tgff_1", "zt_mbff4_1"})
