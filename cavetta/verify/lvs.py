"""Netgen LVS of the extracted layout netlist against the schematic CDL, and the order of the
two `.subckt` lines' ports: netgen matches top-cell pins by name, but a cell's netlist is
instantiated by position wherever SPICE or CDL is read (the benches' Xdut among them), so a
subcircuit whose pins are in another order connects A where B is meant."""
import re
from pathlib import Path

from cavetta.tools import BUILD, CavettaError, pdk_root, run

MATCH = re.compile(r"Final result:\s*Circuits match uniquely\.")
FAILS = ("Property errors were found", "Netlists do not match", "failed pin matching", "port errors")
KEYS = re.compile(r"Final result|Property errors|Netlists|Mismatch|no matching|altered to match|delta=")


def subckt_ports(cell, path):
    """The ports of the one `.subckt cell` line of netlist `path` (SPICE or CDL: `+` continuation
    lines joined, parameters `k=v` dropped); an error if the file has none or several."""
    text = re.sub(r"\n[ \t]*\+", " ", Path(path).read_text())
    heads = [l.split()[2:] for l in text.splitlines()
             if l[:7].lower() == ".subckt" and len(l.split()) > 1 and l.split()[1].lower() == cell.lower()]
    if len(heads) != 1:
        raise CavettaError(cell, "lvs", "-", f"{len(heads)} '.subckt {cell}' lines in {path}, expected one")
    return [p for p in heads[0] if "=" not in p]


def port_order(cell, layout_netlist, schematic_cdl):
    """None if both netlists' `.subckt cell` lines list the same ports in the same order (SPICE
    names are case-insensitive), else what differs."""
    lay, sch = subckt_ports(cell, layout_netlist), subckt_ports(cell, schematic_cdl)
    if [p.lower() for p in lay] == [p.lower() for p in sch]:
        return None
    return f"port order differs: layout .subckt {cell} {' '.join(lay)}; schematic {' '.join(sch)}"


def lvs(cell, layout_netlist=None, schematic_cdl=None):
    """Compare top cells `cell` of both netlists, devices and nets by netgen and the `.subckt`
    port order by `port_order`; return (ok, summary). Report in build/lvs/<cell>/
    for the library's own two netlists, else in an lvs/ folder beside the one that is not the
    library's (the layout netlist if neither is): a damaged copy never replaces the library's
    report."""
    lay = Path(layout_netlist or BUILD / "ext" / cell / f"{cell}.spice").resolve()
    sch = Path(schematic_cdl or BUILD / "cdl" / f"{cell}.cdl").resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise CavettaError(cell, "lvs", "netgen", f"no netlist at {p}")
    if lay == sch:  # netgen cannot read one file as both circuits
        raise CavettaError(cell, "lvs", "netgen", f"layout and schematic are the same file {lay}")
    own_lay = lay == (BUILD / "ext" / cell / f"{cell}.spice").resolve()
    own_sch = sch == (BUILD / "cdl" / f"{cell}.cdl").resolve()
    folder = BUILD / "lvs" / cell if own_lay and own_sch else (sch if own_lay else lay).parent / "lvs"
    report = folder / f"{cell}.lvs.out"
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
    order = port_order(cell, lay, sch)
    ok = top_ok and bool(MATCH.search(text)) and not any(f in text for f in FAILS) and order is None
    lines = [l.strip() for l in text.splitlines() if KEYS.search(l)][-12:]
    if not top_ok:
        lines.append(f"top cell {cell} was not compared (last: {tops[-1:]})")
    if order:
        lines.append(order)
    return ok, "\n".join(dict.fromkeys(lines)) + f"\nreport: {report}"
