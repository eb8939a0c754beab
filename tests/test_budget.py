"""CI's minutes and CPU (R16, R20; cavetta/budget.py): the committed record of stated runs
(missing and garbled records fail), the record command on a planted finished run (each part
it reads removed in turn fails, naming it), the projection's model on planted costs (the
longest chain and the newest run taken in both orders), its verdict just inside and just past
R20's limit, the README's section against what the record renders (a one-figure change
fails), and CPU per flow stage counting the tools a stage runs."""
import copy
import json
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from cavetta import budget, flow, sim, topology
from cavetta.tools import CavettaError

COMMIT = "3a0456d9834bf8996d7a559c78f0ce14020738be"
CELLS = topology.library_data()["cells"]
CORNERS = list(sim.CORNERS)


def stated(cores, library, block, tests, commit=COMMIT):
    return {"source": "stated", "commit": commit, "cores": cores, "date": None, "note": "planted",
            "wall_s": {"library": library, "block": block, "tests": tests}, "cpu_s": None}


def flow_costs(layout=10.0, extract=8.0, sim_=6.0, tt=20.0, ss=30.0):
    """Recorded costs of one cell: CPU per flow stage, characterisation per corner."""
    cpu = {"layout": layout, "rails": 1.0, "drc_magic": 5.0, "drc_klayout": 5.0, "extract": extract,
           "lvs": 2.0, "sim": sim_, "noise": 3.0}
    return {"flow_wall_s": dict(cpu), "flow_cpu_s": cpu, "char_cpu_s": {"tt": {"tables": tt}, "ss": {"tables": ss}}}


def measured(cores, cells, library_wall, block=(200.0, 260.0), tests=(900.0, 1500.0), commit=COMMIT):
    lib_cpu = sum(sum(c["flow_cpu_s"].values()) + sum(sum(e.values()) for e in c["char_cpu_s"].values())
                  for c in cells.values())
    return {"source": "measured", "commit": commit, "cores": cores, "date": "2026-01-01",
            "wall_s": {"library": library_wall, "block": block[0], "tests": tests[0]},
            "cpu_s": {"library": lib_cpu, "block": block[1], "tests": tests[1]},
            "corners": ["tt", "ss"], "cells": cells,
            "test_modules": {"test_cells": {"wall_s": tests[0] / 2, "cpu_s": tests[1] / 2},
                             "test_views": {"wall_s": tests[0] / 2, "cpu_s": tests[1] / 2}},
            "passed": 300, "failed": 0, "skipped": 0}


def write(folder, data, name="ci_runs.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


class Record(unittest.TestCase):
    def test_committed_record_loads(self):
        data = budget.load()
        self.assertTrue(data["runs"])

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(CavettaError, "no record of CI runs"):
                budget.load(Path(d) / "ci_runs.json")

    def test_garbled_records_fail(self):
        good = {"runs": [stated(8, 1000, 200, 300), measured(2, {"dmn_nand2_kj": flow_costs()}, 500.0)]}
        garbles = {"not JSON": "{\"runs\": [", "no runs": {"run": []}, "runs not a list": {"runs": {}}}
        for key, value in (("cores", "8"), ("cores", 0), ("commit", "not-a-sha"), ("source", "guessed"),
                           ("wall_s", {"library": 1000, "block": 200}), ("wall_s", {"library": -1, "block": 200, "tests": 3}),
                           ("wall_s", {"library": "1000", "block": 200, "tests": 3}), ("note", "")):
            g = copy.deepcopy(good)
            g["runs"][0][key] = value
            garbles[f"stated {key}={value!r}"] = g
        for key, value in (("date", None), ("cells", {}), ("corners", []), ("test_modules", {}), ("cpu_s", None),
                           ("failed", -1), ("passed", None)):
            g = copy.deepcopy(good)
            g["runs"][1][key] = value
            garbles[f"measured {key}={value!r}"] = g
        g = copy.deepcopy(good)
        del g["runs"][1]["cells"]["dmn_nand2_kj"]["flow_cpu_s"]["lvs"]
        garbles["a flow stage missing"] = g
        g = copy.deepcopy(good)
        del g["runs"][1]["cells"]["dmn_nand2_kj"]["char_cpu_s"]["ss"]
        garbles["a corner missing"] = g
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(len(budget.load(write(d, good))["runs"]), 2)
            for name, data in garbles.items():
                with self.subTest(name), self.assertRaises(CavettaError):
                    budget.load(write(d, data))

    def test_newest_run_per_cores_in_both_orders(self):
        a, b = stated(8, 1000, 200, 300, commit="aaaaaaa"), stated(8, 900, 200, 300, commit="bbbbbbb")
        self.assertEqual(budget.newest([a, b])[8]["commit"], "bbbbbbb")
        self.assertEqual(budget.newest([b, a])[8]["commit"], "aaaaaaa")
        self.assertEqual(budget.minutes(a), 1500 / 60)


def planted_build(folder, cores=2, drop=None):
    """A finished run's build folder as `budget record` reads it; `drop` (part, key) removes one part."""
    d = Path(folder)
    for sub in ("ci", "block", "results", "char"):
        (d / sub).mkdir(parents=True, exist_ok=True)
    (d / "ci" / "library.start").write_text("1767225600\n")   # 2026-01-01 00:00 UTC
    run = {"cores": cores, "library_s": 1000, "block_s": 200, "tests_s": 900, "tests_cpu_s": 1500.5,
           "modules": {"test_cells": {"wall_s": 500.0, "cpu_s": 900.0}, "test_views": {"wall_s": 400.0, "cpu_s": 600.5}},
           "passed": 300, "failed": 0, "skipped": 0}
    block = {"wall_s": 200.0, "cpu_s": 260.0}
    results = {c: {"times_s": {s: 1.0 for s in budget.FLOW_STAGES}, "cpu_s": {s: 2.0 for s in budget.FLOW_STAGES}}
               for c in CELLS}
    chars = {c: {"cpu_s": {k: {"tables": 10.0, "constraints": 5.0} for k in CORNERS}} for c in CELLS}
    parts = {"run": run, "block": block, "results": results[CELLS[3]], "char": chars[CELLS[3]]}
    if drop:
        part, key = drop
        target = parts[part]
        if isinstance(key, tuple):
            target, key = target[key[0]], key[1]
        del target[key]
    (d / "ci" / f"run-{cores}cores.json").write_text(json.dumps(run))
    (d / "block" / "result.json").write_text(json.dumps(block))
    for c in CELLS:
        (d / "results" / f"{c}.json").write_text(json.dumps(results[c]))
        (d / "char" / f"{c}.json").write_text(json.dumps(chars[c]))
    return d


class RecordCommand(unittest.TestCase):
    def test_complete_run(self):
        with tempfile.TemporaryDirectory() as d:
            e = budget.entry(COMMIT, build=planted_build(d))
        self.assertEqual((e["cores"], e["date"], e["source"]), (2, "2026-01-01", "measured"))
        self.assertEqual(e["wall_s"], {"library": 1000, "block": 200.0, "tests": 900})
        per_cell = 2.0 * len(budget.FLOW_STAGES) + 15.0 * len(CORNERS)
        self.assertEqual(e["cpu_s"], {"library": round(per_cell * len(CELLS), 1), "block": 260.0, "tests": 1500.5})
        self.assertEqual(sorted(e["cells"]), sorted(CELLS))

    def test_each_missing_part_named(self):
        cell = CELLS[3]
        for drop, named in ((("run", "tests_cpu_s"), "tests_cpu_s"), (("run", "modules"), "modules"),
                            (("run", "library_s"), "library_s"), (("block", "cpu_s"), "result.json: cpu_s"),
                            (("results", "cpu_s"), f"{cell}.json: cpu_s"), (("results", ("cpu_s", "sim")), f"{cell}: cpu_s sim"),
                            (("char", "cpu_s"), f"{cell}.json: cpu_s"), (("char", ("cpu_s", "ss")), f"{cell}: cpu_s ss")):
            with self.subTest(drop), tempfile.TemporaryDirectory() as d:
                with self.assertRaises(CavettaError) as e:
                    budget.entry(COMMIT, build=planted_build(d, drop=drop))
                self.assertIn(named, str(e.exception))

    def test_missing_files_named(self):
        with tempfile.TemporaryDirectory() as d:
            build = planted_build(d)
            (build / "char" / f"{CELLS[0]}.json").unlink()
            (build / "ci" / "library.start").unlink()
            with self.assertRaises(CavettaError) as e:
                budget.entry(COMMIT, build=build)
            self.assertIn(f"{CELLS[0]}.json", str(e.exception))
            self.assertIn("library.start", str(e.exception))
            (build / "ci" / "library.start").write_text("yesterday\n")
            with self.assertRaisesRegex(CavettaError, "library.start"):
                budget.entry(COMMIT, build=build)
            (build / "ci" / "run-2cores.json").unlink()
            with self.assertRaisesRegex(CavettaError, "no finished run"):
                budget.entry(COMMIT, build=build)

    def test_run_chosen_by_cores(self):
        with tempfile.TemporaryDirectory() as d:
            build = planted_build(d, cores=2)
            planted_build(d, cores=8)
            with self.assertRaisesRegex(CavettaError, "--cores"):
                budget.entry(COMMIT, build=build)
            self.assertEqual(budget.entry(COMMIT, 8, build=build)["cores"], 8)
            self.assertEqual(budget.entry(COMMIT, 2, build=build)["cores"], 2)

    def test_failed_run_refused(self):
        for key in ("failed", "skipped"):
            with self.subTest(key), tempfile.TemporaryDirectory() as d:
                build = planted_build(d)
                path = build / "ci" / "run-2cores.json"
                run = json.loads(path.read_text())
                run[key] = 1
                path.write_text(json.dumps(run))
                with self.assertRaisesRegex(CavettaError, "passed"):
                    budget.entry(COMMIT, build=build)

    def test_bad_commit_refused(self):
        with tempfile.TemporaryDirectory() as d:
            for commit in ("", "HEAD", "3a0456", "3a0456d9834bf8996d7a559c78f0ce14020738be0"):
                with self.subTest(commit), self.assertRaisesRegex(CavettaError, "commit"):
                    budget.entry(commit, build=planted_build(d))

    def test_record_appends_once(self):
        with tempfile.TemporaryDirectory() as d:
            build = planted_build(Path(d) / "build")
            path = write(d, {"runs": [stated(2, 1000, 200, 300)]})    # a stated run of that commit and cores
            budget.record(COMMIT, build=build, path=path)
            data = budget.load(path)
            self.assertEqual([r["source"] for r in data["runs"]], ["stated", "measured"])
            with self.assertRaisesRegex(CavettaError, "recorded already"):
                budget.record(COMMIT, build=build, path=path)
            self.assertEqual(len(budget.load(path)["runs"]), 2)
            garbled = write(d, "{", "garbled.json")
            with self.assertRaises(CavettaError):
                budget.record(COMMIT, build=build, path=garbled)
            self.assertEqual(garbled.read_text(), "{")

    def test_command(self):
        from cavetta.__main__ import main
        self.assertEqual(main(["budget", "record"]), 2)             # no --commit
        self.assertEqual(main(["budget", "record", "--commit", "zz"]), 2)


class Projection(unittest.TestCase):
    """The model on planted costs: per-cell stages once, extract and sim scaled from two corners
    to three, characterisation per corner with ff as tt, `_2` cells as their `_1` cells."""

    def test_cell_cost(self):
        corners = {"tt": "tt", "ss": "ss", "ff": "tt"}
        cpu, chain = budget.cell_cost(flow_costs(), corners, ["tt", "ss"])
        # per cell 10+1+5+5+2+3 = 26; extract and sim (8+6)/2 = 7 a corner; char 20+30+20
        self.assertEqual((cpu, chain), (26 + 7 * 3 + 70, 26 + 7 + 30))
        cpu, chain = budget.cell_cost(flow_costs(tt=40.0), corners, ["tt", "ss"])
        self.assertEqual((cpu, chain), (26 + 7 * 3 + 110, 26 + 7 + 40))    # the slowest corner, either way

    def test_projected_cells(self):
        one, two = flow_costs(), flow_costs(layout=99.0)
        cells = budget.projected_cells({"dmn_nand2_kj": one, "dmn_nor2_kc": one, "dmn_nor2_kc_2": two})
        self.assertEqual(list(cells), ["dmn_nand2_kj", "dmn_nand2_kj_2", "dmn_nor2_kc", "dmn_nor2_kc_2"])
        self.assertIs(cells["dmn_nand2_kj_2"], one)
        self.assertIs(cells["dmn_nor2_kc_2"], two)

    def test_longest_chain_in_both_orders(self):
        slow, fast = flow_costs(layout=500.0), flow_costs()
        corners = {"tt": "tt", "ss": "ss"}
        for cells in ({"a": slow, "b": fast}, {"a": fast, "b": slow}):
            wall, cpu, chain = budget.library_model(cells, corners, ["tt", "ss"], 8)
            self.assertEqual(chain, 500 + 16 + 7 + 30)
            self.assertEqual(wall, chain)                        # the chain exceeds CPU / 8
            wall, cpu, chain = budget.library_model(cells, corners, ["tt", "ss"], 1)
            self.assertEqual(wall, cpu)                          # CPU / 1 exceeds the chain

    def test_projection_and_verdict_at_the_limits(self):
        cells = {"dmn_nand2_kj": flow_costs(), "dmn_nor2_kc": flow_costs()}
        own = budget.library_model(cells, {"tt": "tt", "ss": "ss"}, ["tt", "ss"], 2)[0]   # (26+14+50) x 2 / 2
        self.assertEqual(own, 90)
        proj_cpu = 4 * (26 + 21 + 70)           # four cells (each and its `_2`), three corners
        library = proj_cpu / 2 + (1000 - 90)    # the wall of the run the model does not explain kept
        inside = 3600 - library - 200           # tests wall putting the 2-core total at 60 min
        for tests, words in ((inside, "fits, 0.00 min to spare"), (inside + 1, "misses by 0.02 min")):
            with self.subTest(tests=tests):
                data = {"runs": [measured(2, cells, library_wall=1000.0, tests=(tests, 1500.0))]}
                q = budget.projection(data)["cores"][2]
                self.assertEqual((q["library"], q["lib_cpu"], q["limit"]), (library, proj_cpu, 60))
                self.assertEqual(q["total"], library + 200 + tests)
                line = next(l for l in budget.render(data).splitlines() if l.startswith("| 2 | "))
                self.assertIn(words, line)

    def test_breaking_stage_named_in_both_orders(self):
        cells = {"dmn_nand2_kj": flow_costs()}
        for tests, named in ((20000.0, "largest stage: tests"), (100.0, "largest stage: library")):
            with self.subTest(named):
                run = measured(8, cells, library_wall=5000.0, tests=(tests, 100.0))
                line = next(l for l in budget.render({"runs": [run]}).splitlines() if l.startswith("| 8 | "))
                self.assertIn("misses by", line)
                self.assertIn(named, line)

    def test_largest_library_stage_named_in_both_orders(self):
        for costs, named in ((flow_costs(layout=900.0), "most of its CPU: layout"),
                             (flow_costs(tt=900.0), "most of its CPU: characterisation tt"),
                             (flow_costs(ss=900.0), "most of its CPU: characterisation ss")):
            with self.subTest(named):
                run = measured(8, {"dmn_nand2_kj": costs}, library_wall=9000.0, tests=(100.0, 100.0))
                line = next(l for l in budget.render({"runs": [run]}).splitlines() if l.startswith("| 8 | "))
                self.assertIn(named, line)

    def test_unexplained_wall_never_below_zero(self):
        cells = {"dmn_nand2_kj": flow_costs()}     # modelled on 2 cores: max(90 / 2, 63) = 63 s
        for wall, fixed in ((60.0, 0.0), (63.0, 0.0), (70.0, 7.0)):
            with self.subTest(wall=wall):
                self.assertEqual(budget.projection({"runs": [measured(2, cells, wall)]})["fixed"], fixed)

    def test_newest_measured_run_rendered(self):
        a = measured(8, {"dmn_nand2_kj": flow_costs(layout=11.0)}, 500.0, commit="aaaaaaa")
        b = measured(8, {"dmn_nand2_kj": flow_costs(layout=77.0)}, 500.0, commit="bbbbbbb")
        for runs, layout in (([a, b], "77"), ([b, a], "11")):
            line = next(l for l in budget.render({"runs": runs}).splitlines() if l.startswith("| dmn_nand2_kj |"))
            self.assertEqual(line.split("|")[2].strip(), layout)
            self.assertEqual(budget.projection({"runs": runs})["run"], runs[-1])

    def test_no_measured_run_no_projection(self):
        text = budget.render({"runs": [stated(8, 1000, 200, 300)]})
        self.assertIn("no projection", text)
        self.assertNotIn("library CPU s", text)

    def test_no_run_on_those_cores(self):
        run = measured(8, {"dmn_nand2_kj": flow_costs()}, 500.0)
        line = next(l for l in budget.render({"runs": [run]}).splitlines() if l.startswith("| 2 | "))
        self.assertIn("no run on 2 cores", line)


class ReadmeSection(unittest.TestCase):
    def test_readme_equals_record(self):
        self.assertEqual(budget.readme_differs(budget.README.read_text(), budget.load()), [])

    def test_one_figure_changed_in_the_record_caught(self):
        data = budget.load()
        data["runs"][0]["wall_s"]["library"] += 6   # 0.1 min
        self.assertNotEqual(budget.readme_differs(budget.README.read_text(), data), [])

    def test_one_figure_changed_in_the_readme_caught(self):
        text = budget.README.read_text()
        body = budget.section(text)
        row = next(l for l in body.splitlines() if re.match(r"\| [0-9a-f]{7} \|", l))   # a run's row
        cells = row.split(" | ")
        changed = row.replace(f" | {cells[4]} | ", f" | {float(cells[4]) + 0.1:.1f} | ", 1)
        self.assertNotEqual(changed, row)
        self.assertNotEqual(budget.readme_differs(text.replace(row, changed, 1), budget.load()), [])

    def test_missing_markers_fail(self):
        text = budget.README.read_text()
        for garbled in (text.replace(budget.BEGIN, ""), text.replace(budget.END, ""),
                        text + budget.BEGIN + "\n" + budget.END + "\n"):
            with self.assertRaises(CavettaError):
                budget.readme_differs(garbled, budget.load())

    def test_write_readme_keeps_the_rest(self):
        with tempfile.TemporaryDirectory() as d:
            readme = Path(d) / "README.md"
            readme.write_text(f"# Title\n\nbefore\n\n{budget.BEGIN}\nstale\n{budget.END}\n\nafter\n")
            record = write(d, {"runs": [stated(8, 1000, 200, 300)]})
            budget.write_readme(readme, record)
            text = readme.read_text()
            self.assertTrue(text.startswith("# Title\n\nbefore\n\n"))
            self.assertTrue(text.endswith(f"{budget.END}\n\nafter\n"))
            self.assertEqual(budget.readme_differs(text, budget.load(record)), [])
            readme.write_text("# no section\n")
            with self.assertRaises(CavettaError):
                budget.write_readme(readme, record)


class StageCpu(unittest.TestCase):
    """flow.Stages: a stage's CPU counts the tool it runs (a child process), as the child
    itself counts it."""

    def test_child_cpu_counted(self):
        stage = flow.Stages("dmn_nand2_kj")
        burn = "import time\nsum(i * i for i in range(3_000_000))\nprint(time.process_time())"
        out = stage("child", lambda: subprocess.run([sys.executable, "-c", burn], capture_output=True, text=True,
                                                    check=True).stdout)
        self.assertGreater(float(out), 0)
        self.assertGreaterEqual(stage.cpu["child"] + 0.01, float(out))   # the record's rounding
        self.assertEqual(set(stage.cpu), set(stage.times))

    def test_cpu_seconds_counts_self(self):
        c0 = flow.cpu_seconds()
        sum(i * i for i in range(1_000_000))
        self.assertGreater(flow.cpu_seconds(), c0)


if __name__ == "__main__":
    unittest.main()
