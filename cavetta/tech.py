"""Technology facts: SKY130 layers and rules used by the generator, and sky130hs
platform facts read from the ORFS platform files (never typed in)."""
import re
from functools import lru_cache
from pathlib import Path

from .tools import flow_home

# --- fixed by the product (R2) -------------------------------------------------
ROW_HEIGHT = 3.33      # sky130hs row height, um
SITE_WIDTH = 0.48      # site `unit`, um
MET1_PITCH = 0.37      # met1 routing pitch, um
DBU = 1000             # database units per um (1 nm grid)
GRID = 0.005           # manufacturing grid, um (x.2)

# --- layers: kit name -> (GDS layer, datatype) --------------------------------
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44), "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44), "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}

# --- device names (R4) ----------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
L_MIN = 0.15           # (poly.1a) gate length for 1.8 V devices
W_MIN_NFET = 0.42      # (difftap.2) allows 0.36 under areaid.standardc (R4), but the
                       # nfet_01v8_lvt models of sky130.lib.spice start at W=0.42
W_MIN_PFET = 0.42      # (difftap.2) minimum transistor width elsewhere (R4)

# --- rules the generator relies on (um) ----------------------------------------
POLY_WIDTH = 0.15          # (poly.1a)
POLY_SPACE = 0.21          # (poly.2)
POLY_ENDCAP = 0.13         # (poly.8) poly extension past diff
DIFF_SPACE = 0.27          # (difftap.3)
LICON = 0.17               # (licon.1)
LICON_SPACE = 0.17         # (licon.2)
LICON_DIFF_ENC = 0.04      # (licon.5a)
LICON_DIFF_ENC2 = 0.06     # (licon.5c) in one direction
LICON_GATE_SPACE = 0.055   # (licon.11)
LICON_POLY_ENC = 0.05      # (licon.8)
LICON_POLY_ENC2 = 0.08     # (licon.8a) in one direction
POLY_LICON_DIFF_SPACE = 0.19  # (licon.14)
NPC_LICON_ENC = 0.1        # (licon.15)
LI_WIDTH = 0.17            # (li.1)
LI_SPACE = 0.17            # (li.3)
LI_LICON_ENC2 = 0.08       # (li.5) in one direction
MCON = 0.17                # (ct.1)
MCON_SPACE = 0.19          # (ct.2)
M1_WIDTH = 0.14            # (m1.1)
M1_SPACE = 0.14            # (m1.2)
M1_MCON_ENC = 0.03         # (m1.4)
M1_MCON_ENC2 = 0.06        # (m1.5) in one direction
M1_AREA = 0.083            # (m1.6)
VIA = 0.15                 # (via.1a)
VIA_SPACE = 0.17           # (via.2)
M1_VIA_ENC = 0.055         # (via.4a)
M1_VIA_ENC2 = 0.085        # (via.5a) in one direction
M2_WIDTH = 0.14            # (m2.1)
M2_SPACE = 0.14            # (m2.2)
M2_VIA_ENC = 0.055         # (m2.4)
M2_VIA_ENC2 = 0.085        # (m2.5) in one direction
M2_AREA = 0.0676           # (m2.6)
VIA2 = 0.2                 # (via2.1a)
M2_VIA2_ENC = 0.04         # (via2.4)
M2_VIA2_ENC2 = 0.085       # (via2.4a) in one direction
# A power grid drops via stacks on the rails (under its met4 straps, anywhere along a row):
# their met2 encloses a via2, VIA2/2 + M2_VIA2_ENC2 from the rail centre (via2.4a; the
# sky130hs PDN draws it so), so a cell's met2 keeps M2_SPACE more away, or it merges with
# the grid's and shorts to the rail (m2.2).
M2_RAIL_KEEPOUT = VIA2 / 2 + M2_VIA2_ENC2 + M2_SPACE
M3_VIA2_ENC = 0.065        # (met3.4)
M3_SPACE = 0.3             # (met3.2)
NWELL_PDIFF_ENC = 0.18     # (difftap.8)
NWELL_NDIFF_SPACE = 0.34   # (difftap.9)
VT_GATE_ENC = 0.18         # (lvtn.4b / hvtp.3) implant enclosure of gate
HVT_FET_SPACE = 0.36       # (hvtp.4) hvt pfet to other pfet
VT_LAYER_SPACE = 0.38      # (lvtn.2, hvtp.2)
# pfet_01v8_hvt at W 0.42 um fails the ss models' parameter check (Dsub, Pclm) for L from
# 0.43 to 0.60 um (measured at 100 C; every other L and W 0.50 um or more pass): a weak
# device that would fall there is drawn at L = 0.61 um instead (topology.weak_device)
HVT_BAD_L = (0.43, 0.61)


def lef_dir():
    return flow_home() / "platforms" / "sky130hs" / "lef"


def _macro(text, name):
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.S | re.M)
    if not m:
        raise KeyError(name)
    return m.group(1)


def _pin_rects(macro, pin):
    m = re.search(rf"PIN {pin}\b(.*?)END {pin}\b", macro, re.S)
    layer = re.search(r"LAYER (\S+) ;", m.group(1)).group(1)
    rects = [tuple(map(float, r)) for r in
             re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(1))]
    return layer, rects


@lru_cache(None)
def platform():
    """Facts of the sky130hs platform, read from its LEF files and make_tracks.tcl."""
    lef = (lef_dir() / "sky130_fd_sc_hs_merged.lef").read_text()
    tlef = (lef_dir() / "sky130_fd_sc_hs.tlef").read_text()
    site = re.search(r"SITE unit\s+.*?SIZE ([\d.]+) BY ([\d.]+)", tlef, re.S)
    inv = _macro(lef, "sky130_fd_sc_hs__inv_1")
    rail_layer, (vgnd,) = _pin_rects(inv, "VGND")
    _, (vpwr,) = _pin_rects(inv, "VPWR")
    pin_layer, _ = _pin_rects(inv, "A")
    li_rail = re.search(r"OBS\s+LAYER li1 ;\s*RECT\s+[-\d.]+\s+([-\d.]+)\s+[-\d.]+\s+([-\d.]+)", inv)
    tracks = {}
    tcl = (lef_dir().parent / "make_tracks.tcl").read_text()
    for layer, xo, xp, yo, yp in re.findall(
            r"make_tracks (\S+) -x_offset ([\d.]+) -x_pitch ([\d.]+) -y_offset ([\d.]+) -y_pitch ([\d.]+)", tcl):
        tracks[layer] = tuple(map(float, (xo, xp, yo, yp)))
    facts = {
        "site": (float(site.group(1)), float(site.group(2))),
        "rail_layer": rail_layer,
        "rail_half_width": round((vgnd[3] - vgnd[1]) / 2, 4),
        "vpwr_rect_y": (vpwr[1], vpwr[3]),
        "li_rail_half_width": round((float(li_rail.group(2)) - float(li_rail.group(1))) / 2, 4),
        "pin_layer": pin_layer,
        "tracks": tracks,
    }
    assert facts["site"] == (SITE_WIDTH, ROW_HEIGHT), facts["site"]
    assert abs(tracks["met1"][3] - MET1_PITCH) < 1e-9
    return facts


@lru_cache(None)
def well_edges():
    """Well and implant edges that a neighbour expects, measured from the platform's
    hs inverter in gds/sky130_fd_sc_hs.gds (nothing of its geometry is copied)."""
    import gdstk
    gds = flow_home() / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == "sky130_fd_sc_hs__inv_1")
    boxes = {}
    for p in cell.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        boxes.setdefault((p.layer, p.datatype), []).append((x0, y0, x1, y1))
    nw = boxes[LAYERS["nwell"]][0]
    ns = boxes[LAYERS["nsdm"]][0]
    ps = boxes[LAYERS["psdm"]][0]
    lv = boxes[LAYERS["lvtn"]][0]
    r = lambda v: round(v, 3)
    return {
        "nwell_y": (r(nw[1]), r(nw[3])), "nwell_x_ext": r(-nw[0]),
        "nsdm_y": (r(ns[1]), r(ns[3])), "psdm_y": (r(ps[1]), r(ps[3])),
        "lvtn_inset": r(lv[0]), "lvtn_y": (r(lv[1]), r(lv[3])),
    }

# --- cell floorplan (derived from the rules above; see layout/floorplan.py) -----------------
N_ROW_WMAX = 0.54      # nfet finger: 0.37 .. 0.91, gate pads clear by (licon.14); wider devices take fingers
P_ROW_WMAX = 0.91      # pfet finger: 2.05 .. 2.96 (licon.9 + psdm.5a to the pads), under hvtp kept 0.19 from the row edge (hvtp.2)


HS_LIB_TT = "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
# the hs cell whose delay tables give ours their slew and load range: the tables must reach
# every cell's max_capacitance (R18), and an output inverter of 1.7-2.5 um drives as far as
# the hs nand2_4 to nand2_8 (max_capacitance 0.25 and 0.44 pF; nand2_1: 0.15 pF)
HS_REFERENCE_CELL = "sky130_fd_sc_hs__nand2_8"


@lru_cache(None)
def hs_table_range():
    """Slew (ns) and load (pF) ranges of the hs Liberty delay tables, from HS_REFERENCE_CELL."""
    text = (flow_home() / "platforms" / "sky130hs" / HS_LIB_TT).read_text()
    cell = text[text.index(f'cell ("{HS_REFERENCE_CELL}")'):]
    table = cell[cell.index("cell_rise"):]
    idx = [list(map(float, re.search(rf'{k}\("([^"]+)"\)', table).group(1).split(","))) for k in ("index_1", "index_2")]
    slews, loads = idx
    return {"slew": (min(slews), max(slews)), "load": (min(loads), max(loads)),
            "load_min_nonzero": min(l for l in loads if l > 0)}


WIRE_LAYERS = {"poly": r"\*poly active", "li1": "allli locali", "met1": "allm1 metal1", "met2": "allm2 metal2"}


@lru_cache(None)
def wire_caps():
    """{layer: (area aF/um2, perimeter aF/um)} to the substrate, read from the kit's Magic
    tech file (the first extraction style's defaultareacap / defaultperimeter lines)."""
    from .tools import pdk_root
    text = (pdk_root() / "libs.tech/magic/sky130A.tech").read_text()
    out = {}
    for layer, types in WIRE_LAYERS.items():
        area = re.search(rf"^\s*defaultareacap\s+{types}\s+([\d.]+)", text, re.M)
        perim = re.search(rf"^\s*defaultperimeter\s+{types}\s+([\d.]+)", text, re.M)
        out[layer] = (float(area.group(1)), float(perim.group(1)))
    return out
