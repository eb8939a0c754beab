"""Optimiser (level: cells): the tiered cost at each limit and target, the lazy argmin, the
lattice search against the exhaustive grid on a model of a cell, re-sizing an extracted
netlist, the limits read from R20 and the kit, and the committed sizes as the report states."""
import math
import re
import unittest
from unittest import mock

from cavetta import compare, noise, optimise, optimise_report, sim, topology, unmet
from cavetta.tools import BUILD, ROOT, CavettaError
from tests import damage

LIM = {"c_clk_ff": 3.0, "e_quiet_fj": 6.5, "c_in_ff": 2.4, "delay_ps": 90.0, "noise_ps": {"tt": 500.0, "ss": 6100.0},
       "noise_gain": 1.2, "width_sites": 10.0}
FIG = {"function_ok": True, "delay_ps": 85.0, "c_in_ff": 2.0, "c_clk_ff": 1.8, "e_quiet_fj": 5.9,
       "noise_ps": {"tt": 600.0, "ss": math.inf}, "noise_gain": 1.5}
JUST = 1e-3   # relative step past or inside a limit


def fig(**change):
    out = {**FIG, "noise_ps": dict(FIG["noise_ps"])}
    for k, v in change.items():
        if k in ("tt", "ss"):
            out["noise_ps"][k] = v
        else:
            out[k] = v
    return out


class CostTest(unittest.TestCase):
    """Each limit and the delay target, just past (fails its tier) and just inside (passes),
    the others met: one item failing while the rest pass."""

    def test_within_everything_costs_the_clock(self):
        c = optimise.cost(fig(), LIM)
        w = optimise.settings()["clock_weights"]
        self.assertAlmostEqual(c, w["c_clk"] * 1.8 / 3.0 + w["e_quiet"] * 5.9 / 6.5)

    def test_width_of_a_built_point_just_past_and_at(self):
        self.assertGreater(optimise.cost(fig(width_sites=11), {**LIM, "width_sites": 10.9}), 2)
        self.assertLess(optimise.cost(fig(width_sites=11), {**LIM, "width_sites": 11.0}), 1)

    def test_noise_test_gain_just_below_and_at(self):
        self.assertGreater(optimise.cost(fig(noise_gain=LIM["noise_gain"] * (1 - JUST)), LIM), 2)
        self.assertLess(optimise.cost(fig(noise_gain=LIM["noise_gain"]), LIM), 1)

    def test_each_upper_limit_just_past_and_just_inside(self):
        for k in ("c_clk_ff", "e_quiet_fj", "c_in_ff"):
            with self.subTest(limit=k):
                self.assertGreater(optimise.cost(fig(**{k: LIM[k] * (1 + JUST)}), LIM), 2)
                self.assertLess(optimise.cost(fig(**{k: LIM[k] * (1 - JUST)}), LIM), 1)

    def test_noise_floor_per_corner_just_below_and_at(self):
        for corner in ("tt", "ss"):
            floor = LIM["noise_ps"][corner]
            with self.subTest(corner=corner):
                self.assertGreater(optimise.cost(fig(**{corner: floor * (1 - JUST)}), LIM), 2)
                self.assertLess(optimise.cost(fig(**{corner: floor}), LIM), 1)

    def test_noise_beyond_the_longest_pulse_meets_a_floor_beyond_it(self):
        lim = {**LIM, "noise_ps": {"tt": optimise.NOISE_SPAN_PS, "ss": optimise.NOISE_SPAN_PS}}
        self.assertLess(optimise.cost(fig(tt=math.inf), lim), 1)
        self.assertGreater(optimise.cost(fig(tt=optimise.NOISE_SPAN_PS - 10), lim), 2)

    def test_delay_target_just_past_costs_the_miss_and_the_faster_wins(self):
        past = optimise.cost(fig(delay_ps=LIM["delay_ps"] * (1 + JUST)), LIM)
        self.assertTrue(1 < past < 2, past)
        self.assertLess(optimise.cost(fig(delay_ps=LIM["delay_ps"] * (1 - JUST)), LIM), 1)
        self.assertLess(past, optimise.cost(fig(delay_ps=LIM["delay_ps"] * 1.5), LIM))

    def test_a_missed_limit_ranks_below_any_delay(self):
        slow = optimise.cost(fig(delay_ps=10 * LIM["delay_ps"]), LIM)
        over = optimise.cost(fig(c_in_ff=LIM["c_in_ff"] * (1 + JUST)), LIM)
        self.assertLess(slow, over)
        self.assertLess(over, optimise.cost(fig(c_in_ff=LIM["c_in_ff"] * 1.1), LIM))

    def test_failed_function_is_never_chosen(self):
        self.assertTrue(math.isinf(optimise.cost(fig(function_ok=False), LIM)))
        self.assertTrue(math.isinf(optimise.cost(None, LIM)))


class LazyArgminTest(unittest.TestCase):
    def test_equals_the_exhaustive_argmin_and_computes_fewer(self):
        import random
        rnd = random.Random(7)
        for _ in range(50):
            exact = [rnd.uniform(0, 3) for _ in range(40)]
            bound = [e - rnd.uniform(0, 0.5) * (e > 1) for e in exact]   # exact where no noise could add
            seen = []
            i, c = optimise.lazy_argmin(list(range(40)), lambda k: bound[k], lambda k: seen.append(k) or exact[k])
            self.assertEqual((i, c), (exact.index(min(exact)), min(exact)))
            self.assertLess(len(seen), 40)

    def test_planted_argmin_that_trusts_the_bound_is_caught(self):
        exact, bound = [2.5, 1.5], [1.0, 1.5]    # the first only looks best before its noise is known
        i, c = optimise.lazy_argmin([0, 1], lambda k: bound[k], lambda k: exact[k])
        self.assertEqual((i, c), (1, 1.5))
        self.assertNotEqual(min(range(2), key=lambda k: bound[k]), i)


# --- the search on a model of a cell: delay, loads and noise as smooth functions of the knobs --
def model(k):
    """Figures of a footed domino gate as a first-order model of its knobs (kj space)."""
    g_eval = 1 / (2 / k["w_eval"] + 1 / k["w_foot"])
    c_x = 0.9 + 0.9 * k["w_out"] * 1.5 + 0.4 * k["w_pre"] + 0.3 * k["w_eval"]
    delay = 3 * c_x / g_eval + 12 * (5 + 0.4 * k["w_out"]) / k["w_out"] + 150 * k["s"]
    return {"function_ok": True, "delay_ps": delay, "c_in_ff": 0.45 + 1.35 * k["w_eval"],
            "c_clk_ff": 0.6 + 1.3 * k["w_foot"] + 0.9 * k["w_pre"],
            "e_quiet_fj": 3.24 * (0.6 + 1.3 * k["w_foot"] + 0.9 * k["w_pre"]) + 0.1,
            "noise_ps": {"tt": 2500 * k["s"] / g_eval * 0.2 + 40 / k["w_out"], "ss": 3 * (2500 * k["s"] / g_eval * 0.2)}}


MODEL_LIM = {"c_clk_ff": 3.0, "e_quiet_fj": 6.5, "c_in_ff": 2.4, "delay_ps": 90.0, "noise_ps": {"tt": 520.0, "ss": 1500.0},
             "noise_gain": 1.2, "width_sites": 12.0}


class SearchTest(unittest.TestCase):
    LEVELS = optimise.settings()["space"]["kj"]
    START = {"s": 0.2, "w_eval": 0.48, "w_foot": 0.48, "w_pre": 0.42, "w_out": 0.84}

    def quality(self):
        seen = set()

        def argmin(kl):
            seen.update(optimise.key(k) for k in kl)
            costs = [optimise.cost(model(k), MODEL_LIM) for k in kl]
            return min(range(len(kl)), key=lambda i: (costs[i], i)), min(costs)
        best, c = optimise.pattern_search(self.LEVELS, self.START, argmin)
        pts = optimise.grid_points(self.LEVELS)
        grid = min(optimise.cost(model(k), MODEL_LIM) for k in pts)
        return c / grid - 1, len(seen) / len(pts)

    def test_search_within_2_percent_of_the_grid_with_10_percent_of_its_points(self):
        gap, share = self.quality()
        self.assertLessEqual(gap, 0.02)
        self.assertLessEqual(share, 0.10)

    def test_planted_search_without_two_knob_moves_is_caught(self):
        with mock.patch.object(optimise, "keeper_moves", lambda p, lv: []):
            gap, _ = self.quality()
        self.assertGreater(gap, 0.02)

    def test_planted_search_that_only_steps_up_is_caught(self):
        every = optimise.lines
        with mock.patch.object(optimise, "lines", lambda p, lv: [n for n in every(p, lv) if any(n[k] > p[k] for k in p)]), \
                mock.patch.object(optimise, "diagonals", lambda p, lv: []), \
                mock.patch.object(optimise, "keeper_moves", lambda p, lv: []):
            gap, _ = self.quality()
        self.assertGreater(gap, 0.02)

    def test_infeasible_start_is_returned_as_infeasible(self):
        best, c = optimise.pattern_search(self.LEVELS, self.START, lambda kl: (0, math.inf))
        self.assertEqual(best, self.START)
        self.assertTrue(math.isinf(c))


# --- re-sizing an extracted netlist ------------------------------------------------------------
DEVICE = re.compile(r"^X\S+ \S+ (\S+) \S+ \S+ (sky130_fd_pr__\S+) .*\bw=(\S+) l=(\S+)", re.M)


def widths(text, dynamic):
    """{(gate, model): (total w, l)} of an extracted netlist, the dynamic node named X."""
    out = {}
    for g, model, w, l in DEVICE.findall(text):
        g = "X" if g.split(".")[0] == dynamic else g.split(".")[0]
        tot, _ = out.get((g, model), (0.0, 0.0))
        out[(g, model)] = (round(tot + float(w), 4), float(l))
    return out


class ResizeTest(unittest.TestCase):
    CELL = "dmn_nand2_kc"

    def setUp(self):
        self.rc = BUILD / "ext" / self.CELL / f"{self.CELL}_rc_tt.spice"
        self.text = self.rc.read_text()
        self.x = optimise.net_name(sim.dynamic_node_in(self.text))

    def test_each_device_takes_the_candidates_total_width_and_length(self):
        base = topology.build(self.CELL)
        for change in ({"w_eval": 1.26, "w_foot": 0.54}, {"s": 0.05, "r": 1.5, "w_out": 2.52}):
            cand = topology.build(self.CELL, change)
            got = widths(optimise.resize(self.text, base, cand), self.x)
            want = {(d.g, d.model): (round(d.w, 4), d.l) for d in cand.devices}
            with self.subTest(change=change):
                self.assertEqual(set(got), set(want))
                for k in want:
                    self.assertAlmostEqual(got[k][0], want[k][0], places=3, msg=k)
                    self.assertEqual(got[k][1], want[k][1], k)

    def test_wiring_is_kept(self):
        base = topology.build(self.CELL)
        out = optimise.resize(self.text, base, topology.build(self.CELL, {"w_eval": 1.26}))
        keep = lambda t: [l for l in t.splitlines() if not l.startswith("X")]
        self.assertEqual(keep(out), keep(self.text))

    def test_a_candidate_with_other_devices_is_refused(self):
        base = topology.build("dmn_nand2_kj")
        text = (BUILD / "ext" / "dmn_nand2_kj" / "dmn_nand2_kj_rc_tt.spice").read_text()
        strong = topology.build("dmn_nand2_kj", {"s": 1.0, "w_eval": 1.62, "w_foot": 1.62})   # one keeper pfet
        self.assertNotEqual({d.name for d in strong.devices}, {d.name for d in base.devices})
        with self.assertRaises(CavettaError) as e:
            optimise.resize(text, base, strong)
        self.assertIn("not in both cells", e.exception.message)


class LimitsTest(unittest.TestCase):
    def test_limits_are_r20s_and_the_kit_cells(self):
        spec = {f["key"]: f for f in unmet.targets()}
        for name in ("dmn_nand2_kj", "dmn_oai211_kc"):
            lim = optimise.limits(name)
            kit = compare.static(compare.kit_library(), compare.kit_cell(name))
            with self.subTest(cell=name):
                self.assertEqual(lim["c_clk_ff"], spec["c_clk"]["max"]["_1"])
                self.assertEqual(lim["e_quiet_fj"], spec["e_quiet"]["max"]["_1"])
                self.assertAlmostEqual(lim["c_in_ff"], kit["c_in"] * 1e3)
                self.assertAlmostEqual(lim["delay_ps"], spec["delay"]["factor"] * kit["delay"] * 1e3)
                self.assertEqual(set(lim["noise_ps"]), set(spec["noise"]["corners"]))
                area = kit["area"] * spec["area"]["factor"][name.split("_")[2]] / (0.48 * 3.33)
                self.assertAlmostEqual(lim["width_sites"], max(area, optimise.library_width(name)))


class BuildTest(unittest.TestCase):
    def test_a_failing_build_names_its_stage(self):
        with mock.patch.object(optimise, "OPT", damage.scratch("opt")):
            with self.assertRaises(CavettaError) as e:
                optimise.build("dmn_nand2_kj", {"s": 1.5})
        self.assertIn("outside [0, 1]", e.exception.message)


class CommittedSizesTest(unittest.TestCase):
    """The library's cells, measured now by the optimiser's benches on their own extraction,
    have the figures reports/optimise.md gives them after optimisation (the committed knobs
    are the report's). The benches run in this process's run folder (optimise.OPT,
    noise.WORK), never the library's build."""

    def setUp(self):
        for module, name, folder in ((optimise, "OPT", "opt"), (noise, "WORK", "margin")):
            work = mock.patch.object(module, name, damage.scratch(folder))
            work.start()
            self.addCleanup(work.stop)

    def test_report_after_figures_are_the_librarys(self):
        rows = unmet.md_table((ROOT / "reports" / "optimise.md").read_text(), "| cell | knobs before")
        self.assertEqual({r["cell"] for r in rows}, set(topology.library_data()["cells"]))
        after = lambda text: text.split("->")[-1].strip()
        for r in rows[:4]:
            name = r["cell"]
            knobs = optimise.start_knobs(name)
            self.assertEqual(optimise_report.parse_knobs(r["knobs after"]), knobs, name)
            nets, width = optimise.library_point(name, knobs)
            prob = optimise.Problem(name, knobs, nets, width, 2)
            prob.argmin([knobs])
            f = prob.figs[optimise.key(knobs)]
            with self.subTest(cell=name):
                self.assertAlmostEqual(f["delay_ps"], float(after(r["delay ps"])), delta=0.15)
                self.assertAlmostEqual(f["c_clk_ff"], float(after(r["C_CLK fF"])), delta=0.005)


if __name__ == "__main__":
    unittest.main()
