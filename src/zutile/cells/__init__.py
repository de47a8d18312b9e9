"""Leaf-cell generators: one module per cell family, each a build() on a CellBuilder.

BUILDERS maps a cell name to (module build function, sites). A build function gets the
template, the cell's schematic and the GDS path of each device, and returns the builder.
"""

from . import clkbuf, fill, inv, tap

BUILDERS = {
    "zt_inv_1": (inv.build_inv_1, inv.SITES),
    "zt_clkbuf_4": (clkbuf.build, clkbuf.SITES),
    "zt_tap_1": (tap.build, None),
    "zt_fill_1": (fill.build, 1),
    "zt_fill_2": (fill.build, 2),
}
