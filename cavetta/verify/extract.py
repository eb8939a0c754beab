"""Magic extraction of one cell: an LVS netlist, and per corner an R+C netlist extracted with
the Magic style R19 pairs with that corner (data/signoff.yaml), each capacitance once.

Magic's `extresist` puts the whole capacitance of a resisted net, couplings included, on its
sub-nodes as capacitance to the substrate, and `ext2spice` then writes the couplings between
port nets again, while couplings to internal nets are lost as couplings: Z of dmn_nand2_kj
carries 1.957 fF in the extresist netlist as written, 1.181 fF C-only, and its X-Z coupling 0
against 0.241 fF (`parasitics` on work/rcraw_tt.spice and work/c_tt.spice of `make library`
at 02b0a4a). So each style is
extracted twice in one Magic session, C-only (no R, cthresh 0: Magic's own per-net totals,
each capacitor once) and with extresist (the resistor network), and `single_caps` keeps the
resistors and devices of the second and the capacitors of the first: a net's capacitance to
the substrate is spread over its sub-nodes in proportion to extresist's sub-node
capacitances (where the net's geometry lies), each coupling is one capacitor between one
node of each net (the net's port node, else its largest sub-node). `c_only` runs the same
session up to the C-only netlist on another GDS's cell (the kit cells of reports/parasitics.md)."""
import re
import shutil
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor

import gdstk

from cavetta import sim
from cavetta.tools import BUILD, check_root, CavettaError, atomic_path
from cavetta.verify.drc import cell_gds, run_magic

RAILS = ("VPWR", "VGND", "VPB", "VNB")
PIN_LAYERS = {(67, 5), (68, 5), (69, 5), (64, 5), (64, 59)}
STYLES = {k: c["extract_style"] for k, c in sim.SIGNOFF["corners"].items()}   # R19
NOMINAL = next(iter(STYLES))     # the corner whose extraction also gives the LVS netlist

MAGIC_SESSION = r"""
if {[catch {
    gds read in.gds
    if {[lsearch -exact [cellname list allcells] %(cell)s] < 0} {error "no cell %(cell)s in in.gds"}
    load %(cell)s
    flatten %(cell)s_flat
    load %(cell)s_flat
    select top cell
    port makeall
    extract style %(style)s
    extract all
%(netlists)s} err]} {
    puts "CAVETTA_ERROR $err"
}
quit -noprompt
"""
LVS_NETLIST = """    ext2spice lvs
    ext2spice -o lvs.spice
"""
C_NETLIST = """    ext2spice cthresh 0
    ext2spice -o c.spice
"""
RC_NETLIST = """    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice rthresh 0
    ext2spice -o rc.spice
"""


def magic_script(cell, corner, netlists):
    """One Magic session: `cell` of in.gds flattened, extracted in `corner`'s style, then the
    `netlists` steps in order (each sets the ext2spice options of those after it)."""
    return MAGIC_SESSION % {"cell": cell, "style": STYLES[corner], "netlists": "".join(netlists)}


def rc_path(cell, corner, root=None):
    """The R+C netlist of `cell` for `corner` (extracted with that corner's style)."""
    return (root or BUILD) / "ext" / cell / f"{cell}_rc_{corner}.spice"


def rc_paths(cell, root=None):
    """{corner: R+C netlist} of `cell`, every corner of data/signoff.yaml."""
    return {c: rc_path(cell, c, root) for c in STYLES}


def pin_names(cell, gds):
    """Names of the pin labels (li1, met1, met2, nwell, pwell text) of the top cell."""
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


def _fix(cell, text, pins, what):
    """`text` with its flattened subckt renamed to `cell` and its ports reordered; checks
    pins and devices."""
    heads = re.findall(r"^\.subckt\s+(\S+)(.*)$", text, re.M)
    if len(heads) != 1 or not re.search(r"^X\S*\s.*sky130_fd_pr__", text, re.M):
        raise CavettaError(cell, "extract", "magic", f"{what}: expected one subckt with devices")
    ports = heads[0][1].split()
    if missing := pins - set(ports):
        raise CavettaError(cell, "extract", "magic", f"{what}: pins not extracted as ports: {sorted(missing)}")
    return re.sub(r"^\.subckt\s.*$", f".subckt {cell} {' '.join(port_order(cell, ports))}",
                  text, count=1, flags=re.M)


def capacitors(text):
    """(node, node, fF) of every capacitor line of a Magic netlist (comments dropped)."""
    out = []
    for line in text.splitlines():
        f = line.split("**")[0].split()
        if len(f) >= 4 and re.fullmatch(r"C\d+", f[0]):
            v = f[3]
            out.append((f[1], f[2], float(v[:-1]) if v.endswith("f") else float(v) * 1e15))
    return out


def net_of(node):
    """The net of an extresist node (Z.n1, a_263_74.t0) or of a C-only node (a_263_74#)."""
    return re.sub(r"\.[nt]\d+$", "", node).removesuffix("#")


def ports(text):
    """The ports of the one subckt of a Magic netlist."""
    return re.search(r"^\.subckt\s+\S+(.*)$", text, re.M).group(1).split()


def parasitics(cell, text, output, inputs):
    """Capacitances (fF, to 0.1 aF) in `cell`'s netlist `text`, whose capacitors are each
    written once (a C-only netlist, or an R+C netlist of `extract`); a net's is the sum of the
    capacitors with one end on one of its nodes. "output": the net `output`'s; "gate": that of
    the gate net of the devices whose drain or source is `output` (the output stage's input);
    "coupling": the capacitors between those two nets (in both totals too); "inputs": {pin: fF}
    of each of `inputs`."""
    devs = [[net_of(n) for n in l.split()[1:4]] for l in text.splitlines() if re.match(r"X\S*\s", l)]
    gates = {g for d, g, s in devs if output in (d, s)}
    if len(gates) != 1:
        raise CavettaError(cell, "extract", "-", f"gate nets of the devices on {output}: {sorted(gates)}, expected one")
    gate = gates.pop()
    caps = [(net_of(a), net_of(b), c) for a, b, c in capacitors(text)]

    def total(net):
        return round(sum(c for a, b, c in caps if net in (a, b)), 4)
    return {"output": total(output), "gate": total(gate),
            "coupling": round(sum(c for a, b, c in caps if {a, b} == {output, gate}), 4),
            "inputs": {p: total(p) for p in inputs}}


def net_caps(cell, root=None):
    """{"X", "Z", "XZ", "inputs": {pin: fF}} of the tt R+C netlist (`parasitics`): X is the gate
    net of the output inverter (the dynamic node), XZ its coupling to Z; the inputs are the
    signal pins but CLK."""
    text = rc_path(cell, "tt", root).read_text()
    p = parasitics(cell, text, "Z", [q for q in ports(text) if q not in (*RAILS, "Z", "CLK")])
    return {"X": p["gate"], "Z": p["output"], "XZ": p["coupling"], "inputs": p["inputs"]}


def substrate(raw_caps):
    """The node extresist hangs its sub-node capacitances on (the substrate, VNB)."""
    ends = Counter(b if net_of(a) != a else a for a, b, _ in raw_caps if (net_of(a) != a) != (net_of(b) != b))
    if not ends:
        raise CavettaError("-", "extract", "magic", "no sub-node capacitance in the R+C netlist")
    return ends.most_common(1)[0][0]


def single_caps(rc_text, c_text):
    """The extresist netlist `rc_text` with its capacitors replaced by those of the C-only
    netlist `c_text` (module docstring): every capacitor once, per net the C-only total."""
    raw = capacitors(rc_text)
    sub = substrate(raw)
    weight = defaultdict(float)            # node -> its extresist capacitance to the substrate
    nodes = defaultdict(set)               # net -> its nodes in the R+C netlist
    for line in rc_text.splitlines():
        f = line.split()
        if f and f[0][0] in "RX":
            for n in f[1:3] if f[0][0] == "R" else f[1:5]:
                nodes[net_of(n)].add(n)
    for a, b, c in raw:
        for n, other in ((a, b), (b, a)):
            nodes[net_of(n)].add(n)
            if other == sub:
                weight[n] += c

    def anchor(net, name):
        own = nodes.get(net)
        if not own:
            return name                        # a net without devices or resistors
        return net if net in own else max(sorted(own), key=lambda n: weight[n])

    caps = []
    for a, b, c in capacitors(c_text):
        if c == 0:
            continue
        if sub in (a, b):
            n = b if a == sub else a
            own = sorted(nodes.get(net_of(n), ()))
            total = sum(weight[k] for k in own)
            if total > 0:
                caps += [(k, sub, c * weight[k] / total) for k in own if weight[k] > 0]
                continue
            caps.append((anchor(net_of(n), n), sub, c))
        else:
            caps.append((anchor(net_of(a), a), anchor(net_of(b), b), c))
    if missing := {net_of(a) for a, b, _ in raw} - {net_of(n) for a, b, _ in caps for n in (a, b)} - {net_of(sub)}:
        raise CavettaError("-", "extract", "magic", f"nets of the R+C netlist absent from the C-only one: {sorted(missing)}")
    body = [l for l in rc_text.splitlines() if not re.match(r"C\d+\s", l)]
    end = max(i for i, l in enumerate(body) if l.strip().lower() == ".ends")
    lines = [f"C{k} {a} {b} {c:.6g}f" for k, (a, b, c) in enumerate(sorted(caps))]
    return "\n".join(body[:end] + lines + body[end:]) + "\n"


def _extract_corner(cell, gds, root, corner, pins):
    """One Magic session in `corner`'s style; writes the R+C netlist (and, for the nominal
    corner, the LVS netlist) under <root>/ext/<cell>."""
    out = root / "ext" / cell
    work = out / "work"
    script = magic_script(cell, corner, (LVS_NETLIST, C_NETLIST, RC_NETLIST))
    with atomic_path(work / f"lvs_{corner}.spice") as lvs, atomic_path(work / f"c_{corner}.spice") as c, \
            atomic_path(work / f"rcraw_{corner}.spice") as rc:
        # file names relative to Magic's folder: the same script wherever the build lies
        run_magic(cell, "extract", script, work / f"extract_{corner}.tcl", inputs={"in.gds": gds},
                  outputs={"lvs.spice": lvs, "c.spice": c, "rc.spice": rc})
        texts = {k: p.read_text() if p.is_file() else "" for k, p in (("lvs", lvs), ("c", c), ("rc", rc))}
    fixed = {k: _fix(cell, t, pins, f"{k} netlist ({STYLES[corner]})") for k, t in texts.items()}
    with atomic_path(rc_path(cell, corner, root)) as tmp:
        tmp.write_text(single_caps(fixed["rc"], fixed["c"]))
    if corner == NOMINAL:
        with atomic_path(out / f"{cell}.spice") as tmp:
            tmp.write_text(fixed["lvs"])


def c_only_script(cell, corner):
    """The Magic session of `c_only`: the cells' own (`extract`) up to their C-only netlist."""
    return magic_script(cell, corner, (LVS_NETLIST, C_NETLIST))


def c_only(cell, gds, corner, folder):
    """Write <folder>/<cell>_c_<corner>.spice, the C-only netlist (each capacitor once) of
    `cell` in `gds` in `corner`'s style, written as the cells' own; return its path."""
    path = folder / f"{cell}_c_{corner}.spice"
    with atomic_path(path) as c:
        run_magic(cell, "extract", c_only_script(cell, corner), folder / f"extract_{corner}.tcl",
                  inputs={"in.gds": gds}, outputs={"c.spice": c})
        c.write_text(_fix(cell, c.read_text(), pin_names(cell, gds), f"C-only netlist ({STYLES[corner]})"))
    return path


def extract(cell, gds=None, root=None):
    """Write <root>/ext/<cell>/<cell>.spice (LVS) and <cell>_rc_<corner>.spice per corner
    (R+C, one Magic session per corner, in parallel); return {"lvs": path, "rc": {corner: path}}.
    `root`: build/ for the cell's own GDS, else beside `gds` (tools.check_root)."""
    gds = cell_gds(cell, gds)
    root = root or check_root(cell, gds)
    out = root / "ext" / cell
    shutil.rmtree(out / "work", ignore_errors=True)
    (out / "work").mkdir(parents=True)
    pins = pin_names(cell, gds)
    with ThreadPoolExecutor(len(STYLES)) as pool:
        list(pool.map(lambda c: _extract_corner(cell, gds, root, c, pins), STYLES))
    paths = {"lvs": out / f"{cell}.spice", "rc": rc_paths(cell, root)}
    for stale in set(out.glob("*.spice")) - {paths["lvs"], *paths["rc"].values()}:
        stale.unlink()            # a netlist of an earlier build's naming (a corner no longer built)
    return paths
