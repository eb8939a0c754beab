"""Optimiser (level: cells): the lattice search against a grid on a known cost, the cost's
constraints, the cache (resume, failed candidates recorded), and the committed sizes of
one cell re-evaluated on extracted netlists against its rule-of-thumb start."""
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cavetta import optimise, topology
from cavetta.tools import BUILD, ROOT

LEVELS = {"s": [0.05, 0.1, 0.15, 0.2, 0.3, 0.4], "t": [3.0, 4.0, 6.0, 8.0, 12.0],
          "w_eval": [0.42, 0.48, 0.54], "w_pre": [0.42, 0.5, 0.6, 0.75]}
START = {"s": 0.15, "t": 4.0, "w_eval": 0.54, "w_pre": 0.42}


def bowl(k):
    """A smooth cost with its minimum inside the lattice, away from the start."""
    return 1 + (k["s"] - 0.3) ** 2 + 0.01 * (k["t"] - 8) ** 2 + 10 * (k["w_eval"] - 0.42) ** 2 + 0.5 * (k["w_pre"] - 0.6) ** 2


def counted(fn):
    seen = set()

    def batch(kl):
        seen.update(optimise.key(k) for k in kl)
        return [fn(k) for k in kl]
    return batch, seen


class SearchTest(unittest.TestCase):
    def search_quality(self, search):
        batch, seen = counted(bowl)
        best, c = search(LEVELS, START, batch)
        grid = min(bowl(k) for k in optimise.grid_points(LEVELS))
        return c / grid - 1, len(seen) / len(optimise.grid_points(LEVELS))

    def test_search_near_grid_best_with_few_evaluations(self):
        gap, share = self.search_quality(optimise.pattern_search)
        self.assertLessEqual(gap, 0.02)
        self.assertLessEqual(share, 0.10)

    def test_planted_search_that_only_steps_up_is_caught(self):
        every = optimise.neighbours
        up_only = lambda p, lv: [n for n in every(p, lv) if any(n[k] > p[k] for k in p)]
        with mock.patch.object(optimise, "neighbours", up_only):
            gap, _ = self.search_quality(optimise.pattern_search)
        self.assertGreater(gap, 0.02)

    def test_infeasible_start_is_returned_as_infeasible(self):
        best, c = optimise.pattern_search(LEVELS, START, lambda kl: [math.inf] * len(kl))
        self.assertEqual(best, START)
        self.assertTrue(math.isinf(c))


class CostTest(unittest.TestCase):
    REF = {"clk_cap_ff": 1.7, "energy_fj": 57.0, "delay_ps": 176.0, "width_sites": 9,
           "clock_energy_fj": 5.6, "noise_margin_ps": 420.0}

    def rec(self, **change):
        return {"status": "ok", "figures": {**self.REF, **change}}

    def test_start_costs_the_sum_of_weights(self):
        self.assertAlmostEqual(optimise.cost(self.rec(), self.REF),
                               sum(optimise.settings()["weights"].values()))

    def test_noise_margin_below_floor_is_infeasible(self):
        self.assertTrue(math.isinf(optimise.cost(self.rec(noise_margin_ps=419.0), self.REF)))

    def test_more_clock_energy_is_infeasible(self):
        self.assertTrue(math.isinf(optimise.cost(self.rec(clock_energy_fj=5.61), self.REF)))

    def test_failed_candidate_is_infeasible(self):
        self.assertTrue(math.isinf(optimise.cost({"status": "fail", "error": "x"}, self.REF)))


class CacheTest(unittest.TestCase):
    def test_failed_candidate_recorded_and_run_resumes_from_cache(self):
        with tempfile.TemporaryDirectory() as d, mock.patch.object(optimise, "OPT", Path(d)):
            bad = {**START, "s": 1.5}   # outside [0, 1]: the candidate process must fail
            ev = optimise.Evaluator("dmn_nand2_kj", workers=1)
            rec = ev.batch([bad])[0]
            self.assertEqual(rec["status"], "fail")
            self.assertIn("outside [0, 1]", rec["error"])
            again = optimise.Evaluator("dmn_nand2_kj", workers=1)
            with mock.patch.object(again, "run_one", side_effect=AssertionError("re-evaluated")):
                self.assertEqual(again.batch([bad])[0]["error"], rec["error"])

    def test_evaluate_refuses_the_library_build_folder(self):
        """Refused before anything is written: the library's GDS, LEF and layout record stay."""
        env = {k: v for k, v in os.environ.items() if k != "CAVETTA_BUILD"}
        kept = [BUILD / sub / f"dmn_nand2_kj.{ext}" for sub, ext in (("gds", "gds"), ("lef", "lef"), ("layout", "json"))]
        before = [p.stat().st_mtime_ns for p in kept]
        p = subprocess.run([sys.executable, "-m", "cavetta", "evaluate", "--cell", "dmn_nand2_kj",
                            "--knobs", json.dumps(START)], cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertEqual(p.returncode, 2)
        self.assertIn("CAVETTA_BUILD", p.stderr)
        self.assertEqual([p.stat().st_mtime_ns for p in kept], before)


def committed_knobs(name):
    return {k: v for k, v in topology.knobs_for(name).items() if k in optimise.space(name)}


class CommittedSizesTest(unittest.TestCase):
    """The committed sizes of one cell beat its rule-of-thumb start on extracted netlists:
    the first library cell whose committed knobs (data/knobs.yaml) are not its start."""

    def test_committed_sizes_hold_floor_and_save_clock_energy(self):
        moved = [c for c in topology.library_data()["cells"] if committed_knobs(c) != optimise.start_knobs(c)]
        self.assertTrue(moved, "every cell keeps its start sizes: data/knobs.yaml has no optimised cell")
        cell = moved[0]
        start, chosen = optimise.start_knobs(cell), committed_knobs(cell)
        with tempfile.TemporaryDirectory() as d, mock.patch.object(optimise, "OPT", Path(d)):
            a, b = optimise.Evaluator(cell).batch([start, chosen])
        self.assertEqual((a["status"], b["status"]), ("ok", "ok"), (a.get("error"), b.get("error")))
        fa, fb = a["figures"], b["figures"]
        self.assertGreaterEqual(fb["noise_margin_ps"], fa["noise_margin_ps"])
        self.assertLessEqual(fb["clock_energy_fj"], fa["clock_energy_fj"])
        self.assertLess(optimise.cost(b, fa), optimise.cost(a, fa))


if __name__ == "__main__":
    unittest.main()
