"""In-cell routing on the lines of the floorplan: met1 or met2 along a line, met2 across
lines at half-site columns, via1 between them; a maze router by negotiated congestion.
Each step is kept as a key (an access, a wire or via between grid nodes, a fill), which
`cell.py` places on the laygo2 routing grids."""
import heapq
import itertools
from dataclasses import dataclass, field

from .. import tech
from .floorplan import (CUTS, L0, LINES, M1_END, M1_HALF_Y, M1_LINES, M2_LINES, P_TOP, PIN_PAD, S, SPACING, V1_M1,
                        V1_M2, V1_M2_L0, r3)


@dataclass
class Shapes:
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1, net)
    pins: dict = field(default_factory=dict)      # signal net -> its met2 pin pad (x0, y0, x1, y1)
    ops: list = field(default_factory=list)       # (net, step key) of every shape not in an instance
    insts: list = field(default_factory=list)     # the placed device and diffusion instances
    placed: list = field(default_factory=list)    # the placement's segments

    def draw(self, layer, x0, y0, x1, y1, net=None):
        """A rectangle on no grid (a rail, a well, an implant)."""
        r = (layer, r3(x0), r3(y0), r3(x1), r3(y1))
        self.rects.append(r + (net,))
        self.ops.append((net, ("R",) + r))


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


def step_shapes(key):
    """Shapes of a step key: ("T", x, kind, y) a terminal's access, ("P", x, y, y0) a pin pad
    centred on (x, y) reaching down to y0, ("R", layer, x0, y0, x1, y1) a rectangle on no
    grid (a fill), else a pair of grid nodes."""
    if key[0] == "T":
        return access_shapes(*key[1:])
    if key[0] == "P":
        x, y, y0 = key[1:]
        return [("met2", x - PIN_PAD[0], y0, x + PIN_PAD[0], y + PIN_PAD[1])]
    if key[0] == "R":
        return [key[1:]]
    return edge_shapes(*key)


def edge_shapes(a, b):
    """Shapes of one maze step between grid nodes (x, y, metal): a wire along a line
    (met1 or met2), a met2 wire across lines (met1 too for a pin's stub), or a via1
    between the two metals."""
    (xa, ya, ma), (xb, yb, mb) = a, b
    if ma != mb:
        hv = tech.VIA / 2
        hx, hy = V1_M2_L0 if ya == L0 else V1_M2
        return [("via", xa - hv, ya - hv, xa + hv, ya + hv),
                ("met1", xa - V1_M1[0], ya - V1_M1[1], xa + V1_M1[0], ya + V1_M1[1]),
                ("met2", xa - hx, ya - hy, xa + hx, ya + hy)]
    if ma == 1:
        hw = tech.M1_WIDTH / 2                             # (m1.1) ends sit on pads
        if xa == xb:
            return [("met1", xa - hw, min(ya, yb), xa + hw, max(ya, yb))]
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
            sh.ops += [(net, key) for net, steps in routes.items() for key, _ in steps]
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
    """Rectangles bucketed by layer, x and y, for the spacing checks."""
    BUCKET = 0.5

    def __init__(self, rects=()):
        self.buckets = {}
        self.add_all(rects)

    def keys(self, r, margin=0.0):
        b = self.BUCKET
        for kx in range(int((r[1] - margin) // b), int((r[3] + margin) // b) + 1):
            for ky in range(int((r[2] - margin) // b), int((r[4] + margin) // b) + 1):
                yield r[0], kx, ky

    def add_all(self, rects):
        for r in rects:
            for k in self.keys(r):
                self.buckets.setdefault(k, []).append(r)

    def near(self, r):
        for k in self.keys(r, SPACING.get(r[0], 0)):
            yield from self.buckets.get(k, ())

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
            self.shapes[net, key] = [(l, *map(r3, r), net) for l, *r in step_shapes(key)]
        return self.shapes[net, key]

    def ok(self, net, key):
        if (net, key) not in self.legal:
            self.legal[net, key] = not any(self.fixed.hits(r) for r in self.rects(net, key))
        return self.legal[net, key]


def route_net(grid, others, hist, pres, net, terms):
    """One net as a tree of steps [(key, rects)], grown from its first terminal to the
    nearest unconnected one; other nets' shapes are allowed at a price. None if a
    terminal cannot be reached at all."""
    steps, costs = [], {}

    def cost(key):
        if key not in costs:
            hit = set().union(*(others.nets_hit(r) for r in grid.rects(net, key)))
            costs[key] = pres * len(hit) + hist.get(key, 0)
        return costs[key]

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
    return steps + [(("R",) + f[:5], [f]) for f in fills]


