"""python -m cavetta cell|char|drc|lvs|extract|sim|report|views|compare|cells|optimise --cell C [--gds FILE]
   python -m cavetta margin noise|crosstalk|hysteresis|hold|all|report [--cell C] [--reduced]
   python -m cavetta unmet|release [--unmet FILE]
   python -m cavetta layout-digests   (every cell: tests/cases/layout_digests.json from build/gds)
   python -m cavetta budget record --commit SHA [--cores N] | budget readme"""
import argparse
import sys

from .tools import CavettaError

PER_CELL = ("cell", "char", "drc", "lvs", "extract", "sim")   # commands run once per --cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["budget"]:   # CI's minutes and CPU (cavetta/budget.py): its own arguments
        from . import budget
        try:
            return budget.main(argv[1:])
        except CavettaError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
    ap = argparse.ArgumentParser(prog="cavetta")
    ap.add_argument("command", choices=["cell", "char", "drc", "lvs", "extract", "sim", "report", "views", "compare", "block", "cells",
                                       "optimise", "optimise-report", "margin",
                                       "unmet", "release", "budget", "layout-digests"])
    ap.add_argument("test", nargs="?", choices=["noise", "crosstalk", "hysteresis", "hold", "all", "report", "variant"])
    ap.add_argument("--s", type=float, help="keeper knob of a margin variant")
    ap.add_argument("--reduced", action="store_true", help="margin: coarse s sweep")
    ap.add_argument("--cell", action="append", default=[])
    ap.add_argument("--gds")
    ap.add_argument("--netlist")
    ap.add_argument("--knobs", help="cell: knob values as JSON, built in its own CAVETTA_BUILD")
    ap.add_argument("--workers", type=int, default=1, help="optimise, margin: benches or s points run at once")
    ap.add_argument("--grid", action="store_true", help="optimise: also evaluate the whole lattice of the grid_cells")
    ap.add_argument("--apply", action="store_true", help="optimise-report: first write the chosen knobs to data/knobs.yaml")
    ap.add_argument("--unmet", help="release: the unmet list to check (default reports/unmet.md)")
    a = ap.parse_args(argv)
    if a.command == "budget":
        ap.error("budget comes first with its own arguments: python -m cavetta budget record|readme ...")
    from . import characterise, flow, report, sim, topology
    from .verify import drc, extract, lvs
    from .views import release
    try:
        for name in a.cell:
            topology.split_name(name)
        if a.command == "cell" and a.knobs:
            from .tools import BUILD, ROOT
            if BUILD == ROOT / "build":
                raise CavettaError(a.cell[0] if a.cell else "-", a.command, "cavetta",
                                   "other knobs than the library's need their own folder: set CAVETTA_BUILD")
        if a.command == "cells":
            print(" ".join(topology.library_data()["cells"]))
        elif a.command == "report":
            from . import parasitics
            cells = a.cell or topology.library_data()["cells"]
            report.slice_report(cells)
            parasitics.write(cells)
        elif a.command == "compare":
            from . import compare
            compare.write(a.cell)
        elif a.command == "block":
            from . import block
            block.run_block()
        elif a.command == "optimise":
            from . import optimise
            for name in a.cell or topology.library_data()["cells"]:
                optimise.optimise(name, a.grid and name in optimise.settings()["grid_cells"], a.workers)
        elif a.command == "optimise-report":
            from . import optimise, optimise_report
            cells = a.cell or topology.library_data()["cells"]
            if a.apply:
                optimise.apply(cells)
            optimise_report.write(cells)
        elif a.command == "margin":
            from . import margin
            return margin.main(a.test, a.cell, a.s, a.reduced, a.workers)
        elif a.command == "unmet":
            from . import unmet
            print(unmet.write(), end="")
        elif a.command == "release":
            from . import unmet
            return unmet.release(a.unmet or unmet.UNMET)
        elif a.command == "layout-digests":
            from .layout import digest
            digest.write(topology.library_data()["cells"])
        elif a.command == "views":
            release.write_library(a.cell or topology.library_data()["cells"])
        for name in a.cell if a.command in PER_CELL else []:
            if a.command == "cell":
                import json
                flow.run_cell(name, json.loads(a.knobs) if a.knobs else None)
            elif a.command == "char":
                characterise.run_cell(name)
            elif a.command == "drc":
                res = {**{f"magic {k}": v for k, v in drc.magic_drc(name, a.gds).items()},
                       **{f"klayout {k}": v for k, v in drc.klayout_drc(name, a.gds).items()}}
                for k, (n, text) in res.items():
                    print(f"{name} {k}: {n} errors" + (f"\n{text}" if n else ""))
                if any(n for n, _ in res.values()):
                    return 1
            elif a.command == "extract":
                print(extract.extract(name, a.gds))
            elif a.command == "lvs":
                layout_net = extract.extract(name, a.gds)["lvs"]
                ok, summary = lvs.lvs(name, layout_net)
                print(summary)
                if not ok:
                    return 1
            elif a.command == "sim":
                netlists = {c: a.netlist for c in sim.CORNERS} if a.netlist else extract.extract(name, a.gds)["rc"]
                sim.main_sim(name, netlists)
    except CavettaError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
