"""Proves the verify stage on a run-time copy of the kit nand2_1 (python -m unittest)."""
import re
import shutil
import time
import unittest
from pathlib import Path

import gdstk

from cavetta import tech
from cavetta.tools import ROOT, CavettaError, flow_home
from cavetta.verify import drc, extract, lvs
from tests import damage

KIT = "sky130_fd_sc_hs__nand2_1"
LVS_CASE = ROOT.parent / "shared" / "cases" / "c-lvs-ports-and-tolerance"
LVS_CASE_CELL = "dmn_nand2_kj"
PAD = ((0.105, 1.18), (0.435, 1.55))  # li1 pad of input B; the output Y li1 is 0.17 to its right
Y_LI = 0.605               # the left edge of Y's li1 beside the pad
TAB_HEIGHT = 0.05          # a li1 tab on the pad's top edge (the li1 above is 0.27 away)
VIA_AT = (0.72, 2.2)       # a via's centre: the cell draws no met2, and no met1 but its rails (0.75 um away)
MET1_PAST_VIA = 0.2        # met1 beyond the via left and right: past via.5a, and area past m1.6
TIMES = {}


def rect(corner, size, layer):
    return gdstk.rectangle(corner, (corner[0] + size[0], corner[1] + size[1]), *tech.LAYERS[layer])


def li_gap(gap):
    """Input B's pad reaching to `gap` from Y's li1 (li.3)."""
    return {"pad": (PAD[0], (round(Y_LI - gap, 3), PAD[1][1]))}


def li_tab(width):
    """A li1 tab `width` wide on the pad's top edge, at its left end (li.1)."""
    return {"add": [rect((PAD[0][0], PAD[1][1]), (width, TAB_HEIGHT), "li1")]}


def via_enclosure(below):
    """A via at VIA_AT, its met1 `below` beyond it below and via.4a above (via.4a), its met2
    m2.5 beyond it all round."""
    (x, y), h = VIA_AT, tech.VIA / 2
    m1, m2 = (tech.VIA + 2 * MET1_PAST_VIA, tech.VIA + below + tech.M1_VIA_ENC), tech.VIA + 2 * tech.M2_VIA_ENC2
    return {"add": [rect((x - h, y - h), (tech.VIA, tech.VIA), "via"),
                    rect((x - h - MET1_PAST_VIA, y - h - below), m1, "met1"),
                    rect((x - h - tech.M2_VIA_ENC2, y - h - tech.M2_VIA_ENC2), (m2, m2), "met2")]}


# R21: each rule planted one grid step past (fails under that rule in both tools, both
# contexts) and at the rule (passes): kind: (edit, rule value, each tool's name of the rule)
RULES = {"li_space": (li_gap, tech.LI_SPACE, {"magic": "li.3", "klayout": "li.3"}),
         "li_width": (li_tab, tech.LI_WIDTH, {"magic": "li.1", "klayout": "li.1"}),
         "via_enclosure": (via_enclosure, tech.M1_VIA_ENC, {"magic": "via.4a", "klayout": "via.4a"})}
# copy name: (its edit, the rule's names, at the rule)
PLANTED = {f"nand2_{kind}_{round(value * 1000):04d}": (edit(value), names, value == rule)
           for kind, (edit, rule, names) in RULES.items() for value in (round(rule - tech.GRID, 3), rule)}


def timed(name, fn, *args):
    t = time.time()
    out = fn(*args)
    TIMES[name] = TIMES.get(name, 0) + time.time() - t
    return out


def write_copy(name, pad=None, add=()):
    src = next(c for c in gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds")).cells
               if c.name == KIT)
    cell = src.copy(name)
    cell.add(*add)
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
        cls.planted = {n: write_copy(n, **edit) for n, (edit, _, _) in PLANTED.items()}

    @classmethod
    def tearDownClass(cls):
        print("\nwall times (s): " + ", ".join(f"{k} {v:.2f}" for k, v in TIMES.items()))

    def test_drc_clean(self):
        ctx = timed("build_contexts", drc.build_contexts, KIT, self.gds)
        self.assertEqual(set(ctx), {"taps", "array"})
        for fn in (drc.magic_drc, drc.klayout_drc):
            for name, (count, text) in timed(fn.__name__, fn, KIT, self.gds).items():
                self.assertEqual(count, 0, f"{fn.__name__} {name}: {text}")

    def planted_answers(self, at_rule):
        names = [n for n, (_, _, at) in PLANTED.items() if at == at_rule]
        with damage.Pool() as pool:
            return dict(zip(names, pool.map(lambda n: damage.drc_answers(n, self.planted[n]), names)))

    def test_drc_one_step_past_each_rule_caught(self):
        """li1 0.165 um from li1 (li.3), a li1 tab 0.165 um wide (li.1), met1 0.05 um past a
        via (via.4a): each tool reports the rule, and no other, in both contexts."""
        for name, answers in self.planted_answers(False).items():
            with self.subTest(name):
                self.assertTrue(damage.drc_caught(answers, PLANTED[name][1]), answers)

    def test_drc_at_each_rule_passes(self):
        for name, answers in self.planted_answers(True).items():
            with self.subTest(name):
                self.assertEqual(damage.drc_counts(answers), damage.DRC_ZERO, answers)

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


class GatesCaseDrc(unittest.TestCase):
    """../shared/cases/c-gates-just-past: each GDS row through both DRC gates (copied to this
    process's run folder: the gates write beside their input), and its input removed or
    garbled."""

    @classmethod
    def setUpClass(cls):
        cls.folder = damage.scratch("gates_case")
        cls.rows = damage.gates_case_rows(".gds")
        for f, _ in cls.rows:
            shutil.copyfile(damage.GATES_CASE / f, cls.folder / f)

    def test_case_rows(self):
        self.assertEqual(len(self.rows), 2, "the case's DRC table")
        with damage.Pool() as pool:
            answers = list(pool.map(lambda row: damage.drc_answers(Path(row[0]).stem, self.folder / row[0]), self.rows))
        for (f, passes), got in zip(self.rows, answers):
            with self.subTest(f):
                if passes:
                    self.assertEqual(damage.drc_counts(got), damage.DRC_ZERO, got)
                else:
                    self.assertTrue(damage.drc_caught(got, {"magic": "met1.2", "klayout": "m1.2"}), got)

    def test_missing_or_garbled_gds_raises(self):
        f = self.rows[0][0]
        garbled = damage.scratch("gates_case", "garbled") / f
        garbled.write_bytes((self.folder / f).read_bytes()[:-40])      # the end of the file cut off
        for gate in damage.DRC_TOOLS.values():
            with self.subTest(gate.__name__):
                with self.assertRaises(CavettaError):
                    gate(Path(f).stem, self.folder / "no_such.gds")
                with self.assertRaises((CavettaError, OSError)):
                    gate(Path(f).stem, garbled)


if __name__ == "__main__":
    unittest.main()
