"""laygo2 grids of the floorplan: the site grid devices are placed on, and the routing
grids in-cell routes are drawn on (half-site columns by the lines of `floorplan`): li1
along and across the lines, met1 along them (and a pin's met1 stub across them), met2
along and across; mcon, via1 and the terminals' li1 at their crossings."""
from functools import lru_cache

import numpy as np

from .. import tech
from .floorplan import M2_LINES, S, r3
from .route import access_shapes, edge_shapes, mcon_shapes
from .templates import nm, rect

COLUMN = S / 2


def column(x):
    return int(round(x / COLUMN))


def line(y):
    return M2_LINES.index(y)


def mn(node):
    """Grid coordinate [column, line] of a router node (x, y, metal) or point (x, y)."""
    return np.array([column(node[0]), line(node[1])])


def _shapes_template(name, shapes):
    """A template of fixed shapes (um, relative to the grid point it is placed on)."""
    import laygo2.object as lo
    from laygo2.object.template import UserDefinedTemplate

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"R{i}": rect(*s, (params or {}).get("net")) for i, s in enumerate(shapes)}
        return lo.physical.VirtualInstance(name=name, libname="cavetta", cellname=template.name, xy=np.array([0, 0]),
                                           native_elements=elements, shape=shape, pitch=pitch, unit_size=[0, 0],
                                           pins={}, transform=transform, params=params)
    template = UserDefinedTemplate(bbox_func=lambda params: np.zeros((2, 2), dtype=int), pins_func=lambda params: {},
                                   generate_func=generate, name=name)
    return template


def _local(shapes, y):
    return [(l, r3(x0), r3(y0 - y), r3(x1), r3(y1 - y)) for l, x0, y0, x1, y1 in shapes]


@lru_cache(None)
def via_templates(metal):
    """Per line, the via from `metal` up: an mcon with its li1 and met1 pad (metal 0), or a
    via1 with its met1 and met2 pads (metal 1; on L0 the met2 pad is wider along x)."""
    if metal == 0:
        return tuple(_shapes_template(f"mcon_{i}", _local(mcon_shapes(0, y), y)) for i, y in enumerate(M2_LINES))
    return tuple(_shapes_template(f"via1_{i}", _local(edge_shapes((0, y, 1), (0, y, 2)), y))
                 for i, y in enumerate(M2_LINES))


@lru_cache(None)
def access_template(kind, y):
    """A terminal's li1 at its line (a pfet contact's reaching down to it)."""
    return _shapes_template(f"access_{kind}_{line(y)}", _local(access_shapes(0, kind, y), y))


@lru_cache(None)
def site_grid():
    from laygo2.object.grid import OneDimGrid, PlacementGrid
    return PlacementGrid(name="site", vgrid=OneDimGrid(name="site_x", scope=[0, nm(S)], elements=[0]),
                         hgrid=OneDimGrid(name="site_y", scope=[0, nm(tech.ROW_HEIGHT)], elements=[0]))


@lru_cache(None)
def routing_grid(metal):
    """The routing grid of li1 (metal 0) and met1 (metal 1), along the lines and across them,
    ends past the grid point by half a width, or met2 (metal 2: along the lines, across them as wide as a via1's met2 pad), with the
    via to the metal above at every crossing."""
    from laygo2.object.grid import CircularMapping as CM
    from laygo2.object.grid import CircularMappingArray as CMA
    from laygo2.object.grid import OneDimGrid, RoutingGrid
    layer = ("li1", "met1", "met2")[metal]
    lines = len(M2_LINES)
    hwidth = nm((tech.LI_WIDTH, tech.M1_WIDTH, tech.M2_WIDTH)[metal])                    # (li.1, m1.1, m2.1)
    vwidth = nm(2 * (tech.VIA / 2 + tech.M2_VIA_ENC)) if metal == 2 else hwidth          # (m2.4)
    ext = hwidth // 2 if metal < 2 else 0
    return RoutingGrid(name=layer, vgrid=OneDimGrid(name="columns", scope=[0, nm(COLUMN)], elements=[0]),
                       hgrid=OneDimGrid(name="lines", scope=[0, nm(tech.ROW_HEIGHT)],
                                        elements=[nm(y) for y in M2_LINES]),
                       vwidth=CM([vwidth]), hwidth=CM([hwidth] * lines),
                       vextension=CM([ext]), hextension=CM([ext] * lines),
                       vlayer=CM([[layer, "drawing"]], dtype=object), hlayer=CM([[layer, "drawing"]] * lines, dtype=object),
                       pin_vlayer=CM([[layer, "pin"]], dtype=object), pin_hlayer=CM([[layer, "pin"]] * lines, dtype=object),
                       viamap=CMA(elements=np.array([list(via_templates(min(metal, 1)))], dtype=object), dtype=object),
                       xcolor=CM([None], dtype=object), ycolor=CM([None] * lines, dtype=object),
                       primary_grid="horizontal", vextension0=CM([ext]), hextension0=CM([ext] * lines))
