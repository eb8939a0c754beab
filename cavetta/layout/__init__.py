"""Layout of a footed domino cell, by stage: floorplan lines, device templates and grids
(laygo2), placement, pins, routing, and the cell assembled and written to GDS."""
from .cell import GDS_TIME, cell_shapes, design_shapes, pin_shapes, place_and_route, record, write_gds
from .floorplan import L_LO
from .place import LayoutError
