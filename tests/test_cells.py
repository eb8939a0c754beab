"""Single cells: the built library passes every gate, and each planted fault is caught."""
import copy
import datetime
import json
import math
import re
import shutil
import unittest
from collections import defaultdict
from functools import lru_cache
from statistics import median
from unittest import mock

import gdstk
import yaml

from cavetta import compare, flow, layout, margin, noise, optimise, parasitics, sim, tech, topology, unmet
from cavetta.tools import BUILD, ROOT, CavettaError, check_root, flow_home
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
    """Copy of the cell's fresh GDS with `edit(cell)` applied, as <name> in faults/<tag>/ of
    this process's run folder (its checks write beside it)."""
    lib = gdstk.read_gds(str(BUILD / "gds" / f"{name}.gds"))
    cell = lib.top_level()[0]
    edit(cell)
    out = damage.scratch("faults", tag) / f"{name}.gds"
    lib.write_gds(str(out))
    return out


def lvs_copy(name, tag, text, suffix=".cdl"):
    """`text` written as <name><suffix> in faults/lvs/<tag>/ of this process's run folder."""
    path = damage.scratch("faults", "lvs", tag) / f"{name}{suffix}"
    path.write_text(text)
    return path


def met1_bar(name, kind, gap, height):
    """faults.yaml `kind`'s floating met1 bar in cell `name`: `length` long, centred `x` from
    the cell's centre, `height` tall, `gap` below the VPWR rail."""
    f = FAULTS[kind]
    width = json.loads((BUILD / "results" / f"{name}.json").read_text())["width_sites"] * tech.SITE_WIDTH
    x0 = round(width / 2 + f["x"] - f["length"] / 2, 3)
    y1 = round(tech.ROW_HEIGHT - tech.platform()["rail_half_width"] - gap, 3)
    return gdstk.rectangle((x0, round(y1 - height, 3)), (x0 + f["length"], y1), *tech.LAYERS["met1"])


def laid_out(name):
    """build/layout/<cell>.json: the cell's placement and shapes as the flow laid it out."""
    return json.loads((BUILD / "layout" / f"{name}.json").read_text())


def same_box(poly, rect):
    (a, b), (c, d) = poly.bounding_box()
    return all(abs(u - v) < 1e-4 for u, v in zip((a, b, c, d), rect))


class PlantedFaults(unittest.TestCase):
    """R14: each damage kind on its fixed cells (faults.yaml), so a check that knows one cell is found out."""

    def test_met1_spacing_and_width_cuts_caught_by_both_drc_tools(self):
        """In one copy of each cell, the spacing_cut bar one grid step nearer the VPWR rail
        than m1.2 and the width_cut bar one grid step thinner than m1.1: each tool reports
        both rules, and no other, in both contexts."""
        self.assertEqual(damage.cells("spacing_cut"), damage.cells("width_cut"))
        cuts = {"spacing_cut": (tech.M1_SPACE - tech.GRID, tech.M1_WIDTH), "width_cut": (tech.M1_SPACE, tech.M1_WIDTH - tech.GRID)}

        names = damage.cells("spacing_cut")
        copies = {n: damaged(n, "met1_cut", lambda c, n=n: c.add(*(met1_bar(n, k, *v) for k, v in cuts.items())))
                  for n in names}
        answers = damage.drc_answers_many(copies, "met1_cut")
        for name in names:
            with self.subTest(cell=name):
                self.assertTrue(damage.drc_caught(answers[name], *(FAULTS[k]["rules"] for k in cuts)),
                                (name, answers[name]))

    def test_met1_bars_at_rule_pass_both_drc_tools(self):
        """Both bars at m1.1 and m1.2, where the cell draws no met1 within m1.2 of them."""
        layer, datatype = tech.LAYERS["met1"]
        names, copies = damage.cells("spacing_cut"), {}
        for name in names:
            bars = [met1_bar(name, k, tech.M1_SPACE, tech.M1_WIDTH) for k in ("spacing_cut", "width_cut")]
            own = gdstk.read_gds(str(BUILD / "gds" / f"{name}.gds")).top_level()[0].get_polygons(layer=layer, datatype=datatype)
            for (x0, y0), (x1, y1) in (b.bounding_box() for b in bars):
                halo = gdstk.rectangle((x0 - tech.M1_SPACE, y0 - tech.M1_SPACE), (x1 + tech.M1_SPACE, y1))  # up to the rail
                self.assertEqual(gdstk.boolean(own, halo, "and"), [], name)
            copies[name] = damaged(name, "met1_at_rule", lambda c, bars=bars: c.add(*bars))
        answers = damage.drc_answers_many(copies, "met1_at_rule")
        for name in names:
            with self.subTest(cell=name):
                self.assertEqual(damage.drc_counts(answers[name]), damage.DRC_ZERO, (name, answers[name]))

    def test_batched_drc_gives_each_cell_the_gates_answers(self):
        """damage.drc_answers_many (the batch of the bar tests) against the two gates run on one
        cell at a time: the met1 cut copy of one cell and the at-rule copy of another in one
        batch. Each cell gets the gates' rules and summaries, KLayout's counts, and zero where
        a gate gives zero: the cut cell caught by both rules, the other clean."""
        cut_cell, clean_cell = damage.cells("spacing_cut")[:2]
        gap = {"spacing_cut": (tech.M1_SPACE - tech.GRID, tech.M1_WIDTH), "width_cut": (tech.M1_SPACE, tech.M1_WIDTH - tech.GRID)}
        copies = {cut_cell: damaged(cut_cell, "batch_cut", lambda c: c.add(*(met1_bar(cut_cell, k, *v) for k, v in gap.items()))),
                  clean_cell: damaged(clean_cell, "batch_at_rule", lambda c: c.add(
                      *(met1_bar(clean_cell, k, tech.M1_SPACE, tech.M1_WIDTH) for k in gap)))}
        batched = damage.drc_answers_many(copies, "batch_check")
        self.assertTrue(damage.drc_caught(batched[cut_cell], *(FAULTS[k]["rules"] for k in gap)), batched[cut_cell])
        self.assertEqual(damage.drc_counts(batched[clean_cell]), damage.DRC_ZERO, batched[clean_cell])
        for name, gds in copies.items():
            alone = damage.drc_answers(name, gds)
            for tool, contexts in alone.items():
                for ctx, (n, summary) in contexts.items():
                    with self.subTest(cell=name, tool=tool, context=ctx):
                        m, batch_summary = batched[name][tool][ctx]
                        self.assertEqual((m == 0, batch_summary), (n == 0, summary))
                        if tool == "klayout":
                            self.assertEqual(m, n)

    def test_batched_drc_without_its_reports_fails(self):
        """A batch whose Magic run prints no error list, or whose KLayout run writes no report,
        raises (never an empty answer)."""
        name = damage.cells("spacing_cut")[0]
        copies = {name: BUILD / "gds" / f"{name}.gds"}
        with mock.patch.object(drc, "run_magic", return_value=""):
            with self.assertRaisesRegex(CavettaError, "no readable error count and list"):
                damage.drc_answers_many(copies, "batch_no_magic_list")
        tool_run = drc.run
        with mock.patch.object(drc, "run", lambda cmd, *a, **k: None if cmd[0] == "klayout" else tool_run(cmd, *a, **k)):
            with self.assertRaisesRegex(CavettaError, "unreadable report"):
                damage.drc_answers_many(copies, "batch_no_klayout_report")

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

    def test_device_size_just_past_tolerance_caught_by_lvs(self):
        """The schematic copy's first device's W, then its L, off by `past` above and below
        (fail) and by `inside` (pass), against the cell's own extracted netlist."""
        f = FAULTS["lvs_size"]
        steps = [(k, 1 + sign * off, off == f["past"]) for k in ("W", "L")
                 for off in (f["past"], f["inside"]) for sign in (1, -1)]

        def check(name):
            text = (BUILD / "cdl" / f"{name}.cdl").read_text()
            device = next(l for l in text.splitlines() if l.startswith("X"))
            for key, factor, fails in steps:
                value = float(re.search(rf"\b{key}=(\S+)", device).group(1))
                bad = device.replace(f"{key}={value:g}", f"{key}={value * factor:.6g}", 1)
                self.assertNotEqual(bad, device)
                ok, summary = lvs.lvs(name, BUILD / "ext" / name / f"{name}.spice",
                                      lvs_copy(name, f"{key}{factor:g}", text.replace(device, bad, 1)))
                self.assertEqual(ok, not fails, (name, key, factor, summary))
                self.assertNotIn(str(BUILD / "lvs"), summary)       # the library's report left alone
        damage.each(self, "lvs_size", check)

    def test_ports_exchanged_in_subckt_line_caught_by_lvs(self):
        """Two ports exchanged in the `.subckt` line alone: the schematic copy's first input and
        CLK, the layout copy's first two inputs."""
        def check(name):
            cdl = (BUILD / "cdl" / f"{name}.cdl").read_text()
            lay = (BUILD / "ext" / name / f"{name}.spice").read_text()
            pins = lvs.subckt_ports(name, BUILD / "cdl" / f"{name}.cdl")
            for side, (a, b) in (("schematic", (pins[0], "CLK")), ("layout", (pins[0], pins[1]))):
                text = cdl if side == "schematic" else lay
                head = next(l for l in text.splitlines() if l.startswith(f".subckt {name} "))
                swapped = [b if p == a else a if p == b else p for p in head.split()]
                damaged_text = text.replace(head, " ".join(swapped), 1)
                self.assertNotEqual(damaged_text, text)
                path = lvs_copy(name, f"{side}_{a}_{b}", damaged_text, ".cdl" if side == "schematic" else ".spice")
                args = (BUILD / "ext" / name / f"{name}.spice", path) if side == "schematic" \
                    else (path, BUILD / "cdl" / f"{name}.cdl")
                ok, summary = lvs.lvs(name, *args)
                self.assertFalse(ok, (name, side, a, b, summary))
                self.assertIn("port order differs", summary)
                self.assertNotIn(str(BUILD / "lvs"), summary)
        damage.each(self, "lvs_ports", check)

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
        out = damage.scratch("faults", "kit_copy") / f"{CELL}.gds"
        lib.write_gds(str(out))
        self.assertEqual(xor.equal_kit_cells(CELL, out), ["sky130_fd_sc_hs__nand2_1 (as drawn)"])


class KeeperRemoved(unittest.TestCase):
    """R14: a _kj cell whose keeper is deleted from its extracted netlist fails the noise
    test and the hold test, which its intact netlist passes. The hold test holds Z low for
    HOLD_T at 125 C at every corner of HOLD_CORNERS; the damaged cell fails it if it lets go
    at one (nand4_kj's four-high stack leaks too little at tt to lose X within 20 us). The
    benches run in this process's run folder (noise.WORK), never the library's build."""

    def setUp(self):
        work = mock.patch.object(noise, "WORK", damage.scratch("margin"))
        work.start()
        self.addCleanup(work.stop)

    def test_keeper_removed_caught_by_noise_and_hold_tests(self):
        def check(name):
            rc = margin.library_netlist(name)
            folder = damage.scratch("faults", "keeper", name)
            bad = {c: noise.without_keeper(p, folder / p.name) for c, p in rc.items()}
            for c in rc:
                self.assertEqual(len(rc[c].read_text().splitlines()) - len(bad[c].read_text().splitlines()), 1)
            self.assertFalse(noise.passes(flow.noise_test(name, bad["tt"], folder), NOISE_GAIN), name)
            for corner in margin.HOLD_CORNERS:
                self.assertEqual(margin.hold_time(name, rc[corner], corner), math.inf, (name, corner))
            self.assertTrue(any(margin.hold_time(name, bad[corner], corner) < margin.HOLD_T
                                for corner in margin.HOLD_CORNERS), name)
        for corner in (*margin.HOLD_CORNERS.values(), sim.CORNERS["tt"]):   # each Vth first: one bench folder each
            margin.vth(corner)
        damage.each(self, "keeper_removed", check)


C_ONLY = (ROOT / "tests" / "cases" / "c_only.tcl").read_text()
SUBSTRATE = "VNB"          # the cells' substrate net (pwell pin), where ground capacitance ends
CAP_TOLERANCE = 0.02       # per-net totals and couplings against the C-only extraction


@lru_cache(None)
def c_only(name, corner, gds=None):
    """A C-only Magic extraction of cell `name` in `corner`'s style (tests/cases/c_only.tcl),
    from `gds`, by default the cell's own GDS, into this process's run folder."""
    out = damage.scratch("c_only") / f"{name}_{corner}.spice"
    drc.run_magic(name, "test c-only", C_ONLY % {"cell": name, "style": sim.SIGNOFF["corners"][corner]["extract_style"]},
                  out.with_suffix(".tcl"), inputs={"in.gds": gds or BUILD / "gds" / f"{name}.gds"}, outputs={"c.spice": out})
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
        with damage.Pool() as pool:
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


RAILS = ("VPWR", "VGND", "VPB", "VNB")
KIT_GDS = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
PARASITICS_TOLERANCE = 0.01   # each figure of reports/parasitics.md against the C-only extraction
PRINTED_FF = 0.001            # the report's last digit: a figure may also be off by half of it


def signal_pins(cell, gds):
    """The texts of the li1, met1 and met2 pin labels of `cell` in `gds`, rails left out."""
    top = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    pins = {l.text for l in top.get_labels() if (l.layer, l.texttype) in {(67, 5), (68, 5), (69, 5)}}
    return sorted(pins - set(RAILS))


def figures(text, signals):
    """The figures of a C-only netlist whose signal pins are `signals`: "pin", the output (the
    one signal on a drain or source); "Z" its capacitance, "X" that of the gate net of the
    devices on it, "XZ" their coupling, "inputs" each other signal's but CLK (per net the
    capacitors with one end on it)."""
    devices = [[node_net(n) for n in l.split()[1:4]] for l in text.splitlines() if re.match(r"X\S*\s", l)]
    (out,) = {p for p in signals for d, _, s in devices if p in (d, s)}
    (x,) = {g for d, g, s in devices if out in (d, s)}
    caps = capacitances(text)

    def total(net):
        return sum(sum(v) for pair, v in caps.items() if net in pair)
    return {"pin": out, "X": total(x), "Z": total(out), "XZ": sum(caps.get(frozenset((x, out)), [])),
            "inputs": {p: total(p) for p in signals if p not in (out, "CLK")}}


@lru_cache(None)
def platform_cells():
    return {c.name: c for c in gdstk.read_gds(str(flow_home() / KIT_GDS)).cells}


def cell_figures(name):
    """`figures` of library cell `name`, from `c_only`."""
    return figures(c_only(name, "tt"), signal_pins(name, BUILD / "gds" / f"{name}.gds"))


def kit_figures(kit):
    """`figures` of kit cell `kit`, written alone from the platform GDS and extracted by `c_only`."""
    cell = platform_cells()[kit]
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    gds = damage.scratch("kit") / f"{kit}.gds"
    lib.write_gds(str(gds), timestamp=datetime.datetime(2000, 1, 1))
    return figures(c_only(kit, "tt", gds), signal_pins(kit, gds))


@lru_cache(None)
def parasitics_references():
    """({cell: figures}, {kit cell: figures}) at tt, of every cell and of their kit cells."""
    kits = list(dict.fromkeys(map(compare.kit_cell, CELLS)))
    with damage.Pool() as pool:
        return dict(zip(CELLS, pool.map(cell_figures, CELLS))), dict(zip(kits, pool.map(kit_figures, kits)))


def parasitics_problems(text, refs, kit_refs):
    """Where the parasitics report `text` differs from the references {cell: figures} and
    {kit cell: figures}: a cell's X, Z, X-Z or input, its kit cell's output, internal node or
    coupling, or a median beyond PARASITICS_TOLERANCE; a kit cell, pin set or verdict that is
    not the expected one."""
    problems = []

    def check(what, printed, want):
        if abs(float(printed) - want) > max(PARASITICS_TOLERANCE * want, PRINTED_FF / 2):
            problems.append(f"{what}: {printed} fF, C-only {want:.4f} fF")
    rows = {r["cell"]: r for r in unmet.md_table(text, "| cell | X |")}
    if sorted(rows) != sorted(refs):
        problems.append(f"cells {sorted(rows)}, expected {sorted(refs)}")
    for cell in set(refs) & set(rows):
        r, ref, kit = rows[cell], refs[cell], compare.kit_cell(cell)
        for column, key in (("X", "X"), ("Z", "Z"), ("X-Z", "XZ")):
            check(f"{cell} {column}", r[column], ref[key])
        inputs = dict(i.split() for i in r["inputs"].split(", "))
        if sorted(inputs) != sorted(ref["inputs"]):
            problems.append(f"{cell} inputs {sorted(inputs)}, expected {sorted(ref['inputs'])}")
        for pin in set(inputs) & set(ref["inputs"]):
            check(f"{cell} {pin}", inputs[pin], ref["inputs"][pin])
        if (r["kit cell"], r["kit output pin"]) != (kit.split("__")[1], kit_refs[kit]["pin"]):
            problems.append(f"{cell} kit cell {r['kit cell']} {r['kit output pin']}, "
                            f"expected {kit} {kit_refs[kit]['pin']}")
        for column, key in (("kit output", "Z"), ("kit internal node", "X"), ("kit coupling", "XZ")):
            check(f"{cell} {column}", r[column], kit_refs[kit][key])
    medians = {r["figure"]: r for r in unmet.md_table(text, "| figure | median |")}
    bounds = yaml.safe_load((ROOT / "data" / "targets.yaml").read_text())["parasitics"]["median_max_ff"]
    for name, key in (("X", "X"), ("Z", "Z"), ("X-Z coupling", "XZ")):
        m = medians[name]
        check(f"median {name}", m["median"], median(refs[c][key] for c in refs))
        check(f"kit median {name}", m["kit cells' median"], median(kit_refs[compare.kit_cell(c)][key] for c in refs))
        verdict = "yes" if float(m["median"]) <= bounds[key] else "no"
        if (m["target"], m["met"]) != (f"<= {bounds[key]:.2f}", verdict):
            problems.append(f"median {name}: target {m['target']} met {m['met']}, "
                            f"expected <= {bounds[key]:.2f} {verdict}")
    check("median largest input", medians["largest input"]["median"],
          median(max(r["inputs"].values()) for r in refs.values()))
    return problems


def kit_caps(kits):
    """`parasitics.kit_caps` of each kit cell, with the library's kit extractions
    (build/kit_ext) copied into this process's run folder, where the kit cells are written
    (and extracted again if those are not current)."""
    root = damage.scratch("parasitics")
    if (BUILD / "kit_ext").is_dir():
        shutil.copytree(BUILD / "kit_ext", root / "kit_ext", dirs_exist_ok=True)
    with mock.patch.object(parasitics, "BUILD", root):
        return {k: parasitics.kit_caps(k) for k in kits}


class ParasiticsReport(unittest.TestCase):
    """reports/parasitics.md: each cell's X, Z, X-Z and inputs, its kit cell's output, internal
    node and coupling, and the medians within 1 % of C-only extractions written apart
    (tests/cases/c_only.tcl; the kit cell written alone from the platform GDS). Planted on a
    report rendered from altered results: Z 1.1 % heavier, X-Z or the kit cell's coupling
    doubled fail; Z 0.9 % heavier passes."""

    def test_report_against_c_only(self):
        report = (ROOT / "reports" / "parasitics.md").read_text()
        self.assertEqual(parasitics_problems(report, *parasitics_references()), [])

    def test_planted_figure_errors_are_caught(self):
        refs, kit_refs = parasitics_references()
        caps = parasitics.cell_caps(CELLS)
        kits = kit_caps(kit_refs)

        def problems(cell, key, factor, kit=False):
            altered = copy.deepcopy(kits if kit else caps)
            altered[compare.kit_cell(cell) if kit else cell][key] *= factor
            text = parasitics.render(caps, altered) if kit else parasitics.render(altered, kits)
            return parasitics_problems(text, refs, kit_refs)

        def check(name):
            self.assertTrue(any(p.startswith(f"{name} Z:") for p in problems(name, "Z", 1.011)), name)
            self.assertEqual(problems(name, "Z", 1.009), [], name)
            self.assertTrue(any(p.startswith(f"{name} X-Z:") for p in problems(name, "XZ", 2)), name)
            self.assertTrue(any(p.startswith(f"{name} kit coupling:")
                                for p in problems(name, "coupling", 2, kit=True)), name)
        damage.each(self, "parasitics_report", check)


if __name__ == "__main__":
    unittest.main()
