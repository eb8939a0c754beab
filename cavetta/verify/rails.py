"""No met2 of a cell within tech.M2_RAIL_KEEPOUT of either rail centre, where a power
grid's via stack (its via2's met2) on the rail would merge with it (neither DRC deck can see that short)."""
import gdstk

from cavetta import tech


def met2_near_rails(gds):
    """Bounding boxes ((x0, y0), (x1, y1)) of the cell's met2 shapes that enter a rail keep-out."""
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    lo, hi = tech.M2_RAIL_KEEPOUT, tech.ROW_HEIGHT - tech.M2_RAIL_KEEPOUT
    out = []
    shapes = [p for name in ("met2", "met2.pin")
              for p in cell.get_polygons(layer=tech.LAYERS[name][0], datatype=tech.LAYERS[name][1])]
    for poly in shapes:
        (x0, y0), (x1, y1) = poly.bounding_box()
        if y0 < lo - 1e-6 or y1 > hi + 1e-6:
            out.append(((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3))))
    return out
