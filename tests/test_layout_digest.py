"""Layouts held to their recorded digests (tests/cases/layout_digests.json): a change to the
layout code that changes a cell's GDS under the same schematic fails, and the check sees a
one-shape change, a missing GDS, a cell missing from the record and a changed schematic."""
import json
import shutil
import unittest

import gdstk

from cavetta import topology
from cavetta.layout import GDS_TIME, digest
from cavetta.tools import BUILD
from tests import damage

CELLS = topology.library_data()["cells"]
CELL = "dmn_nand2_kj"


def recorded(cell):
    """The record of one cell."""
    return {cell: digest.recorded()[cell]}


class LayoutDigests(unittest.TestCase):
    def test_every_cell_equals_its_record(self):
        self.assertEqual(digest.differences(digest.recorded(), digest.digests(CELLS)), [])

    def test_record_holds_every_cell_of_the_library(self):
        self.assertEqual(sorted(digest.recorded()), sorted(CELLS))

    def test_planted_one_shape_change_is_caught(self):
        folder = damage.scratch("digest", "one_shape")
        copy = folder / f"{CELL}.gds"
        shutil.copy(BUILD / "gds" / f"{CELL}.gds", copy)
        self.assertEqual(digest.differences(recorded(CELL), digest.digests([CELL], folder)), [], "an unchanged copy passes")
        lib = gdstk.read_gds(str(copy))
        lib.top_level()[0].add(gdstk.rectangle((0.0, 0.0), (0.005, 0.005), layer=68, datatype=20))   # one met1 square, 5 nm
        lib.write_gds(str(copy), timestamp=GDS_TIME)
        found = digest.differences(recorded(CELL), digest.digests([CELL], folder))
        self.assertEqual(len(found), 1, found)
        self.assertIn(f"{CELL}: GDS", found[0])

    def test_missing_gds_fails(self):
        with self.assertRaises(FileNotFoundError):
            digest.digests([CELL], damage.scratch("digest", "empty"))

    def test_missing_or_changed_record_entries_are_named(self):
        today = digest.digests([CELL])
        self.assertEqual(digest.differences({}, today), [f"{CELL}: not in the record"])
        record = {CELL: dict(today[CELL], schematic="0" * 64)}
        self.assertIn("schematic changed", digest.differences(record, today)[0])
        self.assertEqual(digest.differences(digest.recorded(), {}),
                         [f"{c}: recorded, not built" for c in digest.recorded()])

    def test_garbled_record_fails(self):
        path = damage.scratch("digest", "garbled") / "layout_digests.json"
        path.write_text('{"cells": {')
        with self.assertRaises(json.JSONDecodeError):
            digest.recorded(path)


if __name__ == "__main__":
    unittest.main()
