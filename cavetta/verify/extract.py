"""Magic extraction: an LVS netlist and an R+C parasitic netlist of one cell."""
import re
import shutil

import gdstk

from cavetta.tools import BUILD, check_root, CavettaError, atomic_path
from cavetta.verify.drc import cell_gds, run_magic

RAILS = ("VPWR", "VGND", "VPB", "VNB")
PIN_LAYERS = {(67, 5), (68, 5), (64, 5), (64, 59)}

MAGIC_EXT = r"""
if {[catch {
    gds read %(gds)s
    if {[lsearch -exact [cellname list allcells] %(cell)s] < 0} {error "no cell %(cell)s in %(gds)s"}
    load %(cell)s
    flatten %(flat)s
    load %(flat)s
    select top cell
    port makeall
    extract all
    ext2spice lvs
    ext2spice -o %(lvs)s
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o %(rc)s
} err]} {
    puts "CAVETTA_ERROR $err"
}
quit -noprompt
"""


def pin_names(cell, gds):
    """Names of the pin labels (li1, met1, nwell, pwell text) of the top cell."""
    top = next((c for c in gdstk.read_gds(str(gds)).cells if c.name == cell), None)
    if top is None:
        raise CavettaError(cell, "extract", "gdstk", f"no top cell '{cell}' in {gds}")
    return {l.text for l in top.get_labels() if (l.layer, l.texttype) in PIN_LAYERS}


def port_order(cell, ports):
    """Schematic pin order if build/cdl/<cell>.cdl names the same pins, else signals then rails."""
    cdl = BUILD / "cdl" / f"{cell}.cdl"
    if cdl.is_file():
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", cdl.read_text(), re.M | re.I)
        if m and set(m.group(1).split()) == set(ports):
            return m.group(1).split()
    return sorted(p for p in ports if p not in RAILS) + [r for r in RAILS if r in ports]


def _fix(cell, path, pins):
    """Rename the flattened subckt to `cell`, reorder its ports, check pins and devices."""
    text = path.read_text() if path.is_file() else ""
    heads = re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.M)
    if len(heads) != 1 or not re.search(r"^X\S*\s.*sky130_fd_pr__", text, re.M):
        raise CavettaError(cell, "extract", "magic", f"{path.name}: expected one subckt with devices")
    ports = heads[0][1].split()
    if missing := pins - set(ports):
        raise CavettaError(cell, "extract", "magic", f"pins not extracted as ports: {sorted(missing)}")
    text = re.sub(r"^\.subckt\s.*$", f".subckt {cell} {' '.join(port_order(cell, ports))}",
                  text, count=1, flags=re.M)
    path.write_text(canonical_caps(text))


def canonical_caps(text):
    """Magic writes coupling capacitors in hash order; sort and renumber them so that a
    rebuild gives the same netlist (and ngspice the same numbers to the last digit)."""
    lines = text.splitlines()
    idx = [i for i, l in enumerate(lines) if re.match(r"C\d+\s", l)]
    caps = sorted(lines[i].split(None, 1)[1] for i in idx)
    for k, (i, body) in enumerate(zip(idx, caps)):
        lines[i] = f"C{k} {body}"
    return "\n".join(lines) + "\n"


def extract(cell, gds=None):
    """Write build/ext/<cell>/<cell>.spice (LVS) and <cell>_rc.spice (R+C); return their paths."""
    gds = cell_gds(cell, gds)
    out = check_root(cell, gds) / "ext" / cell
    work = out / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    paths = {"lvs": out / f"{cell}.spice", "rc": out / f"{cell}_rc.spice"}
    pins = pin_names(cell, gds)
    with atomic_path(paths["lvs"]) as lvs, atomic_path(paths["rc"]) as rc:
        # file names relative to Magic's folder: the same script wherever the build lies
        run_magic(cell, "extract", MAGIC_EXT % {"gds": "in.gds", "cell": cell, "flat": f"{cell}_flat",
                                                "lvs": "lvs.spice", "rc": "rc.spice"}, work / "extract.tcl",
                  inputs={"in.gds": gds}, outputs={"lvs.spice": lvs, "rc.spice": rc})
        _fix(cell, lvs, pins)
        _fix(cell, rc, pins)
    return paths
