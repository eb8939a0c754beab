"""Placement: each row's devices as chains of shared diffusion on the site grid, the rows
aligned on the CLK column and the output inverter; gates that an nfet and a pfet of one
input share (one poly)."""
import itertools
from dataclasses import dataclass, replace

from .floorplan import S, r3
from .templates import finger_span


class LayoutError(Exception):
    pass


def ends(d, a):
    """A device's right end when its left end is terminal `a`: the other terminal after an
    odd number of fingers, the same after an even one."""
    b = d.d if a == d.s else d.s
    return b if d.nf % 2 else a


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
            for a in dict.fromkeys((d.s, d.d)):
                if chain and chain[-1][2] != a:
                    continue
                rec(chain + [(d, a, ends(d, a))], [x for x in rest if x is not d])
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

    @property
    def nf(self):
        return self.dev.nf if self.dev else 0

    @property
    def fs(self):
        """Sites per finger."""
        return self.span // self.nf

    def finger_xs(self):
        return [r3(self.xl + (k + 0.5) * self.fs * S) for k in range(self.nf)]

    def slots(self):
        """(x, net) of each contact slot: the ends, and between fingers the two terminals in turn."""
        if not self.dev:
            return [(self.xl, self.left), (self.xr, self.right)]
        other = self.dev.d if self.left == self.dev.s else self.dev.s
        return [(r3(self.xl + k * self.fs * S), other if k % 2 else self.left) for k in range(self.nf + 1)]


def span_for(d):
    return d.nf * finger_span(max(d.l, 0))


def placements(cell):
    """Candidate placements (lists of Seg), best first. The rows are placed each on its
    own, right-aligned on the CLK column and the output inverter: the pfet keepers end
    one site before the precharge (hvtp.4), the evaluate chain may stretch its nodes and
    pass its end F to the foot, so that nfets and pfets of one input share a gate. In
    the CLK column the narrower of foot and precharge is followed by its rail's diffusion.
    Scored by width, then the evaluate chain's contacts on X (each one more branch of the
    dynamic node to wire), then gate pads beyond one per gate net, then stretched sites."""
    devs = {d.name: d for d in cell.devices}
    evals = [d for d in cell.devices if d.role == "eval"]
    keeps = [d for d in cell.devices if d.role == "keep"]
    foot, pre, n_out, p_out = devs["MNFOOT"], devs["MPPRE"], devs["MNOUT"], devs["MPOUT"]
    column = max(span_for(foot), span_for(pre))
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
            segs = [Seg("n", foot, "F", ends(foot, "F"), width, span_for(foot)),
                    Seg("p", pre, "X", ends(pre, "X"), width, span_for(pre)),
                    Seg("n", n_out, "VGND", ends(n_out, "VGND"), width + column, span_for(n_out)),
                    Seg("p", p_out, "VPWR", ends(p_out, "VPWR"), width + column, span_for(p_out))]
            for row, d, rail in (("n", foot, "VGND"), ("p", pre, "VPWR")):
                if span_for(d) < column:
                    segs.append(Seg(row, None, rail, rail, width + span_for(d), column - span_for(d)))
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
            x_slots = {x for g in segs if g.row == "n" for x, net in g.slots() if net == "X"}
            found.append(((width, len(x_slots), len(pads) - len(set(pads)),
                           sum(g.span for g in segs if g.row == "n" and not g.dev)), segs))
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
            spans = {span_for(d)} | {g.span for g in p_segs if g.dev and g.dev.g == d.g and g.nf == d.nf}
            for span in spans:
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
    """The device of the other row whose gate continues this one's: same net, and the
    fingers of one stand on fingers of the other (one poly each)."""
    if not seg.dev:
        return None
    xs = set(seg.finger_xs())
    return next((o for o in segs if o.row != seg.row and o.dev and o.dev.g == seg.dev.g
                 and (xs <= set(o.finger_xs()) or set(o.finger_xs()) <= xs)), None)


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
    if any(moved[g].x0 - g.x0 != moved[p].x0 - p.x0 for g in segs if g.row == "n" and g.dev
           for p in [shared_with(g, segs)] if p):
        return None
    return out, r3(S * (max(g.x0 + g.span for g in out) + 2))


def gates(segs):
    """Gates as (nfet seg or None, pfet seg or None): a shared gate joins both."""
    out = [(g, shared_with(g, segs)) for g in segs if g.row == "n" and g.dev]
    return out + [(None, g) for g in segs if g.row == "p" and g.dev and not shared_with(g, segs)]
