"""DRC of a cell in placement contexts (taps, mirrored array), with Magic and KLayout."""
import fcntl
import hashlib
import re
import shutil
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import gdstk

from cavetta.tools import BUILD, check_root, CavettaError, atomic_path, flow_home, pdk_root, require_tool, run

ROW_H = 3.33
SITE = 0.48
KIT = "sky130_fd_sc_hs__"
TAP, LEFT, RIGHT = KIT + "tapvpwrvgnd_1", KIT + "inv_1", KIT + "nand2_1"


def cell_gds(cell, gds=None):
    path = Path(gds) if gds else BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        raise CavettaError(cell, "drc", "gdstk", f"no GDS at {path}")
    return path.resolve()


def _width(cell):
    """Cell width from its prBoundary (236/0), else from its met1 rails."""
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=236, datatype=0)]
    boxes = boxes or [p.bounding_box() for p in cell.get_polygons(layer=68, datatype=20)]
    if not boxes:
        raise CavettaError(cell.name, "drc", "gdstk", "no prBoundary and no met1 to size the cell")
    w = max(b[1][0] for b in boxes)
    if abs(w / SITE - round(w / SITE)) > 1e-6:
        raise CavettaError(cell.name, "drc", "gdstk", f"width {w} is not a multiple of {SITE}")
    return round(w / SITE) * SITE


def build_contexts(cell, gds=None):
    """Write build/drc/<cell>/{taps,array}.gds (flat) around the cell; return {context: path}."""
    src = gdstk.read_gds(str(cell_gds(cell, gds)))
    tops = {c.name: c for c in src.cells}
    if cell not in tops:
        raise CavettaError(cell, "drc", "gdstk", f"no top cell '{cell}' in GDS")
    kit = {c.name: c for c in gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds")).cells}
    parts = {n: kit[n] for n in (TAP, LEFT, RIGHT)}
    parts[cell] = tops[cell]  # ours wins if it shares a kit name
    widths = {n: _width(c) for n, c in parts.items()}

    def row(top, names, y, mirror):
        x = 0.0
        for n in names:
            top.add(gdstk.Reference(parts[n], (x, y), x_reflection=mirror))
            x += widths[n]

    rows = {"taps": [[TAP, cell, TAP]],
            "array": [[TAP, LEFT, cell, cell, RIGHT, TAP]] * 2}
    out = {}
    for ctx, names in rows.items():
        top = gdstk.Cell(f"{cell}_{ctx}")
        for i, r in enumerate(names):  # odd rows mirrored about their lower rail
            row(top, r, ROW_H * (i + (i % 2)), bool(i % 2))
        top.flatten()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(top)
        path = check_root(cell, cell_gds(cell, gds)) / "drc" / cell / f"{ctx}.gds"
        with atomic_path(path) as tmp:
            lib.write_gds(str(tmp))
        out[ctx] = path
    return out


def _contexts(cell, gds):
    """{context: (gds, top cell)}. The tapless cell alone is not checked: it lacks taps by design."""
    return {k: (p, f"{cell}_{k}") for k, p in build_contexts(cell, gds).items()}


def _parallel(fn, ctx):
    with ThreadPoolExecutor(len(ctx)) as ex:
        futures = {k: ex.submit(fn, k, *v) for k, v in ctx.items()}
        return {k: f.result() for k, f in futures.items()}


MAGIC_DRC = r"""
if {[catch {
    drc style drc(full)
    gds read %(gds)s
    if {[lsearch -exact [cellname list allcells] %(top)s] < 0} {error "no cell %(top)s in %(gds)s"}
    load %(top)s
    flatten %(top)s_flat
    load %(top)s_flat
    select top cell
    drc check
    drc catchup
    set um [cif scale out]
    puts "CAVETTA_COUNT [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        set b [lindex $boxes 0]
        puts [format "CAVETTA_WHY %%s: %%d boxes, first at (%%.3f, %%.3f) um" $why [llength $boxes] \
            [expr {[lindex $b 0] * $um}] [expr {[lindex $b 1] * $um}]]
        foreach b $boxes {
            puts [format "CAVETTA_BOX %%.3f %%.3f %%.3f %%.3f %%s" [expr {[lindex $b 0] * $um}] \
                [expr {[lindex $b 1] * $um}] [expr {[lindex $b 2] * $um}] [expr {[lindex $b 3] * $um}] $why]
        }
    }
    puts "CAVETTA_DONE"
} err]} {
    puts "CAVETTA_ERROR $err"
}
quit -noprompt
"""


def magic_rc():
    return pdk_root() / "libs.tech/magic/sky130A.magicrc"


MAGIC_RUNS = Path("/tmp/cavetta-magic")   # fixed by value: neither TMPDIR nor the checkout's path


@contextmanager
def magic_folder(script, inputs):
    """A fresh folder named by the digest of the script and its inputs: the same inputs run
    in a folder of the same name on any machine, different ones never share it (a lock
    waits for an identical run that is still going)."""
    digest = hashlib.sha256(script.encode())
    for name, src in sorted(inputs.items()):
        digest.update(name.encode() + Path(src).read_bytes())
    d = MAGIC_RUNS / digest.hexdigest()[:16]
    MAGIC_RUNS.mkdir(exist_ok=True)
    with open(f"{d}.lock", "w") as lock:      # left behind, empty: removing it would race
        fcntl.flock(lock, fcntl.LOCK_EX)
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir()
        try:
            yield d
        finally:
            shutil.rmtree(d, ignore_errors=True)


def run_magic(cell, stage, script, path, inputs=None, outputs=None):
    """Run a Magic Tcl script (kept at `path`) in batch; return stdout, raise on a Tcl error.
    Magic's hash tables follow addresses, and the order in which extraction sums parasitics
    changes the last printed digit; so Magic runs without address randomisation (setarch -R),
    in the fixed tool environment (tools.tool_env, HOME the run folder), in a folder whose
    name follows from its inputs alone (magic_folder), with the script as run.tcl and
    `inputs` ({name: file}) copied in under their names: the same inputs give the same
    addresses wherever the build lies and whoever runs it. `outputs` ({name: file}) are
    copied out of the folder."""
    path.write_text(script)
    require_tool("magic", cell, stage)
    with magic_folder(script, inputs or {}) as d:
        shutil.copy(path, d / "run.tcl")
        for name, src in (inputs or {}).items():
            shutil.copy(src, d / name)
        proc = run(["setarch", "-R", shutil.which("magic"), "-dnull", "-noconsole", "-rcfile", str(magic_rc()), "run.tcl"],
                   cell, stage, "magic", cwd=d)
        for name, dst in (outputs or {}).items():
            if Path(d, name).is_file():
                shutil.copy(Path(d, name), dst)
    errors = [l[14:] for l in proc.stdout.splitlines() if l.startswith("CAVETTA_ERROR ")]
    if errors:
        raise CavettaError(cell, stage, "magic", errors[0])
    return proc.stdout


def magic_report(cell, ctx, path, top):
    """Magic drc(full) of `top` in the GDS at `path`, flattened: its error count (`drc listall
    count total`), the summary (one line per rule) and every error box [(x0, y0, x1, y1, rule)]
    in um. An output without the count, the end of the list, or boxes where it counts errors
    (or none where it counts none) raises."""
    out = run_magic(cell, "drc", MAGIC_DRC % {"gds": path, "top": top},
                    Path(path).parent / f"{ctx}_magic.tcl")
    counts = re.findall(r"^CAVETTA_COUNT (\d+)\s*$", out, re.M)
    whys = re.findall(r"^CAVETTA_WHY (.*)$", out, re.M)
    boxes = [(*map(float, box), why) for *box, why in
             re.findall(r"^CAVETTA_BOX (\S+) (\S+) (\S+) (\S+) (.*)$", out, re.M)]
    if len(counts) != 1 or "CAVETTA_DONE" not in out or len({int(counts[0]) == 0, not whys, not boxes}) != 1:
        raise CavettaError(cell, "drc", "magic", f"{ctx}: no readable error count and list in output")
    return int(counts[0]), "\n".join(whys), boxes


def magic_count(cell, ctx, path, top):
    """Magic drc(full) error count and summary of `top` in the GDS at `path`."""
    return magic_report(cell, ctx, path, top)[:2]


def magic_drc(cell, gds=None):
    """Magic drc(full) on the flattened cell and contexts: {context: (count, text)}."""
    return _parallel(lambda ctx, path, top: magic_count(cell, ctx, path, top), _contexts(cell, gds))


def klayout_items(cell, ctx, path, top):
    """KLayout sky130A_mr.drc (feol, beol, offgrid) of `top` in the GDS at `path`: its
    report's items [(rule, multiplicity, value text)]; a report that does not read raises."""
    deck = pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"
    report = Path(path).parent / f"{ctx}.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"top_cell={top}",
         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
         "-rd", "thr=2"], cell, "drc", "klayout", cwd=report.parent / f"{ctx}_klayout")
    try:
        items = ET.parse(report).getroot().find("items")
        if items is None:
            raise ET.ParseError("no <items>")
    except (OSError, ET.ParseError) as e:
        raise CavettaError(cell, "drc", "klayout", f"{ctx}: unreadable report {report}: {e}")
    return [(it.findtext("category").strip("'"), int(it.findtext("multiplicity") or 1), it.findtext("values/value"))
            for it in items.iter("item")]


def klayout_count(cell, ctx, path, top):
    """KLayout sky130A_mr.drc (feol, beol, offgrid) error count and summary of `top`."""
    items = klayout_items(cell, ctx, path, top)
    return sum(n for _, n, _ in items), "\n".join(f"{rule}: {value}" for rule, _, value in items[:10])


def klayout_drc(cell, gds=None):
    """KLayout sky130A_mr.drc (feol, beol, offgrid) on the cell and contexts: {context: (count, text)}."""
    return _parallel(lambda ctx, path, top: klayout_count(cell, ctx, path, top), _contexts(cell, gds))
