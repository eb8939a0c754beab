"""lib/: merged LEF, Liberty per corner, Verilog models, CDL schematics and datasheets,
all regenerated from build/ (written atomically, byte-identical on a rebuild)."""
import json

from .. import sim, topology, verilog
from ..layout import GDS_TIME
from ..tools import BUILD, ROOT, CavettaError, atomic_path, write_atomic
from . import lef, liberty

LIB = ROOT / "lib"


def load(cells):
    chars, results = {}, {}
    for c in cells:
        for kind, store in (("char", chars), ("results", results)):
            path = BUILD / kind / f"{c}.json"
            if not path.is_file():
                raise CavettaError(c, "views", "cavetta", f"missing {path}: build the cell first")
            store[c] = json.loads(path.read_text())
    return chars, results


def datasheet(name, char, res):
    cell = topology.build(name)
    k = {key: v for key, v in cell.knobs.items() if key in ("s", "r", "t")}
    out = [f"# {name}", "", f"Footed domino {cell.function} with {'jam-latch' if cell.keeper == 'kj' else 'CDL'} keeper.",
           f"Z = CLK & {verilog.expression(cell.network)} (precharge while CLK is low; monotonic while high).", "",
           f"- Pins: inputs {', '.join(cell.inputs)}; clock CLK; output Z; VPWR, VGND, VPB, VNB",
           f"- Area: {char['tt']['area_um2']} um2 ({res['width_sites']} sites of 0.48 um x 3.33 um)",
           f"- Knobs: " + ", ".join(f"{a} = {b}" for a, b in k.items()), "",
           "| device | model | W (um) | L (um) |", "|---|---|---|---|"]
    out += [f"| {n} | {m} | {w} | {l} |" for n, m, w, l in res["devices"]]
    out += ["", "| corner | CLK cap (fF) | CLK->Z rise @5 fF (ps) | CLK->Z fall @5 fF (ps) | energy/cycle, Z toggling, 5 fF (fJ) | leakage (nW) |",
            "|---|---|---|---|---|---|"]
    for c in sim.CORNERS:
        s = res["sim"][c]
        out.append(f"| {c} | {char[c]['clk_cap_pf'] * 1e3:.3f} | {s['eval_rise_ps']} | {s['pre_fall_ps']} | "
                   f"{s['energy_fj']} | {char[c]['leakage_nw']:.3f} |")
    out += ["", "Noise margin and hysteresis: not yet measured (margin tests pending).", ""]
    return "\n".join(out)


def merged_gds(cells, path):
    """One GDS with every cell (for ADDITIONAL_GDS of a block); build output, not lib/."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        for cell in gdstk.read_gds(str(BUILD / "gds" / f"{c}.gds")).cells:
            lib.add(cell)
    with atomic_path(path) as tmp:
        lib.write_gds(str(tmp), timestamp=GDS_TIME)


def write_library(cells):
    chars, results = load(cells)
    macros = []
    for c in cells:
        path = BUILD / "lef" / f"{c}.lef"
        macros.append(path.read_text())
    write_atomic(LIB / "cavetta.lef", lef.library(macros))
    for corner, lib_name in liberty.LIB_NAMES.items():
        write_atomic(LIB / f"{lib_name}.lib", liberty.library(corner, chars))
    write_atomic(LIB / "cavetta.v", "".join(verilog.model(topology.build(c)) for c in cells))
    write_atomic(LIB / "cavetta.cdl", "".join(topology.cdl(topology.build(c)) for c in cells))
    for c in cells:
        write_atomic(LIB / "datasheets" / f"{c}.md", datasheet(c, chars[c], results[c]))
    merged_gds(cells, BUILD / "gds" / "cavetta.gds")
