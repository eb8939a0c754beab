"""No cell of ours equals a kit cell (R16): XOR (gdstk booleans) of diffusion, poly and met1 of
each of our cells, its outline at the origin, against every sky130_fd_sc_hs cell of the platform
GDS of the same size in each orientation a row allows (the LEF says SYMMETRY X Y: a placer may
mirror any cell left-right, top-bottom, or both, which is the 180-degree rotation)."""
from functools import lru_cache

import gdstk

from cavetta.tools import BUILD, CavettaError, flow_home

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = (236, 0)   # the cell outline, as our cells and the platform's hs cells carry it
MIN_AREA = 1e-4       # um^2: an XOR smaller than this is numerical dust, i.e. the shapes are equal
# orientation: (mirrored left-right, mirrored top-bottom)
ORIENTATIONS = {"as drawn": (False, False), "mirrored left-right": (True, False),
                "mirrored top-bottom": (False, True), "rotated 180 degrees": (True, True)}


def outline(cell):
    """((x0, y0), (x1, y1)) of the cell's boundary shapes (236/0) of the flattened `cell`."""
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1])]
    if not boxes:
        raise CavettaError(cell.name, "xor", "gdstk", f"no boundary shape ({BOUNDARY[0]}/{BOUNDARY[1]})")
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def size(cell):
    (x0, y0), (x1, y1) = outline(cell)
    return round(x1 - x0, 3), round(y1 - y0, 3)


def flat_layers(cell, flip=(False, False)):
    """{layer name: merged polygons} of the flattened `cell` with its outline moved to the
    origin, mirrored as `flip` says (left-right, top-bottom) within that outline."""
    (x0, y0), (x1, y1) = outline(cell)
    out = {}
    for name, (layer, datatype) in LAYERS.items():
        polys = [p.copy().translate(-x0, -y0) for p in cell.get_polygons(layer=layer, datatype=datatype)]
        for p in polys:
            if flip[0]:
                p.mirror((x1 - x0) / 2 + 0j, (x1 - x0) / 2 + 1j)
            if flip[1]:
                p.mirror(complex(0, (y1 - y0) / 2), complex(1, (y1 - y0) / 2))
        out[name] = gdstk.boolean(polys, [], "or")
    return out


@lru_cache(None)
def kit_cells():
    lib = gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"))
    return {c.name: c for c in lib.cells if c.name.startswith("sky130_fd_sc_hs__")}


@lru_cache(None)
def kit_layers(kit_name):
    """{orientation: layers} of a kit cell, flattened once."""
    flat = kit_cells()[kit_name].copy(kit_name + "_flat", deep_copy=True).flatten()
    return {o: flat_layers(flat, flip) for o, flip in ORIENTATIONS.items()}


def xor_area(a, b):
    return {n: sum(p.area() for p in gdstk.boolean(a[n], b[n], "xor")) for n in LAYERS}


def equal_kit_cells(name, gds=None):
    """'<kit cell> (<orientation>)' for each kit cell and orientation whose diff, poly and met1
    all XOR to nothing against our cell as drawn."""
    path = gds or BUILD / "gds" / f"{name}.gds"
    ours = next((c for c in gdstk.read_gds(str(path)).cells if c.name == name), None)
    if ours is None:
        raise CavettaError(name, "xor", "gdstk", f"no top cell '{name}' in {path}")
    flat = ours.copy(name + "_flat", deep_copy=True).flatten()
    mine, own_size = flat_layers(flat), size(flat)
    same = []
    for kit_name, kit in sorted(kit_cells().items()):
        if size(kit) != own_size:
            continue
        for orientation, layers in kit_layers(kit_name).items():
            if all(v < MIN_AREA for v in xor_area(mine, layers).values()):
                same.append(f"{kit_name} ({orientation})")
    return same
