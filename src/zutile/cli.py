"""The zutile command: `zutile cells` writes GDS into build/gds, `zutile lef` LEF into
build/lef, `zutile lib` Liberty into lib/ (and `zutile lib --check` finds stale cells)."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .cells import BUILDERS


def _root() -> Path:
    return Path.cwd()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="zutile", description=__doc__)
    sub = parser.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells", help="generate leaf-cell GDS into build/gds")
    p.add_argument("names", nargs="*", help="cells (default: every cell with a generator)")
    p.add_argument("--out", default="build/gds")
    p = sub.add_parser("lef", help="write LEF abstracts of built cells into build/lef")
    p.add_argument("names", nargs="*")
    p.add_argument("--gds", default="build/gds")
    p.add_argument("--out", default="build/lef")
    p = sub.add_parser("lib", help="characterise cells into lib/zt_hv_CORNER.lib")
    p.add_argument("names", nargs="+")
    p.add_argument("--lib-dir", default="lib")
    p.add_argument("--work", default="build/char")
    p.add_argument("--check", action="store_true",
                   help="simulate nothing; fail if a committed cell is stale")
    args = parser.parse_args(argv)
    start, cpu = time.time(), time.process_time()
    names = args.names or sorted(BUILDERS)
    try:
        if args.cmd == "cells":
            from .cellgen import build_cells
            for path in build_cells(names, _root(), Path(args.out)):
                print(f"wrote {path}")
        elif args.cmd == "lef":
            from .views import write_lefs
            for path in write_lefs(names, _root(), Path(args.gds), Path(args.out)):
                print(f"wrote {path}")
        elif args.cmd == "lib":
            if not _lib(args):
                return 1
    except (ValueError, RuntimeError, OSError) as exc:
        print(f"zutile {args.cmd}: error: {exc}", file=sys.stderr)
        return 1
    print(f"zutile {args.cmd}: wall {time.time() - start:.1f} s, "
          f"cpu {time.process_time() - cpu:.1f} s")
    return 0


def _lib(args) -> bool:
    from .char import corners, libgen, ngspice, settings
    root = _root()
    st = settings.load(root / "spec" / "char.toml")
    cs = corners.load(root / "signoff" / "zutile.limits.toml")
    if args.check:
        bad = libgen.stale(args.names, cs, st, root, Path(args.lib_dir))
        for line in bad:
            print(f"zutile lib --check: {line}")
        print(f"zutile lib --check: {len(bad)} stale of {len(args.names) * len(cs)}")
        return not bad
    for line in libgen.make_lib(args.names, cs, st, root, Path(args.lib_dir),
                                Path(args.work), ngspice.jobs()):
        print(line)
    return True


if __name__ == "__main__":
    sys.exit(main())
