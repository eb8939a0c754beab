"""The Liberty's input constraints (R23: setup_rising rise and fall, hold_falling rise), each
the worst case over every deciding vector and every slew of the table:
- the characteriser's reading of its search: the greatest lead over the points, in either
  order; a point that did not answer or found no passing lead, or a nominal CLK->Z that
  was not measured, fails;
- every constraint of the cells of faults.yaml's `constraint_bench`, at both corners, against
  tests/constraint_bench.py: safe at its value at every point, unsafe at one point 10 ps below
  it. Planted on copies of the Liberty (faults.yaml's `constraint_planted`, tt): one input's
  constraint of each kind 3 ps below its value (unsafe) and 12 ps above it (loose) caught
  while the cell's other input passes, 7 ps above passing, the setup edges exchanged caught,
  a missing constraint and a table in place of a scalar refused;
- the rows of ../shared/cases/c-liberty-hold: Z at or below 10 % VDD with the input's edge at
  the Liberty's hold value, on the cells' own tt netlists and on the case's."""
import re
import threading
import unittest

from cavetta import characterise, topology
from cavetta.tools import ROOT, CavettaError
from cavetta.verify import extract
from cavetta.views import liberty
from tests import constraint_bench as cb
from tests import damage

TEXTS = {corner: (ROOT / "lib" / f"{name}.lib").read_text() for corner, name in liberty.LIB_NAMES.items()}
CASE = ROOT.parent / "shared" / "cases" / "c-liberty-hold"
CASE_LOAD_PF = 0.005
_benches, _lock = {}, threading.Lock()


def benches():
    """{(cell, corner): future of its bench on lib/}, run once, each on a job token."""
    with _lock:
        if not _benches:
            with damage.Pool() as pool:
                for cell in damage.cells("constraint_bench"):
                    for corner, text in TEXTS.items():
                        _benches[cell, corner] = pool.submit(cb.bench, text, cell, corner,
                                                             extract.rc_path(cell, corner))
    return _benches


def constr_lines(answers):
    """A log of CONSTR lines: answers [(pin, kind, point, how, lead)]."""
    return "\n".join(f"CONSTR {p} {k} {i} {how} {v:g}" for p, k, i, how, v in answers) + "\n"


def nominal_lines(cell, slews, delay=1e-10):
    vecs = characterise.sensitising_vectors(cell)
    n = len(characterise.nominal_vectors(vecs)) * len(characterise.constraint_slews(slews))
    return "".join(f"CONSTR_NOMINAL dnom{k} {delay:g}\n" for k in range(n))


class CharacteriserReading(unittest.TestCase):
    """characterise.parse_constraints on made-up logs of dmn_nand2_kj (two inputs, one vector
    each: 9 points per input and kind)."""
    CELL = "dmn_nand2_kj"

    def setUp(self):
        self.cell = topology.build(self.CELL)
        self.vectors = characterise.sensitising_vectors(self.cell)
        self.slews = characterise.table_indices()[0]

    def answers(self, pin_kind_values):
        """Every point of every input and kind found at -50 ps, except those given."""
        out = []
        for p in self.cell.inputs:
            for k in characterise.CONSTRAINT_KINDS:
                n = len(characterise.constraint_points(k, self.vectors[p], self.slews))
                given = pin_kind_values.get((p, k), {})
                out += [(p, k, i, *given.get(i, ("found", -50e-12))) for i in range(n)]
        return out

    def parse(self, answers, nominal=True):
        text = (nominal_lines(self.cell, self.slews) if nominal else "") + constr_lines(answers)
        return characterise.parse_constraints(text, self.cell.inputs, self.vectors, self.slews)

    def test_greatest_lead_in_either_order(self):
        for order in ((0, 8), (8, 0)):
            with self.subTest(order=order):
                got = self.parse(self.answers({("A", "hold_rise"): {order[0]: ("found", -20e-12),
                                                                     order[1]: ("found", -80e-12)}}))
                self.assertAlmostEqual(got["A"]["hold_rise"], -20e-12)
                vec, cs, ds = characterise.constraint_points("hold_rise", self.vectors["A"], self.slews)[order[0]]
                self.assertEqual(got["A"]["hold_rise_at"], {"vector": vec, "clk_slew_ns": cs, "input_slew_ns": ds})
                self.assertAlmostEqual(got["B"]["hold_rise"], -50e-12)

    def test_missing_point_fails(self):
        answers = [a for a in self.answers({}) if not (a[0] == "B" and a[1] == "setup_fall" and a[2] == 4)]
        with self.assertRaisesRegex(ValueError, "1 of 9 constraint points did not answer: B setup_fall"):
            self.parse(answers)

    def test_undecided_point_fails(self):
        with self.assertRaisesRegex(ValueError, "no lead within -2..2 ns passes: A setup_rise"):
            self.parse(self.answers({("A", "setup_rise"): {3: ("undecided", 2e-9)}}))

    def test_garbled_answer_fails(self):
        with self.assertRaisesRegex(ValueError, "unreadable constraint answer for B hold_rise"):
            self.parse(self.answers({("B", "hold_rise"): {0: ("maybe", 0.0)}}))

    def test_missing_nominal_fails(self):
        with self.assertRaisesRegex(ValueError, "setup's nominal CLK->Z"):
            self.parse(self.answers({}), nominal=False)

    def test_search_order_changes_no_point(self):
        """Every vector and slew pair is searched once, whatever the order, also on tables of
        one and two slews (a re-simulation's, the corner points')."""
        for slews in (self.slews, [self.slews[0], self.slews[-1]], [self.slews[3]]):
            ends = characterise.constraint_slews(slews)
            self.assertEqual(len(ends), min(len(slews), 3))
            for k in characterise.CONSTRAINT_KINDS:
                with self.subTest(slews=len(slews), kind=k):
                    points = characterise.constraint_points(k, self.vectors["A"], slews)
                    self.assertEqual(sorted((cs, ds) for _, cs, ds in points),
                                     sorted((a, b) for a in ends for b in ends))


class AgainstIndependentBench(unittest.TestCase):
    def test_every_constraint_is_the_worst_case(self):
        """Safe at the Liberty's value at every point of the bench, unsafe at one point 10 ps
        below it (R23)."""
        for (cell, corner), future in benches().items():
            with self.subTest(cell=cell, corner=corner):
                self.assertEqual(future.result().problems(), [])

    def test_bench_searched_each_input_and_kind(self):
        for (cell, corner), future in benches().items():
            with self.subTest(cell=cell, corner=corner):
                r = future.result()
                self.assertEqual(set(r.at_value), {(p, k) for p in r.cell.inputs for k in cb.KINDS})
                vectors, pairs = cb.deciding_vectors(r.cell), cb.slew_pairs(r.cell.slews)
                for (p, k), answers in r.at_value.items():
                    self.assertEqual(len(answers), len(vectors[p]) * len(pairs), (p, k))


def planted_bench(cell, plants, tag):
    """The bench on a copy of the tt Liberty with `plants` {(pin, kind): lead}, on the cell's
    first two inputs and the planted kinds: its problems."""
    text, lib = TEXTS["tt"], cb.read(TEXTS["tt"], cell)
    for (p, k), v in plants.items():
        text = cb.with_value(text, cell, p, k, v)
    only = {(p, k) for p in lib.inputs[:2] for _, k in plants}
    return cb.bench(text, cell, "tt", extract.rc_path(cell, "tt"), tag=tag, only=only).problems()


class PlantedConstraints(unittest.TestCase):
    def each(self, check):
        damage.each(self, "constraint_planted", check)

    def test_value_3ps_low_is_caught(self):
        """The first input's constraint 3 ps below its value: unsafe at some point; the second
        input, unchanged, passes."""
        def check(cell):
            lib = cb.read(TEXTS["tt"], cell)
            p = lib.inputs[0]
            for k in cb.KINDS:
                problems = planted_bench(cell, {(p, k): lib.values[p][k] - 3e-12}, f"low_{k}")
                self.assertTrue(problems and all(f"{cell} {p} {k} " in x and "unsafe at" in x for x in problems),
                                f"{k}: {problems}")
        self.each(check)

    def test_value_12ps_high_is_caught_7ps_passes(self):
        def check(cell):
            lib = cb.read(TEXTS["tt"], cell)
            p = lib.inputs[0]
            for k in cb.KINDS:
                problems = planted_bench(cell, {(p, k): lib.values[p][k] + 12e-12}, f"high_{k}")
                self.assertEqual(problems, [f"{cell} {p} {k} {(lib.values[p][k] + 12e-12) * 1e9:.4f} ns: every point "
                                            f"is safe 10 ps below it (more than R23's tolerance above the worst case)"])
                self.assertEqual(planted_bench(cell, {(p, k): lib.values[p][k] + 7e-12}, f"inside_{k}"), [], k)
        self.each(check)

    def test_setup_edges_exchanged_are_caught(self):
        """The first input's setup_rising rise and fall constraints exchanged, as a writer that
        swapped the two groups would write them."""
        def check(cell):
            lib = cb.read(TEXTS["tt"], cell)
            p = lib.inputs[0]
            v = lib.values[p]
            problems = planted_bench(cell, {(p, "setup_rise"): v["setup_fall"],
                                                  (p, "setup_fall"): v["setup_rise"]}, "swapped")
            self.assertTrue(any(f"{p} setup_rise" in x and "unsafe" in x for x in problems), problems)
            self.assertTrue(any(f"{p} setup_fall" in x and "safe 10 ps below" in x for x in problems), problems)
        self.each(check)

    def test_missing_or_table_constraint_is_refused(self):
        cell = damage.cells("constraint_planted")[0]
        text = TEXTS["tt"]
        c0 = text.index(f'cell ("{cell}")')
        t0 = text.index("timing_type : hold_falling;", c0)
        missing = text[:t0] + "timing_type : hold_falling_removed;" + text[t0 + len("timing_type : hold_falling;"):]
        with self.assertRaisesRegex(ValueError, "0 hold_falling rise_constraint tables"):
            cb.read(missing, cell)
        v0 = text.index("values(", t0)
        table = text[:v0] + 'values("-0.05, -0.04")' + text[text.index(")", v0) + 1:]
        with self.assertRaisesRegex(ValueError, "not one scalar value"):
            cb.read(table, cell)


def case_rows():
    """The rows of the case's table: (cell, pin, other inputs, CLK slew ns, data slew ns)."""
    text = (CASE / "README.md").read_text()
    rows = []
    for line in text.splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) >= 5 and f[0].startswith("dmn_"):
            others = dict((k, int(v)) for k, v in re.findall(r"(\w+)=([01])", f[2]))
            rows.append((f[0], f[1], others, float(f[3].split()[0]), float(f[4].split()[0])))
    return rows


class LibertyHoldCase(unittest.TestCase):
    """../shared/cases/c-liberty-hold: each row's input rises with its 50 % point the Liberty's
    hold value after CLK's falling 50 % point (5 fF on Z, tt): Z stays at or below 10 % VDD."""

    def test_case_rows(self):
        rows = case_rows()
        self.assertEqual(len(rows), 2, "the case's table")
        for cell, pin, others, cs, ds in rows:
            lib = cb.read(TEXTS["tt"], cell)
            vector = tuple((p, 1 if p == pin else others[p]) for p in lib.inputs)
            trial = cb.Trial(pin, "hold_rise", vector, cs, ds, lib.values[pin]["hold_rise"])
            for netlist in (extract.rc_path(cell, "tt"), CASE / f"{cell}.pex.spice"):
                with self.subTest(cell=cell, pin=pin, netlist=netlist.name):
                    answer = cb.session(lib, "tt", netlist, [trial], CASE_LOAD_PF, f"case_{netlist.stem}")[trial]
                    self.assertLessEqual(answer.value, cb.GLITCH * lib.vdd,
                                         f"Z peak {answer.value:.4f} V with the input at the Liberty's hold "
                                         f"{lib.values[pin]['hold_rise'] * 1e9:.4f} ns")

    def test_a_row_past_the_hold_value_is_unsafe(self):
        """The second row 10 ps before the Liberty's value, on the cell's own netlist: Z rises
        above 10 % VDD (the row is the cell's worst point, so the check can fail)."""
        cell, pin, others, cs, ds = case_rows()[1]
        lib = cb.read(TEXTS["tt"], cell)
        vector = tuple((p, 1 if p == pin else others[p]) for p in lib.inputs)
        trial = cb.Trial(pin, "hold_rise", vector, cs, ds, lib.values[pin]["hold_rise"] - 10e-12)
        answer = cb.session(lib, "tt", extract.rc_path(cell, "tt"), [trial], CASE_LOAD_PF, "case_past")[trial]
        self.assertGreater(answer.value, cb.GLITCH * lib.vdd)

    def test_missing_case_netlist_fails(self):
        lib = cb.read(TEXTS["tt"], "dmn_aoi21_kc")
        trial = cb.Trial("A1", "hold_rise", (("A1", 1), ("A2", 1), ("B1", 0)), 0.1225, 0.1225, 0.0)
        with self.assertRaises((CavettaError, OSError, ValueError)):
            cb.session(lib, "tt", CASE / "no_such.pex.spice", [trial], CASE_LOAD_PF, "case_missing")


if __name__ == "__main__":
    unittest.main()
