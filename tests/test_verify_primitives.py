"""Proves the verify stage on a run-time copy of the kit nand2_1 (python -m unittest)."""
import re
import shutil
import time
import unittest

import gdstk

from cavetta.tools import ROOT, CavettaError, flow_home
from cavetta.verify import drc, extract, lvs
from tests import damage

KIT = "sky130_fd_sc_hs__nand2_1"
LVS_CASE = ROOT.parent / "shared" / "cases" / "c-lvs-ports-and-tolerance"
LVS_CASE_CELL = "dmn_nand2_kj"
PAD = ((0.105, 1.18), (0.435, 1.55))  # li1 pad of input B; the output Y li1 is 0.17 to its right
FAULTS = {"nand2_space": ((0.105, 1.18), (0.50, 1.55)),  # gap to Y 0.105 < li.3 0.17
          "nand2_width": ((0.105, 1.18), (0.205, 1.55))}  # width 0.10 < li.1 0.17
TIMES = {}


def timed(name, fn, *args):
    t = time.time()
    out = fn(*args)
    TIMES[name] = TIMES.get(name, 0) + time.time() - t
    return out


def write_copy(name, pad=None):
    src = next(c for c in gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds")).cells
               if c.name == KIT)
    cell = src.copy(name)
    if pad:
        old = [p for p in cell.polygons if (p.layer, p.datatype) == (67, 20)
               and all(abs(a - b) < 1e-6 for a, b in zip(p.bounding_box()[0] + p.bounding_box()[1], PAD[0] + PAD[1]))]
        assert len(old) == 1
        cell.remove(*old)
        cell.add(gdstk.rectangle(*pad, layer=67, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    gds = damage.scratch("verify") / f"{name}.gds"     # its checks write beside it
    lib.write_gds(str(gds))
    return gds


class VerifyPrimitives(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.gds = write_copy(KIT)
        cls.faults = {n: write_copy(n, pad) for n, pad in FAULTS.items()}

    @classmethod
    def tearDownClass(cls):
        print("\nwall times (s): " + ", ".join(f"{k} {v:.2f}" for k, v in TIMES.items()))

    def test_drc_clean(self):
        ctx = timed("build_contexts", drc.build_contexts, KIT, self.gds)
        self.assertEqual(set(ctx), {"taps", "array"})
        for fn in (drc.magic_drc, drc.klayout_drc):
            for name, (count, text) in timed(fn.__name__, fn, KIT, self.gds).items():
                self.assertEqual(count, 0, f"{fn.__name__} {name}: {text}")

    def test_drc_planted_faults(self):
        for cell, gds in self.faults.items():
            rule = "li.3" if "space" in cell else "li.1"
            for fn in (drc.magic_drc, drc.klayout_drc):
                for name, (count, text) in fn(cell, gds).items():
                    self.assertGreater(count, 0, f"{fn.__name__} {cell} {name}")
                    self.assertIn(rule, text)

    def test_magic_missing_cell_raises(self):
        with self.assertRaises(CavettaError):
            drc.magic_drc("no_such_cell", self.gds)

    def test_extract_and_lvs(self):
        paths = timed("extract", extract.extract, KIT, self.gds)
        lvs_text = paths["lvs"].read_text()
        rc_texts = [p.read_text() for p in paths["rc"].values()]
        self.assertEqual(len(rc_texts), 2)
        for text in (lvs_text, *rc_texts):
            self.assertIn(f".subckt {KIT} A B Y VPWR VGND VPB VNB\n", text)
            self.assertRegex(text, r"(?m)^X\S+ .* sky130_fd_pr__nfet_01v8_lvt .*w=0\.74 l=0\.15")
        for text in rc_texts:
            self.assertRegex(text, r"(?m)^R\d+ ")
            self.assertRegex(text, r"(?m)^C\d+ ")
        self.assertNotEqual(*rc_texts)      # two styles, two sets of parasitics

        schem = damage.scratch("verify") / f"{KIT}.cdl"
        schem.write_text(lvs_text)
        ok, summary = timed("lvs", lvs.lvs, KIT, paths["lvs"], schem)
        self.assertTrue(ok, summary)
        lines = lvs_text.splitlines()
        gates = [i for i, l in enumerate(lines) if l.startswith("X")]
        for mutate in ("swap", "width"):
            bad = list(lines)
            if mutate == "swap":  # exchange the gate nets of two devices
                a, b = (bad[i].split() for i in gates[:2])
                a[2], b[2] = b[2], a[2]
                bad[gates[0]], bad[gates[1]] = " ".join(a), " ".join(b)
            else:
                bad[gates[0]] = re.sub(r"\bw=(\S+)", "w=2.0", bad[gates[0]])
            self.assertNotEqual(bad, lines)
            schem.write_text("\n".join(bad) + "\n")
            ok, summary = lvs.lvs(KIT, paths["lvs"], schem)
            self.assertFalse(ok, f"{mutate}: {summary}")



def lvs_case():
    """A copy of ../shared/cases/c-lvs-ports-and-tolerance in this process's run folder (the
    gate writes its report beside the layout netlist), and the rows of the case's table:
    (layout file, schematic file, expected pass)."""
    folder = damage.scratch("lvs_case")
    for f in LVS_CASE.iterdir():
        shutil.copyfile(f, folder / f.name)
    rows = []
    for line in (LVS_CASE / "README.md").read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) == 3 and f[0].endswith(".spice") and f[2].split()[0] in ("pass", "fail"):
            rows.append((f[0], f[1], f[2].split()[0] == "pass"))
    return folder, rows


class LvsPortsAndTolerance(unittest.TestCase):
    """../shared/cases/c-lvs-ports-and-tolerance: every row of its table through the cell LVS
    gate, and its inputs garbled."""

    @classmethod
    def setUpClass(cls):
        cls.folder, cls.rows = lvs_case()

    def test_case_rows(self):
        self.assertEqual(len(self.rows), 7, "the case's table")
        for lay, sch, expected in self.rows:
            with self.subTest(layout=lay, schematic=sch):
                ok, summary = lvs.lvs(LVS_CASE_CELL, self.folder / lay, self.folder / sch)
                self.assertEqual(ok, expected, summary)

    def test_subckt_line_missing_or_repeated_fails(self):
        text = (self.folder / "schematic.cdl").read_text()
        head = next(l for l in text.splitlines() if l.startswith(".subckt"))
        for tag, garbled in (("missing", text.replace(head, "")), ("repeated", text + text)):
            with self.subTest(tag):
                bad = damage.scratch("lvs_case", tag) / "schematic.cdl"
                bad.write_text(garbled)
                with self.assertRaises(CavettaError):
                    lvs.lvs(LVS_CASE_CELL, self.folder / "layout.spice", bad)

    def test_continuation_and_parameters_read(self):
        """A `.subckt` line split by `+` and ending in parameters gives the same ports."""
        path = damage.scratch("lvs_case", "split") / "schematic.cdl"
        text = (self.folder / "schematic.cdl").read_text()
        head = next(l for l in text.splitlines() if l.startswith(".subckt"))
        words = head.split()
        path.write_text(text.replace(head, " ".join(words[:4]) + "\n+ " + " ".join(words[4:]) + " m=1"))
        self.assertEqual(lvs.subckt_ports(LVS_CASE_CELL, path), words[2:])


if __name__ == "__main__":
    unittest.main()
