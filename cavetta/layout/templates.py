"""Device templates (laygo2 UserDefinedTemplate), one per device type of R4, and one for
diffusion that carries a node past a site with no gate.

A device template draws, from its params, everything of one device in one row: the
diffusion of `nf` fingers of width `w` (each finger `fs` sites, contacts on site edges
between them, so that neighbouring fingers share a source or drain), the gate poly of each
finger up or down to its pad row `gate_y` (past the diffusion's endcap at the narrowest poly), the gate pads (poly, licon, li1) of the fingers
in `pads` joined by a poly and li1 bar, and the source/drain contacts it owns (`contacts`:
slot -> the narrowest diffusion there) with their li1: nfet contacts up to the met1 line L0,
pfet contacts over their licons, a rail's contacts into the rail. Positions are local (um),
from the device's left contact slot; the instance is placed on the site grid."""
import math
from functools import lru_cache

import numpy as np

from .. import tech
from .floorplan import (DIFF_EXT, L0, LI_PAD_HALF_Y, N_BOT, N_LICON_Y, P_LICON_TOPS, P_TOP, PAD_HALF, S, r3)

RAILS = {"n": "VGND", "p": "VPWR"}


def nm(v):
    return int(round(v * tech.DBU))


def finger_span(l):
    """Sites of one finger of gate length l: the gate and a contact beside it (licon.11)."""
    return max(1, math.ceil(r3((l + 2 * tech.LICON_GATE_SPACE + tech.LICON) / S)))


def diffusion(row, x0, x1, w, ext):
    """Diffusion from slot x0 to slot x1, past each end by half a licon at width w and by
    DIFF_EXT at the width `ext` gives that end (a narrower neighbour: poly.4, licon.5a)."""
    out = []
    for xa, xb, we in ((x0 - tech.LICON / 2, x1 + tech.LICON / 2, w),
                       (x0 - DIFF_EXT, x0, ext[0]), (x1, x1 + DIFF_EXT, ext[1])):
        y0, y1 = (N_BOT, N_BOT + we) if row == "n" else (P_TOP - we, P_TOP)
        out.append(("diff", xa, y0, xb, y1, None))
    return out


def contact(row, x, net, w):
    """licons of a source/drain slot at x (as many as diffusion width w holds) and their li1."""
    hl = tech.LICON / 2
    if row == "n":
        ys = [N_LICON_Y + hl]
        y_lo, y_hi = ys[0] - hl - tech.LI_LICON_ENC2, ys[0] + hl + tech.LI_LICON_ENC2
        if net == RAILS[row]:
            y_lo = 0
        else:                           # up to the mcon on L0
            y_hi = max(y_hi, L0 + tech.MCON / 2)
    else:
        ys = [t - hl for t in P_LICON_TOPS if t - tech.LICON >= P_TOP - w + tech.LICON_DIFF_ENC2 - 1e-9]
        y_lo, y_hi = ys[-1] - hl - tech.LI_LICON_ENC2, ys[0] + hl + tech.LI_LICON_ENC2
        if net == RAILS[row]:
            y_hi = tech.ROW_HEIGHT
    out = [("licon1", x - hl, y - hl, x + hl, y + hl, net) for y in ys]
    return out + [("li1", x - tech.LI_WIDTH / 2, y_lo, x + tech.LI_WIDTH / 2, y_hi, net)]


def gate(row, xs, l, net, gate_y, pads, w):
    """Poly of each finger at xs over its diffusion of width w and past it by the endcaps,
    then at the narrowest width to the pad row gate_y (a long gate's poly beyond the
    diffusion loads its net, not the device); pads (poly, licon, li1) at the fingers of
    `pads`, joined by a poly and an li1 bar."""
    out = []
    neck = min(l, tech.POLY_WIDTH)                                        # (poly.1a)
    for x in xs:
        if row == "n":
            y0, y1, edge = N_BOT - tech.POLY_ENDCAP, gate_y, N_BOT + w + tech.POLY_ENDCAP   # (poly.8)
            gate_part, neck_part = (y0, edge), (edge, y1)
        else:
            y0, y1, edge = gate_y, P_TOP + tech.POLY_ENDCAP, P_TOP - w - tech.POLY_ENDCAP
            gate_part, neck_part = (edge, y1), (y0, edge)
        if neck == l or neck_part[1] - neck_part[0] < tech.POLY_SPACE + PAD_HALF[1]:   # no notch under poly.2
            gate_part, neck_part = (y0, y1), None
        out.append(("poly", x - l / 2, gate_part[0], x + l / 2, gate_part[1], net))
        if neck_part:
            out.append(("poly", x - neck / 2, neck_part[0], x + neck / 2, neck_part[1], net))
    hx, hy = PAD_HALF
    at = [xs[i] for i in pads]
    if at:
        out.append(("poly", at[0] - hx, gate_y - hy, at[-1] + hx, gate_y + hy, net))
        out += [("licon1", x - tech.LICON / 2, gate_y - tech.LICON / 2, x + tech.LICON / 2, gate_y + tech.LICON / 2, net)
                for x in at]
        out.append(("li1", at[0] - tech.LI_WIDTH / 2, gate_y - LI_PAD_HALF_Y, at[-1] + tech.LI_WIDTH / 2,
                    gate_y + LI_PAD_HALF_Y, net))
    return out


def finger_xs(p):
    return [r3((k + 0.5) * p["fs"] * S) for k in range(p["nf"])]


def device_shapes(p):
    """Local shapes (layer, x0, y0, x1, y1, net) of a device from its params."""
    x1 = r3(p["nf"] * p["fs"] * S)
    out = diffusion(p["row"], 0, x1, p["w"], p["ext"])
    out += gate(p["row"], finger_xs(p), p["l"], p["gate"], p["gate_y"], p["pads"], p["w"])
    for k, w in sorted(p["contacts"].items()):
        out += contact(p["row"], r3(k * p["fs"] * S), p["nets"][k], w)
    return out


def diffusion_shapes(p):
    """Local shapes of diffusion carrying one node over `span` sites."""
    x1 = r3(p["span"] * S)
    out = diffusion(p["row"], 0, x1, p["w"], p["ext"])
    for k, w in sorted(p["contacts"].items()):
        out += contact(p["row"], x1 * k, p["nets"][k], w)
    return out


def rect(layer, x0, y0, x1, y1, net=None):
    import laygo2.object as lo
    return lo.physical.Rect(xy=np.array([[nm(x0), nm(y0)], [nm(x1), nm(y1)]]), layer=[layer, "drawing"], netname=net)


def _template(name, shapes, width, pins):
    import laygo2.object as lo
    from laygo2.object.template import UserDefinedTemplate

    def bbox(params):
        return np.array([[0, 0], [nm(width(params)), nm(tech.ROW_HEIGHT)]])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawn = shapes(params)
        return lo.physical.VirtualInstance(name=name, libname="cavetta", cellname=template.name, xy=np.array([0, 0]),
                                           native_elements={f"R{i}": rect(*s) for i, s in enumerate(drawn)},
                                           shape=shape, pitch=pitch, unit_size=bbox(params)[1],
                                           pins=pins(params, drawn), transform=transform, params=params)
    template = UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: pins(params, shapes(params)),
                                   generate_func=generate, name=name)
    return template


def device_pins(p, shapes):
    """G on the gate pads' li1; S and D on the li1 of the first contact of each."""
    import laygo2.object as lo
    out = {}
    for pin, net in (("G", p["gate"]), ("S", p["nets"][0]), ("D", p["nets"][1])):
        li = [s for s in shapes if s[0] == "li1" and s[5] == net]
        if li:
            out[pin] = lo.physical.Pin(xy=rect(*li[0]).xy, layer=["li1", "pin"], netname=net, name=pin)
    return out


@lru_cache(None)
def _templates():
    out = {model: _template(model.split("__")[1], device_shapes, lambda p: p["nf"] * p["fs"] * S, device_pins)
           for model in (tech.NFET, tech.PFET, tech.PFET_HVT)}
    for row in "np":
        out[f"{row}diff"] = _template(f"{row}diff", diffusion_shapes, lambda p: p["span"] * S, lambda p, shapes: {})
    return out


def template(kind):
    """The template of a device model (tech.NFET ...), or of diffusion ("ndiff", "pdiff")."""
    return _templates()[kind]
