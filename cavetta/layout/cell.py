"""The whole cell: device and diffusion templates placed on the site grid, pins reserved,
routes drawn on the routing grids, rails, wells and implants as the platform's cells draw
them; the laygo2 design written to GDS with gdstk."""
import datetime
import itertools
import math
from dataclasses import replace

import numpy as np

from .. import tech
from ..topology import build
from .floorplan import HVTP_TOP, L_HI, L_LO, N_WMAX, P_TOP, P_WMAX, S, r3
from .grids import access_template, mn, routing_grid, site_grid
from .pins import fill_pin_notches, reserve_pins
from .place import LayoutError, Seg, ends, gates, placements, span_for, widened
from .route import RouteMemo, Shapes, route, step_shapes, wiring_load
from .templates import RAILS, gate, rect, template

MAX_WIDEN, MAX_PLACEMENTS, PIN_TRIES, ROUTINGS = 3, 6, 2, 4
MEMO_ENTRIES = 400       # route problems remembered per cell (RouteMemo)
GDS_TIME = datetime.datetime(2000, 1, 1)   # fixed, so that rebuilds are byte-identical
BOUNDARY = (236, 0)      # cell boundary layer as the platform's hs cells carry it


def gate_params(segs):
    """Per device segment (pad row, fingers carrying a pad), and the gate terminals
    (net, x, kind). A shared gate's pad row is L_LO (X's, the output inverter's input, L_HI);
    the pfet of a shared gate draws pads (on all its fingers) only if it has fingers the
    nfet lacks, so that its bar joins them."""
    params, terminals = {}, []
    for n, p in gates(segs):
        y = (L_HI if n.dev.g == "X" else L_LO) if n and p else L_LO if n else L_HI
        if n:
            params[n] = (y, list(range(n.nf)))
        if p:
            covered = n and set(p.finger_xs()) <= set(n.finger_xs())
            params[p] = (y, [] if covered else list(range(p.nf)))
        xs = (n or p).finger_xs()
        terminals.append(((n or p).dev.g, xs[len(xs) // 2], "hi" if y == L_HI else "lo"))
    return params, terminals


def gates_clear(segs):
    """No two gates' poly closer than poly.2 (a shared gate crosses the pad rows)."""
    params, _ = gate_params(segs)
    polys = [[r for g in pair if g for r in gate(g.row, g.finger_xs(), g.dev.l, g.dev.g, *params[g], g.dev.wf)
              if r[0] == "poly"] for pair in gates(segs)]
    return not any(max(b[1] - a[3], a[1] - b[3]) < tech.POLY_SPACE - 1e-6 and
                   max(b[2] - a[4], a[2] - b[4]) < tech.POLY_SPACE - 1e-6
                   for pa, pb in itertools.combinations(polys, 2) for a in pa for b in pb)


def flat(inst):
    """Shapes (layer, x0, y0, x1, y1, net) in um of a placed instance."""
    out = []
    for el in inst.native_elements.values():
        (x0, y0), (x1, y1) = np.sort(el.xy, axis=0) + inst.xy
        out.append((el.layer[0], x0 / tech.DBU, y0 / tech.DBU, x1 / tech.DBU, y1 / tech.DBU, el.netname))
    return [(l, *map(r3, r), net) for l, *r, net in out]


def draw_cell(cell, segs):
    """The device and diffusion instances of a placement on the site grid, their shapes and
    the terminals the router joins (net, x, kind: n | p | lo | hi; a gate tied to a rail
    joins one of the rail's contacts in its row). A contact is drawn
    where a rail or a net met more than once (slots and gate pads) reaches the diffusion,
    by one instance (the leftmost device with that slot), at the narrower diffusion there."""
    for d in cell.devices:
        lim = N_WMAX if d.row == "n" else P_WMAX
        if d.wf > lim + 1e-9:
            raise LayoutError(f"{d.name} finger W={d.wf} exceeds the {lim} um row")
    gp, terminals = gate_params(segs)
    skip = {(g.row, g.xl) for g in segs if not g.dev}      # no contact where a node passes on
    width, ext, slots = {}, {}, {}
    for row in "np":
        rs = sorted((g for g in segs if g.row == row), key=lambda g: (g.xl, g.xr))
        pass_w = min((g.dev.wf for g in rs if g.dev), default=None)
        width.update({g: g.dev.wf if g.dev else pass_w for g in rs})
        for i, g in enumerate(rs):
            left = rs[i - 1] if i and rs[i - 1].xr == g.xl else None
            right = rs[i + 1] if i + 1 < len(rs) and rs[i + 1].xl == g.xr else None
            ext[g] = tuple(min(width[g], width[o]) if o else width[g] for o in (left, right))
        for g in sorted(rs, key=lambda g: (not g.dev, g.xl)):
            for k, (x, net) in enumerate(g.slots()):
                slot = slots.setdefault((row, x), [net, [], (g, k)])
                slot[1].append(width[g])
    slots = {k: v for k, v in slots.items() if k not in skip}
    count = {}
    for net, *_ in list(slots.values()) + terminals:
        count[net] = count.get(net, 0) + 1
    contacts = {g: {} for g in segs}
    gate_nets = {net for net, _, _ in terminals}
    for (row, x), (net, widths, (g, k)) in sorted(slots.items()):
        if net == RAILS[row] or count[net] >= 2:
            contacts[g][k] = min(widths)
            if net != RAILS[row] or net in gate_nets:       # a rail's contacts reach a gate tied to it
                terminals.append((net, x, row))
    sh = Shapes()
    for i, g in enumerate(segs):
        common = {"row": g.row, "w": width[g], "ext": ext[g], "nets": [n for _, n in g.slots()], "contacts": contacts[g]}
        if g.dev:
            d = g.dev
            inst = template(d.model).generate(name=d.name, params=common | {
                "nf": d.nf, "l": d.l, "fs": g.fs, "gate": d.g, "gate_y": gp[g][0], "pads": gp[g][1]})
        else:
            inst = template(f"{g.row}diff").generate(name=f"D{i}", params=common | {"span": g.span})
        site_grid().place(inst, [1 + g.x0, 0])
        sh.insts.append(inst)
        sh.rects += flat(inst)
    return sh, terminals


def place_and_route(cell):
    """Two passes of `route_cell` over the placements, sharing one RouteMemo (a route problem
    met again, under other names of the inputs, ends as it did the first time). Pass 1,
    without pin lanes, finds the narrowest width at which a placement routes; pass 2 seeks
    up to ROUTINGS routings at that width with pin lanes, skipping the placements that routed
    in neither pin order without them (a lane only takes room away), and is kept if one routes."""
    memo, failed = RouteMemo(MEMO_ENTRIES), set()
    placed = route_cell(cell, False, routings=1, memo=memo, failed=failed)
    try:
        return route_cell(cell, True, placed[1], ROUTINGS, memo, failed)
    except LayoutError:
        return placed


def route_cell(cell, with_lanes, max_width=math.inf, routings=ROUTINGS, memo=None, failed=None):
    """The narrowest placement (up to `max_width`) that routes: the best candidates first
    as they are, then with one to MAX_WIDEN site boundaries a site wider; each placement in
    the pin orders of `reserve_pins`, inputs low first, then high first, each order adding
    the routing it finds. The placements of the narrowest width that routes are tried until
    the routings found number exactly `routings`; a placement that routes in both orders can
    step past that count, and then every placement of that width is tried (with `routings`
    1, so pass 1 routes the whole width when its first success routes in both orders). Of
    the routings found, the one whose wiring loads X and Z least. Without lanes, the
    placements that routed in neither order are added to `failed`; with lanes, they are skipped."""
    cands = list(itertools.islice((p for p in placements(cell) if gates_clear(p)), MAX_PLACEMENTS))
    for extra in range(MAX_WIDEN + 1):
        tries = []
        for segs in cands:
            for widen in itertools.combinations(range(1, max(g.x0 + g.span for g in segs)), extra):
                tries += filter(None, [widened(segs, widen)])
        routed = []
        for placed, width in sorted(tries, key=lambda t: t[1]):
            if width > max_width + 1e-6 or (routed and width > routed[0][2] + 1e-6) or len(routed) == routings:
                break
            if with_lanes and tuple(placed) in failed:
                continue
            drawn, terminals = draw_cell(cell, placed)
            before = len(routed)
            for inputs_high in (False, True):
                sh = replace(drawn, rects=list(drawn.rects), pins={}, ops=[])
                pins = reserve_pins(sh, cell.inputs + ["CLK", "Z"], terminals, with_lanes, inputs_high)
                for _ in itertools.islice(pins, PIN_TRIES):
                    if route(sh, terminals, width, memo):
                        if fill_pin_notches(sh):
                            routed.append((wiring_load(sh.rects), len(routed), width, placed, sh))
                        break                     # sh now holds the routes: the next pin order
            if not with_lanes and len(routed) == before:
                failed.add(tuple(placed))
        if routed:
            _, _, width, placed, sh = min(routed, key=lambda r: r[:2])
            return placed, width, sh
    raise LayoutError(f"{cell.name}: no placement routes, even with {MAX_WIDEN} sites added")


def cell_shapes(name, overrides=None):
    """A cell placed and routed, with its rails, wells and implants: (cell, width, shapes)."""
    cell = build(name, overrides)
    segs, width, sh = place_and_route(cell)
    sh.placed = segs
    draw_frame(sh, width, segs)
    return cell, width, sh


def draw_frame(sh, width, segs):
    """Rails (met1, li1, their mcons), wells, implants as the platform's cells draw them,
    hvtp over the keepers, npc over the pad rows, the standard-cell area."""
    pf, we = tech.platform(), tech.well_edges()
    H = tech.ROW_HEIGHT
    for y in (0.0, H):
        net = "VGND" if y == 0 else "VPWR"
        sh.draw("met1", 0, y - pf["rail_half_width"], width, y + pf["rail_half_width"], net)
        sh.draw("li1", 0, y - pf["li_rail_half_width"], width, y + pf["li_rail_half_width"], net)
        for k in range(int(round(width / S))):
            xc = S / 2 + k * S
            sh.draw("mcon", xc - tech.MCON / 2, y - tech.MCON / 2, xc + tech.MCON / 2, y + tech.MCON / 2, net)
    sh.draw("nwell", -we["nwell_x_ext"], we["nwell_y"][0], width + we["nwell_x_ext"], we["nwell_y"][1])
    sh.draw("nsdm", 0, we["nsdm_y"][0], width, we["nsdm_y"][1])
    sh.draw("psdm", 0, we["psdm_y"][0], width, we["psdm_y"][1])
    sh.draw("lvtn", we["lvtn_inset"], we["lvtn_y"][0], width - we["lvtn_inset"], we["lvtn_y"][1])
    hl = tech.LICON / 2 + tech.NPC_LICON_ENC                                 # (licon.15)
    sh.draw("npc", 0, L_LO - hl, width, L_HI + hl)
    runs = []
    for g in sorted(segs, key=lambda g: g.x0):                              # hvtp over keepers
        d = g.dev
        if d and d.model == tech.PFET_HVT:
            x0, x1 = g.finger_xs()[0] - d.l / 2 - tech.VT_GATE_ENC, g.finger_xs()[-1] + d.l / 2 + tech.VT_GATE_ENC
            if runs and x0 - runs[-1][1] < tech.VT_LAYER_SPACE:
                runs[-1][1] = x1
            else:
                runs.append([x0, x1])
    for x0, x1 in runs:
        sh.draw("hvtp", x0, P_TOP - P_WMAX - tech.VT_GATE_ENC, x1, HVTP_TOP)
    sh.draw("areaid.standardc", 0, 0, width, H)


def primitive(device):
    """One device alone in a row (a site of margin each side): its template instance with a
    contact on every slot (sources on the rail, drains up to their met1 line), its gate pads,
    the frame. Returns (width, shapes), for checking a template by itself."""
    g = Seg(device.row, device, RAILS[device.row], ends(device, RAILS[device.row]), 0, span_for(device))
    width = r3(S * (g.span + 2))
    inst = template(device.model).generate(name=device.name, params={
        "row": g.row, "w": device.wf, "ext": (device.wf, device.wf), "nets": [n for _, n in g.slots()],
        "contacts": {k: device.wf for k in range(device.nf + 1)}, "nf": device.nf, "l": device.l, "fs": g.fs,
        "gate": device.g, "gate_y": L_LO if g.row == "n" else L_HI, "pads": list(range(device.nf))})
    site_grid().place(inst, [1, 0])
    sh = Shapes(insts=[inst], rects=flat(inst), placed=[g])
    draw_frame(sh, width, [g])
    return width, sh


def design(name, sh):
    """The cell as a laygo2 design: its device and diffusion instances as placed on the site
    grid, each routed step on the li1, met1 or met2 routing grid (wires by `route`, mcon
    and via1 by `via`, a terminal's li1 placed at its grid point), pin pads as pins, and the
    shapes on no grid (rails, wells, implants, fills) as rectangles."""
    import laygo2.object as lo
    dsn = lo.database.Design(name=name, libname="cavetta")
    for inst in sh.insts:
        dsn.append(inst)
    for net, key in sh.ops:
        if key[0] == "T":
            x, kind, y = key[1:]
            via = access_template(kind, y).generate(params={"net": net})
            via.xy = routing_grid(1)[tuple(mn((x, y)))]
            dsn.append(via)
        elif key[0] in ("R", "P"):
            (layer, *r), = step_shapes(key)
            dsn.append(rect(layer, *r, net))
            if key[0] == "P":
                dsn.append(lo.physical.Pin(xy=rect(layer, *r).xy, layer=[layer, "pin"], netname=net, name=net))
        else:
            a, b = key
            if a[2] != b[2]:
                dsn.append(routing_grid(min(a[2], b[2])).via(mn=tuple(mn(a)), params={"net": net}))
            else:
                wire = dsn.route(grid=routing_grid(a[2]), mn=[mn(a), mn(b)])
                wire.netname = net
    return dsn


def design_shapes(dsn):
    """Every drawn shape of a design (layer, x0, y0, x1, y1, net), um; pins apart."""
    out = []
    for r in dsn.rects.values():
        (x0, y0), (x1, y1) = np.sort(r.xy, axis=0)
        out.append((r.layer[0], (x0 - r.hextension) / tech.DBU, (y0 - r.vextension) / tech.DBU,
                    (x1 + r.hextension) / tech.DBU, (y1 + r.vextension) / tech.DBU, r.netname))
    out = [(l, *map(r3, c), net) for l, *c, net in out]
    for inst in dsn.virtual_instances.values():
        out += flat(inst)
    return out


def design_to_gds(dsn, name, width, path):
    """Walk the laygo2 design into gdstk (laygo2's own GDS export is not used): shapes,
    pins (datatype 16) with their labels, the rails' pins, the well labels."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(name)
    for layer, x0, y0, x1, y1, _ in design_shapes(dsn):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), *tech.LAYERS[layer]))
    top.add(gdstk.rectangle((0, 0), (width, tech.ROW_HEIGHT), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for net, rects in pin_shapes(dsn).items():
        for layer, x0, y0, x1, y1 in rects:
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=tech.LAYERS[layer][0], datatype=16))
        layer, x0, y0, x1, y1 = rects[0]
        top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=tech.LAYERS[layer][0], texttype=5))
    top.add(gdstk.Label("VPB", (width / 2, tech.ROW_HEIGHT - 0.12), layer=64, texttype=5))
    top.add(gdstk.Label("VNB", (width / 2, 0.12), layer=64, texttype=59))
    lib.write_gds(str(path), timestamp=GDS_TIME)


def pin_shapes(dsn):
    """Signal pins: the net's met2 pin pad (the rest of its metal is OBS in the LEF);
    rails: met1 as in the hs LEF."""
    pins = {}
    for p in dsn.pins.values():
        (x0, y0), (x1, y1) = np.sort(p.xy, axis=0) / tech.DBU
        pins[p.netname] = [(p.layer[0], r3(x0), r3(y0), r3(x1), r3(y1))]
    for layer, x0, y0, x1, y1, net in design_shapes(dsn):
        if net in RAILS.values() and layer == "met1" and x0 == 0:
            pins.setdefault(net, []).append((layer, x0, y0, x1, y1))
    return dict(sorted(pins.items()))


def record(width, sh, dsn):
    """What the tests read of a layout: the placement (segments of each row), the design's
    device instances (name, template, nf, finger W, L) and shapes, the shapes the router checked."""
    segs = [{"row": g.row, "dev": g.dev.name if g.dev else None, "left": g.left, "right": g.right,
             "xl": g.xl, "xr": g.xr} for g in sh.placed]
    insts = [{"name": i.name, "template": i.cellname} | {k: i.params[k] for k in ("nf", "w", "l")}
             for i in dsn.virtual_instances.values() if i.params and "nf" in i.params]
    return {"width": width, "segments": segs, "instances": insts, "design": design_shapes(dsn), "routed": sh.rects}


def write_gds(name, path, overrides=None):
    """Lay out a cell and write its GDS; returns (cell, width, shapes, design)."""
    cell, width, sh = cell_shapes(name, overrides)
    dsn = design(name, sh)
    design_to_gds(dsn, name, width, path)
    return cell, width, sh, dsn
