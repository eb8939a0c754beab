"""Margin tests (R9-R12) in reduced form, and the planted faults they and the function sim
must catch (R14). The library cells' own margins come from `make library`
(build/margin/library); the s=0 variants are rebuilt here (one cell per family)."""
import json
import math
import unittest

import gdstk

from cavetta import layout, margin, sim, topology
from cavetta.tools import BUILD, write_atomic
from cavetta.verify import extract
from tests.test_cells import FAULTS, damaged

SWEEP = {}


def reduced_sweep():
    if not SWEEP:
        SWEEP.update(margin.sweep(margin.REDUCED_CELLS, reduced=True))
    return SWEEP


def published(name):
    return json.loads((BUILD / "margin" / "library" / f"{name}.json").read_text())["margins"]


def noise_ok(name, netlist):
    """The noise test: the netlist tolerates at least 90 % of the cell's published
    propagated-noise width at every corner."""
    pub = published(name)["noise_ps"]
    return all(margin.noise_margin(name, netlist, c) >= 0.9 * pub[c] for c in sim.CORNERS)


def hold_ok(name, netlist):
    """The hold test: Z stays low for margin.HOLD_T at 125 C, both corners."""
    return all(margin.hold_time(name, netlist, c) == math.inf for c in margin.HOLD_CORNERS)


def without_keeper(name):
    """The library RC netlist with the Z-gated keeper pfet deleted."""
    lines = margin.library_netlist(name).read_text().splitlines()
    keep = [l for l in lines if l.split()[:1] and "pfet_01v8_hvt" in l and l.split()[2].split(".")[0] == "Z"]
    assert len(keep) == 1, keep
    path = BUILD / "faults" / "keeper" / f"{name}_rc.spice"
    write_atomic(path, "\n".join(l for l in lines if l not in keep) + "\n")
    return path


def run_function(name, netlist):
    """The tt function sim of `netlist`, kept apart from the library's own sim outputs."""
    return sim.run_cell(name, netlist, "tt", wd=BUILD / "faults" / "sim" / margin.digest(netlist))


class ReducedSweep(unittest.TestCase):
    def test_vth_derived_per_corner(self):
        v = {c: margin.vth(d) for c, d in sim.CORNERS.items()}
        self.assertTrue(all(0.2 < x < 0.9 for x in v.values()), v)
        self.assertLess(margin.vth(margin.HOLD_CORNERS["tt"]), v["tt"])   # Vth falls with temperature

    def test_keeper_raises_noise_width(self):
        for c, r in reduced_sweep().items():
            s0, sl = r["points"]["0"], r["points"][f"{r['s_library']:g}"]
            for corner in sim.CORNERS:
                self.assertTrue(all(sl["function"].values()), c)
                self.assertGreater(sl["noise_ps"][corner], s0["noise_ps"][corner], (c, corner))
                self.assertGreater(r["static"]["noise_ps"][corner], 0)

    def test_hold_s0_fails_where_keeper_passes(self):
        for c, r in reduced_sweep().items():
            s0, sl = r["points"]["0"], r["points"][f"{r['s_library']:g}"]
            for corner in margin.HOLD_CORNERS:
                self.assertLess(s0["hold_s"][corner], margin.HOLD_T, (c, corner))
                self.assertEqual(sl["hold_s"][corner], math.inf, (c, corner))

    def test_crosstalk_and_hysteresis_measured(self):
        for c, r in reduced_sweep().items():
            for p in r["points"].values():
                for corner in sim.CORNERS:
                    self.assertTrue(0 <= p["crosstalk"][corner]["max_l"] <= 1)
                    self.assertGreater(p["crosstalk"][corner]["peak_v_l1"], 0)
            if c.endswith("_kc"):
                s0, sl = r["points"]["0"], r["points"][f"{r['s_library']:g}"]
                self.assertGreater(sl["hysteresis_v"]["tt"][0], s0["hysteresis_v"]["tt"][0], c)

    def test_noise_margin_api_on_library_netlist(self):
        for c in margin.REDUCED_CELLS:
            self.assertTrue(noise_ok(c, margin.library_netlist(c)), c)


class MarginFaults(unittest.TestCase):
    def test_keeper_removed_fails_noise_and_hold(self):
        for name in FAULTS["keeper_removed"]["cells"]:
            self.assertTrue(noise_ok(name, margin.library_netlist(name)), name)
            self.assertTrue(hold_ok(name, margin.library_netlist(name)), name)
            bad = without_keeper(name)
            self.assertFalse(noise_ok(name, bad), name)
            self.assertFalse(hold_ok(name, bad), name)

    def test_aoi21_inputs_swapped_fails_function(self):
        f = FAULTS["aoi21_inputs_swapped"]
        a, b = f["pins"]

        def edit(c):
            for label in c.labels:
                if label.text in (a, b):
                    label.text = b if label.text == a else a
        rc = extract.extract(f["cell"], damaged(f["cell"], "swap", edit))["rc"]
        self.assertTrue(run_function(f["cell"], margin.library_netlist(f["cell"]))["function_ok"])
        self.assertFalse(run_function(f["cell"], rc)["function_ok"])

    def test_nand3_series_node_cut_fails_function(self):
        f = FAULTS["nand3_series_node_cut"]
        segs, _, _ = layout.place_and_route(topology.build(f["cell"]))
        slot = next(g.xr for g in segs if g.row == "n" and g.dev and g.right == f["net"])
        cut = gdstk.rectangle((slot - f["cut_width"] / 2, 0), (slot + f["cut_width"] / 2, 1.5))

        def edit(c):
            diff = [p for p in c.polygons if (p.layer, p.datatype) == (65, 20)]
            c.remove(*diff)
            for p in gdstk.boolean(diff, cut, "not", layer=65, datatype=20):
                c.add(p)
        rc = extract.extract(f["cell"], damaged(f["cell"], "cut", edit))["rc"]
        r = run_function(f["cell"], rc)
        self.assertFalse(r["function_ok"])
        bad = [v for v in r["vectors"] if not v["ok"]]
        self.assertTrue(all(all(v["inputs"].values()) for v in bad))   # only the all-ones vector


if __name__ == "__main__":
    unittest.main()
