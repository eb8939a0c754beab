"""Proves the verify stage on a run-time copy of the kit nand2_1 (python -m unittest)."""
import re
import shutil
import time
import unittest
from pathlib import Path

import gdstk

from cavetta import tech, unmet
from cavetta.tools import ROOT, CavettaError, flow_home
from cavetta.verify import drc, extract, lvs, rails, xor
from tests import damage

KIT = "sky130_fd_sc_hs__nand2_1"
FILL = "sky130_fd_sc_hs__fill_8"   # rails, wells and implants (nsdm below y 1.655, nwell and psdm above)
DRC_CASE = ROOT.parent / "shared" / "cases" / "c-drc-rules-just-past"
XOR_CASE = ROOT.parent / "shared" / "cases" / "c-xor-kit-orientations"
# rules of the kit's decks that the generator relies on but tech.py does not name
NWELL_WIDTH = 0.84         # (nwell.1)
DIFF_WIDTH = 0.15          # (difftap.1)
IMPLANT = 0.38             # (nsdm.1, nsdm.2, psdm.1, psdm.2, lvtn.1a, lvtn.2, hvtp.1, hvtp.2:
                           # the KLayout deck's; Magic has no implant width or spacing rule)
NPC = 0.27                 # (npc.1, npc.2: the KLayout deck's)
LI_MCON_ENC = 0.0          # (ct.4: the KLayout deck's)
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


def fill_rect(x0, y0, x1, y1, layer):
    return gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)), *tech.LAYERS[layer])


def licon_space(gap):
    """Two licons `gap` apart on one n-diffusion (licon.5c beyond them), one li1 over both (li.5)."""
    x, y, e = 0.8, 0.6, tech.LICON_DIFF_ENC2
    x2 = x + e + tech.LICON + gap
    return {"add": [fill_rect(x, y, x2 + tech.LICON + e, y + tech.LICON + 2 * e, "diff"),
                    fill_rect(x + e, y + e, x + e + tech.LICON, y + e + tech.LICON, "licon1"),
                    fill_rect(x2, y + e, x2 + tech.LICON, y + e + tech.LICON, "licon1"),
                    fill_rect(x + e - tech.LI_LICON_ENC2, y + e, x2 + tech.LICON + tech.LI_LICON_ENC2,
                              y + e + tech.LICON, "li1")]}


def mcon_space(gap):
    """Two mcons `gap` apart on one li1 and one met1 (m1.4, m1.5)."""
    x, y = 0.8, 0.7
    x2 = x + tech.MCON + gap
    return {"add": [fill_rect(x, y, x2 + tech.MCON, y + tech.MCON, "li1"),
                    fill_rect(x, y, x + tech.MCON, y + tech.MCON, "mcon"),
                    fill_rect(x2, y, x2 + tech.MCON, y + tech.MCON, "mcon"),
                    fill_rect(x - tech.M1_MCON_ENC2, y - tech.M1_MCON_ENC, x2 + tech.MCON + tech.M1_MCON_ENC2,
                              y + tech.MCON + tech.M1_MCON_ENC, "met1")]}


def tap_space(gap):
    """Two contacted p-taps `gap` apart in a psdm island cut out of the nsdm (difftap.3)."""
    island = fill_rect(0.9, 0.35, 2.9, 1.655, "psdm")
    shapes = [island]
    for x in (1.1, 1.51 + gap):
        shapes += [fill_rect(x, 0.6, x + 0.41, 1.01, "tap"), fill_rect(x + 0.12, 0.72, x + 0.29, 0.89, "licon1"),
                   fill_rect(x + 0.12, 0.64, x + 0.29, 0.97, "li1")]
    return {"add": shapes, "cut": ("nsdm", island)}


def nwell_tab(width):
    """A nwell tab `width` wide hanging 0.66 um below the cell's nwell (nwell.1)."""
    return {"add": [fill_rect(1.5, 1.0, 1.5 + width, 1.7, "nwell")]}


def nsdm_slot(gap):
    """The cell's nsdm cut through by a slot `gap` wide (nsdm.1)."""
    return {"cut": ("nsdm", fill_rect(1.5, -0.3, 1.5 + gap, 1.7, "nsdm"))}


def implant_strip(layer, y0, y1):
    """The cell's `layer` (nsdm below, psdm above) cut to leave a strip `width` wide between two
    0.5 um slots."""
    return lambda width: {"cut": (layer, fill_rect(1.0, y0, 1.5, y1, layer), fill_rect(1.5 + width, y0, 2.0 + width, y1, layer))}


def psdm_slot(gap):
    """The cell's psdm cut through by a slot `gap` wide (psdm.1)."""
    return {"cut": ("psdm", fill_rect(1.5, 1.6, 1.5 + gap, 3.6, "psdm"))}


def bar(layer, y0=0.6, y1=1.2):
    """A floating `layer` bar `width` wide."""
    return lambda width: {"add": [fill_rect(0.8, y0, 0.8 + width, y1, layer)]}


def bar_pair(layer, y0=0.6, y1=1.2, width=0.4):
    """Two floating `layer` bars `gap` apart."""
    return lambda gap: {"add": [fill_rect(0.8, y0, 0.8 + width, y1, layer),
                                fill_rect(0.8 + width + gap, y0, 0.8 + 2 * width + gap, y1, layer)]}


def via_stack(size=tech.VIA, gap=None, m2_below=tech.M2_VIA_ENC):
    """A via (two, `gap` apart) `size` square, met1 via.5a beyond it left and right and well
    above, met2 m2.5 beyond it left and right and `m2_below` below it (m2.4)."""
    x, y = 0.9, 1.0
    xs = [x] if gap is None else [x, round(x + size + gap, 3)]
    e1, e2 = tech.M1_VIA_ENC2, tech.M2_VIA_ENC2
    return {"add": [fill_rect(v, y, v + size, y + size, "via") for v in xs] + [
        fill_rect(x - e1, y - tech.M1_VIA_ENC, xs[-1] + size + e1, y + size + 0.3, "met1"),
        fill_rect(x - e2, y - m2_below, xs[-1] + size + e2, y + size + tech.M2_VIA_ENC, "met2")]}


def mcon_stack(size=tech.MCON, m1_below=tech.M1_MCON_ENC, li_below=LI_MCON_ENC):
    """An mcon `size` square on a li1 pad reaching `li_below` below it (ct.4) and a met1 pad
    m1.5 beyond it left and right and `m1_below` below it (m1.4), both 0.5 um tall."""
    x, y = 0.9, 0.8
    return {"add": [fill_rect(x, y - li_below, x + tech.MCON, y + 0.5, "li1"), fill_rect(x, y, x + size, y + size, "mcon"),
                    fill_rect(x - tech.M1_MCON_ENC2, y - m1_below, x + size + tech.M1_MCON_ENC2, y + 0.5, "met1")]}


def diff_contact(size=tech.LICON, diff_below=tech.LICON_DIFF_ENC):
    """A licon `size` square on an n-diffusion licon.5c beyond it left and right and
    `diff_below` below it (licon.5a), under a li1 pad li.5 beyond it left and right."""
    x, y = 0.9, 0.7
    e = tech.LICON_DIFF_ENC2
    return {"add": [fill_rect(x - e, y - diff_below, x + size + e, y + size + tech.LICON_DIFF_ENC, "diff"),
                    fill_rect(x, y, x + size, y + size, "licon1"),
                    fill_rect(x - tech.LI_LICON_ENC2, y, x + size + tech.LI_LICON_ENC2, y + 0.3, "li1")]}


def poly_contact(poly_below):
    """A licon on a poly pad reaching `poly_below` below it (licon.8) and licon.8a elsewhere,
    under npc (licon.15) and a li1 pad li.5 beyond it left and right."""
    x, y, e = 0.9, 0.8, tech.LICON_POLY_ENC2
    return {"add": [fill_rect(x - e, y - poly_below, x + tech.LICON + e, y + tech.LICON + e, "poly"),
                    fill_rect(x, y, x + tech.LICON, y + tech.LICON, "licon1"),
                    fill_rect(x - tech.NPC_LICON_ENC, y - tech.NPC_LICON_ENC, x + tech.LICON + tech.NPC_LICON_ENC,
                              y + tech.LICON + tech.NPC_LICON_ENC, "npc"),
                    fill_rect(x - tech.LI_LICON_ENC2, y, x + tech.LICON + tech.LI_LICON_ENC2, y + tech.LICON, "li1")]}


def nwell_pdiff(gap):
    """A p-diffusion (under the cell's psdm) `gap` above the nwell's lower edge (difftap.8)."""
    return {"add": [fill_rect(1.0, 1.66 + gap, 1.6, 1.66 + gap + 0.42, "diff")]}


# R21: each rule planted one grid step past (fails under that rule in each tool that has it,
# both contexts; clean in a tool that has none) and at the rule (passes): kind: (the kit cell
# copied, edit, rule value, each tool's name of the rule)
RULES = {"li_space": (KIT, li_gap, tech.LI_SPACE, {"magic": "li.3", "klayout": "li.3"}),
         "li_width": (KIT, li_tab, tech.LI_WIDTH, {"magic": "li.1", "klayout": "li.1"}),
         "via_enclosure": (KIT, via_enclosure, tech.M1_VIA_ENC, {"magic": "via.4a", "klayout": "via.4a"}),
         "licon_space": (FILL, licon_space, tech.LICON_SPACE, {"magic": "licon.2", "klayout": "licon.2"}),
         "mcon_space": (FILL, mcon_space, tech.MCON_SPACE, {"magic": "mcon.2", "klayout": "ct.2"}),
         "tap_space": (FILL, tap_space, tech.DIFF_SPACE, {"magic": "diff/tap.3", "klayout": "difftap.3"}),
         "nwell_width": (FILL, nwell_tab, NWELL_WIDTH, {"magic": "nwell.1", "klayout": "nwell.1"}),
         "nsdm_space": (FILL, nsdm_slot, IMPLANT, {"klayout": "nsdm.1"}),
         "nsdm_width": (FILL, implant_strip("nsdm", -0.3, 1.7), IMPLANT, {"klayout": "nsdm.2"}),
         "psdm_space": (FILL, psdm_slot, IMPLANT, {"klayout": "psdm.1"}),
         "psdm_width": (FILL, implant_strip("psdm", 1.6, 3.6), IMPLANT, {"klayout": "psdm.2"}),
         "poly_width": (FILL, bar("poly"), tech.POLY_WIDTH, {"magic": "poly.1a", "klayout": "poly.1a"}),
         "diff_width": (FILL, bar("diff"), DIFF_WIDTH, {"magic": "diff/tap.1", "klayout": "difftap.1"}),
         "met2_width": (FILL, bar("met2", 1.0, 1.6), tech.M2_WIDTH, {"magic": "met2.1", "klayout": "m2.1"}),
         "npc_width": (FILL, bar("npc"), NPC, {"klayout": "npc.1"}),
         "npc_space": (FILL, bar_pair("npc", width=0.3), NPC, {"klayout": "npc.2"}),
         "lvtn_width": (FILL, bar("lvtn", 0.5), IMPLANT, {"klayout": "lvtn.1a"}),
         "lvtn_space": (FILL, bar_pair("lvtn", 0.5), IMPLANT, {"klayout": "lvtn.2"}),
         "hvtp_width": (FILL, bar("hvtp", 2.0, 2.8), IMPLANT, {"klayout": "hvtp.1"}),
         "hvtp_space": (FILL, bar_pair("hvtp", 2.0, 2.8), IMPLANT, {"klayout": "hvtp.2"}),
         "via_space": (FILL, lambda g: via_stack(gap=g), tech.VIA_SPACE, {"magic": "via.2", "klayout": "via.2"}),
         "via_width": (FILL, lambda w: via_stack(size=w), tech.VIA, {"magic": "via.1a", "klayout": "via.1a"}),
         "met2_via_enclosure": (FILL, lambda e: via_stack(m2_below=e), tech.M2_VIA_ENC, {"magic": "met2.4", "klayout": "m2.4"}),
         "mcon_width": (FILL, lambda w: mcon_stack(size=w), tech.MCON, {"magic": "mcon.1", "klayout": "ct.1"}),
         "met1_mcon_enclosure": (FILL, lambda e: mcon_stack(m1_below=e), tech.M1_MCON_ENC, {"magic": "met1.4", "klayout": "m1.4"}),
         "li_mcon_enclosure": (FILL, lambda e: mcon_stack(li_below=e), LI_MCON_ENC, {"klayout": "ct.4"}),
         "licon_width": (FILL, lambda w: diff_contact(size=w), tech.LICON, {"magic": "licon.1", "klayout": "licon.3"}),
         "diff_licon_enclosure": (FILL, lambda e: diff_contact(diff_below=e), tech.LICON_DIFF_ENC, {"magic": "licon.5a"}),
         "poly_licon_enclosure": (FILL, poly_contact, tech.LICON_POLY_ENC, {"magic": "licon.8"}),
         "nwell_pdiff_enclosure": (FILL, nwell_pdiff, tech.NWELL_PDIFF_ENC, {"magic": "diff/tap.8"})}
# each kind's rule by its name in data/targets.yaml's `drc_rules` (tests/cases/drc_rule_cases.yaml)
RULE_IDS = {"li_space": "li.3", "li_width": "li.1", "via_enclosure": "via.4a", "licon_space": "licon.2",
            "mcon_space": "ct.2", "tap_space": "difftap.3", "nwell_width": "nwell.1", "nsdm_space": "nsdm.1",
            "nsdm_width": "nsdm.2", "psdm_space": "psdm.1", "psdm_width": "psdm.2", "poly_width": "poly.1a",
            "diff_width": "difftap.1", "met2_width": "m2.1", "npc_width": "npc.1", "npc_space": "npc.2",
            "lvtn_width": "lvtn.1a", "lvtn_space": "lvtn.2", "hvtp_width": "hvtp.1", "hvtp_space": "hvtp.2",
            "via_space": "via.2", "via_width": "via.1a", "met2_via_enclosure": "m2.4", "mcon_width": "ct.1",
            "met1_mcon_enclosure": "m1.4", "li_mcon_enclosure": "ct.4", "licon_width": "licon.1",
            "diff_licon_enclosure": "licon.5a", "poly_licon_enclosure": "licon.8", "nwell_pdiff_enclosure": "difftap.8"}
# copy name: (the kit cell copied, its edit, the rule's names, at the rule)
PLANTED = {f"{base.split('__')[1]}_{kind}_{round(value * 1000):04d}".replace("-", "m"): (base, edit(value), names, value == rule)
           for kind, (base, edit, rule, names) in RULES.items() for value in (round(rule - tech.GRID, 3), rule)}


def timed(name, fn, *args):
    t = time.time()
    out = fn(*args)
    TIMES[name] = TIMES.get(name, 0) + time.time() - t
    return out


def write_copy(name, pad=None, add=(), cut=None, base=KIT):
    """A flat copy of the kit cell `base` named `name`, `add` added, `cut` (layer, shapes...)
    cut out of that layer, input B's li1 pad replaced by `pad`; written in this process's run folder."""
    src = next(c for c in gdstk.read_gds(str(flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds")).cells
               if c.name == base)
    cell = src.copy(name)
    cell.add(*add)
    if cut:
        layer, *shapes = cut
        old = [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS[layer]]
        cell.remove(*old)
        cell.add(*gdstk.boolean(old, shapes, "not", layer=tech.LAYERS[layer][0], datatype=tech.LAYERS[layer][1]))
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
        cls.planted = {n: write_copy(n, base=base, **edit) for n, (base, edit, _, _) in PLANTED.items()}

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
        """The gates' answers on the copies one step past (or at) each rule, each tool run once
        per context on all of them (damage.drc_answers_many)."""
        names = [n for n, (_, _, _, at) in PLANTED.items() if at == at_rule]
        return damage.drc_answers_many({n: self.planted[n] for n in names}, "at_rule" if at_rule else "past_rule")

    def test_drc_one_step_past_each_rule_caught(self):
        """li1 0.165 um from li1 (li.3), a li1 tab 0.165 um wide (li.1), met1 0.05 um past a
        via (via.4a) on the nand2_1 copy; on the fill_8 copy two licons 0.165 um apart
        (licon.2), two mcons 0.185 um apart (ct.2), two p-taps 0.265 um apart (difftap.3), a
        nwell tab 0.835 um wide (nwell.1), nsdm 0.375 um from nsdm (nsdm.1): each tool that
        has the rule reports it, and no other, in both contexts; Magic, which has no implant
        spacing rule, nothing for nsdm."""
        for name, answers in self.planted_answers(False).items():
            names = PLANTED[name][2]
            for tool, contexts in answers.items():
                with self.subTest(name, tool=tool):
                    if tool in names:
                        self.assertTrue(damage.drc_caught({tool: contexts}, names), contexts)
                    else:
                        self.assertEqual(damage.drc_counts({tool: contexts})[tool], damage.DRC_ZERO[tool], contexts)

    def test_drc_at_each_rule_passes(self):
        for name, answers in self.planted_answers(True).items():
            with self.subTest(name):
                self.assertEqual(damage.drc_counts(answers), damage.DRC_ZERO, answers)

    def test_planted_rules_are_those_listed(self):
        """tests/cases/drc_rule_cases.yaml (the unmet list's source) lists the rules planted
        here, in the case and by faults.yaml's met1 bars, and no other."""
        bars = {damage.FAULTS[k]["rules"]["klayout"] for k in ("spacing_cut", "width_cut")}
        planted = set(RULE_IDS.values()) | set(DRC_CASE_RULES.values()) | bars
        self.assertEqual(set(RULE_IDS), set(RULES))
        self.assertEqual(planted - {"LU.2"}, set(unmet.drc_rule_cases()))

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


# ../shared/cases/c-drc-rules-just-past: each file's expected verdicts, {tool: {context: the
# tool's name of the rule that fails, None: clean}}, and whether the rail keep-out refuses it
CLEAN = {"taps": None, "array": None}
DRC_CASE_ROWS = {
    "c_poly_space_0205": ({"magic": dict.fromkeys(CLEAN, "poly.2"), "klayout": dict.fromkeys(CLEAN, "poly.2")}, False),
    "c_poly_space_0210": ({"magic": CLEAN, "klayout": CLEAN}, False),
    "c_diff_space_0265": ({"magic": dict.fromkeys(CLEAN, "diff/tap.3"), "klayout": dict.fromkeys(CLEAN, "difftap.3")}, False),
    "c_diff_space_0270": ({"magic": CLEAN, "klayout": CLEAN}, False),
    "c_m2_space_0135": ({"magic": dict.fromkeys(CLEAN, "met2.2"), "klayout": dict.fromkeys(CLEAN, "m2.2")}, False),
    "c_m2_space_0140": ({"magic": CLEAN, "klayout": CLEAN}, False),
    # clean alone between taps, fails abutted to itself
    "c_abut_m1_0065": ({"magic": {"taps": None, "array": "met1.2"}, "klayout": {"taps": None, "array": "m1.2"}}, False),
    "c_abut_m1_0070": ({"magic": CLEAN, "klayout": CLEAN}, False),
    # Magic drc(full) only; no tap within reach in the array context
    "c_lu_ndiff_14760": ({"magic": {"taps": None, "array": "LU.2"}, "klayout": CLEAN}, False),
    "c_lu_ndiff_14765": ({"magic": dict.fromkeys(CLEAN, "LU.2"), "klayout": CLEAN}, False),
    "c_rail_m2_0320": ({"magic": CLEAN, "klayout": CLEAN}, True),
    "c_rail_m2_0325": ({"magic": CLEAN, "klayout": CLEAN}, False),
}


# each row's rule by its name in data/targets.yaml's `drc_rules` (LU.2 is beyond them)
DRC_CASE_RULES = {"c_poly_space": "poly.2", "c_diff_space": "difftap.3", "c_m2_space": "m2.2", "c_abut_m1": "m1.2",
                  "c_lu_ndiff": "LU.2", "c_rail_m2": "met2 rail keep-out"}


class DrcRulesCase(unittest.TestCase):
    """../shared/cases/c-drc-rules-just-past: each file through the product's DRC gates
    (drc.magic_drc, drc.klayout_drc: each tool's verdict in each context on its own) and its
    rail keep-out (rails.met2_near_rails), copied to this process's run folder (the gates
    write beside their input); a file removed or garbled fails each."""

    @classmethod
    def setUpClass(cls):
        cls.folder = damage.scratch("drc_rules_case")
        for stem in DRC_CASE_ROWS:
            shutil.copyfile(DRC_CASE / f"{stem}.gds", cls.folder / f"{stem}.gds")

    def test_case_lists_these_files(self):
        listed = set(re.findall(r"^\| `(c_\w+)\.gds` \|", (DRC_CASE / "README.md").read_text(), re.M))
        self.assertEqual(listed, set(DRC_CASE_ROWS))
        self.assertEqual({stem.rsplit("_", 1)[0] for stem in DRC_CASE_ROWS}, set(DRC_CASE_RULES))

    def test_case_rows(self):
        stems = list(DRC_CASE_ROWS)
        with damage.Pool() as pool:
            answers = dict(zip(stems, pool.map(lambda s: damage.drc_answers(s, self.folder / f"{s}.gds"), stems)))
        for stem, (expected, near_rail) in DRC_CASE_ROWS.items():
            with self.subTest(stem, gate="rails"):
                self.assertEqual(bool(rails.met2_near_rails(self.folder / f"{stem}.gds")), near_rail)
            for tool, contexts in expected.items():
                for ctx, rule in contexts.items():
                    with self.subTest(stem, tool=tool, context=ctx):
                        n, summary = answers[stem][tool][ctx]
                        if rule is None:
                            self.assertEqual(n, 0, summary)
                        else:
                            self.assertGreater(n, 0, f"{rule} not reported")
                            self.assertTrue(all(rule in line for line in summary.splitlines()), summary)

    def test_missing_or_garbled_gds_fails(self):
        stem = "c_rail_m2_0320"
        garbled = damage.scratch("drc_rules_case", "garbled") / f"{stem}.gds"
        garbled.write_bytes((self.folder / f"{stem}.gds").read_bytes()[:-40])      # the end of the file cut off
        gates = {**damage.DRC_TOOLS, "rails": lambda name, gds: rails.met2_near_rails(gds)}
        for name, gate in gates.items():
            with self.subTest(name):
                with self.assertRaises((CavettaError, OSError)):
                    gate(stem, self.folder / "no_such.gds")
                with self.assertRaises((CavettaError, OSError)):
                    gate(stem, garbled)


class XorKitOrientationsCase(unittest.TestCase):
    """../shared/cases/c-xor-kit-orientations: each file, a kit cell copied flat in one
    orientation and renamed, is found equal to its kit cell in that orientation by the
    kit-XOR gate (xor.equal_kit_cells); a copy of a kit cell mirrored here is caught beside
    the copy as drawn, and a file removed or garbled raises."""

    def rows(self):
        out = []
        for line in (XOR_CASE / "README.md").read_text().splitlines():
            f = [x.strip().strip("`") for x in line.strip().strip("|").split("|")]
            if len(f) >= 4 and f[0].endswith(".gds"):
                out.append((f[0], f"sky130_fd_sc_hs__{f[1]}", f[2]))
        return out

    def test_case_rows(self):
        rows = self.rows()
        self.assertEqual(len(rows), 8, "the case's table")
        for f, kit, orientation in rows:
            with self.subTest(f):
                self.assertEqual(xor.equal_kit_cells(Path(f).stem, XOR_CASE / f), [f"{kit} ({orientation})"])

    def test_each_orientation_of_a_copy_is_caught(self):
        """nand2_1 copied here in each of the four orientations, its outline at the origin."""
        src = xor.kit_cells()[KIT].copy("flipped", deep_copy=True).flatten()
        (x0, y0), (x1, y1) = xor.outline(src)
        for orientation, (lr, tb) in xor.ORIENTATIONS.items():
            cell = src.copy("flipped", deep_copy=True)
            for p in [*cell.polygons]:
                if lr:
                    p.mirror(((x0 + x1) / 2, 0), ((x0 + x1) / 2, 1))
                if tb:
                    p.mirror((0, (y0 + y1) / 2), (1, (y0 + y1) / 2))
            lib = gdstk.Library(unit=1e-6, precision=1e-9)
            lib.add(cell)
            gds = damage.scratch("xor", orientation.replace(" ", "_")) / "flipped.gds"
            lib.write_gds(str(gds))
            with self.subTest(orientation):
                self.assertEqual(xor.equal_kit_cells("flipped", gds), [f"{KIT} ({orientation})"])

    def test_missing_or_garbled_gds_raises(self):
        f = self.rows()[0][0]
        garbled = damage.scratch("xor", "garbled") / f
        garbled.write_bytes((XOR_CASE / f).read_bytes()[:-40])
        for path in (XOR_CASE / "no_such.gds", garbled):
            with self.subTest(path.name):
                with self.assertRaises((CavettaError, OSError)):
                    xor.equal_kit_cells(Path(f).stem, path)


if __name__ == "__main__":
    unittest.main()
