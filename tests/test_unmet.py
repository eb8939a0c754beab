"""The unmet list (R24): data/targets.yaml against SPEC's R20 table, the row generator on
planted figures just inside and just past each kind of target, the CI rows from the committed
record of CI runs (reports/ci_runs.json), R21's DRC rule rows, and `make release` on lists
with and without a row."""
import contextlib
import copy
import io
import json
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import gdstk

from cavetta import tech, topology, unmet
from cavetta.tools import BUILD, ROOT, CavettaError

SPEC = ROOT.parent / "shared" / "SPEC.md"
# numbers of a figure or target, not those in names (R20, `_1`, dfxtp_1, VDD^2)
NUMBER = re.compile(r"(?<![\w.^])\d+(?:\.\d+)?(?![\w.])")


def r20_rows(spec_text):
    """(figure, target) of each row of SPEC's R20 table."""
    section = spec_text.split("## Figures (R20)", 1)[1].split("\n## ", 1)[0]
    return [(r["figure"], r["target"]) for r in unmet.md_table(section, "| figure | target |")]


def numbers(value):
    """Every number held in a targets.yaml entry (not its keys, not booleans)."""
    if isinstance(value, dict):
        return {n for v in value.values() for n in numbers(v)}
    if isinstance(value, list):
        return {n for v in value for n in numbers(v)}
    return {float(value)} if isinstance(value, (int, float)) and not isinstance(value, bool) else set()


def mismatches(spec_text, figures):
    """Rows whose figure or target text differs between the spec and targets.yaml, and entries
    whose numbers are not those of their text."""
    ours = [(f["figure"], f["target"]) for f in figures]
    out = [f"spec {s} != targets.yaml {t}" for s, t in zip(r20_rows(spec_text), ours) if s != t]
    if len(r20_rows(spec_text)) != len(ours):
        out.append(f"{len(r20_rows(spec_text))} rows in the spec, {len(ours)} in targets.yaml")
    for f in figures:
        text = {float(n) for n in NUMBER.findall(f"{f['figure']} {f['target']}")}
        if text != numbers(f):
            out.append(f"{f['key']}: numbers {sorted(numbers(f))} != {sorted(text)} in its text")
    return out


class TargetsMatchSpec(unittest.TestCase):
    def test_every_row_equals_the_spec(self):
        self.assertEqual(mismatches(SPEC.read_text(), unmet.targets()), [])

    def test_changed_number_in_spec_caught(self):
        text = SPEC.read_text()
        self.assertIn("<= 3.0 fF", text)
        self.assertNotEqual(mismatches(text.replace("<= 3.0 fF", "<= 3.1 fF", 1), unmet.targets()), [])

    def test_changed_number_in_targets_caught(self):
        figures = copy.deepcopy(unmet.targets())
        next(f for f in figures if f["key"] == "c_clk")["max"]["_1"] = 3.1
        self.assertNotEqual(mismatches(SPEC.read_text(), figures), [])


def rows_of(key, measured):
    """The rows of figure `key` for planted figures {key: measured}."""
    figures = unmet.targets()
    text = next(f["figure"] for f in figures if f["key"] == key)
    return [r for r in unmet.rows(figures, {key: measured}) if r[0] == text]


class DrcRuleRows(unittest.TestCase):
    """R21's DRC rules: a row per rule without its case, none for one with it."""
    RULES = [("poly", "spacing", "poly.2"), ("poly", "width", "poly.1a"), ("via", "enclosure", "m2.4")]

    def test_row_per_rule_not_planted(self):
        for planted, missing in ((["poly.2", "poly.1a", "m2.4"], []), (["poly.2", "m2.4"], ["poly.1a"]),
                                 ([], ["poly.2", "poly.1a", "m2.4"])):
            with self.subTest(planted=planted):
                rows = unmet.drc_rows(self.RULES, planted)
                self.assertEqual([r[2].split(": ")[1].split()[0] for r in rows], missing)

    def test_misspelt_case_fails(self):
        with self.assertRaisesRegex(ValueError, "poly.2a"):
            unmet.drc_rows(self.RULES, ["poly.2a"])

    def test_every_layer_the_cells_draw_has_rules(self):
        """The layers of build/gds/<cell>.gds (but the outline, areaid and pins) are those of
        data/targets.yaml's drc_rules."""
        names = {v: k for k, v in tech.LAYERS.items()}
        drawn = set()
        for cell in topology.library_data()["cells"]:
            for c in gdstk.read_gds(str(BUILD / "gds" / f"{cell}.gds")).cells:
                drawn |= {names.get((p.layer, p.datatype), (p.layer, p.datatype)) for p in c.get_polygons()}
        drawn -= {"areaid.standardc", "met1.pin", "met2.pin", (236, 0)}
        self.assertEqual(drawn, {layer for layer, _, _ in unmet.drc_rules()})

    def test_committed_list_has_each_rule_row(self):
        text = (ROOT / "reports" / "unmet.md").read_text()
        for row in unmet.drc_rows(unmet.drc_rules(), unmet.drc_rule_cases()):
            self.assertIn(f"| {' | '.join(row)} |", text)


class RowsAtTheTargets(unittest.TestCase):
    """A figure just inside its target gives no row; just past it, a row naming the cell."""
    CASES = {   # key: (cell, parts just inside, parts just past)
        "delay": ("dmn_nand2_kj", [("", 0.8, 1.0)], [("", 0.8001, 1.0)]),
        "c_in": ("dmn_nor2_kc", [("", 2.0, 2.0)], [("", 2.001, 2.0)]),
        "c_clk": ("dmn_nand2_kj", [("", 3.0, None)], [("", 3.001, None)]),
        "e_quiet": ("dmn_aoi21_kc", [("", 10.0, None)], [("", 10.001, None)]),
        "area": ("dmn_nand2_kj", [("", 1.75, 1.0)], [("", 1.7501, 1.0)]),
        "noise": ("dmn_oai21_kj", [("tt", 250.0, 250.0), ("ss", float("inf"), float("inf"))],
                  [("tt", 250.0, 250.0), ("ss", 249.999, 250.0)])}

    def test_just_inside_and_just_past(self):
        for key, (cell, inside, past) in self.CASES.items():
            with self.subTest(key):
                self.assertEqual(rows_of(key, {cell: inside}), [])
                (row,) = rows_of(key, {cell: past})
                self.assertEqual(row[1], cell)

    def test_bounds_by_keeper_and_drive(self):
        self.assertEqual(rows_of("area", {"dmn_nand2_kc": [("", 2.25, 1.0)]}), [])
        self.assertEqual(len(rows_of("area", {"dmn_nand2_kc": [("", 2.2501, 1.0)]})), 1)
        self.assertEqual(rows_of("c_clk", {"dmn_nand2_kj_2": [("", 4.5, None)]}), [])
        self.assertEqual(len(rows_of("c_clk", {"dmn_nand2_kj_2": [("", 4.501, None)]})), 1)
        self.assertEqual(rows_of("e_quiet", {"dmn_nand2_kj_2": [("", 15.0, None)]}), [])
        self.assertEqual(len(rows_of("e_quiet", {"dmn_nand2_kj_2": [("", 15.001, None)]})), 1)
        self.assertEqual(len(rows_of("e_quiet", {"dmn_nand2_kj": [("", 15.0, None)]})), 1)   # `_1` held to 10 fJ

    def test_unmeasured_is_a_row(self):
        self.assertEqual(rows_of("c_clk", {"dmn_nand2_kj": None})[0][2], unmet.NOT_MEASURED)
        self.assertIn(unmet.NOT_MEASURED, rows_of("noise", {"dmn_nand2_kj": [("ss", None, 250.0)]})[0][2])
        self.assertEqual(rows_of("liberty", None)[0][1:3], ("-", unmet.NOT_MEASURED))

    def test_cells(self):
        signed = {f"cell{i}": [] for i in range(48)}
        self.assertEqual(rows_of("cells", signed), [])
        self.assertEqual(len(rows_of("cells", signed | {"cell0": ["LVS netgen"]})), 2)   # the cell and the count
        self.assertEqual(len(rows_of("cells", signed | {"cell48": None})), 1)            # one more, unbuilt

    def test_liberty(self):
        cells = [f"cell{i}" for i in range(24)]
        self.assertEqual(rows_of("liberty", {"cells": cells, "constraints": cells}), [])
        self.assertEqual(len(rows_of("liberty", {"cells": cells, "constraints": cells[1:]})), 1)
        self.assertIn("on 4 of 24", rows_of("liberty", unmet.liberty_coverage(
            topology.library_data()["cells"]))[0][2])

    def test_optimiser(self):
        self.assertEqual(rows_of("optimiser", [("a", 2.0, 10.0), ("b", -2.0, 9.0)]), [])
        self.assertEqual(len(rows_of("optimiser", [("a", 2.01, 10.0), ("b", 0.0, 9.0)])), 1)
        self.assertEqual(len(rows_of("optimiser", [("a", 0.0, 10.01), ("b", 0.0, 9.0)])), 1)
        self.assertEqual(len(rows_of("optimiser", [("a", 0.0, 5.0)])), 1)

    def test_ci(self):
        self.assertEqual(rows_of("ci", {8: 30.0, 2: 60.0}), [])
        self.assertEqual(len(rows_of("ci", {8: 30.01, 2: 60.0})), 1)
        self.assertEqual(len(rows_of("ci", {16: 30.0, 4: 60.01})), 1)
        self.assertEqual([r[2] for r in rows_of("ci", {8: 30.0})], [f"2 cores: {unmet.NOT_MEASURED}"])

    def test_ci_each_limit_just_inside_and_just_past(self):
        """One run past its limit gives its row alone while the other run passes; a run on
        fewer cores than 8 is held to the 2-core limit, one on more to the 8-core limit."""
        for runs, row in (({8: 30.0, 2: 60.01}, ("60.01 min on 2 cores", "<= 60 min on 2 cores")),
                          ({8: 30.01, 2: 60.0}, ("30.01 min on 8 cores", "<= 30 min on 8 cores")),
                          ({16: 30.01, 2: 60.0}, ("30.01 min on 16 cores", "<= 30 min on 8 cores")),
                          ({8: 30.0, 7: 60.01}, ("60.01 min on 7 cores", "<= 60 min on 2 cores"))):
            with self.subTest(runs):
                self.assertEqual([r[2:] for r in rows_of("ci", runs)], [row])
        self.assertEqual(rows_of("ci", {16: 30.0, 7: 60.0}), [])
        self.assertEqual(len(rows_of("ci", {8: 30.0, 7: 30.01, 2: 60.0})), 0)   # 7 cores: the 2-core limit
        # the slowest run held to a limit is judged, in either order
        for runs in ({8: 30.0, 16: 30.01, 2: 60.0}, {16: 30.01, 8: 30.0, 2: 60.0}):
            self.assertEqual([r[2] for r in rows_of("ci", runs)], ["30.01 min on 16 cores"])


def record(folder, runs):
    path = Path(folder) / "ci_runs.json"
    path.write_text(json.dumps({"runs": runs}))
    return path


def stated(cores, seconds, commit="3a0456d"):
    """A stated run whose three stages sum to `seconds` of wall time."""
    return {"source": "stated", "commit": commit, "cores": cores, "date": None, "note": "planted",
            "wall_s": {"library": seconds - 300, "block": 100, "tests": 200}, "cpu_s": None}


class CiRowsFromTheRecord(unittest.TestCase):
    """The CI rows read their minutes from the committed record (reports/ci_runs.json), never
    from build/ci: a run's minutes are its stages' wall time; per core count the run recorded
    last counts; a missing or garbled record fails."""

    def ci_rows(self, path):
        figures = unmet.targets()
        return [r for r in unmet.rows(figures, {"ci": unmet.ci_runs(path)}) if r[0] == figures[-1]["figure"]]

    def test_just_inside_and_just_past(self):
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(self.ci_rows(record(d, [stated(8, 1800), stated(2, 3600)])), [])
            self.assertEqual([r[2] for r in self.ci_rows(record(d, [stated(8, 1800.6), stated(2, 3600)]))],
                             ["30.01 min on 8 cores"])
            self.assertEqual([r[2] for r in self.ci_rows(record(d, [stated(8, 1800), stated(2, 3600.6)]))],
                             ["60.01 min on 2 cores"])

    def test_newest_run_per_cores(self):
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(unmet.ci_runs(record(d, [stated(8, 2400), stated(8, 1800, "bbbbbbb")])), {8: 30.0})
            self.assertEqual(unmet.ci_runs(record(d, [stated(8, 1800), stated(8, 2400, "bbbbbbb")])), {8: 40.0})

    def test_build_ci_not_read(self):
        with tempfile.TemporaryDirectory() as d:
            (Path(d) / "ci").mkdir()
            (Path(d) / "ci" / "run-8cores.json").write_text(
                json.dumps({"cores": 8, "library_s": 60, "block_s": 60, "tests_s": 60}))
            with mock.patch.object(unmet, "BUILD", Path(d)):
                self.assertEqual(unmet.ci_runs(record(d, [stated(2, 3600)])), {2: 60.0})

    def test_committed_record_read(self):
        self.assertTrue(unmet.ci_runs())

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(CavettaError, "no record"):
                unmet.ci_runs(Path(d) / "none.json")
            garbled = stated(8, 1800)
            del garbled["wall_s"]["tests"]
            for text in ("{\"runs\": [", json.dumps({"runs": [garbled]}), json.dumps([])):
                path = Path(d) / "garbled.json"
                path.write_text(text)
                with self.subTest(text), self.assertRaises(CavettaError):
                    unmet.ci_runs(path)

    def test_rows_sorted_as_r20(self):
        figures = unmet.targets()
        rows = unmet.rows(figures, {})
        self.assertEqual([r[0] for r in rows], [f["figure"] for f in figures])


class Release(unittest.TestCase):
    """`make release` refuses, printing the list, while it holds a row; else it may be cut."""
    ROW = ("CLK pin capacitance", "dmn_nand2_kj", "3.001 fF", "<= 3 fF")

    def lists(self, folder):
        held, empty = Path(folder) / "held.md", Path(folder) / "empty.md"
        held.write_text(unmet.render([self.ROW]))
        empty.write_text(unmet.render([]))
        return held, empty

    def test_check(self):
        with tempfile.TemporaryDirectory() as d:
            held, empty = self.lists(d)
            for path, status, printed in ((held, 1, f"| {' | '.join(self.ROW)} |"), (empty, 0, "may be cut"),
                                          (Path(d) / "missing.md", 1, "refused")):
                out = io.StringIO()
                with contextlib.redirect_stdout(out):
                    self.assertEqual(unmet.release(path), status)
                self.assertIn(printed, out.getvalue())

    def test_make_release(self):
        with tempfile.TemporaryDirectory() as d:
            held, empty = self.lists(d)
            p = subprocess.run(["make", "-s", "release", f"UNMET={held}"], cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(p.returncode, 0)
            self.assertIn(f"| {' | '.join(self.ROW)} |", p.stdout)
            p = subprocess.run(["make", "-s", "release", f"UNMET={empty}"], cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            self.assertIn("may be cut", p.stdout)


if __name__ == "__main__":
    unittest.main()
