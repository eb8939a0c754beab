"""Library views (level: library): committed lib/ equals the rebuild, LEF pins on their GDS
shapes, OpenROAD reads the LEF and OpenSTA the Liberty cleanly, and one Liberty arc per
cell agrees with a fresh simulation. Each check is proven by a planted fault."""
import difflib
import json
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import gdstk

from cavetta import characterise, compare, tech, topology, verilog
from cavetta.tools import BUILD, ROOT, CavettaError, run
from cavetta.verify import extract
from cavetta.views import lef, liberty
from tests import damage

CELLS = topology.library_data()["cells"]
LIB = ROOT / "lib"
LIBS = [LIB / f"{n}.lib" for n in liberty.LIB_NAMES.values()]


def committed_diff(path, text=None):
    """Lines by which `text` (default: the file as rebuilt) differs from the committed file."""
    rel = path.relative_to(ROOT).as_posix()
    old = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    if old.returncode:
        return [f"{rel} is not committed"]
    new = path.read_text() if text is None else text
    return list(difflib.unified_diff(old.stdout.splitlines(), new.splitlines(), rel, "rebuilt", lineterm="", n=0))


def openroad_lef_messages(lef_path):
    tlef = tech.lef_dir() / "sky130_fd_sc_hs.tlef"
    with tempfile.TemporaryDirectory() as d:
        script = Path(d, "read.tcl")
        script.write_text(f"read_lef {tlef}\nread_lef {lef_path}\nexit\n")
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True)
    out = p.stdout + p.stderr
    return [l for l in out.splitlines() if re.search(r"\b(WARNING|ERROR)\b", l)] + ([f"exit {p.returncode}"] if p.returncode else [])


def sta_report(lib_paths):
    cmds = [f"read_liberty {p}" for p in lib_paths]
    for p in lib_paths:
        name = re.search(r'library \("([^"]+)"\)', Path(p).read_text()).group(1)
        cmds += [f"report_lib_cell {name}/{c}" for c in CELLS]
    with tempfile.TemporaryDirectory() as d:
        script = Path(d, "read.tcl")
        script.write_text("\n".join(cmds) + "\nexit\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


class CommittedViews(unittest.TestCase):
    def test_lib_equals_rebuild(self):
        files = sorted(LIB.rglob("*.lef")) + sorted(LIB.rglob("*.lib")) + sorted(LIB.rglob("*.v")) \
            + sorted(LIB.rglob("*.cdl")) + sorted(LIB.rglob("*.md"))
        self.assertTrue(files)
        for f in files:
            self.assertEqual(committed_diff(f), [], f"{f.name} differs from the committed file")

    def test_planted_change_is_seen(self):
        text = (LIB / "cavetta.lef").read_text().replace("SITE unit", "SITE unitdbl", 1)
        self.assertTrue(committed_diff(LIB / "cavetta.lef", text))


class LefChecks(unittest.TestCase):
    def test_pins_on_gds_shapes(self):
        text = (LIB / "cavetta.lef").read_text()
        for c in CELLS:
            self.assertEqual(lef.check_against_gds(text, c, BUILD / "gds" / f"{c}.gds"), [], c)

    def test_moved_pin_is_caught(self):
        text = (LIB / "cavetta.lef").read_text()

        def check(c):
            macro = text[text.index(f"MACRO {c}\n"):]
            start = macro.index("  PIN CLK")
            m = re.search(r"RECT ([\d.]+) ", macro[start:])
            x = float(m.group(1))
            pos = text.index(f"MACRO {c}\n") + start + m.start(1)
            moved = text[:pos] + f"{x + 0.1:.3f}" + text[pos + len(m.group(1)):]
            self.assertTrue(lef.check_against_gds(moved, c, BUILD / "gds" / f"{c}.gds"), c)
        damage.each(self, "lef_pin_moved", check)

    def test_dropped_obstruction_is_caught(self):
        """A macro's first met1 OBS shape left out (a gate tied to VGND by met1, say) must fail."""
        text = (LIB / "cavetta.lef").read_text()

        def check(c):
            start = text.index(f"MACRO {c}\n")
            obs = text.index("    LAYER met1 ;", text.index("  OBS", start)) + len("    LAYER met1 ;\n")
            end = text.index("\n", obs) + 1
            self.assertTrue(any("in no LEF pin or OBS" in p for p in
                                lef.check_against_gds(text[:obs] + text[end:], c, BUILD / "gds" / f"{c}.gds")), c)
        damage.each(self, "lef_obs_dropped", check)

    def test_openroad_reads_lef_without_warnings(self):
        self.assertEqual(openroad_lef_messages(LIB / "cavetta.lef"), [])

    def test_openroad_check_sees_a_bad_layer(self):
        with tempfile.TemporaryDirectory() as d:
            bad = Path(d, "bad.lef")
            bad.write_text((LIB / "cavetta.lef").read_text().replace("LAYER li1 ;", "LAYER li9 ;", 1))
            self.assertTrue(openroad_lef_messages(bad))


def char_in_run_folder(test):
    """The characteriser's run folders (build/char/<cell>/<corner>_<tag>) in this process's
    run folder for the rest of `test`; it reads the library's build/results and
    build/char/<cell>.json (the CLK arcs' vectors)."""
    build = damage.overlay("build", read=("results",))
    (build / "char").mkdir(exist_ok=True)
    for made in (BUILD / "char").glob("*.json"):
        link = build / "char" / made.name
        if not link.is_symlink():
            link.symlink_to(made)
    patch = mock.patch.object(characterise, "BUILD", build)
    patch.start()
    test.addCleanup(patch.stop)


class LibertyChecks(unittest.TestCase):
    def setUp(self):
        char_in_run_folder(self)

    def test_sta_reads_both_and_reports_every_cell(self):
        rc, out = sta_report(LIBS)
        self.assertEqual(rc, 0, out[-800:])
        self.assertNotRegex(out, r"(?i)\berror\b|\bwarning\b")
        blocks = re.findall(r"^Cell (\S+)\n(.*?)(?=^Cell |\Z)", out, re.S | re.M)
        for c in CELLS:
            arcs = [b for name, b in blocks if name == c and "CLK -> Z" in b and "setup" in b]
            self.assertEqual(len(arcs), len(LIBS), f"{c}: no CLK->Z and setup arcs reported")

    def test_one_arc_per_cell_resimulated(self):
        text = LIBS[0].read_text()

        def check(c):
            return liberty.check_arc(text, c, "tt", extract.rc_path(c, "tt"))
        with damage.Pool() as pool:
            problems = [p for ps in pool.map(check, CELLS) for p in ps]
        self.assertEqual(problems, [])

    def test_halved_cap_and_delay_are_caught(self):
        damage.each(self, "liberty_halved", self.halve_and_check)

    def halve_and_check(self, c):
        text = LIBS[0].read_text()
        cap, _, _, rows = liberty.read_clk_arc(text, c)
        body = text.index(f'cell ("{c}")')
        clk = text.index('pin ("CLK")', body)
        pos = text.index(f"capacitance : {liberty.num(cap)};", clk)
        half_cap = text[:pos] + f"capacitance : {liberty.num(cap / 2)};" + text[pos + len(f"capacitance : {liberty.num(cap)};"):]
        arc = text.index('cell_rise("cavetta_7x7")', text.index('related_pin : "CLK";\n        timing_type : rising_edge', body))
        end = text.index("}", arc)
        halved = re.sub(r"[-\d.]+", lambda m: liberty.num(float(m.group(0)) / 2), text[arc + 25:end])
        half_delay = text[:arc + 25] + halved + text[end:]
        netlist = extract.rc_path(c, "tt")
        for name, bad in (("cap", half_cap), ("delay", half_delay)):
            problems = liberty.check_arc(bad, c, "tt", netlist, tag=f"planted_{name}")
            self.assertTrue(any(("capacitance" if name == "cap" else "rise") in p for p in problems), name)


class SettledEnergiesAndLimits(unittest.TestCase):
    """The characteriser's energy windows and Z's max_capacitance (R18, R23), on one cell at
    ss (the slower corner) with the tables' corner points only. Planted: an energy window cut
    short (the first window of the old characteriser, 20 ns/pF, never lengthened) fails as
    unsettled, and a max_capacitance at the table's largest load fails its transition check;
    the same short first window, lengthened in rounds, settles with every Z energy positive."""
    CELL, CORNER = "dmn_nand2_kj", "ss"

    def setUp(self):
        char_in_run_folder(self)

    def characterise(self, tag, **kw):
        slews, loads = characterise.table_indices()
        return characterise.characterise(self.CELL, extract.rc_path(self.CELL, self.CORNER), self.CORNER,
                                         [slews[0], slews[-1]], [loads[0], loads[-1]], tag=tag, **kw)

    def test_short_window_settles_in_rounds(self):
        with mock.patch.object(characterise, "ENERGY_PER_PF", characterise.WINDOW_PER_PF):
            d = self.characterise("short_window")
        for key in ("z_rise_energy_pj", "z_fall_energy_pj"):
            self.assertGreater(min(map(min, d[key])), 0, key)
        self.assertLess(d["max_capacitance_pf"], d["loads_pf"][-1])
        self.assertLessEqual(d["max_capacitance_tr_ns"], liberty.MAX_TRANSITION_NS)

    def test_energy_window_cut_short_fails(self):
        with mock.patch.object(characterise, "ENERGY_PER_PF", characterise.WINDOW_PER_PF):
            with self.assertRaisesRegex(CavettaError, rf"\[{self.CELL}\] characterise \(ngspice\): "
                                                      rf"{self.CORNER}: CLK->Z at slew .* not settled"):
                self.characterise("window_cut_short", settle_rounds=0)

    def test_max_capacitance_at_the_table_edge_fails(self):
        edge = characterise.table_indices()[1][-1]
        with self.assertRaisesRegex(CavettaError, f"at max_capacitance {edge:g} pF, over max_transition"):
            self.characterise("max_capacitance_at_edge", max_capacitance_pf=edge)


class InputArcReading(unittest.TestCase):
    """characterise.parse on made-up logs of one table point of dmn_aoi21_kj, whose B1 has
    three vectors (A1 A2 = 00, 01, 10): each input->Z entry is the largest over them."""
    CELL = "dmn_aoi21_kj"
    VDD = 1.8

    def log(self, b1, skip=None):
        """A log with B1's (delay, transition, charge) per vector `b1`, every other input at
        (0.1 ns, 0.05 ns, 1 fC); the INARC line `skip` (pin, vector) left out."""
        cell = topology.build(self.CELL)
        sens = characterise.input_arc_vectors(cell)
        settled = "0 1 1e-08 1.8 0 0 0 0 0"
        lines = [f"CLKARC 0 0 {settled} 2e-10 3e-10 5e-11 5e-11 1e-13 1e-13 0 1e-09",
                 f"CLKPIN 0 {settled} 1e-14 1e-14 2e-15 1e-09"]
        for p, vecs in sens.items():
            for k in range(len(vecs)):
                d, tr, q = b1[k] if p == "B1" else (1e-10, 5e-11, 1e-15)
                if (p, k) != skip:
                    lines.append(f"INARC {p} {k} 0 0 {d + 1e-9:g} {tr:g} {q:g} 1e-09")
        return "\n".join(lines) + "\n", sens

    def test_slowest_vector_in_either_order(self):
        fast, slow = (1.0e-10, 4e-11, 1.0e-15), (1.2e-10, 6e-11, 1.1e-15)
        for b1 in ([slow, fast, fast], [fast, fast, slow]):
            with self.subTest(b1=b1):
                text, sens = self.log(b1)
                got = characterise.parse(text, [0.01], [0.0], self.VDD, sens)["inputs"]["B1"]
                self.assertAlmostEqual(got["delay_ns"][0][0], 0.12)
                self.assertAlmostEqual(got["tr_ns"][0][0], 0.06)
                self.assertAlmostEqual(got["cap_pf"], 1.1e-15 / self.VDD * 1e12)

    def test_missing_vector_fails(self):
        text, sens = self.log([(1e-10, 5e-11, 1e-15)] * 3, skip=("B1", 2))
        with self.assertRaisesRegex(ValueError, r"1 input->Z points not measured, the first B1 with"):
            characterise.parse(text, [0.01], [0.0], self.VDD, sens)


class ClkArcReading(unittest.TestCase):
    """characterise.parse and parse_screen on made-up logs of dmn_nor2_kj (three vectors
    evaluate Z): each CLK->Z entry is the largest over the CLK arcs' vectors, and the screen
    names the vector of the largest rise first, then each other slowest."""
    CELL = "dmn_nor2_kj"
    VDD = 1.8
    SETTLED = "0 1 1e-08 1.8 0 0 0 0 0"

    def log(self, first, second, skip=False):
        """CLK->Z (rise, fall, rise transition, fall transition) of the first vector (the
        settled run's) and of a second (a CLKVEC line, left out if `skip`)."""
        r, f, trr, trf = first
        lines = [f"CLKARC 0 0 {self.SETTLED} {r + 1e-9:g} {f + 3e-9:g} {trr:g} {trf:g} 1e-13 1e-13 1e-09 3e-09",
                 f"CLKPIN 0 {self.SETTLED} 1e-14 1e-14 2e-15 1e-09"]
        if not skip:
            lines.append("CLKVEC 1 0 0 " + " ".join(f"{x:g}" for x in second))
        return "\n".join(lines) + "\n"

    def test_largest_over_vectors_in_either_order(self):
        slow_rise, slow_fall = (1.2e-10, 1.0e-10, 4e-11, 3e-11), (1.0e-10, 1.5e-10, 3e-11, 5e-11)
        for first, second in ((slow_rise, slow_fall), (slow_fall, slow_rise)):
            with self.subTest(first=first):
                got = characterise.parse(self.log(first, second), [0.01], [0.0], self.VDD, {}, clk_vectors=2)
                self.assertEqual([round(got[k][0][0], 6) for k in ("clk_rise_ns", "clk_fall_ns", "clk_rise_tr_ns",
                                                                    "clk_fall_tr_ns")], [0.12, 0.15, 0.04, 0.05])

    def test_missing_or_unswitched_vector_fails(self):
        one = (1e-10, 1e-10, 3e-11, 3e-11)
        with self.assertRaisesRegex(ValueError, "CLK arc with vector 1 .* not measured"):
            characterise.parse(self.log(one, one, skip=True), [0.01], [0.0], self.VDD, {}, clk_vectors=2)
        with self.assertRaisesRegex(ValueError, "CLK arc with vector 1 .* Z did not switch"):
            characterise.parse(self.log(one, (1, 1e-10, 1, 3e-11)), [0.01], [0.0], self.VDD, {}, clk_vectors=2)

    def screen_log(self, figures, skip=None):
        """SCREEN lines: figures[point][vector] = (rise, fall, rise transition, fall transition)."""
        return "".join(f"SCREEN {q} {k} " + " ".join(f"{x:g}" for x in v) + "\n"
                       for q, row in enumerate(figures) for k, v in enumerate(row) if (q, k) != skip)

    def test_screen_names_the_slowest_vectors(self):
        cell = topology.build(self.CELL)
        vectors = characterise.evaluating_vectors(cell)
        points = [(0.03, 0.005), (0.01, 0.0)]
        base = (1.0e-10, 1.0e-10, 3e-11, 3e-11)
        for rise_at, fall_at in ((0, 2), (2, 0)):
            figures = [[base] * 3, [base] * 3]
            figures[0][rise_at] = (1.3e-10, 1.0e-10, 3e-11, 3e-11)
            figures[0][fall_at] = (1.0e-10, 1.4e-10, 3e-11, 3e-11)
            figures[1][1] = (1.0e-10, 1.0e-10, 3.5e-11, 3e-11)   # slowest rise transition at the other point
            with self.subTest(rise_at=rise_at):
                got = characterise.parse_screen(self.screen_log(figures), vectors, points)
                self.assertEqual(got["clk_vectors"], [vectors[rise_at], vectors[fall_at], vectors[1]])
                d = got["datasheet"]
                self.assertEqual((round(d["rise_ns"], 6), d["rise_vector"], round(d["fall_ns"], 6), d["fall_vector"]),
                                 (0.13, vectors[rise_at], 0.14, vectors[fall_at]))
        with self.assertRaisesRegex(ValueError, "the screen measured 5 of 6"):
            characterise.parse_screen(self.screen_log([[base] * 3] * 2, skip=(1, 2)), vectors, points)
        with self.assertRaisesRegex(ValueError, "Z did not switch"):
            characterise.parse_screen(self.screen_log([[base, base, (1, 1e-10, 1, 3e-11)], [base] * 3]), vectors, points)


def sta_rise_delays(cells_pins, slew, load):
    """OpenSTA's delay of every rising `pin ^ -> out ^` arc, one instance per (cell, pin,
    out), its input at `slew` ns and its output at `load` pF: {(cell, pin): sorted delays}."""
    insts = [f"  {c} u{i} (.{p}(i{i}), .{o}(o{i}));" for i, (c, p, o) in enumerate(cells_pins)]
    ports = ", ".join(f"i{i}, o{i}" for i in range(len(cells_pins)))
    with tempfile.TemporaryDirectory() as d:
        Path(d, "t.v").write_text(f"module t ({ports});\n  input {', '.join(f'i{i}' for i in range(len(cells_pins)))};\n"
                                  f"  output {', '.join(f'o{i}' for i in range(len(cells_pins)))};\n"
                                  + "\n".join(insts) + "\nendmodule\n")
        script = [f"read_liberty {compare.flow_home() / compare.KIT_LIB}", f"read_liberty {LIBS[0]}",
                  f"read_verilog {d}/t.v", "link_design t", f"set_input_transition {slew} [all_inputs]",
                  f"set_load {load} [all_outputs]"]
        script += [f"report_dcalc -from u{i}/{p} -to u{i}/{o} -digits 6" for i, (c, p, o) in enumerate(cells_pins)]
        Path(d, "t.tcl").write_text("\n".join(script) + "\nexit\n")
        out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{d}/t.tcl"],
                             capture_output=True, text=True).stdout
    found = {}
    for block in out.split("Library: ")[1:]:
        cell = re.search(r"^Cell: (\S+)", block, re.M).group(1)
        for pin, delay in re.findall(r"^(\w+) \^ -> \w+ \^\n.*?^Delay = ([\d.]+)", block, re.M | re.S):
            found.setdefault((cell, pin), []).append(float(delay))
    return {k: sorted(v) for k, v in found.items()}


class StaticComparison(unittest.TestCase):
    """reports/static.md (R17): rebuilt equal to the committed report, and its Liberty reader
    agreeing with OpenSTA's own table lookup on our cells and the kit's."""

    def test_report_equals_committed(self):
        path = ROOT / "reports" / "static.md"
        self.assertEqual(committed_diff(path, compare.render(*compare.libraries(), CELLS)), [])

    def test_planted_clk_cap_change_is_seen(self):
        ours, kit = compare.libraries()

        def check(c):
            cap = liberty.read_clk_arc(ours.text, c)[0]
            at = ours.text.index(f"capacitance : {liberty.num(cap)};",
                                 ours.text.index('pin ("CLK")', ours.text.index(f'cell ("{c}")')))
            bad = compare.Library(ours.text[:at] + f"capacitance : {liberty.num(cap / 2)};"
                                  + ours.text[at + len(f"capacitance : {liberty.num(cap)};"):])
            diff = committed_diff(ROOT / "reports" / "static.md", compare.render(bad, kit, CELLS))
            self.assertTrue(diff)
            self.assertTrue(all(c in line for line in diff[2:] if line[:1] in "+-"), diff)
        damage.each(self, "static_report", check)

    def test_reader_agrees_with_opensta(self):
        ours, kit = compare.libraries()
        triples = []
        for c in damage.cells("static_reader"):
            hs = compare.kit_cell(c)
            first = sorted(compare.caps(kit.cell(hs)))[0]
            out = next(p.name for p in kit.cell(hs).all("pin") if p.attrs.get("direction") == "output")
            triples += [(c, "CLK", "Z"), (c, topology.build(c).inputs[0], "Z"), (hs, first, out)]
        triples = list(dict.fromkeys(triples))    # two cells may share their kit cell
        sta = sta_rise_delays(triples, compare.SLEW_NS, compare.LOAD_PF)
        for c, p, o in triples:
            lib = kit if c.startswith("sky130") else ours
            mine = sorted(lib.lookup(g, compare.SLEW_NS, compare.LOAD_PF) for t in lib.cell(c).pin(o).all("timing")
                          if t.attrs["related_pin"] == p for g in t.groups if g.kind == "cell_rise")
            with self.subTest(cell=c, pin=p):
                self.assertTrue(mine)
                self.assertEqual(len(mine), len(sta[c, p]))
                for a, b in zip(mine, sta[c, p]):
                    self.assertAlmostEqual(a, b, delta=2e-6)


def rebuild(cell, build):
    """The cell flow and characterisation of `cell` again, from source, into `build`."""
    for step in ("cell", "char"):
        run([sys.executable, "-m", "cavetta", step, "--cell", cell], cell, step, sys.executable, cwd=build,
            env_extra={"CAVETTA_BUILD": str(build), "PYTHONPATH": str(ROOT)})


def view_bytes(cell, build):
    """Every view of `cell` in `build` as bytes: GDS, LEF, Liberty (tt, ss), Verilog, CDL."""
    char = json.loads((build / "char" / f"{cell}.json").read_text())
    views = {"gds": (build / "gds" / f"{cell}.gds").read_bytes(),
             "lef": (build / "lef" / f"{cell}.lef").read_bytes(),
             "cdl": (build / "cdl" / f"{cell}.cdl").read_bytes(),
             "v": verilog.model(topology.build(cell)).encode()}
    for corner in liberty.LIB_NAMES:
        views[f"lib {corner}"] = liberty.library(corner, {cell: char}).encode()
    return views


class Reproducible(unittest.TestCase):
    """Two builds in a row give byte-identical views, checked on the cells of faults.yaml's
    `rebuild` (a whole second library build would double the CI time)."""

    def test_rebuild_is_byte_identical(self):
        cells = damage.cells("rebuild")
        second = damage.scratch("rebuild")
        with damage.Pool() as pool:
            list(pool.map(lambda c: rebuild(c, second), cells))
        for c in cells:
            first, again = view_bytes(c, BUILD), view_bytes(c, second)
            self.assertEqual([k for k in first if first[k] != again[k]], [], c)

    def test_a_dated_gds_is_seen(self):
        """Planted: the same cell written with today's date in its GDS header, as gdstk does
        by default, is not byte-identical."""
        c = CELLS[0]
        dated = damage.scratch("faults", "dated") / f"{c}.gds"
        gdstk.read_gds(str(BUILD / "gds" / f"{c}.gds")).write_gds(str(dated))
        self.assertNotEqual(dated.read_bytes(), (BUILD / "gds" / f"{c}.gds").read_bytes())


if __name__ == "__main__":
    unittest.main()
