"""ngspice benches and the Verilog model on the nand2 schematics (python -m unittest). The
schematics, benches, Verilog runs and FET model files are written in this process's run
folder (sim's and verilog's build folder there), never the library's build."""
import unittest
from pathlib import Path
from unittest import mock

from cavetta import sim, topology, verilog
from cavetta.tools import CavettaError, write_atomic
from tests import damage

CASES = Path(__file__).parent / "cases"
CELLS = ("dmn_nand2_kj", "dmn_nand2_kc")
RESULTS = {}


def setUpModule():
    for module in (sim, verilog):
        work = mock.patch.object(module, "BUILD", damage.scratch("build"))
        work.start()
        unittest.addModuleCleanup(work.stop)


def schematic(cell):
    path = damage.scratch("cdl") / f"{cell}.cdl"
    write_atomic(path, topology.cdl(topology.build(cell)))
    return path


def results(cell):
    if cell not in RESULTS:
        RESULTS[cell] = sim.main_sim(cell, dict.fromkeys(sim.CORNERS, schematic(cell)))
    return RESULTS[cell]


class SchematicTest(unittest.TestCase):
    def check_cell(self, cell):
        res = results(cell)  # raises on a function failure or a Verilog mismatch
        for corner, r in res.items():
            self.assertTrue(r["function_ok"], corner)
            self.assertEqual(len(r["vectors"]), 4 + 3)
            self.assertGreater(r["delays"]["eval_rise_ps"], 0)
            self.assertGreater(r["delays"]["pre_fall_ps"], 0)
            self.assertGreater(r["energies"]["toggle"]["vpwr_fj"], r["energies"]["quiet"]["vpwr_fj"])
            self.assertGreater(r["clk_cap_ff"], 0)
        self.assertGreater(res["ss"]["delays"]["eval_rise_ps"], res["tt"]["delays"]["eval_rise_ps"])

    def test_nand2_kj(self):
        self.check_cell("dmn_nand2_kj")

    def test_nand2_kc(self):
        self.check_cell("dmn_nand2_kc")


class FaultTest(unittest.TestCase):
    def test_cut_series_node_fails_function(self):
        r = sim.run_cell("dmn_nand2_kj", CASES / "dmn_nand2_kj_cut.cdl", "tt")
        self.assertFalse(r["function_ok"])
        bad = [v for v in r["vectors"] if not v["ok"]]
        self.assertTrue(bad)
        self.assertTrue(all(v["inputs"] == {"A": 1, "B": 1} for v in bad))
        self.assertIn("end of evaluate", bad[0]["reason"])

    def test_wrong_verilog_function_disagrees(self):
        cell = topology.build("dmn_nand2_kj")
        wrong = verilog.model(cell).replace("(A & B)", "(A | B)")
        self.assertNotEqual(wrong, verilog.model(cell))
        r = results("dmn_nand2_kj")["tt"]
        self.assertTrue(verilog.check("dmn_nand2_kj", r)[0])
        ok, msg = verilog.check("dmn_nand2_kj", r, model_text=wrong)
        self.assertFalse(ok)
        self.assertIn("vector 1 ", msg)

    def test_broken_netlist_raises(self):
        bad = damage.scratch("faults") / "dmn_nand2_kj_badmodel.cdl"
        write_atomic(bad, topology.cdl(topology.build("dmn_nand2_kj")).replace(
            "sky130_fd_pr__nfet_01v8_lvt W=", "no_such_model W=", 1))
        with self.assertRaises(CavettaError) as cm:
            sim.run_cell("dmn_nand2_kj", bad, "tt")
        self.assertEqual((cm.exception.stage, cm.exception.tool), ("sim", "ngspice"))


if __name__ == "__main__":
    unittest.main()
