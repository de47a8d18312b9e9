"""Liberty groups of a positive-edge flip-flop: its pins with capacitance, the Q timing
(rising_edge on CLK) with its energy, the setup and hold groups on D, the internal energy
of CLK and D, and the ff group. Laid out as the kit's own sequential cells are.

Energy (pJ), as for combinational arcs: drawn from VDD over the edge's window, less the
leakage of the states before and after, less C VDD dV where Q charges its load. A CLK rise
that moves Q is carried whole by Q's internal_power (related_pin CLK); CLK's own groups
carry the edges that move no output, split by `when`, and give 0 to a rise with D unequal
to Q so that no edge is counted twice.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from .liberty import TABLES, _scalar, _table, num

Grid = list[list[float]]


@dataclass
class EdgePower:
    """One internal_power group of an input pin: its `when` and its 1-D tables (pJ over
    the pin's slew); rise None is a rise whose energy Q's arc carries (written as 0)."""
    when: str
    rise: list[float] | None
    fall: list[float]


@dataclass
class FlopView:
    clock: str
    data: str
    out: str
    clock_cap: tuple[float, float]        # rise, fall (pF)
    data_cap: tuple[float, float]
    max_tran: float                       # ns, for both inputs
    max_cap: float                        # pF, on Q
    slews: tuple[float, ...]              # CLK->Q: clock slew ...
    loads: tuple[float, ...]              # ... by load
    clk_q: dict[str, Grid]                # TABLES (ns)
    clk_q_energy: dict[str, Grid]         # rise_power, fall_power (pJ) by Q's edge
    constraint_slews: tuple[float, ...]   # data slew (index_1) and clock slew (index_2)
    constraints: dict[tuple[str, str], Grid]   # (setup|hold, rise|fall) to ns
    clock_power: list[EdgePower] = field(default_factory=list)   # over `slews`
    data_power: list[EdgePower] = field(default_factory=list)    # over `slews`


def _pin_head(name: str, cap: tuple[float, float], max_tran: float, extra: list[str]) -> list[str]:
    return [f"    pin ({name}) {{", "      direction : input;", *extra,
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            f"      capacitance : {num((cap[0] + cap[1]) / 2)};",
            f"      rise_capacitance : {num(cap[0])};", f"      fall_capacitance : {num(cap[1])};",
            f"      max_transition : {num(max_tran)};"]


def _power(groups: list[EdgePower], slews, ind: str = "      ") -> list[str]:
    o = []
    for g in groups:
        o += [f"{ind}internal_power () {{", f'{ind}  when : "{g.when}";']
        if g.rise is None:
            o += _scalar("rise_power", 0.0, ind + "  ")
        else:
            o += _table("rise_power", "passive_energy_template", slews, None, g.rise, ind + "  ")
        o += _table("fall_power", "passive_energy_template", slews, None, g.fall, ind + "  ")
        o.append(f"{ind}}}")
    return o


def groups(f: FlopView) -> list[str]:
    """The lines after the cell's power pins: Q, CLK, D, then ff."""
    ind = "        "
    o = [f"    pin ({f.out}) {{", "      direction : output;", '      function : "IQ";',
         "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
         f"      max_capacitance : {num(f.max_cap)};",
         "      timing () {", f'        related_pin : "{f.clock}";',
         "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for t in TABLES:
        o += _table(t, "delay_template", f.slews, f.loads, f.clk_q[t], ind)
    o += ["      }", "      internal_power () {", f'        related_pin : "{f.clock}";']
    for t in ("rise_power", "fall_power"):
        o += _table(t, "energy_template", f.slews, f.loads, f.clk_q_energy[t], ind)
    o += ["      }", "    }"]
    o += _pin_head(f.clock, f.clock_cap, f.max_tran, ["      clock : true;"])
    o += _power(f.clock_power, f.slews) + ["    }"]
    o += _pin_head(f.data, f.data_cap, f.max_tran, ['      nextstate_type : "data";'])
    for kind in ("setup", "hold"):
        o += ["      timing () {", f'        related_pin : "{f.clock}";',
              f"        timing_type : {kind}_rising;"]
        for edge in ("rise", "fall"):
            o += _table(f"{edge}_constraint", "constraint_template", f.constraint_slews,
                        f.constraint_slews, f.constraints[(kind, edge)], ind)
        o.append("      }")
    o += _power(f.data_power, f.slews) + ["    }"]
    o += ["    ff (IQ, IQN) {", f'      clocked_on : "{f.clock}";',
          f'      next_state : "{f.data}";', "    }"]
    return o


def check(f: FlopView) -> None:
    """Every table the right shape and every figure finite; ValueError names the one that
    is not (a missing search or run must never reach the file as a gap)."""
    n, m, k = len(f.slews), len(f.loads), len(f.constraint_slews)
    grids = [(f"CLK->Q {t}", f.clk_q.get(t), n, m) for t in TABLES]
    grids += [(f"Q {t}", f.clk_q_energy.get(t), n, m) for t in ("rise_power", "fall_power")]
    grids += [(f"{a} {b}_constraint", f.constraints.get((a, b)), k, k)
              for a in ("setup", "hold") for b in ("rise", "fall")]
    for name, grid, rows, cols in grids:
        if grid is None or len(grid) != rows or any(len(r) != cols for r in grid):
            raise ValueError(f"{name}: not a {rows} x {cols} table")
        if not all(math.isfinite(v) for r in grid for v in r):
            raise ValueError(f"{name}: a value is not finite")
    for g in f.clock_power + f.data_power:
        for row in ([g.fall] + ([g.rise] if g.rise is not None else [])):
            if len(row) != n or not all(math.isfinite(v) for v in row):
                raise ValueError(f'internal_power when "{g.when}": not {n} finite values')
    caps = f.clock_cap + f.data_cap
    if not all(math.isfinite(c) and c > 0 for c in caps):
        raise ValueError(f"pin capacitance {caps}: each must be positive")
