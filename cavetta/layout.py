"""Layout: laygo2 templates and grids for a footed domino cell, a small channel router,
and GDS written with gdstk by walking the laygo2 design.

Floorplan of every cell (um, y up from VGND):
  nfet row: diff 0.37 .. 0.37+W, one contact per slot, li1 strip up to met1 line L0
  gate pads: nfet gates at L_LO, pfet gates at L_HI, shared gates at L_LO
  pfet row: diff P_TOP-W .. P_TOP, li1 strips, met1 lines L4 / L5
  met2 only: Y_B above the VGND rail, Y_T below the VPWR rail
No met2 comes within tech.M2_RAIL_KEEPOUT of either rail (a power grid's via stack under a
met4 strap encloses a via2 in met2 there): the two would merge and short a signal to the rail.
Each row's devices sit on the 0.48 um site grid, contacts ("slots") on site edges, gates
between; the rows are placed independently but for gates that both share (one poly).
"""
import datetime
import heapq
import itertools
import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import tech
from .topology import build

S = tech.SITE_WIDTH
N_BOT, N_WMAX = 0.37, tech.N_ROW_WMAX
P_TOP, P_WMAX = 2.96, tech.P_ROW_WMAX
V1_M2 = (tech.VIA / 2 + tech.M2_VIA_ENC, tech.VIA / 2 + tech.M2_VIA_ENC2)   # via1's met2 half sizes (m2.4, m2.5)
V1_M2_L0 = V1_M2[::-1]                              # on L0 the wider enclosure runs along x (m2.5)
Y_B = round(tech.M2_RAIL_KEEPOUT + tech.M2_WIDTH / 2, 3)              # clears the grid's via stack on the rail
L0 = round(Y_B + tech.M2_WIDTH / 2 + tech.M2_SPACE + V1_M2_L0[1], 3)   # a via1 on L0 clears Y_B (m2.2)
L_LO, L_HI, L4, L5 = 1.185, 1.725, 2.145, 2.515
PAD_HALF = (tech.LICON / 2 + tech.LICON_POLY_ENC, tech.LICON / 2 + tech.LICON_POLY_ENC2)  # (licon.8, licon.8a)
LI_PAD_HALF_Y = tech.LICON / 2 + tech.LI_LICON_ENC2                                       # (li.5)
DIFF_EXT = tech.LICON / 2 + tech.LICON_DIFF_ENC                                           # (licon.5a)
N_LICON_Y = N_BOT + tech.LICON_DIFF_ENC2                                                  # (licon.5c)
P_LICON_TOPS = (P_TOP - tech.LICON_DIFF_ENC2, P_TOP - tech.LICON_DIFF_ENC2 - tech.LICON - tech.LICON_SPACE)
HVTP_TOP = tech.ROW_HEIGHT - tech.VT_LAYER_SPACE / 2                                      # (hvtp.2) vs mirrored row
CUTS = ("mcon", "via")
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
    if not devices:            # no keeper (s = 0)
        return [[]]
    c = chains(devices, end_node)
    if c:
        return [[x] for x in c]
    for k in range(1, len(devices)):
        for first in itertools.combinations(devices, k):
            rest = [d for d in devices if d not in first]
            for tail in chains(rest, end_node):
                for node in sorted({n for d in first for n in (d.s, d.d)}):   # sorted: str hashes vary per run
                    for head in chains(first, node):
                        return [[head, tail]]
    raise LayoutError("no diffusion chain")


@dataclass(frozen=True)
class Seg:
    """A device in its row, or diffusion passing with no gate (dev None), from site x0
    (counted after the one-site margin) over `span` sites; positions in um below."""
    row: str
    dev: object
    left: str
    right: str
    x0: int
    span: int = 1

    @property
    def xl(self):
        return r3(S * (1 + self.x0))

    @property
    def xr(self):
        return r3(S * (1 + self.x0 + self.span))

    @property
    def xc(self):
        return r3(S * (1 + self.x0 + self.span / 2))


def span_for(*devs):
    l = max([d.l for d in devs if d] + [tech.L_MIN])
    return max(1, math.ceil(r3((l + 2 * tech.LICON_GATE_SPACE + tech.LICON) / S)))   # (licon.11)


def placements(cell):
    """Candidate placements (lists of Seg), best first. The rows are placed each on its
    own, right-aligned on the CLK column and the output inverter: the pfet keepers end
    one site before the precharge (hvtp.4), the evaluate chain may stretch its nodes and
    pass its end F to the foot, so that nfets and pfets of one input share a gate.
    Scored by width, then gate pads beyond one per gate net, then stretched sites."""
    devs = {d.name: d for d in cell.devices}
    evals = [d for d in cell.devices if d.role == "eval"]
    keeps = [d for d in cell.devices if d.role == "keep"]
    found = []
    for p_islands in split_chains(keeps, "X"):
        p_tokens = []
        for i, island in enumerate(p_islands):
            if i:
                p_tokens.append(None)          # break: two sites without pfet (difftap.3)
            p_tokens += island
        p_len = sum(span_for(t[0]) if t else 2 for t in p_tokens) + (1 if p_tokens else 0)
        for n_chain in chains(evals, "F"):
            width = max(p_len, sum(span_for(d) for d, *_ in n_chain))
            foot, out = span_for(devs["MNFOOT"], devs["MPPRE"]), span_for(devs["MNOUT"], devs["MPOUT"])
            segs = [Seg("n", devs["MNFOOT"], "F", "VGND", width, foot), Seg("p", devs["MPPRE"], "X", "VPWR", width, foot),
                    Seg("n", devs["MNOUT"], "VGND", "Z", width + foot, out),
                    Seg("p", devs["MPOUT"], "VPWR", "Z", width + foot, out)]
            x = width
            if p_tokens:
                x -= 1
                segs.append(Seg("p", None, "X", "X", x))
            for t in reversed(p_tokens):
                x -= span_for(t[0]) if t else 2
                if t:
                    segs.append(Seg("p", t[0], t[1], t[2], x, span_for(t[0])))
            segs += place_n_row(n_chain, width, segs)
            pads = [gate[0].dev.g if gate[0] else gate[1].dev.g for gate in gates(segs)]
            found.append(((width, len(pads) - len(set(pads)), sum(g.span for g in segs if g.row == "n" and not g.dev)),
                          segs))
    found.sort(key=lambda f: f[0])             # stable: ties keep the enumeration order
    return [segs for _, segs in found]


def place_n_row(n_chain, width, p_segs):
    """The evaluate chain in sites 0..width, its end passing to the foot at `width`:
    most gates shared with pfets of the same input (an nfet may take its pfet's span),
    then fewest stretched sites (dynamic programming over the chain's devices)."""
    centres = {(g.dev.g, 2 * g.x0 + g.span) for g in p_segs if g.dev}
    best = {0: ((0, 0), None)}        # end site -> ((shared, -stretch), (previous end, start, span))
    layers = []
    for i, (d, *_) in enumerate(n_chain):
        nxt = {}
        for end, (score, _) in best.items():
            for span in {span_for(d)} | {g.span for g in p_segs if g.dev and g.dev.g == d.g}:
                for start in range(end if i else 0, width - span + 1):
                    sc = (score[0] + ((d.g, 2 * start + span) in centres), score[1] - (start - end if i else 0))
                    if sc > nxt.get(start + span, ((-1, 0),))[0]:
                        nxt[start + span] = (sc, (end, start, span))
        layers.append(nxt)
        best = nxt
    end = max(best, key=lambda e: (best[e][0][0], best[e][0][1] - (width - e)))
    segs = [] if end == width else [Seg("n", None, "F", "F", end, width - end)]
    for i, ((d, a, b), layer) in reversed(list(enumerate(zip(n_chain, layers)))):
        prev, start, span = layer[end][1]
        segs.append(Seg("n", d, a, b, start, span))
        if i and start > prev:                       # a stretched node
            segs.append(Seg("n", None, a, a, prev, start - prev))
        end = prev
    return segs


def shared_with(seg, segs):
    """The device of the other row whose gate continues this one's (same net, same centre)."""
    if not seg.dev:
        return None
    return next((o for o in segs if o.row != seg.row and o.dev and o.dev.g == seg.dev.g and o.xc == seg.xc), None)


def widened(segs, widen=()):
    """The segments with one more site at each site boundary in `widen` (room for the
    router): a node there stretches by a gateless site. In a row where a device straddles
    the boundary, the site goes in at that device's right end instead; gates shared by
    the rows must stay aligned. Returns (segments, cell width in um), or None."""
    out, moved = [], {}
    for row in "np":
        rs = [g for g in segs if g.row == row]
        ks = [next((g.x0 + g.span for g in rs if g.dev and g.x0 < k < g.x0 + g.span), k) for k in widen]
        if len(set(ks)) < len(ks):
            return None
        for g in rs:
            moved[g] = replace(g, x0=g.x0 + sum(k <= g.x0 for k in ks),
                               span=g.span + sum(g.x0 < k < g.x0 + g.span for k in ks))
        out += [moved[g] for g in rs]
        out += [Seg(row, None, g.right, g.right, k + sum(j < k for j in ks)) for k in ks for g in rs
                if g.x0 + g.span == k and any(h.x0 == k for h in rs)]
    if any(moved[g].xc != moved[p].xc for g in segs if g.row == "n" and g.dev for p in [shared_with(g, segs)] if p):
        return None
    return out, r3(S * (max(g.x0 + g.span for g in out) + 2))


def gates(segs):
    """Gates as (nfet seg or None, pfet seg or None): a shared gate joins both."""
    out = [(g, shared_with(g, segs)) for g in segs if g.row == "n" and g.dev]
    return out + [(None, g) for g in segs if g.row == "p" and g.dev and not shared_with(g, segs)]


def gates_clear(segs):
    """No two gates' poly closer than poly.2 (a shared gate crosses the pad rows)."""
    polys = []
    for gate in gates(segs):
        sh = Shapes()
        gate_geometry(sh, *gate)
        polys.append([r for r in sh.rects if r[0] == "poly"])
    return not any(max(b[1] - a[3], a[1] - b[3]) < tech.POLY_SPACE - 1e-6 and
                   max(b[2] - a[4], a[2] - b[4]) < tech.POLY_SPACE - 1e-6
                   for pa, pb in itertools.combinations(polys, 2) for a in pa for b in pb)


# --- geometry -------------------------------------------------------------------
@dataclass
class Shapes:
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1, net)
    pins: dict = field(default_factory=dict)      # signal net -> its met2 pin pad (x0, y0, x1, y1)

    def add(self, layer, x0, y0, x1, y1, net=None):
        self.rects.append((layer, r3(x0), r3(y0), r3(x1), r3(y1), net))


def gate_geometry(sh, n_seg, p_seg):
    """Poly of one gate (nfet, pfet or both) and its contact pads; returns pad terminals (net, x, y, kind)."""
    pads = []
    x = (n_seg or p_seg).xc
    n, p = n_seg and n_seg.dev, p_seg and p_seg.dev
    hx, hy = PAD_HALF

    def pad(net, y, kind):
        sh.add("poly", x - hx, y - hy, x + hx, y + hy, net)
        sh.add("licon1", x - tech.LICON / 2, y - tech.LICON / 2, x + tech.LICON / 2, y + tech.LICON / 2, net)
        sh.add("li1", x - tech.LI_WIDTH / 2, y - LI_PAD_HALF_Y, x + tech.LI_WIDTH / 2, y + LI_PAD_HALF_Y, net)
        pads.append((net, x, y, kind))

    shared = n and p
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


def draw_cell(cell, segs):
    sh = Shapes()
    terminals = []   # (net, x, kind) kind: n | p | lo | hi
    for gate in gates(segs):
        terminals += [(net, x, kind) for net, x, y, kind in gate_geometry(sh, *gate)]
    for d in cell.devices:
        lim = N_WMAX if d.row == "n" else P_WMAX
        if d.w > lim + 1e-9:
            raise LayoutError(f"{d.name} W={d.w} exceeds the {lim} um row")
    slot_nets, skip = {}, {(g.row, g.xl) for g in segs if not g.dev}   # no contact where a node passes on
    for row in "np":
        rs = sorted((g.xl, g.xr, g.left, g.right, g.dev and g.dev.w) for g in segs if g.row == row)
        pass_w = min((w for *_, w in rs if w), default=None)
        widths = [w or pass_w for *_, w in rs]
        for i, (x0, x1, a, b, _) in enumerate(rs):
            w = widths[i]
            ext = []       # a wider neighbour's diffusion stops short of the narrower gate (poly.4)
            for j, xs, xe in ((i - 1, x0 - DIFF_EXT, x0), (i + 1, x1, x1 + DIFF_EXT)):
                touching = 0 <= j < len(rs) and r3(rs[j][1 if j < i else 0]) == r3(x0 if j < i else x1)
                ext.append((xs, xe, min(w, widths[j]) if touching else w))
            hl = tech.LICON / 2          # keeps 0.25 past the gate (poly.7)
            for xa, xb, we in [(x0 - hl, x1 + hl, w)] + ext:
                y0, y1 = (N_BOT, N_BOT + we) if row == "n" else (P_TOP - we, P_TOP)
                sh.add("diff", xa, y0, xb, y1, None)
            for x, net in ((x0, a), (x1, b)):
                slot_nets.setdefault((row, r3(x)), [net, []])[1].append(w)
    # which slots need a contact: rails, and nets seen more than once (slots or gate pads)
    slot_nets = {k: v for k, v in slot_nets.items() if k not in skip}
    count = {}
    for net, *_ in list(slot_nets.values()) + terminals:
        count[net] = count.get(net, 0) + 1
    for (row, x), (net, widths) in sorted(slot_nets.items()):
        if net not in ("VPWR", "VGND") and count[net] < 2:
            continue
        w = min(widths)
        hl = tech.LICON / 2
        if row == "n":
            ys = [N_LICON_Y + hl]
            y_lo, y_hi = ys[0] - hl - tech.LI_LICON_ENC2, ys[0] + hl + tech.LI_LICON_ENC2
            if net == "VGND":
                y_lo = 0
            else:                           # up to the mcon on L0
                y_hi = max(y_hi, L0 + tech.MCON / 2)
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


M1_LINES = (L0, L_LO, L_HI, L4, L5)
Y_T = r3(L5 + V1_M2[1] + tech.M2_SPACE + tech.M2_WIDTH / 2)   # met2 only, below VPWR (m2.2)
M2_LINES = (Y_B,) + M1_LINES + (Y_T,)
VIA_COST, M2_ALONG_COST = 0.5, 1.5      # met1 along the lines is preferred
ROUTE_ROUNDS = 12                        # rounds of negotiated congestion
PRES_START, PRES_GROWTH, HIST_STEP = 0.5, 2.0, 0.5     # price of sharing, its growth, history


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
        hx, hy = V1_M2_L0 if ya == L0 else V1_M2
        return [("via", xa - hv, ya - hv, xa + hv, ya + hv),
                ("met1", xa - V1_M1[0], ya - V1_M1[1], xa + V1_M1[0], ya + V1_M1[1]),
                ("met2", xa - hx, ya - hy, xa + hx, ya + hy)]
    if ma == 1:
        hw = tech.M1_WIDTH / 2                             # (m1.1) ends sit on pads
        return [("met1", min(xa, xb), ya - hw, max(xa, xb), ya + hw)]
    if ya == yb:
        hw = tech.M2_WIDTH / 2                             # (m2.1)
        return [("met2", min(xa, xb), ya - hw, max(xa, xb), ya + hw)]
    return [("met2", xa - V1_M2[0], min(ya, yb), xa + V1_M2[0], max(ya, yb))]   # as wide as a via pad


def columns(width):
    """Routing columns: every half site, a site in from each cell edge."""
    return [r3(S + i * S / 2) for i in range(int(round((width - 2 * S) / (S / 2))) + 1)]


def route(sh, terminals, width):
    """Route every net with more than one terminal on a grid of 0.24 um columns by the
    lines: met1 or met2 along a line, met2 across. Negotiated congestion: nets may
    overlap at a price that grows each round, plus a history cost on contested steps,
    until no two nets clash. The cell's own shapes and terminal contacts are hard."""
    nets = {}
    for net, x, kind in terminals:
        nets.setdefault(net, []).append((r3(x), kind))
    fixed = Index(sh.rects + terminal_spots(terminals))
    todo = sorted((n for n, p in nets.items() if len(p) > 1),
                  key=lambda n: -(max(x for x, _ in nets[n]) - min(x for x, _ in nets[n])))
    grid = Grid(columns(width), fixed)
    routes, hist, pres = {}, {}, PRES_START
    for _ in range(ROUTE_ROUNDS):
        for net in todo:
            others = Index(r for n, steps in routes.items() if n != net for _, rects in steps for r in rects)
            steps = route_net(grid, others, hist, pres, net, nets[net])
            if steps is None:
                return False
            routes[net] = steps
        everything = Index(r for steps in routes.values() for _, rects in steps for r in rects)
        contested = [key for steps in routes.values() for key, rects in steps
                     if any(everything.hits(r) or grid.fixed.hits(r) for r in rects)]
        if not contested:
            sh.rects += [r for steps in routes.values() for _, rects in steps for r in rects]
            return True
        for key in contested:
            hist[key] = hist.get(key, 0) + HIST_STEP
        pres *= PRES_GROWTH
    return False


def terminal_spots(terminals):
    """The contact spots (mcon and met1) of terminals that have a single line, kept for their net."""
    return [(l, *map(r3, r), net) for net, x, kind in terminals if len(LINES[kind]) == 1
            for l, *r in access_shapes(x, kind, LINES[kind][0])[:2]]


def clash(a, b):
    """Rectangles (layer, x0, y0, x1, y1, net) of different nets closer than the layer's
    spacing; cuts (ct.2, via.2) of any net, unless they are the same cut."""
    s = SPACING.get(a[0])
    if s is None or a[0] != b[0] or b[5] is None or (a[5] == b[5] and (a[0] not in CUTS or a[1:5] == b[1:5])):
        return False
    return max(b[1] - a[3], a[1] - b[3]) < s - 1e-6 and max(b[2] - a[4], a[2] - b[4]) < s - 1e-6


def notch_fills(rects):
    """Metal filling each gap narrower than the spacing between two shapes of one net
    that face each other (m1.2, m2.2), unless a shape of the net already covers it."""
    fills = []
    while True:
        new = []
        metal = [r for r in rects + fills if r[0] in ("met1", "met2")]
        for a, b in itertools.combinations(metal, 2):
            if a[0] != b[0]:
                continue
            s = SPACING[a[0]]
            lo_x, hi_x = sorted((a, b), key=lambda r: r[1])
            lo_y, hi_y = sorted((a, b), key=lambda r: r[2])
            gx, gy = hi_x[1] - lo_x[3], hi_y[2] - lo_y[4]
            if gx < -1e-6 and 1e-6 < gy < s - 1e-6:
                g = (a[0], max(a[1], b[1]), lo_y[4], min(a[3], b[3]), hi_y[2], a[5])
            elif gy < -1e-6 and 1e-6 < gx < s - 1e-6:
                g = (a[0], lo_x[3], max(a[2], b[2]), hi_x[1], min(a[4], b[4]), a[5])
            else:
                continue
            if not any(c[0] == g[0] and c[1] <= g[1] + 1e-6 and c[2] <= g[2] + 1e-6 and
                       c[3] >= g[3] - 1e-6 and c[4] >= g[4] - 1e-6 for c in metal + new):
                new.append(g)
        if not new:
            return fills
        fills += new


class Index:
    """Rectangles bucketed by layer and x, for the spacing checks."""
    BUCKET = 0.5

    def __init__(self, rects=()):
        self.buckets = {}
        self.add_all(rects)

    def add_all(self, rects):
        for r in rects:
            for k in range(int(r[1] // self.BUCKET), int(r[3] // self.BUCKET) + 1):
                self.buckets.setdefault((r[0], k), []).append(r)

    def near(self, r):
        s = SPACING.get(r[0], 0)
        for k in range(int((r[1] - s) // self.BUCKET), int((r[3] + s) // self.BUCKET) + 1):
            yield from self.buckets.get((r[0], k), ())

    def hits(self, r):
        return any(clash(r, b) for b in self.near(r))

    def nets_hit(self, r):
        return {b[5] for b in self.near(r) if clash(r, b)}


class Grid:
    """The routing grid: nodes (x, line y, metal), steps with their shapes and each step's
    legality against the cell's fixed shapes (both cached per net)."""

    def __init__(self, xs, fixed):
        self.xs, self.at, self.fixed, self.legal, self.shapes = xs, {x: i for i, x in enumerate(xs)}, fixed, {}, {}

    def neighbours(self, node):
        x, y, m = node
        i = self.at[x]
        for k in (i - 1, i + 1):
            if 0 <= k < len(self.xs):
                yield (self.xs[k], y, m), abs(self.xs[k] - x) * (1.0 if m == 1 else M2_ALONG_COST)
        if y in M1_LINES:
            yield (x, y, 3 - m), VIA_COST
        if m == 2:
            for y2 in M2_LINES:
                if y2 != y:
                    yield (x, y2, 2), abs(y2 - y)

    def rects(self, net, key):
        """Shapes of a step (a, b) or of a terminal's access ("T", x, kind, y)."""
        if (net, key) not in self.shapes:
            shapes = access_shapes(*key[1:]) if key[0] == "T" else edge_shapes(*key)
            self.shapes[net, key] = [(l, *map(r3, r), net) for l, *r in shapes]
        return self.shapes[net, key]

    def ok(self, net, key):
        if (net, key) not in self.legal:
            self.legal[net, key] = not any(self.fixed.hits(r) for r in self.rects(net, key))
        return self.legal[net, key]


def route_net(grid, others, hist, pres, net, terms):
    """One net as a tree of steps [(key, rects)], grown from its first terminal to the
    nearest unconnected one; other nets' shapes are allowed at a price. None if a
    terminal cannot be reached at all."""
    steps = []

    def cost(key):
        rects = grid.rects(net, key)
        hit = set().union(*(others.nets_hit(r) for r in rects))
        return pres * len(hit) + hist.get(key, 0)

    def access(i):
        x, kind = terms[i]
        return [((x, y, 1), ("T", x, kind, y)) for y in LINES[kind] if grid.ok(net, ("T", x, kind, y))]

    tree, left = set(), set(range(1, len(terms)))
    tick = itertools.count()
    while left:
        goals = {node: (i, key) for i in left for node, key in access(i)}
        if tree:
            dist, prev = {n: 0.0 for n in tree}, {}
        else:                         # start from the first terminal's contacts
            starts = access(0)
            dist, prev = {n: cost(k) for n, k in starts}, {n: k for n, k in starts}
        heap, found = [(d, next(tick), n) for n, d in dist.items()], None
        while heap:
            d, _, node = heapq.heappop(heap)
            if node[0] == "T":
                found = node
                break
            if d > dist[node]:
                continue
            if node in goals:
                i, key = goals[node]
                heapq.heappush(heap, (d + cost(key), next(tick), ("T", i, node, key)))
            for nb, c in grid.neighbours(node):
                key = (node, nb)
                if d + c < dist.get(nb, 1e9) and grid.ok(net, key):
                    nd = d + c + cost(key)
                    if nd < dist.get(nb, 1e9):
                        dist[nb], prev[nb] = nd, node
                        heapq.heappush(heap, (nd, next(tick), nb))
        if found is None:
            return None
        _, i, node, key = found
        left.discard(i)
        added = [key]
        while node not in tree:
            p = prev[node]
            added.append(p if p[0] == "T" else (p, node))
            tree.add(node)
            if p[0] == "T":
                break
            node = p
        steps += [(k, grid.rects(net, k)) for k in added]
    fills = notch_fills([r for _, rects in steps for r in rects])
    return steps + [(("F",) + f[1:5], [f]) for f in fills]


# --- pin pads: where a block router lands ------------------------------------------
PIN_PAD = (tech.VIA2 / 2 + tech.M2_VIA2_ENC2, tech.VIA2 / 2 + tech.M2_VIA2_ENC)   # (via2.4a, via2.4): the kit's M2M3_PR_R
PIN = "/pin"
LANE = "/lane"
PIN_APART = r3(tech.VIA2 + 2 * tech.M3_VIA2_ENC + tech.M3_SPACE)   # two via2 met3 landings (met3.4, met3.2)


def apart(p, pins):
    """Pad centre p far enough from every pin pad in `pins` for both via2s' met3 landings."""
    return all(abs(p[0] - (a + c) / 2) >= PIN_APART - 1e-6 or abs(p[1] - (d - PIN_PAD[1])) >= PIN_APART - 1e-6
               for a, b, c, d in pins.values())


def pad_rect(x, y):
    return ("met2", x - PIN_PAD[0], y - PIN_PAD[1], x + PIN_PAD[0], y + PIN_PAD[1])


def pin_stacks(net, terminals):
    """Candidate pin stacks of a signal net, as (pad centre, shapes): on each of its
    terminals, mcon + met1 + via1 + pad on a line of it; from an nfet gate pad, also a met1
    stub up to a via1 on the pad row above and the pad PIN_APART above the gate pad (so
    that neighbouring inputs can alternate low and high)."""
    out = []
    for n, x, kind in terminals:
        if n != net:
            continue
        for y in LINES[kind]:
            out.append(((x, y), access_shapes(x, kind, y) + edge_shapes((x, y, 1), (x, y, 2)) + [pad_rect(x, y)]))
        y = LINES[kind][0]
        base = access_shapes(x, kind, y)
        if kind == "lo":
            hw = tech.M1_WIDTH / 2
            top = pad_rect(x, y + PIN_APART)         # grown down over the via1's met2: one pin shape
            out.append(((x, r3(y + PIN_APART)), base + [("met1", x - hw, y, x + hw, L_HI)] +
                        edge_shapes((x, L_HI, 1), (x, L_HI, 2)) + [(*top[:2], L_HI - V1_M2[1], *top[3:])]))
    return sorted(out, key=lambda c: c[0][1])


def lanes(pad):
    """The met2 escape lanes of a pin pad, shortest first: the pad's width from the pad to
    the cell's bottom or top edge."""
    x0, y0, x1, y1 = pad
    return sorted([("met2", x0, 0.0, x1, y0), ("met2", x0, y1, x1, tech.ROW_HEIGHT)], key=lambda r: r[4] - r[2])


def reserve_pins(sh, nets, terminals, with_lanes):
    """Before routing: a pin stack for every signal net (a search over pin_stacks: inputs'
    low pads first, Z's top line first), clear of other nets and of each other's met3
    landings and of the contact spots other nets' terminals need; `with_lanes`, each with a lane to the cell's top or bottom edge that no met2
    of the cell may enter (a block router then reaches the pad in met2 along its column,
    not only by via2 from met3). The stack's via1 and met2 carry the net's name + PIN and
    the lane the net's name + LANE, so that the cell's own routes, the net's too, keep
    their met2 clear of both (the rest of the net is OBS in the LEF). Yields with sh
    holding each choice in turn."""
    spots = terminal_spots(terminals)

    def search(i):
        if i == len(nets):
            yield
            return
        stacks = pin_stacks(nets[i], terminals)
        taken = Index(sh.rects + spots)
        for ((x, y), shapes), lane in ((s, lane) for s in (stacks[::-1] if nets[i] == "Z" else stacks)
                                       for lane in (lanes(s[1][-1][1:]) if with_lanes else [None])):
            new = [(l, *map(r3, r), nets[i] + PIN if l in ("via", "met2") else nets[i]) for l, *r in shapes]
            if lane:
                new.insert(0, (lane[0], *map(r3, lane[1:]), nets[i] + LANE))
            if not apart((x, y), sh.pins) or any(taken.hits(r) for r in new):
                continue
            sh.rects += new
            sh.pins[nets[i]] = new[-1][1:5]
            yield from search(i + 1)
            del sh.rects[-len(new):], sh.pins[nets[i]]
    return search(0)


def fill_pin_notches(sh):
    """Pins joined to their nets, and metal filling the gaps under the spacing between a
    pin stack and its net's routes; False if a fill would come too near another net."""
    lane_rects = [r for r in sh.rects if r[5] and r[5].endswith(LANE)]
    rects = [(*r[:5], r[5].removesuffix(PIN) if r[5] else r[5]) for r in sh.rects if r not in lane_rects]
    fills = [f for net in sh.pins for f in notch_fills([r for r in rects if r[5] == net and r[0] in ("met1", "met2")])]
    if any(Index(rects + lane_rects).hits(f) for f in fills):
        return False
    sh.rects = rects + fills
    return True


# --- the whole cell -----------------------------------------------------------------
MAX_WIDEN, MAX_PLACEMENTS, PIN_TRIES = 3, 6, 4


def place_and_route(cell):
    """The narrowest placement that routes, then the same with pin lanes if one routes
    that is no wider."""
    placed = route_cell(cell, False)
    try:
        return route_cell(cell, True, placed[1])
    except LayoutError:
        return placed


def route_cell(cell, with_lanes, max_width=math.inf):
    """The narrowest placement (up to `max_width`) that routes: the best candidates first
    as they are, then with one or two site boundaries a site wider."""
    cands = list(itertools.islice((p for p in placements(cell) if gates_clear(p)), MAX_PLACEMENTS))
    for extra in range(MAX_WIDEN + 1):
        tries = []
        for segs in cands:
            for widen in itertools.combinations(range(1, max(g.x0 + g.span for g in segs)), extra):
                tries += filter(None, [widened(segs, widen)])
        for placed, width in sorted(tries, key=lambda t: t[1]):
            if width > max_width + 1e-6:
                continue
            sh, terminals = draw_cell(cell, placed)
            for _ in itertools.islice(reserve_pins(sh, cell.inputs + ["CLK", "Z"], terminals, with_lanes), PIN_TRIES):
                if route(sh, terminals, width):
                    if fill_pin_notches(sh):
                        return placed, width, sh
                    break                         # sh now holds the routes: next placement
    raise LayoutError(f"{cell.name}: no placement routes, even with {MAX_WIDEN} sites added")


GDS_TIME = datetime.datetime(2000, 1, 1)   # fixed, so that rebuilds are byte-identical
BOUNDARY = (236, 0)      # cell boundary layer as the platform's hs cells carry it


def cell_shapes(name, overrides=None):
    """All drawn rectangles of a cell (layer, x0, y0, x1, y1, net) and its width."""
    cell = build(name, overrides)
    segs, width, sh = place_and_route(cell)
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
    for g in sorted(segs, key=lambda g: g.x0):                              # hvtp over keepers
        d = g.dev
        if d and d.model == tech.PFET_HVT:
            x0, x1 = g.xc - d.l / 2 - tech.VT_GATE_ENC, g.xc + d.l / 2 + tech.VT_GATE_ENC
            if runs and x0 - runs[-1][1] < tech.VT_LAYER_SPACE:
                runs[-1][1] = x1
            else:
                runs.append([x0, x1])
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
    """Signal pins: the net's met2 pin pad (the rest of its metal is OBS in the LEF);
    rails: met1 as in the hs LEF."""
    pins = {net: [("met2", *sh.pins[net])] for net in cell.inputs + ["CLK", "Z"]}
    for net in ("VPWR", "VGND"):
        pins[net] = [(l, x0, y0, x1, y1) for l, x0, y0, x1, y1, n in sh.rects
                     if n == net and l == "met1" and x0 == 0]
    return dict(sorted(pins.items()))


def write_gds(name, path, overrides=None):
    cell, width, sh = cell_shapes(name, overrides)
    design = laygo_design(name, width, sh)
    design_to_gds(design, name, width, sh, cell, path)
    return cell, width, sh
