"""Single cells: the built library passes every gate, and each planted fault is caught."""
import json
import math
import re
import unittest
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache

import gdstk

from cavetta import flow, layout, margin, noise, optimise, sim, tech, topology
from cavetta.tools import BUILD, ROOT, CavettaError, check_root
from cavetta.verify import drc, extract, lvs, rails, xor
from tests import damage

CELLS = topology.library_data()["cells"]
FAULTS = damage.FAULTS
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


def laid_out(name):
    """build/layout/<cell>.json: the cell's placement and shapes as the flow laid it out."""
    return json.loads((BUILD / "layout" / f"{name}.json").read_text())


def same_box(poly, rect):
    (a, b), (c, d) = poly.bounding_box()
    return all(abs(u - v) < 1e-4 for u, v in zip((a, b, c, d), rect))


class PlantedFaults(unittest.TestCase):
    """R14: each damage kind on its fixed cells (faults.yaml), so a check that knows one cell is found out."""

    def test_spacing_cut_caught_by_both_drc_tools(self):
        f = FAULTS["spacing_cut"]
        y0 = tech.platform()["rail_half_width"] + f["gap"]

        def check(name):
            width = json.loads((BUILD / "results" / f"{name}.json").read_text())["width_sites"] * tech.SITE_WIDTH
            x0 = round(width / 2 - f["width"] / 2, 3)
            rect = gdstk.rectangle((x0, y0), (x0 + f["width"], y0 + f["height"]), layer=68, datatype=20)
            gds = damaged(name, "spacing", lambda c: c.add(rect))
            for tool in (drc.magic_drc, drc.klayout_drc):
                counts = tool(name, gds)
                self.assertTrue(all(n > 0 and f["rule"] in text for n, text in counts.values()),
                                (name, tool.__name__, counts))
        damage.each(self, "spacing_cut", check)

    def test_met2_on_rail_caught_by_keepout(self):
        f = FAULTS["met2_on_rail"]

        def check(name):
            self.assertEqual(rails.met2_near_rails(BUILD / "gds" / f"{name}.gds"), [])
            for y0 in (f["y"], tech.ROW_HEIGHT - f["y"] - f["height"]):     # over VGND, under VPWR
                rect = gdstk.rectangle((0, y0), (f["width"], y0 + f["height"]), *tech.LAYERS["met2"])
                gds = damaged(name, "met2_on_rail", lambda c: c.add(rect))
                self.assertEqual(len(rails.met2_near_rails(gds)), 1, (name, y0))
        damage.each(self, "met2_on_rail", check)

    def test_contact_removed_caught_by_lvs(self):
        f = FAULTS["contact_removed"]

        def check(name):
            contacts = {net: [r[1:5] for r in laid_out(name)["design"] if r[0] == f["layer"] and r[5] == net
                              and r[2] < layout.L_LO] for net in f["nets"]}
            target = next(c for c in contacts.values() if len(c) == 1)

            def edit(c):
                hit = [p for p in c.polygons if (p.layer, p.datatype) == (66, 44) and same_box(p, target[0])]
                self.assertEqual(len(hit), 1)
                c.remove(*hit)
            gds = damaged(name, "contact", edit)
            self.assertFalse(lvs.lvs(name, extract.extract(name, gds)["lvs"])[0], name)
        damage.each(self, "contact_removed", check)

    def test_inputs_swapped_caught_by_lvs_and_function(self):
        a, b = FAULTS["inputs_swapped"]["pins"]

        def check(name):
            def edit(c):
                for label in c.labels:
                    if label.text in (a, b):
                        label.text = b if label.text == a else a
            gds = damaged(name, "swap", edit)
            ext = extract.extract(name, gds)
            self.assertFalse(lvs.lvs(name, ext["lvs"])[0], name)
            wd = check_root(name, gds) / "sim" / name      # not the library's build/sim
            self.assertFalse(sim.run_cell(name, ext["rc"]["tt"], "tt", wd=wd)["function_ok"], name)
        damage.each(self, "inputs_swapped", check)

    def test_series_node_cut_caught_by_function(self):
        f = FAULTS["series_node_cut"]

        def check(name):
            slot = next(g["xr"] for g in laid_out(name)["segments"] if g["row"] == "n" and g["dev"] and g["right"] == f["net"])
            cut = gdstk.rectangle((slot - f["cut_width"] / 2, 0), (slot + f["cut_width"] / 2, layout.L_LO))

            def edit(c):
                diff = [p for p in c.polygons if (p.layer, p.datatype) == (65, 20)]
                c.remove(*diff)
                for p in gdstk.boolean(diff, cut, "not", layer=65, datatype=20):
                    c.add(p)
            gds = damaged(name, "cut", edit)
            rc = extract.extract(name, gds)["rc"]["tt"]
            wd = check_root(name, gds) / "sim" / name
            self.assertFalse(sim.run_cell(name, rc, "tt", wd=wd)["function_ok"], name)
        damage.each(self, "series_node_cut", check)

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
        def check(name):
            rc = margin.library_netlist(name)
            folder = BUILD / "faults" / "keeper" / name
            bad = {c: noise.without_keeper(p, folder / p.name) for c, p in rc.items()}
            for c in rc:
                self.assertEqual(len(rc[c].read_text().splitlines()) - len(bad[c].read_text().splitlines()), 1)
            self.assertFalse(noise.passes(flow.noise_test(name, bad["tt"], folder), NOISE_GAIN), name)
            for corner in margin.HOLD_CORNERS:
                self.assertEqual(margin.hold_time(name, rc[corner], corner), math.inf, (name, corner))
            self.assertTrue(any(margin.hold_time(name, bad[corner], corner) < margin.HOLD_T
                                for corner in margin.HOLD_CORNERS), name)
        for corner in margin.HOLD_CORNERS.values():   # the 125 C Vth first: one bench folder each
            margin.vth(corner)
        damage.each(self, "keeper_removed", check)


C_ONLY = (ROOT / "tests" / "cases" / "c_only.tcl").read_text()
SUBSTRATE = "VNB"          # the cells' substrate net (pwell pin), where ground capacitance ends
CAP_TOLERANCE = 0.02       # per-net totals and couplings against the C-only extraction


@lru_cache(None)
def c_only(name, corner):
    """A C-only Magic extraction of the cell's GDS in `corner`'s style (tests/cases/c_only.tcl)."""
    out = BUILD / "tests" / "c_only" / f"{name}_{corner}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    drc.run_magic(name, "test c-only", C_ONLY % {"cell": name, "style": sim.SIGNOFF["corners"][corner]["extract_style"]},
                  out.with_suffix(".tcl"), inputs={"in.gds": BUILD / "gds" / f"{name}.gds"}, outputs={"c.spice": out})
    return out.read_text()


def node_net(node):
    """The net of a node: extresist's sub-nodes (Z.n1, a_263_74.t0) and Magic's a_263_74# alike."""
    return re.sub(r"\.[nt]\d+$", "", node).rstrip("#")


def capacitances(text):
    """{net pair (frozenset): [each capacitor between them, fF]}."""
    out = defaultdict(list)
    for line in text.splitlines():
        f = line.split("**")[0].split()
        if len(f) >= 4 and re.fullmatch(r"C\d+", f[0]) and node_net(f[1]) != node_net(f[2]):
            v = f[3]
            out[frozenset((node_net(f[1]), node_net(f[2])))].append(float(v[:-1]) if v.endswith("f") else float(v) * 1e15)
    return out


def cap_problems(rc_text, ref_text):
    """Where an R+C netlist's capacitances differ from the C-only reference's: a net's total
    (ground and couplings) or a coupling beyond CAP_TOLERANCE, a coupling written twice."""
    rc, ref = capacitances(rc_text), capacitances(ref_text)

    def totals(caps):
        out = defaultdict(float)
        for pair, values in caps.items():
            for net in pair:
                out[net] += sum(values)
        return out
    problems = []
    got, want = totals(rc), totals(ref)
    for net in sorted(set(got) | set(want)):
        if abs(got[net] - want[net]) > CAP_TOLERANCE * want[net]:
            problems.append(f"{net}: {got[net]:.4f} fF in all, C-only {want[net]:.4f} fF")
    for pair in sorted(set(rc) | set(ref), key=sorted):
        if SUBSTRATE in pair:
            continue
        a, b = sorted(pair)
        if len(rc.get(pair, [])) > 1:
            problems.append(f"{a}-{b}: {len(rc[pair])} coupling capacitors")
        if abs(sum(rc.get(pair, [])) - sum(ref.get(pair, []))) > CAP_TOLERANCE * sum(ref.get(pair, [])):
            problems.append(f"{a}-{b}: coupling {sum(rc.get(pair, [])):.4f} fF, C-only {sum(ref.get(pair, [])):.4f} fF")
    return problems


def grown(text, net, share):
    """`text` with `net`'s largest coupling grown so that the net's total grows by `share`."""
    caps = [(l, l.split()) for l in text.splitlines() if re.match(r"C\d+\s", l)]
    total = sum(float(f[3][:-1]) for _, f in caps if net in map(node_net, f[1:3]))
    line, f = max(((l, f) for l, f in caps if net in map(node_net, f[1:3]) and SUBSTRATE not in map(node_net, f[1:3])),
                  key=lambda lf: float(lf[1][3][:-1]))
    return text.replace(line + "\n", f"{f[0]} {f[1]} {f[2]} {float(f[3][:-1]) + share * total:.6g}f\n", 1)


class SingleCaps(unittest.TestCase):
    """R19: each R+C netlist (every cell, every corner's style) counts every capacitor
    once: per net the total of a C-only extraction of the same GDS within 2 %, each coupling
    one capacitor. Magic's own extresist netlist (double-counting) and planted faults fail."""

    def test_every_netlist_against_c_only(self):
        def check(job):
            name, corner = job
            return [f"{name} {corner} {p}" for p in cap_problems(extract.rc_path(name, corner).read_text(),
                                                                  c_only(name, corner))]
        with ThreadPoolExecutor(damage.WORKERS) as pool:
            problems = [p for ps in pool.map(check, [(c, k) for c in CELLS for k in sim.CORNERS]) for p in ps]
        self.assertEqual(problems, [])

    def test_planted_double_counts_are_caught(self):
        def check(name):
            rc = extract.rc_path(name, "tt").read_text()
            ref = c_only(name, "tt")
            raw = (extract.rc_path(name, "tt").parent / "work" / "rcraw_tt.spice").read_text()
            self.assertTrue(cap_problems(raw, ref), f"{name}: extresist's own netlist")
            coupling = next(l for l in rc.splitlines() if re.match(r"C\d+\s", l) and SUBSTRATE not in l.split()[1:3])
            twice = rc.replace(coupling + "\n", coupling + "\n" + "C999999" + coupling[coupling.index(" "):] + "\n", 1)
            self.assertTrue(any("2 coupling capacitors" in p for p in cap_problems(twice, ref)), name)
            self.assertTrue(cap_problems(grown(rc, "Z", 0.021), ref), f"{name}: Z 2.1 % heavier")
            self.assertEqual([p for p in cap_problems(grown(rc, "Z", 0.019), ref) if p.startswith("Z:")], [],
                             f"{name}: Z 1.9 % heavier")
        damage.each(self, "capacitance_doubled", check)


if __name__ == "__main__":
    unittest.main()
