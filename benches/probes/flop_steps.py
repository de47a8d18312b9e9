"""Flip-flop time step probe, run by hand (not part of the build): the least passing setup
or hold offset of each bit of a flip-flop at one (data slew, clock slew), searched as the
between-points bench searches it (zutile.study.betweenflop: the table's reading, a search
seeded there on make lib's grid, the nominal simulated), under one named step setting.
Used to choose the bench's steps in spec/between.toml against a run at a 1 ps step with
reltol 1e-5 (*zt_hv characterisation*, "Flip-flop time step").

argv: CELL CORNER KIND EDGE DATA_NS CLOCK_NS SETTING NETLIST WORK, where CORNER names a
corner of the locked specification, SETTING one of SETTINGS and NETLIST the extracted
netlist. Prints each bit's table and least passing offset, then the CPU time of the runs.
"""
import dataclasses
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from zutile.char import arcs, corners, ngspice, settings  # noqa: E402
from zutile.study import betweenflop, betweenlogic, capturestep  # noqa: E402

# Each setting: ngspice's tolerance, the largest step outside any window (share of the
# longest ramp between two bounds, in ps) and the step in the capture's window (None: no
# window). "reltol4" is spec/char.toml's [flop] step rule at reltol, the CLK->Q runs'
# tolerance; "reltol5" the same at capture_reltol, make lib's captures; "ref1" a fixed 1 ps
# step.
SETTINGS = {
    "reltol4": (1e-4, (0.1, 50, 500), None),
    "reltol5": (1e-5, (0.1, 50, 500), None),
    "w20": (1e-5, (0.1, 50, 500), 20),
    "w10": (1e-5, (0.1, 50, 500), 10),
    "w5": (1e-5, (0.1, 50, 500), 5),
    "fixed5": (1e-4, (1e-6, 5, 5), None),
    "ref1": (1e-5, (1e-6, 1, 1), None),
}


def main(argv: list[str]) -> None:
    cell, corner_name, kind, edge, d, c, setting, netlist, work = argv
    st = settings.load(ROOT / "spec/char.toml")
    reltol, (share, lo, hi), window = SETTINGS[setting]
    st = dataclasses.replace(st, flop=dataclasses.replace(
        st.flop, reltol=reltol, capture_reltol=reltol, step_share=share, step_min_ps=lo,
        step_max_ps=hi))
    steps = None if window is None else dataclasses.replace(
        capturestep.load(ROOT / "spec/between.toml"), reltol=reltol, capture_step_ps=window)
    corner = next(k for k in corners.load(ROOT / "signoff/zutile.limits.toml")
                  if k.name == corner_name)
    net = Path(netlist)
    f = betweenlogic.Cell(st.cells[cell], st, corner, ngspice.header(corner, cell, net), net,
                          ROOT / f"lib/zt_hv_{corner.name}.lib", Path(work),
                          arcs.ports(net, cell), steps)
    init = ngspice.spiceinit()
    nominal = betweenflop.nominals(f, float(c), init)
    for r in betweenflop.check_point(f, kind, edge, 0, float(d), float(c), nominal, init):
        print(f"{setting} {r.bit} table {r.table_ps:.2f} least {r.sim_ps:.2f} ps")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{setting} cpu {ru.ru_utime + ru.ru_stime:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
