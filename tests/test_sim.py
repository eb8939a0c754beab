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
LIMIT_CELL = "dmn_nand2_kj"
# The function gate's limits, fractions of VDD, written here apart from cavetta/sim.py so
# that a limit loosened there fails: Z below 10 % at the end of precharge; at the end of
# evaluate above 90 % (f=1) or below 10 % (f=0); at most 10 % all through an f=0 evaluate
# (glitch); once past half VDD in an f=1 evaluate, at most 5 % below its running maximum (dip)
LIMITS = {"precharge": 0.10, "high": 0.90, "low": 0.10, "glitch": 0.10, "dip": 0.05}
STEP = 0.01     # R21: planted levels 1 % of VDD past each limit (fail) and inside it (pass)
# each term's words in the bench's reasons
REASONS = {"precharge": "at end of precharge", "high": "at end of evaluate, f=1",
           "low": "at end of evaluate, f=0", "glitch": "glitch:", "dip": "non-monotonic:"}
# Behavioural stand-ins for LIMIT_CELL (its ports in order): CLK, A and B switched by tanh
# (sc, sa, sb, 0..1), two CLK-delayed switches (s1 about 100 ps, s2 about 210 ps after CLK
# rises, both back at 0 before the next rise) and Z/VDD by `term`, into an RC
STAND_IN = """\
* Deliberate test input for the function gate (not a layout): a behavioural stand-in for
* dmn_nand2_kj, right (Z = VDD while CLK, A and B are high, else 0) except that
* {what}.
.subckt dmn_nand2_kj A B CLK Z VPWR VGND VPB VNB
Bsc sc VGND V = 0.5 * (1 + tanh((V(CLK,VGND) - 0.5*V(VPWR,VGND)) / 0.02))
Bsa sa VGND V = 0.5 * (1 + tanh((V(A,VGND) - 0.5*V(VPWR,VGND)) / 0.02))
Bsb sb VGND V = 0.5 * (1 + tanh((V(B,VGND) - 0.5*V(VPWR,VGND)) / 0.02))
R1 sc d1 1k
C1 d1 VGND 150f
R2 sc d2 1k
C2 d2 VGND 300f
Bs1 s1 VGND V = 0.5 * (1 + tanh((V(d1,VGND) - 0.5) / 0.02))
Bs2 s2 VGND V = 0.5 * (1 + tanh((V(d2,VGND) - 0.5) / 0.02))
Bz zi VGND V = V(VPWR,VGND) * {z}
Rz zi Z 500
Cz Z VGND 10f
.ends
"""
SC, SA, SB, S1, S2 = (f"V({n},VGND)" for n in ("sc", "sa", "sb", "s1", "s2"))
# term: (what the stand-in does wrong, Z/VDD, the inputs of the vectors it breaks)
TERMS = {
    "precharge": ("while CLK is low with A and B high, Z sits at {level} x VDD instead of 0",
                  f"{SA} * {SB} * ({SC} + {{level}} * (1 - {SC}))", {"A": 1, "B": 1}),
    "high": ("while CLK, A and B are high, Z settles at {level} x VDD instead of VDD",
             f"{SC} * {SA} * {SB} * {{level}}", {"A": 1, "B": 1}),
    "low": ("while CLK and A are high and B is low, Z sits at {level} x VDD instead of 0",
            f"{SC} * {SA} * ({SB} + {{level}} * (1 - {SB}))", {"A": 1, "B": 0}),
    "glitch": ("for about 210 ps after CLK rises with A high and B low, Z rises to {level} x VDD",
               f"{SC} * {SA} * ({SB} + {{level}} * (1 - {SB}) * (1 - {S2}))", {"A": 1, "B": 0}),
    "dip": ("from about 100 to 210 ps after CLK rises with A and B high, Z drops by {level} x VDD",
            f"{SC} * {SA} * {SB} * (1 - {{level}} * {S1} * (1 - {S2}))", {"A": 1, "B": 1}),
}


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


def stand_in(term, level, tag):
    """LIMIT_CELL's stand-in wrong in `term` by `level` (a fraction of VDD, or an expression of
    V(VPWR,VGND)), written in this process's run folder."""
    what, z, _ = TERMS[term]
    path = damage.scratch("limits", tag) / f"{LIMIT_CELL}.spice"
    write_atomic(path, STAND_IN.format(what=what.format(level=level), z=z.format(level=level)))
    return path


def verdict(netlist, corner, tag):
    """The function gate on `netlist` at `corner`: (function_ok, {broken vector's inputs as
    a tuple: the terms its reason names}), the bench in this process's run folder."""
    r = sim.run_cell(LIMIT_CELL, netlist, corner, wd=damage.scratch("limits", tag, corner))
    return r["function_ok"], {tuple(v["inputs"].items()): {t for t, words in REASONS.items() if words in v["reason"]}
                              for v in r["vectors"] if not v["ok"]}


class JustPastLimits(unittest.TestCase):
    """R21: each term of the function gate's verdict on stand-ins 1 % of VDD past its limit
    (fails, at the broken vectors only, for that term) and 1 % inside (passes), at tt and
    ss; the rows of ../shared/cases/c-gates-just-past; a level wrong at one corner only; a
    garbled or missing stand-in raises."""

    def test_each_term_one_step_either_side(self):
        jobs = []
        for term, limit in LIMITS.items():
            out = 1 if term != "high" else -1          # the side of the limit that fails
            for level, fails in ((round(limit + out * STEP, 2), True), (round(limit - out * STEP, 2), False)):
                tag = f"{term}_{level}"
                jobs += [(term, level, fails, corner, stand_in(term, level, tag), tag) for corner in ("tt", "ss")]
        with damage.Pool() as pool:
            got = list(pool.map(lambda j: verdict(j[4], j[3], j[5]), jobs))
        for (term, level, fails, corner, _, _), (ok, broken) in zip(jobs, got):
            with self.subTest(term=term, level=level, corner=corner):
                self.assertEqual(ok, not fails, broken)
                if fails:
                    # an f=0 level held to the end of evaluate is also that evaluate's peak
                    terms = {term, "glitch"} if term == "low" else {term}
                    self.assertEqual(broken, {tuple(TERMS[term][2].items()): terms})

    def test_case_rows(self):
        rows = damage.gates_case_rows(".spice")
        self.assertEqual(len(rows), 4, "the case's function table")
        jobs = [(f, passes, corner) for f, passes in rows for corner in ("tt", "ss")]
        with damage.Pool() as pool:
            got = list(pool.map(lambda j: verdict(damage.GATES_CASE / j[0], j[2], f"case_{j[0]}"), jobs))
        for (f, passes, corner), (ok, broken) in zip(jobs, got):
            with self.subTest(file=f, corner=corner):
                self.assertEqual(ok, passes, broken)
                if not passes:
                    self.assertTrue(broken and all(t & {"high", "low"} for t in broken.values()), broken)

    def test_level_wrong_at_one_corner_only(self):
        """Z at VDD - 0.17 V in the f=1 evaluate (0.906 VDD at tt, 0.894 at ss) fails at ss
        alone; Z at 1.6 V there (0.889 VDD at tt, VDD at ss) fails at tt alone; the
        sign-off's run of both corners (sim.main_sim) fails for the corner that does."""
        for level, bad in (("(1 - 0.17 / V(VPWR,VGND))", "ss"), ("(1.6 / V(VPWR,VGND))", "tt")):
            netlist = stand_in("high", level, f"corner_{bad}")
            with self.subTest(wrong_at=bad):
                for corner in ("tt", "ss"):
                    ok, broken = verdict(netlist, corner, f"corner_{bad}")
                    self.assertEqual(ok, corner != bad, (corner, broken))
                with self.assertRaisesRegex(CavettaError, rf"\] sim \(ngspice\): {bad}: vector 3 .*end of evaluate, f=1"):
                    sim.main_sim(LIMIT_CELL, dict.fromkeys(sim.CORNERS, netlist))

    def test_garbled_or_missing_stand_in_raises(self):
        garbled = stand_in("high", "0.91", "garbled")
        write_atomic(garbled, garbled.read_text().replace("tanh((V(CLK", "tanh(((V(CLK", 1))   # a parenthesis unclosed
        for netlist in (garbled, damage.scratch("limits") / "no_such.spice"):
            for corner in ("tt", "ss"):
                with self.subTest(netlist=netlist.name, corner=corner):
                    with self.assertRaises(CavettaError) as cm:
                        sim.run_cell(LIMIT_CELL, netlist, corner, wd=damage.scratch("limits", "garbled", corner))
                    self.assertEqual((cm.exception.stage, cm.exception.tool), ("sim", "ngspice"))


if __name__ == "__main__":
    unittest.main()
