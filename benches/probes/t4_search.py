"""Design review T4 probe, run once before zt_mbff4_1 was drawn (not part of the build):
a full setup or hold search (16 runs) of zt_tgff_1 and of zt_mbff4_1's bit 0, schematics,
slow corner, at one grid point given by its index in constraint.cases (argv: index, cell),
to see how far zt_tgff_1's figure lies from zt_mbff4_1's as a seed. Nominal Clk-Q from a
run at the passing end. Decks as in t4_transient.py (commit fe2cc2c). Output under /tmp/t4.
*zt_hv characterisation*, "zt_mbff4_1: the cost before drawing".
"""
import sys, time, re
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / 'src'))
from zutile.char import settings, corners, constraint, ngspice, arcs, search, measure
st = settings.load(ROOT / 'spec/char.toml')
corner = [c for c in corners.load(ROOT / 'signoff/zutile.limits.toml') if c.name.startswith('slow')][0]
spec = st.cells['zt_tgff_1']
net = ROOT / 'cells/zt_tgff_1.spice'
order = arcs.ports(net, 'zt_tgff_1')
init = ngspice.spiceinit()
idx, cell = int(sys.argv[1]), sys.argv[2]
cs0 = constraint.cases(spec, st, {(i, s): 0.6 for i in range(5) for s in (True, False)})

def run(c, off, tag):
    b = constraint.deck(spec, st, corner, net, order, c, off)
    if cell == 'zt_mbff4_1':
        b = b.replace(str(net.resolve()), str((ROOT / 'cells/zt_mbff4_1.spice').resolve()))
        b = re.sub(r'^xdut .*$', 'xdut clk d d d d q q1 q2 q3 vdd vss zt_mbff4_1', b, flags=re.M)
        b = b.replace('cload q 0', 'cload1 q1 0 20f\ncload2 q2 0 20f\ncload3 q3 0 20f\ncload q 0')
    head = ngspice.header(corner, f'T4 seed probe {cell}', ROOT / f'cells/{cell}.spice')
    folder = Path(f'/tmp/t4/s_{cell}_{idx}_{tag}')
    ngspice.run_one(ngspice.Run(folder, b, ('out.dat',)), head, init)
    return folder

# nominal: D long settled: at the pass end of a setup case with a big offset
c = cs0[idx]
probe = constraint.Case(c.kind, c.edge, c.i_data, c.i_clock, c.data_ramp_ns, c.clock_ramp_ns, c.window_ns, 1.0, c.width_ns)
f = run(probe, probe.ends_ns[1] if c.kind == 'setup' else probe.ends_ns[1], 'nom')
v = constraint.verdict(f, probe, corner.vdd, st)
nominal = v.clk_q_ns
c = constraint.Case(c.kind, c.edge, c.i_data, c.i_clock, c.data_ramp_ns, c.clock_ramp_ns, c.window_ns, nominal, c.width_ns)
t0 = time.monotonic()
def passes(ps):
    return constraint.verdict(run(c, ps / 1000, 'x'), c, corner.vdd, st).passed
lo, hi = c.ends_ns
found = search.least_passing(passes, lo * 1000, hi * 1000, st.flop.bracket_ps, st.flop.max_steps)
print(f'{cell} case {idx} {c.kind} {c.edge} d{c.i_data}c{c.i_clock}: nominal {nominal*1000:.1f} ps, found {found.offset:.2f} ps, {len(found.trace)} runs, {time.monotonic()-t0:.1f} s', flush=True)
