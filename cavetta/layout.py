"""Layout: laygo2 templates and grids for a footed domino cell, a small channel router,
and GDS written with gdstk by walking the laygo2 design.

Floorplan of every cell (um, y up from VGND):
  nfet row: diff 0.37 .. 0.37+W, one contact per slot, li1 strip, met1 line L0
  gate pads: nfet gates at L_LO, pfet gates at L_HI, shared gates at L_LO
  pfet row: diff P_TOP-W .. P_TOP, li1 strips, met1 lines L4 / L5
Columns sit on the 0.48 um site grid; contacts ("slots") on site edges, gates between.
"""
import datetime
import heapq
import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import tech
from .topology import build

S = tech.SITE_WIDTH
N_BOT, N_WMAX = 0.37, tech.N_ROW_WMAX
P_TOP, P_WMAX = 2.96, tech.P_ROW_WMAX
L0, L_LO, L_HI, L4, L5 = 0.555, 1.185, 1.725, 2.145, 2.515
PAD_HALF = (tech.LICON / 2 + tech.LICON_POLY_ENC, tech.LICON / 2 + tech.LICON_POLY_ENC2)  # (licon.8, licon.8a)
LI_PAD_HALF_Y = tech.LICON / 2 + tech.LI_LICON_ENC2                                       # (li.5)
DIFF_EXT = tech.LICON / 2 + tech.LICON_DIFF_ENC                                           # (licon.5a)
N_LICON_Y = N_BOT + tech.LICON_DIFF_ENC2                                                  # (licon.5c)
P_LICON_TOPS = (P_TOP - tech.LICON_DIFF_ENC2, P_TOP - tech.LICON_DIFF_ENC2 - tech.LICON - tech.LICON_SPACE)
HVTP_TOP = tech.ROW_HEIGHT - tech.VT_LAYER_SPACE / 2                                      # (hvtp.2) vs mirrored row
SPACING = {"li1": tech.LI_SPACE, "met1": tech.M1_SPACE, "met2": tech.M2_SPACE,
           "mcon": tech.MCON_SPACE, "via": tech.VIA_SPACE, "poly": tech.POLY_SPACE}


class LayoutError(Exception):
    pass


def r3(v):
    return round(v, 3)


# --- placement: device chains --------------------------------------------------
def chains(devices, end_node):
    """All orderings of `devices` as one diffusion chain (neighbours share a node),
    oriented left->right, whose right end is `end_node`. Items: (device, left, right)."""
    out = []

    def rec(chain, rest):
        if not rest:
            if chain[-1][2] == end_node:
                out.append(list(chain))
            return
        for d in rest:
            for a, b in ((d.s, d.d), (d.d, d.s)):
                if chain and chain[-1][2] != a:
                    continue
                rec(chain + [(d, a, b)], [x for x in rest if x is not d])
    rec([], list(devices))
    return out


def split_chains(devices, end_node):
    """Chains, else the fewest islands (each a chain) separated by breaks."""
    c = chains(devices, end_node)
    if c or not devices:
        return [[x] for x in c] if c else [[]]
    for k in range(1, len(devices)):
        for first in itertools.combinations(devices, k):
            rest = [d for d in devices if d not in first]
            for tail in chains(rest, end_node):
                for node in {n for d in first for n in (d.s, d.d)}:
                    for head in chains(first, node):
                        return [[head, tail]]
    raise LayoutError("no diffusion chain")


@dataclass
class Column:
    n: tuple = None      # (device, left node, right node)
    p: tuple = None
    p_pass: str = None   # pfet diffusion passing through with no gate (node name)
    span: int = 1
    x0: float = 0.0      # left slot x

    @property
    def xc(self):
        return self.x0 + self.span * S / 2

    @property
    def x1(self):
        return self.x0 + self.span * S


def span_for(*devs):
    l = max([d.l for d in devs if d] + [tech.L_MIN])
    return max(1, math.ceil(r3((l + 2 * tech.LICON_GATE_SPACE + tech.LICON) / S)))   # (licon.11)


def placements(cell):
    """Candidate column orders, best first: keeper/evaluate part, CLK column, output
    inverter. Scored by width, then split (unshared) gates, then shared gates."""
    devs = {d.name: d for d in cell.devices}
    evals = [d for d in cell.devices if d.role == "eval"]
    keeps = [d for d in cell.devices if d.role == "keep"]
    found = []
    for n_chain in chains(evals, "F"):
        for p_islands in split_chains(keeps, "X"):
            p_tokens = []
            for i, island in enumerate(p_islands):
                if i:
                    p_tokens += [None, None]   # break: two columns without pfet (difftap.3)
                p_tokens += island
            width = max(len(n_chain), len(p_tokens) + 1 if p_tokens else 0)
            cols = [Column() for _ in range(width)]
            for i, t in enumerate(n_chain):
                cols[width - len(n_chain) + i].n = t
            for i, t in enumerate(p_tokens):
                cols[width - 1 - len(p_tokens) + i].p = t
            if p_tokens:
                cols[-1].p_pass = "X"          # keeps hvt keepers 2 gates from the precharge (hvtp.4)
            cols.append(Column(n=(devs["MNFOOT"], "F", "VGND"), p=(devs["MPPRE"], "X", "VPWR")))
            cols.append(Column(n=(devs["MNOUT"], "VGND", "Z"), p=(devs["MPOUT"], "VPWR", "Z")))
            shared = sum(1 for c in cols if c.n and c.p and c.n[0].g == c.p[0].g)
            routes = sum(1 for c in cols if c.n and c.p and c.n[0].g != c.p[0].g)
            key = tuple((c.n and (c.n[0].name, c.n[1]), c.p and (c.p[0].name, c.p[1])) for c in cols)
            found.append(((width, routes, -shared, key), cols))
    found.sort(key=lambda f: f[0])
    return [cols for _, cols in found]


def set_spans(cols, widen=()):
    """Column spans from gate lengths (one site more for columns in `widen`, which gives
    the router room) and x positions; returns new columns and the cell width."""
    out, x = [], S
    for i, c in enumerate(cols):
        span = span_for(c.n and c.n[0], c.p and c.p[0]) + (1 if i in widen else 0)
        out.append(Column(n=c.n, p=c.p, p_pass=c.p_pass, span=span, x0=x))
        x += span * S
    return out, r3(x + S)


# --- geometry -------------------------------------------------------------------
@dataclass
class Shapes:
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1, net)

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append((layer, r3(x0), r3(y0), r3(x1), r3(y1), net))

    def clashes(self, layer, x0, y0, x1, y1, net):
        s = SPACING.get(layer)
        for l, a0, b0, a1, b1, n in self.rects:
            if l != layer or n is None:
                continue
            gx = max(a0 - x1, x0 - a1)
            gy = max(b0 - y1, y0 - b1)
            if n != net and gx < s - 1e-6 and gy < s - 1e-6:
                return True
            if n == net and gx < -1e-6 and 1e-6 < gy < s - 1e-6:
                return True            # a notch between shapes of one net on adjacent lines
        return False


def gate_geometry(sh, col):
    """Poly gates and their contact pads; returns pad terminals (net, x, y, kind)."""
    pads = []
    x = col.xc
    n, p = col.n and col.n[0], col.p and col.p[0]
    hx, hy = PAD_HALF

    def pad(net, y, kind):
        sh.add("poly", x - hx, y - hy, x + hx, y + hy, net)
        sh.add("licon1", x - tech.LICON / 2, y - tech.LICON / 2, x + tech.LICON / 2, y + tech.LICON / 2, net)
        sh.add("li1", x - tech.LI_WIDTH / 2, y - LI_PAD_HALF_Y, x + tech.LI_WIDTH / 2, y + LI_PAD_HALF_Y, net)
        pads.append((net, x, y, kind))

    shared = n and p and n.g == p.g
    y_n = L_HI if shared and n.g == "X" else L_LO      # the inverter input joins X above
    if n:
        sh.add("poly", x - n.l / 2, N_BOT - tech.POLY_ENDCAP, x + n.l / 2, y_n, n.g)
        pad(n.g, y_n, "hi" if y_n == L_HI else "lo")
    if p:
        y_p = y_n if shared else L_HI
        sh.add("poly", x - p.l / 2, y_p, x + p.l / 2, P_TOP + tech.POLY_ENDCAP, p.g)
        if not shared:
            pad(p.g, L_HI, "hi")
    return pads


def diffusion(cols):
    """Per row: list of slots (x, net, devices' widths) and diffusion rectangles."""
    rows = {"n": [], "p": []}
    for row in "np":
        for c in cols:
            t = getattr(c, row)
            if t:
                d, a, b = t
                rows[row].append((c.x0, c.x1, a, b, d.w))
            elif row == "p" and c.p_pass:
                rows[row].append((c.x0, c.x1, c.p_pass, c.p_pass, None))
    return rows


def draw_cell(cell, cols):
    sh = Shapes()
    terminals = []   # (net, x, kind) kind: n | p | lo | hi
    for c in cols:
        terminals += [(net, x, kind) for net, x, y, kind in gate_geometry(sh, c)]
    for d in cell.devices:
        lim = N_WMAX if d.row == "n" else P_WMAX
        if d.w > lim + 1e-9:
            raise LayoutError(f"{d.name} W={d.w} exceeds the {lim} um row")
    slot_nets = {}
    for row, segs in diffusion(cols).items():
        pass_w = min((w for *_, w in segs if w), default=None)
        widths = [w or pass_w for *_, w in segs]
        for i, (x0, x1, a, b, _) in enumerate(segs):
            w = widths[i]
            ext = []       # a wider neighbour's diffusion stops short of the narrower gate (poly.4)
            for j, xs, xe in ((i - 1, x0 - DIFF_EXT, x0), (i + 1, x1, x1 + DIFF_EXT)):
                touching = 0 <= j < len(segs) and r3(segs[j][1 if j < i else 0]) == r3(x0 if j < i else x1)
                ext.append((xs, xe, min(w, widths[j]) if touching else w))
            hl = tech.LICON / 2          # keeps 0.25 past the gate (poly.7)
            for xa, xb, we in [(x0 - hl, x1 + hl, w)] + ext:
                y0, y1 = (N_BOT, N_BOT + we) if row == "n" else (P_TOP - we, P_TOP)
                sh.add("diff", xa, y0, xb, y1, None)
            for x, net in ((x0, a), (x1, b)):
                slot_nets.setdefault((row, r3(x)), [net, []])[1].append(w)
    # which slots need a contact: rails, and nets seen more than once (slots or gate pads)
    count = {}
    for (row, x), (net, _) in slot_nets.items():
        count[net] = count.get(net, 0) + 1
    for net, *_ in terminals:
        count[net] = count.get(net, 0) + 1
    passes = {(r3(c.x0), c.p_pass) for c in cols if c.p_pass}
    for (row, x), (net, widths) in sorted(slot_nets.items()):
        if (x, net) in passes and row == "p":
            continue
        if net not in ("VPWR", "VGND") and count[net] < 2:
            continue
        w = min(widths)
        hl = tech.LICON / 2
        if row == "n":
            ys = [N_LICON_Y + hl]
            y_lo, y_hi = ys[0] - hl - tech.LI_LICON_ENC2, ys[0] + hl + tech.LI_LICON_ENC2
            if net == "VGND":
                y_lo = 0
        else:
            ys = [t - hl for t in P_LICON_TOPS if t - tech.LICON >= P_TOP - w + tech.LICON_DIFF_ENC2 - 1e-9]
            y_lo, y_hi = ys[-1] - hl - tech.LI_LICON_ENC2, ys[0] + hl + tech.LI_LICON_ENC2
            if net == "VPWR":
                y_hi = tech.ROW_HEIGHT
        for y in ys:
            sh.add("licon1", x - hl, y - hl, x + hl, y + hl, net)
        sh.add("li1", x - tech.LI_WIDTH / 2, y_lo, x + tech.LI_WIDTH / 2, y_hi, net)
        if net not in ("VPWR", "VGND"):
            terminals.append((net, x, row))
    return sh, terminals


# --- routing: met1 lines, met2 trunks --------------------------------------------
LINES = {"n": (L0,), "p": (L4, L5), "lo": (L_LO,), "hi": (L_HI,)}
M1_HALF_Y = tech.MCON / 2 + tech.M1_MCON_ENC            # (m1.4)
M1_END = tech.MCON / 2 + tech.M1_MCON_ENC2              # (m1.5)
V1_M1 = (tech.VIA / 2 + tech.M1_VIA_ENC2, tech.VIA / 2 + tech.M1_VIA_ENC)   # (via.4a, via.5a)
V1_M2 = (tech.VIA / 2 + tech.M2_VIA_ENC, tech.VIA / 2 + tech.M2_VIA_ENC2)   # (m2.4, m2.5)


ALL_LINES = (L0, L_LO, L_HI, L4, L5)
VIA_COST, M2_ALONG_COST = 0.5, 1.5      # met1 along the lines is preferred
NOTCH_LOOKBACK = 3                       # path steps checked for same-net notches
ROUTE_ORDERS = 24                        # net orders tried per placement


def access_shapes(x, kind, y):
    hl = tech.MCON / 2
    out = [("mcon", x - hl, y - hl, x + hl, y + hl),
           ("met1", x - M1_END, y - M1_HALF_Y, x + M1_END, y + M1_HALF_Y)]
    if kind == "p":                      # li1 down from the contact strip to the mcon
        out.append(("li1", x - tech.LI_WIDTH / 2, y - hl, x + tech.LI_WIDTH / 2, P_TOP))
    return out


def edge_shapes(a, b):
    """Shapes of one maze step between grid nodes (x, y, metal): a wire along a line
    (met1 or met2), a met2 wire across lines, or a via1 between the two metals."""
    (xa, ya, ma), (xb, yb, mb) = a, b
    if ma != mb:
        hv = tech.VIA / 2
        return [("via", xa - hv, ya - hv, xa + hv, ya + hv),
                ("met1", xa - V1_M1[0], ya - V1_M1[1], xa + V1_M1[0], ya + V1_M1[1]),
                ("met2", xa - V1_M2[0], ya - V1_M2[1], xa + V1_M2[0], ya + V1_M2[1])]
    if ma == 1:
        hw = tech.M1_WIDTH / 2                             # (m1.1) ends sit on pads
        return [("met1", min(xa, xb), ya - hw, max(xa, xb), ya + hw)]
    if ya == yb:
        hw = tech.M2_WIDTH / 2                             # (m2.1)
        return [("met2", min(xa, xb), ya - hw, max(xa, xb), ya + hw)]
    return [("met2", xa - V1_M2[0], min(ya, yb), xa + V1_M2[0], max(ya, yb))]   # as wide as a via pad


def route(sh, terminals, width):
    """Maze-route every net with more than one terminal on a grid of 0.24 um columns by
    the met1 lines, met1 or met2 along a line and met2 across; nets tried in several orders."""
    nets = {}
    for net, x, kind in terminals:
        nets.setdefault(net, []).append((r3(x), kind))
    reserved = Shapes()        # contact spots of single-line terminals, kept for their own net
    for net, pts in nets.items():
        for x, kind in pts:
            if len(LINES[kind]) == 1:
                reserved.rects += [(l, *map(r3, r), net) for l, *r in access_shapes(x, kind, LINES[kind][0])[:2]]
    todo = sorted((n for n, p in nets.items() if len(p) > 1),
                  key=lambda n: -(max(x for x, _ in nets[n]) - min(x for x, _ in nets[n])))
    xs = [r3(S + i * S / 2) for i in range(int(round((width - 2 * S) / (S / 2))) + 1)]
    for order in itertools.islice(itertools.permutations(todo), ROUTE_ORDERS):
        trial = Shapes(list(sh.rects))
        if all(route_net(trial, reserved, net, nets[net], xs) for net in order):
            sh.rects[:] = trial.rects
            return True
    return False


def route_net(sh, reserved, net, terms, xs):
    def legal(shapes):
        return not any(sh.clashes(*s, net) or reserved.clashes(*s, net) for s in shapes)

    def neighbours(node):
        x, y, m = node
        i = xs.index(x)
        for k in (i - 1, i + 1):
            if 0 <= k < len(xs):
                yield (xs[k], y, m), abs(xs[k] - x) * (1.0 if m == 1 else M2_ALONG_COST)
        yield (x, y, 3 - m), VIA_COST
        if m == 2:
            for y2 in ALL_LINES:
                if y2 != y:
                    yield (x, y2, 2), abs(y2 - y)

    def notch(node, nb, prev):
        """A step whose shapes leave a notch with the path's own last steps."""
        recent, a = Shapes(), node
        for _ in range(NOTCH_LOOKBACK):
            if a not in prev:
                break
            recent.rects += [(l, *r, net) for l, *r in edge_shapes(prev[a], a)]
            a = prev[a]
        return any(recent.clashes(*s, net) for s in edge_shapes(node, nb))

    tree = set()
    first, rest = terms[0], terms[1:]
    starts = [(first[0], y, 1) for y in LINES[first[1]] if legal(access_shapes(first[0], first[1], y))]
    if not starts:
        return False
    added = []
    tree = {starts[0]}
    added += access_shapes(first[0], first[1], starts[0][1])
    for x, kind in sorted(rest, key=lambda t: abs(t[0] - first[0])):
        goals = {(x, y, 1) for y in LINES[kind] if legal(access_shapes(x, kind, y))}
        dist, prev, heap = {n: 0.0 for n in tree}, {}, [(0.0, n) for n in tree]
        found = None
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, 1e9):
                continue
            if node in goals:
                found = node
                break
            for nb, c in neighbours(node):
                nd = d + c
                if nd < dist.get(nb, 1e9) and legal(edge_shapes(node, nb)) and not notch(node, nb, prev):
                    dist[nb], prev[nb] = nd, node
                    heapq.heappush(heap, (nd, nb))
        if found is None:
            return False
        added += access_shapes(x, kind, found[1])
        node = found
        while node not in tree:
            added += edge_shapes(prev[node], node)
            tree.add(node)
            node = prev[node]
        for s in added:
            sh.add(*s, net)
        added = []
    for s in added:
        sh.add(*s, net)
    return True


# --- the whole cell -----------------------------------------------------------------
MAX_WIDEN, MAX_PLACEMENTS = 2, 6


def place_and_route(cell):
    """The narrowest placement that routes: candidate orders first as they are, then
    with one or two columns a site wider."""
    cands = placements(cell)[:MAX_PLACEMENTS]
    for extra in range(MAX_WIDEN + 1):
        tries = []
        for cols in cands:
            for widen in itertools.combinations(range(len(cols)), extra):
                placed, width = set_spans(cols, widen)
                tries.append((width, placed))
        for width, placed in sorted(tries, key=lambda t: t[0]):
            sh, terminals = draw_cell(cell, placed)
            if route(sh, terminals, width):
                return placed, width, sh
    raise LayoutError(f"{cell.name}: no placement routes, even with {MAX_WIDEN} columns widened")


GDS_TIME = datetime.datetime(2000, 1, 1)   # fixed, so that rebuilds are byte-identical
BOUNDARY = (236, 0)      # cell boundary layer as the platform's hs cells carry it


def cell_shapes(name, overrides=None):
    """All drawn rectangles of a cell (layer, x0, y0, x1, y1, net) and its width."""
    cell = build(name, overrides)
    cols, width, sh = place_and_route(cell)
    pf, we = tech.platform(), tech.well_edges()
    H = tech.ROW_HEIGHT
    for y in (0.0, H):                                   # rails as the hs cells draw them
        sh.add("met1", 0, y - pf["rail_half_width"], width, y + pf["rail_half_width"],
               "VGND" if y == 0 else "VPWR")
        sh.add("li1", 0, y - pf["li_rail_half_width"], width, y + pf["li_rail_half_width"],
               "VGND" if y == 0 else "VPWR")
        for k in range(int(round(width / S))):
            xc = S / 2 + k * S
            sh.add("mcon", xc - tech.MCON / 2, y - tech.MCON / 2, xc + tech.MCON / 2, y + tech.MCON / 2,
                   "VGND" if y == 0 else "VPWR")
    sh.add("nwell", -we["nwell_x_ext"], we["nwell_y"][0], width + we["nwell_x_ext"], we["nwell_y"][1])
    sh.add("nsdm", 0, we["nsdm_y"][0], width, we["nsdm_y"][1])
    sh.add("psdm", 0, we["psdm_y"][0], width, we["psdm_y"][1])
    sh.add("lvtn", we["lvtn_inset"], we["lvtn_y"][0], width - we["lvtn_inset"], we["lvtn_y"][1])
    hl = tech.LICON / 2 + tech.NPC_LICON_ENC                                 # (licon.15)
    sh.add("npc", 0, L_LO - hl, width, L_HI + hl)
    runs = []
    for c in cols:                                                          # hvtp over keepers
        d = c.p and c.p[0]
        if d and d.model == tech.PFET_HVT:
            x0, x1 = c.xc - d.l / 2 - tech.VT_GATE_ENC, c.xc + d.l / 2 + tech.VT_GATE_ENC
            if runs and x0 - runs[-1][1] < tech.VT_LAYER_SPACE:
                runs[-1][1] = x1
            else:
                runs.append([x0, x1])
    wp = min(d.w for d in cell.devices if d.model == tech.PFET_HVT) if runs else 0
    for x0, x1 in runs:
        sh.add("hvtp", x0, P_TOP - P_WMAX - tech.VT_GATE_ENC, x1, HVTP_TOP)
    sh.add("areaid.standardc", 0, 0, width, H)
    return cell, width, sh


def laygo_design(name, width, sh):
    """The cell as a laygo2 design: one UserDefinedTemplate instance on the site grid."""
    import laygo2.object as lo
    from laygo2.object.grid import OneDimGrid, PlacementGrid
    from laygo2.object.template import UserDefinedTemplate
    to_nm = lambda v: int(round(v * tech.DBU))
    size = [to_nm(width), to_nm(tech.ROW_HEIGHT)]

    def elements():
        return {f"R{i}": lo.physical.Rect(xy=[[to_nm(a), to_nm(b)], [to_nm(c), to_nm(d)]],
                                          layer=[layer, "drawing"], netname=net)
                for i, (layer, a, b, c, d, net) in enumerate(sh.rects)}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return lo.physical.VirtualInstance(name=name, libname="cavetta", cellname=name,
                                           xy=np.array([0, 0]), native_elements=elements(),
                                           shape=shape, pitch=pitch, unit_size=size,
                                           pins={}, transform=transform, params=params)
    template = UserDefinedTemplate(bbox_func=lambda params: np.array([[0, 0], size]),
                                   pins_func=lambda params: {}, generate_func=generate, name=name)
    site_grid = PlacementGrid(name="site",
                              vgrid=OneDimGrid(name="x", scope=[0, to_nm(S)], elements=[0]),
                              hgrid=OneDimGrid(name="y", scope=[0, size[1]], elements=[0]))
    design = lo.database.Design(name=name, libname="cavetta")
    inst = template.generate(name=name)
    site_grid.place(inst=inst, mn=[0, 0])
    design.append(inst)
    return design


def design_to_gds(design, name, width, sh, cell, path):
    """Walk the laygo2 design into gdstk (laygo2's own GDS export is not used)."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(name)
    for _, inst in design.items():
        for el in inst.native_elements.values():
            (x0, y0), (x1, y1) = np.sort(el.xy, axis=0) + inst.xy
            layer, dtype = tech.LAYERS[el.layer[0]]
            top.add(gdstk.rectangle((x0 / tech.DBU, y0 / tech.DBU), (x1 / tech.DBU, y1 / tech.DBU),
                                    layer=layer, datatype=dtype))
    top.add(gdstk.rectangle((0, 0), (width, tech.ROW_HEIGHT), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for net, rects in pin_shapes(cell, sh).items():
        for layer, x0, y0, x1, y1 in rects:
            l, _ = tech.LAYERS[layer]
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=16))
        layer, x0, y0, x1, y1 = rects[0]
        top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=tech.LAYERS[layer][0], texttype=5))
    top.add(gdstk.Label("VPB", (width / 2, tech.ROW_HEIGHT - 0.12), layer=64, texttype=5))
    top.add(gdstk.Label("VNB", (width / 2, 0.12), layer=64, texttype=59))
    lib.write_gds(str(path), timestamp=GDS_TIME)


def pin_shapes(cell, sh):
    """Signal pins: the net's met1 and met2 shapes where it has met1 (so a block router
    lands on metal, clear of our contacts), else its li1 shapes; rails: met1 as in the hs LEF."""
    pins = {}
    for net in cell.inputs + ["CLK", "Z"]:
        layers = ("met1", "met2") if any(l == "met1" and n == net for l, *_, n in sh.rects) else ("li1",)
        pins[net] = [(l, x0, y0, x1, y1) for l, x0, y0, x1, y1, n in sh.rects if n == net and l in layers]
    for net in ("VPWR", "VGND"):
        pins[net] = [(l, x0, y0, x1, y1) for l, x0, y0, x1, y1, n in sh.rects
                     if n == net and l == "met1" and x0 == 0]
    return dict(sorted(pins.items()))


def write_gds(name, path, overrides=None):
    cell, width, sh = cell_shapes(name, overrides)
    design = laygo_design(name, width, sh)
    design_to_gds(design, name, width, sh, cell, path)
    return cell, width, sh
