"""Design review T4 probe, run once before zt_mbff4_1 was drawn (not part of the build):
the wall and CPU time of one setup/hold transient of zt_tgff_1 and of zt_mbff4_1, both from
their schematics at the slow corner, one ngspice thread, at three grid points. The deck is
zt_tgff_1's from zutile.char.constraint (as at commit fe2cc2c); for zt_mbff4_1 the instance
is swapped, all four D on the one stimulus and each Q loaded as Q. Output under /tmp/t4.
*zt_hv characterisation*, "zt_mbff4_1: the cost before drawing".
"""
import re, resource, sys, time
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / 'src'))
from zutile.char import settings, corners, constraint, ngspice, arcs
st = settings.load(ROOT / 'spec/char.toml')
corner = [c for c in corners.load(ROOT / 'signoff/zutile.limits.toml') if c.name.startswith('slow')][0]
spec = st.cells['zt_tgff_1']
net = ROOT / 'cells/zt_tgff_1.spice'
order = arcs.ports(net, 'zt_tgff_1')
cs = constraint.cases(spec, st, {(i, s): 0.6 for i in range(5) for s in (True, False)})
init = ngspice.spiceinit()
out = []
for idx in (0, 16, 35):  # slews 0.02/0.02, 0.25/0.25 and 2.0/2.0
    c = cs[idx]
    body = constraint.deck(spec, st, corner, net, order, c, c.ends_ns[1] - 0.2)
    for cell in ('zt_tgff_1', 'zt_mbff4_1'):
        b = body
        if cell == 'zt_mbff4_1':
            b = b.replace(str(net.resolve()), str((ROOT / 'cells/zt_mbff4_1.spice').resolve()))
            b = re.sub(r'^xdut .*$', 'xdut clk d d d d q q1 q2 q3 vdd vss zt_mbff4_1', b, flags=re.M)
            b = b.replace('cload q 0', 'cload1 q1 0 20f\ncload2 q2 0 20f\ncload3 q3 0 20f\ncload q 0')
        head = ngspice.header(corner, f'T4 probe {cell}', ROOT / f'cells/{cell}.spice')
        run = ngspice.Run(Path(f'/tmp/t4/{cell}_{idx}'), b, ('out.dat',))
        r0 = resource.getrusage(resource.RUSAGE_CHILDREN); t0 = time.monotonic()
        ngspice.run_one(run, head, init)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        line = f'{cell} case {idx} ({c.kind} {c.edge} ramps {c.data_ramp_ns:.3g}/{c.clock_ramp_ns:.3g} ns): wall {time.monotonic()-t0:.2f} s cpu {r1.ru_utime-r0.ru_utime+r1.ru_stime-r0.ru_stime:.2f} s'
        print(line, flush=True)
