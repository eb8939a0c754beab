"""Block level: cmp4 against its reference model in Icarus, and the routed block's sign-off
(`make block` has run): every library cell used, DRC zero in both tools, LVS match, timing met."""
import json
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import gdstk

from cavetta import block, topology
from cavetta.tools import BUILD, ROOT, CavettaError
from cavetta.verify import drc
from tests import damage

CASES = ROOT / "tests" / "cases"
BLOCK_V = ROOT / "block" / "cmp4.v"


def simulate(netlist_text):
    with tempfile.TemporaryDirectory() as d:
        v = Path(d, "cmp4.v")
        v.write_text(netlist_text)
        exe = Path(d, "tb")
        subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(CASES / "tb_cmp4.v"), str(CASES / "hs_models.v"),
                        str(v), str(ROOT / "lib" / "cavetta.v")], check=True, capture_output=True, text=True)
        return subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout


class Function(unittest.TestCase):
    def test_block_matches_reference(self):
        self.assertIn("PASS 400", simulate(BLOCK_V.read_text()))

    def test_wrong_wiring_is_caught(self):
        text = BLOCK_V.read_text()
        wrong = text.replace(".B1(g[3])", ".B1(l[3])")
        self.assertNotEqual(wrong, text)
        self.assertIn("FAIL", simulate(wrong))


def missing_cells(counts):
    """Library cells the block netlist does not use."""
    return [c for c in topology.library_data()["cells"] if counts.get(c, 0) < 1]


RESULT = BUILD / "block" / "result.json"


def route_log(violations):
    """A detailed-route log of one iteration per entry of `violations`, as OpenROAD writes it."""
    names = ["0th optimization", "1st optimization", "2nd optimization"] + [f"{k}th guides tiles" for k in range(3, 99)]
    return "[INFO DRT-0194] Start detail routing.\n" + "".join(
        f"[INFO DRT-0195] Start {n} iteration.\n[INFO DRT-0199]   Number of violations = {v}.\n"
        for n, v in zip(names, violations))


class RouteLimit(unittest.TestCase):
    """R22: the detailed router stops at its iteration count (block/config.mk); a route left
    with violations there fails, naming the count; one that ends clean passes."""

    def iterations(self, violations):
        with tempfile.TemporaryDirectory() as d:
            log = Path(d, "5_2_route.log")
            log.write_text(route_log(violations))
            return block.route_iterations(log)

    def test_clean_at_the_limit_passes(self):
        n = block.route_limit()
        self.assertEqual(self.iterations([9] * (n - 1) + [0]), n)

    def test_one_violation_left_at_the_limit_fails(self):
        n = block.route_limit()
        with self.assertRaisesRegex(CavettaError, rf"stopped after {n} iterations \(limit {n}\) with 1 violations"):
            self.iterations([9] * (n - 1) + [1])

    def test_a_second_pass_is_not_added(self):
        n = block.route_limit()
        self.assertEqual(self.iterations([9] * (n - 2) + [0]), n - 1)
        with tempfile.TemporaryDirectory() as d:
            log = Path(d, "5_2_route.log")
            log.write_text(route_log([9] * (n - 2) + [3]) + route_log([5, 0]))
            self.assertEqual(block.route_iterations(log), n - 1)

    def test_a_log_without_iterations_fails(self):
        with self.assertRaisesRegex(CavettaError, "no iteration count"):
            self.iterations([])

    def test_routed_block_within_the_limit(self):
        self.assertLessEqual(json.loads(RESULT.read_text())["route_iterations"], block.route_limit())


class Signoff(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not RESULT.is_file():     # a missing block fails the sign-off, never skips it
            raise AssertionError(f"no routed block: {RESULT} is missing (run `make block`)")
        cls.res = json.loads(RESULT.read_text())

    def test_every_cell_used(self):
        self.assertEqual(missing_cells(self.res["cells"]), [])

    def test_dropped_cell_is_caught(self):
        counts = dict(self.res["cells"])
        counts.pop("dmn_oai22_kc")
        self.assertEqual(missing_cells(counts), ["dmn_oai22_kc"])

    def test_drc_zero(self):
        self.assertEqual(self.res["drc"], {"magic": 0, "klayout": 0}, self.res["drc_text"])

    def test_lvs_match(self):
        self.assertTrue(self.res["lvs"]["ok"], self.res["lvs"]["result"])

    def test_timing_met(self):
        self.assertGreaterEqual(self.res["timing"]["SETUP_WNS"], 0)
        self.assertGreaterEqual(self.res["timing"]["HOLD_WNS"], 0)

    def test_planted_wiring_fault_caught_by_lvs(self):
        """The first cell's B input wired to its A net in the routed netlist: netgen must
        no longer match it to the extracted layout."""
        good = BUILD / "block" / "lvs" / "cmp4_pwr.v"
        text = good.read_text()
        m = re.search(r"dmn_\w+ \w+ \(\.A\((.+?)\),\s*\.B\((.+?)\)", text)
        bad = damage.scratch("block_faults") / "cmp4_pwr.v"      # netgen writes beside it
        bad.write_text(text[:m.start(2)] + m.group(1) + text[m.end(2):])
        ok, summary = block.compare(bad, bad.with_suffix(".lvs.out"))
        self.assertFalse(ok, summary)

    def test_planted_spacing_fault_caught(self):
        lib = gdstk.read_gds(str(BUILD / "block" / "cmp4.gds"))
        top = next(c for c in lib.top_level() if c.name == "cmp4")
        wire = next(p for p in top.paths if p.layers[0] == 68)
        (x0, y0), (x1, y1) = wire.to_polygons()[0].bounding_box()
        top.add(gdstk.rectangle((x1 + 0.05, y0), (x1 + 0.4, y1), layer=68, datatype=20))
        bad = damage.scratch("block_faults") / "spacing.gds"     # the DRC decks write beside it
        lib.write_gds(str(bad))
        self.assertGreater(drc.magic_count("cmp4", "spacing", bad, "cmp4")[0], 0)
        self.assertGreater(drc.klayout_count("cmp4", "spacing_kl", bad, "cmp4")[0], 0)


class MissingBlock(unittest.TestCase):
    def test_missing_block_fails_the_signoff(self):
        with mock.patch(f"{__name__}.RESULT", BUILD / "block" / "no_such_result.json"):
            with self.assertRaisesRegex(AssertionError, "no routed block"):
                Signoff.setUpClass()


if __name__ == "__main__":
    unittest.main()
