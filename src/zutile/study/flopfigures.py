"""The figures of a flip-flop bench: each bit's, from its nominals, its two answers for each
case and its D pin's charges, and the cell's, the worst bit for each figure.

Per bit (ps, fF), as the locked rows name them: clkq_ps, the larger nominal Clk-Q of Q rise
and Q fall; setup_ps and hold_ps, the larger over D rise and D fall of the signed offset
at which that edge's Clk-Q is 1.05 x its own nominal, by bisection; setup_sweep_ps and
hold_sweep_ps, the same by the two-level sweep; setup_gap_ps and hold_gap_ps, the larger
over the two D edges of |bisection - sweep|; d_ps = 1.05 clkq + setup; r_ps = clkq - hold;
cd_ff, charge over swing on the bit's D, the mean of its two edges. Each also per edge.

The cell's figure is the worst bit's, figure by figure: the least r_ps, the greatest of
every other (so d_ps and r_ps are each a bit's own, never made of two bits' parts); a tie
names the first bit. cclk_ff is the one CLK pin's.
"""

from __future__ import annotations

from . import flopdeck, flopwave

CASES = [(kind, edge) for kind in flopdeck.KINDS for edge in flopdeck.EDGES]
LEAST = ("r_ps",)       # race immunity: the least is the worst
MAIN = ["clkq_ps", "setup_ps", "setup_sweep_ps", "setup_gap_ps", "hold_ps", "hold_sweep_ps",
        "hold_gap_ps", "d_ps", "r_ps", "cd_ff"]


def bit_figures(nominal: dict[str, float], bisected: dict[tuple[str, str], float],
                swept: dict[tuple[str, str], float], d_caps: dict[str, float]) -> dict[str, float]:
    """One bit's figures from its nominals by Q edge, its answers by case, its D charges."""
    out = {"clkq_ps": max(nominal["rise"], nominal["fall"]),
           "clkq_rise_ps": nominal["rise"], "clkq_fall_ps": nominal["fall"]}
    for kind in flopdeck.KINDS:
        b = {e: bisected[(kind, e)] for e in flopdeck.EDGES}
        s = {e: swept[(kind, e)] for e in flopdeck.EDGES}
        out[f"{kind}_ps"] = max(b.values())
        out[f"{kind}_sweep_ps"] = max(s.values())
        out[f"{kind}_gap_ps"] = max(abs(b[e] - s[e]) for e in flopdeck.EDGES)
        for e in flopdeck.EDGES:
            out[f"{kind}_d{e}_ps"] = b[e]
            out[f"{kind}_d{e}_sweep_ps"] = s[e]
    out["d_ps"] = (1 + flopwave.PUSHOUT) * out["clkq_ps"] + out["setup_ps"]
    out["r_ps"] = out["clkq_ps"] - out["hold_ps"]
    out.update(_pin("cd", d_caps["d_rise"], d_caps["d_fall"]))
    return out


def _pin(name: str, rise: float, fall: float) -> dict[str, float]:
    return {f"{name}_ff": 0.5 * (rise + fall), f"{name}_rise_ff": rise, f"{name}_fall_ff": fall}


def worst(per_bit: list[dict[str, float]]) -> tuple[dict[str, float], dict[str, int]]:
    """(each figure's worst value over the bits, the index of the bit that gives it). The
    bits must have the same figures."""
    if not per_bit or any(set(f) != set(per_bit[0]) for f in per_bit):
        raise ValueError(f"bits with different figures: {[sorted(f) for f in per_bit]}")
    values, which = {}, {}
    for name in per_bit[0]:
        sign = -1.0 if name in LEAST else 1.0
        k = max(range(len(per_bit)), key=lambda i: (sign * per_bit[i][name], -i))
        values[name], which[name] = per_bit[k][name], k
    return values, which


def cell_figures(nominal: dict[str, list[float]], caps: list[dict[str, float]],
                 bisected: dict, swept: dict) -> tuple[dict, list[dict], dict[str, int]]:
    """(the cell's figures, each bit's, the worst bit of each) from the bench's answers
    (flopbench.measure: lists in bit order). Cclk is read from the first bit's pin run."""
    n = len(caps)
    if any(len(v) != n for v in [*nominal.values(), *bisected.values(), *swept.values()]):
        raise ValueError(f"answers for other than {n} bits")
    per_bit = [bit_figures({e: nominal[e][i] for e in nominal},
                           {c: bisected[c][i] for c in CASES},
                           {c: swept[c][i] for c in CASES}, caps[i]) for i in range(n)]
    values, which = worst(per_bit)
    pin = _pin("cclk", caps[0]["clk_rise"], caps[0]["clk_fall"])
    order = [k for k in values if not k.startswith("cd_")] + list(pin) + \
            [k for k in values if k.startswith("cd_")]
    return {k: {**values, **pin}[k] for k in order}, per_bit, which
