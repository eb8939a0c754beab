"""Single cells: the built library passes every gate, and each planted fault is caught."""
import json
import math
import unittest

import gdstk
import yaml

from cavetta import flow, layout, margin, noise, optimise, sim, tech, topology
from cavetta.tools import BUILD, ROOT, CavettaError
from cavetta.verify import drc, extract, lvs, rails, xor
from tests import seed

CELLS = topology.library_data()["cells"]
FAULTS = yaml.safe_load((ROOT / "tests" / "cases" / "faults.yaml").read_text())
CELL = "dmn_nand2_kj"
NOISE_GAIN = optimise.settings()["noise_test_gain"]


class BuiltCells(unittest.TestCase):
    def test_every_cell_passed_every_gate(self):
        for name in CELLS:
            r = json.loads((BUILD / "results" / f"{name}.json").read_text())
            self.assertEqual(sum(r["drc"].values()), 0, name)
            self.assertEqual(len(r["drc"]), 4, name)           # magic+klayout x taps+array
            self.assertEqual(r["met2_near_rails"], 0, name)
            self.assertEqual(r["lvs"], "match", name)
            for corner in ("tt", "ss"):
                self.assertTrue(r["sim"][corner]["function_ok"], (name, corner))
            self.assertTrue(noise.passes(r["noise_ps"], NOISE_GAIN), (name, r["noise_ps"]))

    def test_schematic_written_from_topology(self):
        for name in CELLS:
            text = (BUILD / "cdl" / f"{name}.cdl").read_text()
            self.assertEqual(text, topology.cdl(topology.build(name)))


def damaged(name, tag, edit):
    """Copy of the cell's fresh GDS with `edit(cell)` applied, as <name> in build/faults/."""
    lib = gdstk.read_gds(str(BUILD / "gds" / f"{name}.gds"))
    cell = lib.top_level()[0]
    edit(cell)
    out = BUILD / "faults" / tag / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def same_box(poly, rect):
    (a, b), (c, d) = poly.bounding_box()
    return all(abs(u - v) < 1e-4 for u, v in zip((a, b, c, d), rect))


class PlantedFaults(unittest.TestCase):
    """R14: each damage kind on cells drawn by the seed, so a check that knows one cell is found out."""

    def test_spacing_cut_caught_by_both_drc_tools(self):
        f = FAULTS["spacing_cut"]
        y0 = tech.platform()["rail_half_width"] + f["gap"]
        for name in seed.pick(CELLS, 2, "spacing_cut"):
            with self.subTest(cell=name):
                width = json.loads((BUILD / "results" / f"{name}.json").read_text())["width_sites"] * tech.SITE_WIDTH
                x0 = round(width / 2 - f["width"] / 2, 3)
                rect = gdstk.rectangle((x0, y0), (x0 + f["width"], y0 + f["height"]), layer=68, datatype=20)
                gds = damaged(name, "spacing", lambda c: c.add(rect))
                for tool in (drc.magic_drc, drc.klayout_drc):
                    counts = tool(name, gds)
                    self.assertTrue(all(n > 0 and f["rule"] in text for n, text in counts.values()),
                                    (name, tool.__name__, counts))

    def test_met2_on_rail_caught_by_keepout(self):
        f = FAULTS["met2_on_rail"]
        for name in seed.pick(CELLS, 2, "met2_on_rail"):
            with self.subTest(cell=name):
                self.assertEqual(rails.met2_near_rails(BUILD / "gds" / f"{name}.gds"), [])
                for y0 in (f["y"], tech.ROW_HEIGHT - f["y"] - f["height"]):     # over VGND, under VPWR
                    rect = gdstk.rectangle((0, y0), (f["width"], y0 + f["height"]), *tech.LAYERS["met2"])
                    gds = damaged(name, "met2_on_rail", lambda c: c.add(rect))
                    self.assertEqual(len(rails.met2_near_rails(gds)), 1, (name, y0))

    def test_contact_removed_caught_by_lvs(self):
        f = FAULTS["contact_removed"]
        for name in seed.pick(CELLS, 2, "contact_removed"):
            with self.subTest(cell=name):
                _, _, sh = layout.cell_shapes(name)
                contacts = {net: [r[1:5] for r in sh.rects if r[0] == f["layer"] and r[5] == net
                                  and r[2] < layout.L_LO] for net in f["nets"]}
                target = next(c for c in contacts.values() if len(c) == 1)

                def edit(c):
                    hit = [p for p in c.polygons if (p.layer, p.datatype) == (66, 44) and same_box(p, target[0])]
                    self.assertEqual(len(hit), 1)
                    c.remove(*hit)
                gds = damaged(name, "contact", edit)
                self.assertFalse(lvs.lvs(name, extract.extract(name, gds)["lvs"])[0], name)

    def test_inputs_swapped_caught_by_lvs_and_function(self):
        f = FAULTS["inputs_swapped"]
        a, b = f["pins"]
        asymmetric = [c for c in CELLS if c.split("_")[1].startswith(tuple(f["families"]))]
        for name in sorted({*seed.pick(asymmetric, 2, "inputs_swapped"), *f["always"]}):
            with self.subTest(cell=name):
                def edit(c):
                    for label in c.labels:
                        if label.text in (a, b):
                            label.text = b if label.text == a else a
                ext = extract.extract(name, damaged(name, "swap", edit))
                self.assertFalse(lvs.lvs(name, ext["lvs"])[0], name)
                self.assertFalse(sim.run_cell(name, ext["rc"], "tt")["function_ok"], name)

    def test_series_node_cut_caught_by_function(self):
        f = FAULTS["series_node_cut"]
        stacked = [c for c in CELLS if c.split("_")[1].startswith(tuple(f["families"]))]
        for name in sorted({*seed.pick(stacked, 2, "series_node_cut"), *f["always"]}):
            with self.subTest(cell=name):
                segs, _, _ = layout.place_and_route(topology.build(name))
                slot = next(g.xr for g in segs if g.row == "n" and g.dev and g.right == f["net"])
                cut = gdstk.rectangle((slot - f["cut_width"] / 2, 0), (slot + f["cut_width"] / 2, layout.L_LO))

                def edit(c):
                    diff = [p for p in c.polygons if (p.layer, p.datatype) == (65, 20)]
                    c.remove(*diff)
                    for p in gdstk.boolean(diff, cut, "not", layer=65, datatype=20):
                        c.add(p)
                rc = extract.extract(name, damaged(name, "cut", edit))["rc"]
                self.assertFalse(sim.run_cell(name, rc, "tt")["function_ok"], name)

    def test_bad_inputs_give_one_clear_error(self):
        with self.assertRaisesRegex(CavettaError, r"\[dmn_nand9_kj\] topology"):
            topology.build("dmn_nand9_kj")
        with self.assertRaisesRegex(CavettaError, r"outside \[0, 1\]"):
            topology.build(CELL, {"s": 1.5})
        with self.assertRaisesRegex(CavettaError, r"difftap.2"):
            topology.build(CELL, {"w_eval": 0.2})


class KitXor(unittest.TestCase):
    """R16: an XOR of diff, poly and met1 finds no cell equal to a kit cell."""

    def test_no_cell_equals_a_kit_cell(self):
        for name in CELLS:
            self.assertEqual(xor.equal_kit_cells(name), [], name)

    def test_renamed_kit_cell_is_caught(self):
        kit = xor.kit_cells()["sky130_fd_sc_hs__nand2_1"].copy(CELL, deep_copy=True)
        lib = gdstk.Library()
        lib.add(kit.flatten())
        out = BUILD / "faults" / "kit_copy" / f"{CELL}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(out))
        self.assertEqual(xor.equal_kit_cells(CELL, out), ["sky130_fd_sc_hs__nand2_1"])


class KeeperRemoved(unittest.TestCase):
    """R14: a _kj cell whose keeper is deleted from its extracted netlist fails the noise
    test and the hold test, which its intact netlist passes. The hold test holds Z low for
    HOLD_T at 125 C at every corner of HOLD_CORNERS; the damaged cell fails it if it lets go
    at one (nand4_kj's four-high stack leaks too little at tt to lose X within 20 us)."""

    def test_keeper_removed_caught_by_noise_and_hold_tests(self):
        f = FAULTS["keeper_removed"]
        for name in seed.pick([c for c in CELLS if c.endswith("_kj")], f["picked"], "keeper_removed"):
            with self.subTest(cell=name):
                rc = BUILD / "ext" / name / f"{name}_rc.spice"
                folder = BUILD / "faults" / "keeper" / name
                bad = noise.without_keeper(rc, folder / f"{name}_rc.spice")
                self.assertEqual(len(rc.read_text().splitlines()) - len(bad.read_text().splitlines()), 1)
                self.assertFalse(noise.passes(flow.noise_test(name, bad, folder), NOISE_GAIN), name)
                for corner in margin.HOLD_CORNERS:
                    self.assertEqual(margin.hold_time(name, rc, corner), math.inf, (name, corner))
                self.assertTrue(any(margin.hold_time(name, bad, corner) < margin.HOLD_T
                                    for corner in margin.HOLD_CORNERS), name)


if __name__ == "__main__":
    unittest.main()
