"""In-cell routing on the lines of the floorplan, li1 first as the kit's cells are routed:
li1 along a line and across lines at half-site columns, met1 along a line where li1 cannot
reach, met2 along and across; mcon and via1 between them; a maze router by negotiated
congestion. Nodes are (x, line y, metal): metal 0 is li1.
Each step is kept as a key (an access, a wire or via between grid nodes, a fill), which
`cell.py` places on the laygo2 routing grids."""
import functools
import heapq
import itertools
import math
from dataclasses import dataclass, field

from .. import tech
from .floorplan import (CUTS, L0, LINES, M1_END, M1_HALF_Y, M1_LINES, M2_LINES, P_TOP, PIN_PAD, S, SPACING, V1_M1,
                        V1_M2, V1_M2_L0, r3)
from .templates import RAILS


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


LI_COST, M1_COST, M2_ALONG_COST, M2_ACROSS_COST = 1.0, 1.1, 1.3, 1.2   # per um, about as each loads its net
MCON_COST, VIA_COST = 0.5, 1.0
ALONG_COST, ACROSS_COST = (LI_COST, M1_COST, M2_ALONG_COST), (LI_COST, M1_COST, M2_ACROSS_COST)
GUARDED = ("X", "Z")                     # the dynamic node and the output, routed first
COUPLE_NEAR = 0.4                        # um: a run closer than that to a guarded net loads it
COUPLE_COST = {("X", "Z"): 2.0, ("Z", "X"): 2.0}   # price per um of such a run; X-Z (Miller) most
OTHER_COUPLE_COST = 0.7
XZ_RUN_AF = 40.0                         # aF per um of X beside Z (about a sidewall at the spacing)
STACK = {"poly": 0, "li1": 1, "met1": 2, "met2": 3}
NEIGHBOUR_LAYERS = {a: [b for b, j in STACK.items() if abs(i - j) <= 1] for a, i in STACK.items()}
ROUTE_ROUNDS, STALL_ROUNDS = 12, 2       # rounds of negotiated congestion; given up after as many without progress
PRES_START, PRES_GROWTH, HIST_STEP = 0.5, 2.0, 0.5     # price of sharing, its growth, history
STEP_SHAPES_KEPT = 100_000               # step keys whose shapes are kept (a cell's grid has about 30,000)


def access_shapes(x, kind, y):
    """A terminal's li1 at its line: inside the contact's or gate pad's li1, and for a pfet
    contact its li1 down from the contact strip to the line."""
    hw = tech.LI_WIDTH / 2
    return [("li1", x - hw, y - hw, x + hw, P_TOP if kind == "p" else y + hw)]


def mcon_shapes(x, y):
    """An mcon on a line with its met1 pad (m1.4, m1.5) and li1 (ct.4)."""
    hl = tech.MCON / 2
    return [("mcon", x - hl, y - hl, x + hl, y + hl),
            ("met1", x - M1_END, y - M1_HALF_Y, x + M1_END, y + M1_HALF_Y),
            ("li1", x - hl, y - hl, x + hl, y + hl)]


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


@functools.lru_cache(maxsize=STEP_SHAPES_KEPT)
def step_geometry(key):
    """The shapes of a step key on the 1 nm grid, without a net (kept: they depend on the key alone)."""
    return tuple((l, *map(r3, r)) for l, *r in step_shapes(key))


def edge_shapes(a, b):
    """Shapes of one maze step between grid nodes (x, y, metal): a wire along a line (li1,
    met1 or met2), a wire across lines (li1, met2; met1 too for a pin's stub), an mcon
    between li1 and met1 or a via1 between met1 and met2."""
    (xa, ya, ma), (xb, yb, mb) = a, b
    if ma != mb:
        if min(ma, mb) == 0:
            return mcon_shapes(xa, ya)
        hv = tech.VIA / 2
        hx, hy = V1_M2_L0 if ya == L0 else V1_M2
        return [("via", xa - hv, ya - hv, xa + hv, ya + hv),
                ("met1", xa - V1_M1[0], ya - V1_M1[1], xa + V1_M1[0], ya + V1_M1[1]),
                ("met2", xa - hx, ya - hy, xa + hx, ya + hy)]
    if ma < 2:                                             # (li.1, m1.1) ends past the node by half a width
        layer, hw = ("li1", tech.LI_WIDTH / 2) if ma == 0 else ("met1", tech.M1_WIDTH / 2)
        return [(layer, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)]
    if ya == yb:
        hw = tech.M2_WIDTH / 2                             # (m2.1)
        return [("met2", min(xa, xb), ya - hw, max(xa, xb), ya + hw)]
    return [("met2", xa - V1_M2[0], min(ya, yb), xa + V1_M2[0], max(ya, yb))]   # as wide as a via pad


def columns(width):
    """Routing columns: every half site, a site in from each cell edge."""
    return [r3(S + i * S / 2) for i in range(int(round((width - 2 * S) / (S / 2))) + 1)]


def route(sh, terminals, width, memo=None):
    """Route every net with more than one terminal on a grid of 0.24 um columns by the
    lines: li1 along and across, met1 along a line, met2 along and across. Negotiated congestion: nets may
    overlap at a price that grows each round, plus a history cost on contested steps,
    until no two nets clash (or the fewest clashes so far stop falling). The cell's own shapes and terminal contacts are hard.
    A `RouteMemo` answers a problem it has seen (under another naming of the nets) as it ended then."""
    if memo is not None:
        return memo.route(sh, terminals, width)
    steps = solve(sh.rects, terminals, width)
    if steps is None:
        return False
    sh.rects += [r for _, _, rects in steps for r in rects]
    sh.ops += [(net, key) for net, key, _ in steps]
    return True


def solve(rects, terminals, width):
    """The routes of `route` as [(net, step key, shapes)] in the order they are drawn, or None."""
    nets = terminal_groups(terminals)
    fixed = Index(rects)
    todo = sorted((n for n, p in nets.items() if len(p) > 1),
                  key=lambda n: (n not in GUARDED, -(max(x for g in nets[n] for x, _ in g) -
                                                    min(x for g in nets[n] for x, _ in g))))
    grid = Grid(columns(width), fixed, rects)
    routes, hist, pres, best = {}, {}, PRES_START, []
    placed, guarded = RouteIndexes(), GuardedPrice()
    for _ in range(ROUTE_ROUNDS):
        for net in todo:
            steps = route_net(grid, placed.others(net), guarded, hist, pres, net, nets[net])
            if steps is None:
                return None
            routes[net] = steps
            placed.update(net, steps)
            if net in GUARDED:
                guarded.update(net, steps)
        everything = Index(r for steps in routes.values() for _, rects in steps for r in rects)
        contested = [key for steps in routes.values() for key, rects in steps
                     if any(everything.hits(r) or grid.fixed.hits(r) for r in rects)]
        if not contested:
            return [(net, key, rects) for net, steps in routes.items() for key, rects in steps]
        best.append(min(len(contested), best[-1] if best else len(contested)))
        if len(best) > STALL_ROUNDS and best[-1] == best[-1 - STALL_ROUNDS]:
            return None                     # no fewer clashes for STALL_ROUNDS rounds
        for key in contested:
            hist[key] = hist.get(key, 0) + HIST_STEP
        pres *= PRES_GROWTH
    return None


class RouteMemo:
    """The route problems of one cell already solved, each by its canonical form: the nets
    other than X, Z and the rails renamed in the order they first appear among the
    terminals (then among the shapes, sorted), the shapes sorted. `solve` depends on a net's
    name only through X, Z and the rails and on the shapes' order not at all (`Grid.own`
    sorts them), so a problem of the same form ends as its first occurrence did: a failure
    at once, a success replayed with the names mapped back. At most `entries` problems are
    kept (the oldest forgotten first): a forgotten one is solved again, alike."""
    KEEP = set(GUARDED) | set(RAILS.values())

    def __init__(self, entries):
        self.entries, self.solved = entries, {}
        self.asked = self.answered = 0

    def canonical(self, rects, terminals, width):
        names = {}

        def rename(net):
            if net is None:
                return None
            base, sep, suffix = net.partition("/")      # a pin's stack and lane: the net + /pin, /lane
            return net if base in self.KEEP else names.setdefault(base, f"#{len(names)}") + sep + suffix
        terms = tuple((rename(n), x, kind) for n, x, kind in terminals)
        shapes = tuple(sorted((r[:5] + (rename(r[5]),) for r in sorted(rects, key=shape_order)), key=shape_order))
        return (width, terms, shapes), {v: k for k, v in names.items()}

    def route(self, sh, terminals, width):
        self.asked += 1
        key, back = self.canonical(sh.rects, terminals, width)
        if key in self.solved:
            self.answered += 1
            steps = self.solved.pop(key)
            self.solved[key] = steps                     # the most recently used kept longest
        else:
            forward = {v: k for k, v in back.items()}
            found = solve(sh.rects, terminals, width)
            steps = None if found is None else [(rename_net(net, forward), key_, [r[:5] + (rename_net(r[5], forward),)
                                                                               for r in rects])
                                                for net, key_, rects in found]
            if len(self.solved) >= self.entries:
                del self.solved[next(iter(self.solved))]
            self.solved[key] = steps
        if steps is None:
            return False
        steps = [(rename_net(net, back), k, [r[:5] + (rename_net(r[5], back),) for r in rects]) for net, k, rects in steps]
        sh.rects += [r for _, _, rects in steps for r in rects]
        sh.ops += [(net, k) for net, k, _ in steps]
        return True


def rename_net(net, names):
    if net is None:
        return None
    base, sep, suffix = net.partition("/")
    return names.get(base, base) + sep + suffix


def shape_order(r):
    """A total order of shapes (layer, x0, y0, x1, y1, net); no net sorts first."""
    return r[:5] + (r[5] or "",)


class RouteIndexes:
    """Each routed net's shapes in an index of its own, kept (with what it has answered)
    while the net's route is unchanged."""

    def __init__(self):
        self.routes = {}             # net -> (step keys, Index)

    def update(self, net, steps):
        keys = [key for key, _ in steps]
        if self.routes.get(net, (None,))[0] != keys:
            self.routes[net] = (keys, Index(r for _, rects in steps for r in rects))

    def others(self, net):
        return [(n, index) for n, (_, index) in self.routes.items() if n != net]

    def index(self, net):
        return self.routes[net][1] if net in self.routes else Index()


class GuardedPrice(RouteIndexes):
    """Each step's price for running beside the routes of the guarded nets X and Z
    (`coupling_price`), kept until one of those routes changes."""

    def __init__(self):
        super().__init__()
        self.prices = {}

    def update(self, net, steps):
        before = self.routes.get(net)
        super().update(net, steps)
        if self.routes[net] is not before:
            self.prices = {}

    def price(self, net, key, rects):
        if (net, key) not in self.prices:
            self.prices[net, key] = sum(COUPLE_COST.get((net, g), OTHER_COUPLE_COST) * self.index(g).coupling(r, g)
                                                       for g in GUARDED if g != net for r in rects)
        return self.prices[net, key]


def terminal_groups(terminals):
    """Per net, the terminals to join, each a list of alternatives (x, kind): a rail's
    contacts are one terminal, the last (any of them reaches the rail)."""
    nets = {}
    for net, x, kind in terminals:
        if net not in RAILS.values() or kind not in RAILS:
            nets.setdefault(net, []).append([(r3(x), kind)])
    for net, x, kind in terminals:
        if net in RAILS.values() and kind in RAILS:
            if nets[net][-1][0][1] not in RAILS:
                nets[net].append([])
            nets[net][-1].append((r3(x), kind))
    return nets


def terminal_spots(terminals):
    """The contact spots (mcon and met1) of terminals that have a single line, kept for their net."""
    return [(l, *map(r3, r), net) for net, x, kind in terminals if len(LINES[kind]) == 1
            for l, *r in mcon_shapes(x, LINES[kind][0])[:2]]


def coupling(a, b):
    """Length (um) over which rectangles a and b run side by side closer than COUPLE_NEAR
    on one layer, or over one another on neighbouring layers."""
    la, lb = STACK.get(a[0]), STACK.get(b[0])
    if la is None or lb is None or abs(la - lb) > 1:
        return 0.0
    gx, gy = max(b[1] - a[3], a[1] - b[3]), max(b[2] - a[4], a[2] - b[4])
    if la != lb:
        return max(-gx, -gy) if gx < 0 and gy < 0 else 0.0
    if gx < 0 <= gy < COUPLE_NEAR:
        return -gx
    if gy < 0 <= gx < COUPLE_NEAR:
        return -gy
    return 0.0


def wiring_load(rects):
    """An estimate (aF) of the load the guarded nets' shapes put on them: each shape's area
    and perimeter to the substrate (tech.wire_caps), and X and Z running side by side."""
    caps = tech.wire_caps()
    guarded = [r for r in rects if r[5] in GUARDED and r[0] in caps]
    total = sum(caps[l][0] * (x1 - x0) * (y1 - y0) + caps[l][1] * 2 * (x1 - x0 + y1 - y0)
                for l, x0, y0, x1, y1, _ in guarded)
    z = Index(r for r in guarded if r[5] == "Z")
    return total + XZ_RUN_AF * sum(z.coupling(r, "Z") for r in guarded if r[5] == "X")


def coupling_price(index, net, rects):
    """The price of `rects` of `net` running beside the guarded nets' shapes in `index`."""
    return sum(COUPLE_COST.get((net, g), OTHER_COUPLE_COST) * index.coupling(r, g)
               for g in GUARDED if g != net for r in rects)


def clash(a, b):
    """Rectangles (layer, x0, y0, x1, y1, net) of different nets closer than the layer's
    spacing; cuts (ct.2, via.2) of any net, unless they are the same cut."""
    s = SPACING.get(a[0])
    if s is None or a[0] != b[0] or b[5] is None or (a[5] == b[5] and (a[0] not in CUTS or a[1:5] == b[1:5])):
        return False
    return max(b[1] - a[3], a[1] - b[3]) < s - 1e-6 and max(b[2] - a[4], a[2] - b[4]) < s - 1e-6


def notch_fills(rects):
    """Metal filling each gap narrower than the spacing between two shapes of one net
    that face each other (li.3, m1.2, m2.2), unless a shape of the net already covers it."""
    fills = []
    while True:
        new = []
        metal = [r for r in rects + fills if r[0] in ("li1", "met1", "met2")]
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
        self.buckets, self.by_net, self.coupled, self.hit, self.extent = {}, {}, {}, {}, {}
        self.add_all(rects)

    def keys(self, r, margin=0.0):
        b = self.BUCKET
        xs = range(int((r[1] - margin) // b), int((r[3] + margin) // b) + 1)
        ys = range(int((r[2] - margin) // b), int((r[4] + margin) // b) + 1)
        return [(r[0], kx, ky) for kx in xs for ky in ys]

    def add_all(self, rects):
        for r in rects:
            for k in self.keys(r):
                self.buckets.setdefault(k, []).append(r)
            b = self.BUCKET
            self.by_net.setdefault((r[0], r[5]), []).append((r, int(r[1] // b), int(r[3] // b), int(r[2] // b), int(r[4] // b)))
            box = self.extent.setdefault(r[0], list(r[1:5]))
            box[:] = min(box[0], r[1]), min(box[1], r[2]), max(box[2], r[3]), max(box[3], r[4])

    def near(self, r):
        get = self.buckets.get
        return [b for k in self.keys(r, SPACING.get(r[0], 0)) for b in get(k, ())]

    def clashing(self, r):
        """The shapes of the index that clash with r (as `clash`, inlined: the router's inner loop)."""
        s = SPACING.get(r[0])
        if s is None:
            return []
        lim, (layer, x0, y0, x1, y1, net), cut = s - 1e-6, r, r[0] in CUTS
        return [b for b in self.near(r) if b[5] is not None and not (b[5] == net and (not cut or b[1:5] == r[1:5]))
                and max(b[1] - x1, x0 - b[3]) < lim and max(b[2] - y1, y0 - b[4]) < lim]

    def hits(self, r):
        return bool(self.clashing(r))

    def hits_once(self, r):
        """`hits` for a shape of a net the index does not hold, kept per shape; at once False
        for a shape farther than its layer's spacing from everything the index holds there."""
        box, s = self.extent.get(r[0]), SPACING.get(r[0])
        if box is None or s is None or r[1] >= box[2] + s or r[3] <= box[0] - s or r[2] >= box[3] + s or r[4] <= box[1] - s:
            return False
        if r not in self.hit:
            self.hit[r] = self.hits(r)
        return self.hit[r]

    def coupling(self, r, net):
        """r's coupling with the shapes of `net` on its layer and the neighbouring ones (kept
        per shape and net: the index does not change once built)."""
        if (r[:5], net) not in self.coupled:
            self.coupled[r[:5], net] = self.find_coupling(r, net)
        return self.coupled[r[:5], net]

    def find_coupling(self, r, net):
        """The shapes of `net` in the buckets near r on its layer and the neighbouring ones
        (each shape's bucket range kept with it), their coupling with r summed."""
        (x0, y0, x1, y1), m, b = r[1:5], COUPLE_NEAR, self.BUCKET
        rx0, rx1, ry0, ry1 = int((x0 - m) // b), int((x1 + m) // b), int((y0 - m) // b), int((y1 + m) // b)
        found = {s for layer in NEIGHBOUR_LAYERS.get(r[0], ()) for s, kx0, kx1, ky0, ky1 in self.by_net.get((layer, net), ())
                 if kx0 <= rx1 and kx1 >= rx0 and ky0 <= ry1 and ky1 >= ry0}
        return math.fsum(coupling(r, s) for s in found)     # exact: the same in any set order

    def nets_hit(self, r):
        return {b[5] for b in self.clashing(r)}


class Grid:
    """The routing grid: nodes (x, line y, metal), steps with their shapes and each step's
    legality against the cell's fixed shapes (both cached per net); each net's own drawn
    shapes, which its route's notches are filled against."""

    def __init__(self, xs, fixed, drawn):
        self.xs, self.at, self.fixed, self.legal, self.shapes = xs, {x: i for i, x in enumerate(xs)}, fixed, {}, {}
        self.own = {}                  # net -> its drawn li1 and metal (contacts, gate pads, pin stacks)
        self.around = {}               # node -> its neighbours and the steps' lengths
        for r in sorted(drawn, key=shape_order):       # sorted: a route does not depend on the shapes' order
            if r[0] in ("li1", "met1", "met2"):
                self.own.setdefault(r[5], []).append(r)

    def neighbours(self, node):
        if node not in self.around:
            self.around[node] = list(self.find_neighbours(node))
        return self.around[node]

    def find_neighbours(self, node):
        x, y, m = node
        i = self.at[x]
        for k in (i - 1, i + 1):
            if 0 <= k < len(self.xs):
                yield (self.xs[k], y, m), abs(self.xs[k] - x) * ALONG_COST[m]
        if y in M1_LINES:
            for m2 in (m - 1, m + 1):
                if 0 <= m2 <= 2:
                    yield (x, y, m2), MCON_COST if 0 in (m, m2) else VIA_COST
        if m != 1 or y in M1_LINES:
            for y2 in (M2_LINES if m != 1 else M1_LINES):
                if y2 != y:
                    yield (x, y2, m), abs(y2 - y) * ACROSS_COST[m]

    def rects(self, net, key):
        """Shapes of a step (a, b) or of a terminal's access ("T", x, kind, y)."""
        if (net, key) not in self.shapes:
            self.shapes[net, key] = [g + (net,) for g in step_geometry(key)]
        return self.shapes[net, key]

    def coupled(self, net, key):
        """The price of a step's coupling with the fixed shapes of the guarded nets."""
        if (net, key, "c") not in self.legal:
            self.legal[net, key, "c"] = coupling_price(self.fixed, net, self.rects(net, key))
        return self.legal[net, key, "c"]

    def ok(self, net, key):
        if (net, key) not in self.legal:
            self.legal[net, key] = not any(self.fixed.hits(r) for r in self.rects(net, key))
        return self.legal[net, key]


def route_net(grid, others, guarded, hist, pres, net, terms):
    """One net as a tree of steps [(key, rects)], grown from its first terminal to the
    nearest unconnected one (a terminal: its alternative contacts, `terminal_groups`); other nets' shapes are allowed at a price. None if a
    terminal cannot be reached at all."""
    steps, costs = [], {}

    def cost(key):
        if key not in costs:
            rects = grid.rects(net, key)
            hit = 0
            for _, index in others:
                for r in rects:
                    if index.hits_once(r):
                        hit += 1
                        break
            couple = grid.coupled(net, key) + guarded.price(net, key, rects)
            costs[key] = pres * hit + hist.get(key, 0) + couple
        return costs[key]

    def access(i):
        return [((x, y, 0), ("T", x, kind, y)) for x, kind in terms[i] for y in LINES[kind]
                if grid.ok(net, ("T", x, kind, y))]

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
    fills = notch_fills([r for _, rects in steps for r in rects] + grid.own.get(net, []))
    return steps + [(("R",) + f[:5], [f]) for f in fills]


