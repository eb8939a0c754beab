"""Netgen LVS of the extracted layout netlist against the schematic CDL."""
import re
from pathlib import Path

from cavetta.tools import BUILD, CavettaError, pdk_root, run

MATCH = re.compile(r"Final result:\s*Circuits match uniquely\.")
FAILS = ("Property errors were found", "Netlists do not match", "failed pin matching", "port errors")
KEYS = re.compile(r"Final result|Property errors|Netlists|Mismatch|no matching|altered to match")


def lvs(cell, layout_netlist=None, schematic_cdl=None):
    """Compare top cells `cell` of both netlists; return (ok, summary). Report in build/lvs/<cell>/
    for the library's own netlist, else in an lvs/ folder beside the layout netlist (a damaged
    copy never replaces the library's report)."""
    lay = Path(layout_netlist or BUILD / "ext" / cell / f"{cell}.spice").resolve()
    sch = Path(schematic_cdl or BUILD / "cdl" / f"{cell}.cdl").resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise CavettaError(cell, "lvs", "netgen", f"no netlist at {p}")
    if lay == sch:  # netgen cannot read one file as both circuits
        raise CavettaError(cell, "lvs", "netgen", f"layout and schematic are the same file {lay}")
    own = lay == (BUILD / "ext" / cell / f"{cell}.spice").resolve()
    report = (BUILD / "lvs" / cell if own else lay.parent / "lvs") / f"{cell}.lvs.out"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    proc = run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}",
                str(pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"), str(report)],
               cell, "lvs", "netgen", cwd=report.parent)
    if not report.is_file():  # netgen exits 0 even when it could not read a netlist or cell
        raise CavettaError(cell, "lvs", "netgen", "no report: "
                           + " | ".join(proc.stdout.strip().splitlines()[-4:]))
    text = report.read_text()
    # the summary table truncates long names; this line carries the full ones
    tops = re.findall(r"^Device classes (\S+) and (\S+) are", text, re.M)
    top_ok = bool(tops) and tops[-1] == (cell, cell)
    ok = top_ok and bool(MATCH.search(text)) and not any(f in text for f in FAILS)
    lines = [l.strip() for l in text.splitlines() if KEYS.search(l)]
    if not top_ok:
        lines.append(f"top cell {cell} was not compared (last: {tops[-1:]})")
    return ok, "\n".join(dict.fromkeys(lines[-12:])) + f"\nreport: {report}"
