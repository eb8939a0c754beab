"""Signal pins: each a met2 pad on which a block router drops a via2, on a stack reserved
before the cell is routed, with a lane to the cell's edge where one fits."""
from .. import tech
from .floorplan import L_HI, LINES, PIN_APART, PIN_PAD, V1_M2, r3
from .route import Index, notch_fills, step_shapes, terminal_spots


PIN = "/pin"
LANE = "/lane"


def apart(p, pins):
    """Pad centre p far enough from every pin pad in `pins` for both via2s' met3 landings."""
    return all(abs(p[0] - (a + c) / 2) >= PIN_APART - 1e-6 or abs(p[1] - (d - PIN_PAD[1])) >= PIN_APART - 1e-6
               for a, b, c, d in pins.values())


def pin_stacks(net, terminals):
    """Candidate pin stacks of a signal net, as (pad centre, step keys, the pad last): on
    each of its terminals, li1 + mcon + met1 + via1 + pad on a line of it; from an nfet gate pad,
    also a met1 stub up to a via1 on the pad row above and the pad PIN_APART above the gate
    pad (so that neighbouring inputs can alternate low and high)."""
    out = []
    for n, x, kind in terminals:
        if n != net:
            continue
        for y in LINES[kind]:
            out.append(((x, y), [("T", x, kind, y), ((x, y, 0), (x, y, 1)), ((x, y, 1), (x, y, 2)),
                                 ("P", x, y, r3(y - PIN_PAD[1]))]))
        y = LINES[kind][0]
        if kind == "lo":                           # the pad grown down over the via1's met2: one pin shape
            top = r3(y + PIN_APART)
            out.append(((x, top), [("T", x, kind, y), ((x, y, 0), (x, y, 1)), ((x, y, 1), (x, L_HI, 1)),
                                   ((x, L_HI, 1), (x, L_HI, 2)), ("P", x, top, r3(L_HI - V1_M2[1]))]))
    return sorted(out, key=lambda c: c[0][1])


def lanes(pad):
    """The met2 escape lanes of a pin pad, shortest first: the pad's width from the pad to
    the cell's bottom or top edge."""
    x0, y0, x1, y1 = pad
    return sorted([("met2", x0, 0.0, x1, y0), ("met2", x0, y1, x1, tech.ROW_HEIGHT)], key=lambda r: r[4] - r[2])


def reserve_pins(sh, nets, terminals, with_lanes, inputs_high=False):
    """Before routing: a pin stack for every signal net (a search over pin_stacks: inputs'
    low pads first, or with `inputs_high` their high pads first, which leave the met2 above
    the nfet contacts free; Z's top line first), clear of other nets and of each other's met3
    landings and of the contact spots other nets' terminals need; `with_lanes`, each with a
    lane to the cell's top or bottom edge that no met2 of the cell may enter (a block router then reaches the pad in met2 along its column,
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
        high = nets[i] == "Z" or (inputs_high and nets[i] != "CLK")
        for ((x, y), keys), lane in ((s, lane) for s in (stacks[::-1] if high else stacks)
                                     for lane in (lanes(step_shapes(s[1][-1])[0][1:]) if with_lanes else [None])):
            new = [(l, *map(r3, r), nets[i] + PIN if l in ("via", "met2") else nets[i])
                   for key in keys for l, *r in step_shapes(key)]
            if lane:
                new.insert(0, (lane[0], *map(r3, lane[1:]), nets[i] + LANE))
            if not apart((x, y), sh.pins) or any(taken.hits(r) for r in new):
                continue
            sh.rects += new
            sh.ops += [(nets[i], key) for key in keys]
            sh.pins[nets[i]] = new[-1][1:5]
            yield from search(i + 1)
            del sh.rects[-len(new):], sh.pins[nets[i]], sh.ops[-len(keys):]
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
    sh.ops += [(f[5], ("R",) + f[:5]) for f in fills]
    return True


