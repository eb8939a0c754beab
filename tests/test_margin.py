"""Margin tests (R9-R12) in reduced form (level: margins): one cell per family, s = 0 and
the library s, at tt. The full sweep is `make margins`; the planted faults the noise, hold
and function tests must catch are in test_cells. Every bench, variant and the sweep's
results (margin/reduced/<cell>.json, which tests/run.py's summary reads) are written in this
process's run folder, never the library's build."""
import json
import math
import unittest
from functools import partial
from unittest import mock

from cavetta import margin, noise, sim
from cavetta.tools import BUILD, CavettaError
from tests import damage

SWEEP = {}


def setUpModule():
    for module in (noise, margin):
        work = mock.patch.object(module, "WORK", damage.scratch("margin"))
        work.start()
        unittest.addModuleCleanup(work.stop)


def reduced():
    """The reduced sweep, its (cell, s) points each on a job token."""
    if not SWEEP:
        with mock.patch.object(margin, "measure_point", partial(damage.on_token, margin.measure_point)):
            SWEEP.update(margin.sweep(margin.REDUCED_CELLS, reduced=True, workers=damage.WORKERS))
    return SWEEP


def ends(r):
    """(s = 0 point, library-s point) of a reduced sweep."""
    return r["points"]["0"], r["points"][f"{r['s_library']:g}"]


class ReducedSweep(unittest.TestCase):
    def test_vth_derived_per_corner(self):
        v = {c: margin.vth(d) for c, d in sim.CORNERS.items()}
        self.assertTrue(all(0.2 < x < 0.9 for x in v.values()), v)
        self.assertLess(margin.vth(margin.HOLD_CORNERS["tt"]), v["tt"])   # Vth falls with temperature

    def test_fet_models_equal_the_whole_section(self):
        for c, d in sim.CORNERS.items():
            full, fet = (noise.session(f"vth_check_{c}_{tag}", "\n".join(noise.vth_bench(d, full=tag == "full")) + "\n", "-")
                         ["vth"] for tag in ("full", "fet"))
            self.assertEqual(fet, full, c)

    def test_keeper_raises_noise_width(self):
        for c, r in reduced().items():
            s0, sl = ends(r)
            self.assertGreater(sl["noise_ps"]["tt"], s0["noise_ps"]["tt"], c)

    def test_noise_test_and_sweep_share_one_function(self):
        for c, r in reduced().items():
            flow = json.loads((BUILD / "results" / f"{c}.json").read_text())["noise_ps"]["keeper"]
            self.assertAlmostEqual(ends(r)[1]["noise_ps"]["tt"], flow, delta=0.1, msg=c)

    def test_hold_s0_fails_where_keeper_passes(self):
        for c, r in reduced().items():
            s0, sl = ends(r)
            self.assertLess(s0["hold_s"]["tt"], margin.HOLD_T, c)
            self.assertEqual(sl["hold_s"]["tt"], math.inf, c)

    def test_crosstalk_share_is_measured_not_trivial(self):
        for c, r in reduced().items():
            s0, sl = ends(r)
            for p in (s0, sl):
                self.assertTrue(0 < p["crosstalk"]["tt"]["max_l"] < 1, (c, p["crosstalk"]))
            self.assertGreaterEqual(sl["crosstalk"]["tt"]["max_l"], s0["crosstalk"]["tt"]["max_l"], c)

    def test_cdl_keeper_raises_switching_point(self):
        for c, r in reduced().items():
            if c.endswith("_kc"):
                s0, sl = ends(r)
                self.assertGreater(sl["hysteresis_v"]["tt"][0], s0["hysteresis_v"]["tt"][0], c)


class VariantErrors(unittest.TestCase):
    def test_variant_the_models_reject_is_recorded(self):
        """A weaker variant whose bench ngspice rejects (the ss parameter check, as a
        variant of dmn_aoi211_kc met) is a failing point of the sweep, not its end."""
        rejected = CavettaError("dmn_nand2_kj", "margin", "ngspice", "Fatal: Dsub = -0.03 is negative.")
        with mock.patch.object(margin, "build_variant", return_value="variant.spice"), \
                mock.patch.object(margin, "measure", side_effect=rejected):
            point = margin.measure_point("dmn_nand2_kj", 0.0, ("tt",))
        self.assertEqual(point, {"error": rejected.message})

    def test_library_netlist_failure_is_raised(self):
        rejected = CavettaError("dmn_nand2_kj", "margin", "ngspice", "Fatal")
        with mock.patch.object(margin, "measure", side_effect=rejected), \
                mock.patch.object(margin, "library_netlist", return_value="lib.spice"):
            with self.assertRaises(CavettaError):
                margin.measure_point("dmn_nand2_kj", margin.topology.build("dmn_nand2_kj").knobs["s"], ("tt",))


if __name__ == "__main__":
    unittest.main()
