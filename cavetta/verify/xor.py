"""No cell of ours equals a kit cell (R16): XOR (gdstk booleans) of diffusion, poly and met1 of each of our
cells against every sky130_fd_sc_hs cell of the platform GDS of the same width."""
from functools import lru_cache

import gdstk

from cavetta.tools import BUILD, CavettaError, flow_home

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
MIN_AREA = 1e-4   # um^2: an XOR smaller than this is numerical dust, i.e. the shapes are equal


def flat_layers(cell):
    """{layer name: polygons} of `cell` flattened, merged per layer."""
    flat = cell.copy(cell.name + "_flat", deep_copy=True).flatten()
    return {n: gdstk.boolean(flat.get_polygons(layer=l, datatype=d), [], "or")
            for n, (l, d) in LAYERS.items()}


def width(cell):
    (x0, _), (x1, _) = cell.bounding_box()
    return round(x1 - x0, 3)


@lru_cache(None)
def kit_cells():
    lib = gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"))
    return {c.name: c for c in lib.cells if c.name.startswith("sky130_fd_sc_hs__")}


def xor_area(a, b):
    return {n: sum(p.area() for p in gdstk.boolean(a[n], b[n], "xor")) for n in LAYERS}


def equal_kit_cells(name, gds=None):
    """Names of kit cells whose diff, poly and met1 all XOR to nothing against our cell."""
    path = gds or BUILD / "gds" / f"{name}.gds"
    ours = next((c for c in gdstk.read_gds(str(path)).cells if c.name == name), None)
    if ours is None:
        raise CavettaError(name, "xor", "gdstk", f"no top cell '{name}' in {path}")
    mine, w = flat_layers(ours), width(ours)
    same = []
    for kit_name, kit in sorted(kit_cells().items()):
        if abs(width(kit) - w) > 1e-3:
            continue
        if all(v < MIN_AREA for v in xor_area(mine, flat_layers(kit)).values()):
            same.append(kit_name)
    return same
