"""Build the leaf cells' GDS from their schematics: devices through Magic, cells by klayout.db."""

from __future__ import annotations

from pathlib import Path

from . import devices as devmod
from . import schematic, template
from .cells import BUILDERS, OWN_DEVICES


class CellGenError(ValueError):
    """A cell that has no generator or whose schematic does not fit it."""


def check_sizes(sch: schematic.Schematic, tpl: template.RowTemplate) -> None:
    """Refuse a device under the template's least length (Gat.a3, Gat.a4), a finger
    under the least width, or fingers whose width is off the manufacturing grid."""
    for d in sch.devices:
        l_min = tpl.pmos_l_min_um if d.is_pmos else tpl.nmos_l_min_um
        where = f"{sch.path}:{d.line}"
        if d.l_um < l_min - 1e-9:
            raise CellGenError(f"{where}: {d.name} l={d.l_um} um is under the least {l_min} um")
        steps = d.finger_um / tpl.mfg_um
        if abs(steps - round(steps)) > 1e-6:
            raise CellGenError(f"{where}: {d.name} w={d.w_um} um over ng={d.ng} fingers is "
                               f"off the {tpl.mfg_um} um grid")
        if d.finger_um < tpl.w_min_um - 1e-9:
            raise CellGenError(f"{where}: {d.name} finger width {d.finger_um} um (w/ng) is "
                               f"under the least {tpl.w_min_um} um")


def device_specs(sch: schematic.Schematic) -> dict[str, devmod.DeviceSpec]:
    # Magic's generator takes the width of one finger; the schematic gives the total.
    return {d.name: devmod.DeviceSpec(d.model, d.finger_um, d.l_um, d.ng) for d in sch.devices}


def build_cells(names: list[str], root: Path, out_dir: Path,
                device_dir: Path | None = None) -> list[Path]:
    """Write out_dir/NAME.gds for each named cell; return the paths written."""
    tpl = template.load(root / "spec" / "row_template.toml")
    schematics = {}
    for name in names:
        if name not in BUILDERS:
            raise CellGenError(f"{name}: no generator (known: {', '.join(sorted(BUILDERS))})")
        sch = schematic.read(root / "cells" / f"{name}.spice", name, tpl.mfg_um)
        check_sizes(sch, tpl)
        schematics[name] = sch
    specs = {n: device_specs(s) for n, s in schematics.items() if n not in OWN_DEVICES}
    wanted = [spec for per_cell in specs.values() for spec in per_cell.values()]
    gds = devmod.generate(wanted, device_dir or root / "build" / "devices") if wanted else {}
    written = []
    for name in names:
        build, sites = BUILDERS[name]
        paths = {dev: gds[spec] for dev, spec in specs.get(name, {}).items()}
        builder = build(tpl, schematics[name], paths, sites)
        written.append(builder.write(out_dir / f"{name}.gds"))
    return written
