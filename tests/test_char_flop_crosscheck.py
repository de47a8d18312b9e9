"""One setup time of zt_tgff_1 two ways, on its schematic at typ_3p30V_25C (the table
middle: D and CLK slews 0.25 ns, 0.02 pF on Q): zutile.char's bisection against a sweep of
offsets through a deck written here, with its own nominal, read where Clk-Q crosses 1.1 x
nominal. Tight enough to catch a factor of 2, a swapped edge or a sign: setup of the other
D edge lies about 100 ps away. Runs ngspice (about 30 runs)."""

import pytest

from conftest import ROOT
from zutile.char import arcs, constraint, corners, measure, ngspice, search, settings

CHAR = ROOT / "spec" / "char.toml"
CORNER = corners.Corner("typ_3p30V_25C", "tt", 3.3, 25.0)
NETLIST = ROOT / "cells" / "zt_tgff_1.spice"
RAMP = 0.25 / 0.6   # ns, 0-100% of a 0.25 ns 20-80% slew
SWEEP_PS = [200 + 10 * k for k in range(11)]
NOMINAL_PS = 3000   # D settled 3 ns before CLK: the sweep's own nominal


def sweep_deck(offset_ps: float) -> str:
    """One offset: a first CLK pulse stores 0, D rises offset_ps before the second CLK
    edge (50% to 50%); fixed 10 ps largest step."""
    t1, t2 = 0.1, 8.0                      # CLK ramps start; the second at 8 ns
    c50 = t2 + RAMP / 2
    d50 = c50 - offset_ps / 1000
    return "\n".join([
        f".include {NETLIST}", "xdut clk d q vdd vss zt_tgff_1",
        "vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"vclk clk 0 pwl(0 0 {t1}n 0 {t1 + RAMP:.6g}n 3.3 2.5n 3.3 {2.5 + RAMP:.6g}n 0 "
        f"{t2}n 0 {t2 + RAMP:.6g}n 3.3)",
        f"vd d 0 pwl(0 0 {d50 - RAMP / 2:.6g}n 0 {d50 + RAMP / 2:.6g}n 3.3)",
        "cload q 0 0.02p", ".options reltol=1e-4",
        ".control", "tran 10p 11n 0 10p", "wrdata out.dat v(clk) v(q)", ".endc", ".end", ""])


def clk_q_ps(folder) -> float | None:
    w = measure.read_wrdata(folder / "out.dat", ["clk", "q"])
    t_clk = measure.crossing(w["clk"], 1.65, "rise", 7.9e-9)
    try:
        return (measure.crossing(w["q"], 1.65, "rise", t_clk) - t_clk) * 1e12
    except measure.MeasureError:
        return None  # Q did not rise: not stored


def test_setup_rise_bisection_against_a_sweep(tmp_path):
    st = settings.load(CHAR)
    spec = st.cells["zt_tgff_1"]
    head = ngspice.header(CORNER, "zt_tgff_1 setup cross-check", NETLIST)
    offsets = [NOMINAL_PS] + SWEEP_PS
    runs = [(ngspice.Run(tmp_path / f"sw{o}", sweep_deck(o), ("out.dat",)), head) for o in offsets]
    ngspice.run_all(runs, 4)
    got = {o: clk_q_ps(tmp_path / f"sw{o}") for o in offsets}
    limit = 1.1 * got[NOMINAL_PS]
    # The first offset whose Clk-Q is within the limit, and the one before it.
    k = next(k for k, o in enumerate(SWEEP_PS) if got[o] is not None and got[o] <= limit)
    lo, hi = SWEEP_PS[k - 1], SWEEP_PS[k]
    assert got[lo] is not None and got[lo] > limit, "the sweep does not straddle the limit"
    swept = lo + (hi - lo) * (got[lo] - limit) / (got[lo] - got[hi])

    # zutile.char's search, its nominal given as the sweep's own (CLK->Q table not run here).
    case = next(c for c in constraint.cases(spec, st, {(i, b): got[NOMINAL_PS] / 1000
                                                       for i in range(5) for b in (True, False)})
                if (c.kind, c.edge, c.i_data, c.i_clock) == ("setup", "rise", 1, 1))
    order = arcs.ports(NETLIST, "zt_tgff_1")
    init = ngspice.spiceinit()

    def passes(offset_ps):
        folder = tmp_path / "search"
        ngspice.run_one(constraint.make_run(folder, spec, st, CORNER, NETLIST, order, case,
                                            offset_ps / 1000), head, init)
        return constraint.verdict(folder, case, 3.3, st).passed

    lo_end, hi_end = case.ends_ns
    found = search.least_passing(passes, lo_end * 1000, hi_end * 1000, 0.25, 14)
    # On 2026-12-20: sweep 243.38 ps, this bisection 242.92 ps, make lib's (with the CLK->Q
    # table's nominal) 243.26 ps (*zt_hv characterisation*, "zt_tgff_1 on its schematic").
    assert found.offset == pytest.approx(swept, abs=2.0)
    assert 200 < found.offset < 300
