"""Layout from laygo2 templates (R6): every device of the schematic is a template instance
with its W, L and finger count, every drawn shape comes from the laygo2 design, and cells
with devices drawn as several fingers pass every gate."""
import json
import os
import subprocess
import sys
import unittest
from collections import Counter
from functools import lru_cache

import yaml

from cavetta import layout, tech, topology
from cavetta.layout.templates import template
from cavetta.tools import BUILD, ROOT
from tests import damage

CELLS = topology.library_data()["cells"]
FINGERS = yaml.safe_load((ROOT / "tests" / "cases" / "fingers.yaml").read_text())


def laid_out(name, root=BUILD):
    """The flow's record of a cell's layout (build/layout/<cell>.json): its placement, the
    laygo2 design's device instances and shapes, and the shapes the router checked."""
    return json.loads((root / "layout" / f"{name}.json").read_text())


def shapes(rects):
    return Counter(map(tuple, rects))


def template_problems(cell, instances):
    """Devices of the schematic not drawn by exactly one instance of their model's template
    with their W (fingers x finger width), L and finger count."""
    problems = []
    for d in cell.devices:
        found = [i for i in instances if i["name"] == d.name]
        if len(found) != 1:
            problems.append(f"{d.name}: {len(found)} instances")
            continue
        i = found[0]
        if i["template"] != template(d.model).name:
            problems.append(f"{d.name}: template {i['template']}, schematic {d.model}")
        if i["nf"] != d.nf or abs(i["nf"] * i["w"] - d.w) > 1e-6 or abs(i["l"] - d.l) > 1e-6:
            problems.append(f"{d.name}: nf {i['nf']} x W {i['w']} L {i['l']}, schematic nf {d.nf} W {d.w} L {d.l}")
    return problems


def fingers_folder(name):
    """The build folder of the cell with fingers.yaml's knobs: in this process's run folder."""
    return damage.scratch("fingers", name)


@lru_cache(None)
def fingered(name):
    """Every gate of the cell with fingers.yaml's knobs, in its own build folder: its results."""
    folder = fingers_folder(name)
    proc = subprocess.run([sys.executable, "-m", "cavetta", "cell", "--cell", name, "--knobs", json.dumps(FINGERS["knobs"])],
                          cwd=ROOT, env=os.environ | {"CAVETTA_BUILD": str(folder)}, capture_output=True, text=True)
    if proc.returncode:
        raise AssertionError(f"{name}: {proc.stderr.strip()[-800:]}")
    return json.loads((folder / "results" / f"{name}.json").read_text())


def all_fingered():
    """The fingered cells built side by side, each on a job token."""
    with damage.Pool(len(FINGERS["cells"])) as pool:
        return dict(zip(FINGERS["cells"], pool.map(fingered, FINGERS["cells"])))


class Fingers(unittest.TestCase):
    def test_widths_split_into_fingers(self):
        f = topology.fingers
        self.assertEqual(f(0.54, tech.N_ROW_WMAX, 0.42), (1, 0.54))
        self.assertEqual(f(0.545, tech.N_ROW_WMAX, 0.42), (2, 0.42))               # each finger at least W_MIN
        self.assertEqual(f(1.6, tech.N_ROW_WMAX, 0.42, odd=True), (3, 0.535))
        self.assertEqual(f(3.2, tech.N_ROW_WMAX, 0.42, odd=True), (7, 0.46))     # 6 fingers, made odd
        self.assertEqual(f(2.5, tech.P_ROW_WMAX, 0.42), (3, 0.835))
        self.assertEqual(f(1.62, tech.N_ROW_WMAX, 0.42), (3, 0.54))              # exactly at the limit
        self.assertEqual(f(1.625, tech.N_ROW_WMAX, 0.42), (4, 0.42))
        self.assertEqual(f(1.625, tech.N_ROW_WMAX, 0.42, odd=True), (5, 0.42))
        cell = topology.build(FINGERS["cells"][0], FINGERS["knobs"])
        nf = {d.role: d.nf for d in cell.devices}
        self.assertEqual((nf["eval"], nf["foot"], nf["out"]), (3, 7, 3))
        self.assertTrue(all(d.wf <= (tech.N_ROW_WMAX if d.row == "n" else tech.P_ROW_WMAX) for d in cell.devices))


class Templates(unittest.TestCase):
    def test_each_device_is_a_template_instance(self):
        """Every library cell and each fingered cell: read from the laygo2 design."""
        cases = {c: (topology.build(c), laid_out(c)) for c in CELLS}
        all_fingered()
        cases |= {f"{c} (fingers)": (topology.build(c, FINGERS["knobs"]), laid_out(c, fingers_folder(c)))
                  for c in FINGERS["cells"]}
        for label, (cell, lay) in cases.items():
            with self.subTest(cell=label):
                self.assertEqual(template_problems(cell, lay["instances"]), [])
                self.assertEqual(shapes(lay["design"]), shapes(lay["routed"]))
                self.assertEqual(any(i["nf"] > 1 for i in lay["instances"]), any(d.nf > 1 for d in cell.devices))
        self.assertTrue(all(any(i["nf"] > 1 for i in lay["instances"]) for label, (_, lay) in cases.items()
                            if "fingers" in label))

    def test_record_is_the_design(self):
        """The record the tests read equals the laygo2 design of the same cell laid out here."""
        for name in ("dmn_nand2_kj", "dmn_nor2_kc"):
            cell, width, sh = layout.cell_shapes(name)
            dsn = layout.cell.design(name, sh)
            live = [{"name": i.name, "template": i.cellname, "nf": i.params["nf"], "w": i.params["w"], "l": i.params["l"]}
                    for i in dsn.virtual_instances.values() if i.params and "nf" in i.params]
            self.assertEqual(template_problems(cell, live), [], name)
            self.assertEqual(json.loads(json.dumps(layout.record(width, sh, dsn))), laid_out(name), name)

    def test_planted_instance_mismatches_are_caught(self):
        """One instance off by one finger, one grid step of W or L, or of another template,
        the others right: each is caught; the true design passes."""
        name = FINGERS["cells"][1]
        cell, insts = topology.build(name), laid_out(name)["instances"]
        self.assertEqual(template_problems(cell, insts), [])
        for k, i in enumerate(insts):
            for label, bad in (("nf", i | {"nf": i["nf"] + 1}), ("w", i | {"w": round(i["w"] + tech.GRID, 3)}),
                               ("l", i | {"l": round(i["l"] - tech.GRID, 3)}),
                               ("template", i | {"template": "nfet_01v8" if "pfet" in i["template"] else "pfet_01v8"})):
                with self.subTest(instance=i["name"], fault=label):
                    self.assertEqual(len(template_problems(cell, insts[:k] + [bad] + insts[k + 1:])), 1)

    def test_planted_shape_off_the_design_is_caught(self):
        """A shape of the design one grid step off, or missing, no longer equals the router's."""
        lay = laid_out(CELLS[0])
        layer, x0, y0, x1, y1, net = lay["design"][0]
        moved = [[layer, round(x0 + tech.GRID, 3), y0, round(x1 + tech.GRID, 3), y1, net]] + lay["design"][1:]
        self.assertNotEqual(shapes(moved), shapes(lay["routed"]))
        self.assertNotEqual(shapes(lay["design"][1:]), shapes(lay["routed"]))


class FingeredCells(unittest.TestCase):
    def test_fingered_cells_pass_every_gate(self):
        """nand2_kj and nor2_kc with a 1.6 um stack, a 3.2 um foot and a 2.5 um output pfet:
        DRC (Magic, KLayout; taps and array), rails, LVS, the extracted function sim at tt and ss."""
        for name, r in all_fingered().items():
            with self.subTest(cell=name):
                self.assertEqual(len(r["drc"]), 4)
                self.assertEqual(sum(r["drc"].values()), 0)
                self.assertEqual(r["met2_near_rails"], 0)
                self.assertEqual(r["lvs"], "match")
                for corner in ("tt", "ss"):
                    self.assertTrue(r["sim"][corner]["function_ok"], corner)
                fingers = {d[0]: d[4] for d in r["devices"]}
                self.assertGreater(min(fingers[d] for d in ("MNA", "MNFOOT", "MNOUT", "MPOUT")), 1)


if __name__ == "__main__":
    unittest.main()
