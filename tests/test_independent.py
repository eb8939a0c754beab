"""The Liberty against tests/independent.py, a bench written apart from the characteriser
(R18, R20, R23), on every cell at every corner, one ngspice session each: Z's internal
power and max_capacitance, and every other entry type at points that tell the tables' ends,
rise from fall and the axes apart (delays, transitions, pin capacitances, the CLK pin's
internal energies, leakage, area, function, the input arcs' sense). Each check is proven by
faults planted on a copy of the Liberty text: a zero entry, an energy window cut short,
entries 11 % off (9 % passes), a max_capacitance at the table edge, 3 steps above the limit
and 3 steps below it; for the other entries, on faults.yaml's `liberty_entries` cells, each
kind's entry past its tolerance either way and halved (inside it passes), CLK's edges
exchanged, an input arc's sense reversed, a table transposed, a unit changed and the
function changed; an input->Z entry set to its fastest vector's delay where the vectors
differ by more than the tolerance. Also the rows of ../shared/cases/c-liberty-input-arcs."""
import re
import threading
import types
import unittest

from cavetta import topology
from cavetta.tools import BUILD, ROOT, CavettaError
from cavetta.verify import extract
from cavetta.views import libread, liberty
from tests import damage, independent
from tests.independent import STEP_PF

CELLS = topology.library_data()["cells"]
# lib/ read once: every test sees the same text
TEXTS = {corner: (ROOT / "lib" / f"{name}.lib").read_text() for corner, name in liberty.LIB_NAMES.items()}
CUT_AT = 0.96    # a rise window cut short: it ends when Z reaches this fraction of VDD
INPUT_ARCS_CASE = ROOT.parent / "shared" / "cases" / "c-liberty-input-arcs"
DATASHEET_CASE = ROOT.parent / "shared" / "cases" / "c-datasheet-figures"
CASE_AGREEMENT = 0.01    # this bench against the case's, each figure (the same definitions)
_datasheets = {}
_benches, _lock = {}, threading.Lock()


def each_cell_and_corner(store, submit):
    """`store` filled once with {(cell, corner): submit(pool, cell, corner, Liberty text)},
    each a future on a job token."""
    with _lock:
        if not store:
            with damage.Pool() as pool:
                for cell in CELLS:
                    for corner, text in TEXTS.items():
                        store[cell, corner] = submit(pool, cell, corner, text)
    return store


def benches():
    """{(cell, corner): future of its bench on lib/}, run once."""
    return each_cell_and_corner(_benches, lambda pool, cell, corner, text: pool.submit(
        independent.bench, text, cell, corner, extract.rc_path(cell, corner), BUILD / "gds" / f"{cell}.gds"))


def datasheet_benches():
    """{(cell, corner): future of independent.datasheet_bench on the cell's RC netlist}, run once."""
    return each_cell_and_corner(_datasheets, lambda pool, cell, corner, text: pool.submit(
        independent.datasheet_bench, independent.read_cell(text, cell), corner, extract.rc_path(cell, corner), "lib"))


def datasheet_text(cell):
    return (ROOT / "lib" / "datasheets" / f"{cell}.md").read_text()


def with_datasheet_row(text, corner, values):
    """A copy of a datasheet's text with its `corner` row holding `values` ({column: value})."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(f"| {corner} |"))
    row = independent.datasheet_rows(text)[corner] | values
    lines[k] = f"| {corner} | " + " | ".join(f"{row[c]:g}" for c in independent.DATASHEET_HEAD[1:]) + " |"
    return "\n".join(lines) + "\n"


def each(test, check):
    """`check(cell, corner, bench result)` on every cell and corner, each in its subTest."""
    for (cell, corner), future in benches().items():
        with test.subTest(cell=cell, corner=corner):
            check(cell, corner, future.result())


def group_span(text, start):
    """(start, end) of the Liberty group whose header begins at `start`."""
    return start, start + len(libread.group_text(text, start))


def z_span(text, cell):
    c0 = text.index(f'cell ("{cell}")')
    return group_span(text, text.index('pin ("Z")', c0, group_span(text, c0)[1]))


def with_z_power(text, cell, kind, rows):
    """A copy of the Liberty text with Z's `kind` table (rise_power, fall_power) of `cell`
    related to CLK holding `rows`."""
    z0, z1 = z_span(text, cell)
    p0 = next(z0 + m.start() for m in re.finditer(r"internal_power\s*\(", text[z0:z1])
              if 'related_pin : "CLK"' in libread.group_text(text, z0 + m.start()))
    g0, g1 = group_span(text, text.index(f"{kind}(", p0, group_span(text, p0)[1]))
    values = "values(" + ", ".join('"' + ", ".join(f"{v:.6f}" for v in row) + '"' for row in rows) + ");"
    v0 = text.index("values(", g0, g1)
    return text[:v0] + values + text[text.index(";", v0) + 1:]


def with_max_capacitance(text, cell, value):
    a0 = text.index("max_capacitance :", *z_span(text, cell))
    return text[:a0] + f"max_capacitance : {value:.6f};" + text[text.index(";", a0) + 1:]


def agreeing_copy(text, cell, result):
    """A copy whose Z power entries at the largest load are the bench's reference values:
    a Liberty the energy check passes, on which one fault at a time is planted."""
    lib = independent.read_cell(text, cell)
    for kind, rows in (("rise_power", lib.rise_power), ("fall_power", lib.fall_power)):
        rows = rows.copy()
        rows[:, -1] = [result.energy[s][kind.replace("_power", "_pj")] for s in lib.power_slews]
        text = with_z_power(text, cell, kind, rows)
    return text


def with_far_entry(text, cell, kind, value):
    """A copy with Z's `kind` at the largest slew and load (the far corner) set to `value`."""
    rows = getattr(independent.read_cell(text, cell), kind).copy()
    rows[-1, -1] = value
    return with_z_power(text, cell, kind, rows)


def cell_span(text, cell):
    return group_span(text, text.index(f'cell ("{cell}")'))


def pin_span(text, cell, pin):
    c0, c1 = cell_span(text, cell)
    return group_span(text, text.index(f'pin ("{pin}")', c0, c1))


def with_attr(text, span, name, value):
    """A copy with the first `name : ...;` inside `span` set to `value`."""
    a0 = text.index(f"{name} :", *span)
    return text[:a0] + f"{name} : {value:.9g};" + text[text.index(";", a0) + 1:]


def table_span(text, cell, key):
    """(start, end) of the table group that holds entry `key` (an arc's or the CLK pin's power)."""
    if key[0] == "clk_power":
        p0, p1 = pin_span(text, cell, "CLK")
        return group_span(text, text.index(f"{key[1]}(", p0, p1))
    _, related, kind, table = key[:4]
    z0, z1 = pin_span(text, cell, "Z")
    for m in re.finditer(r"timing\s*\(\)", text[z0:z1]):
        g0, g1 = group_span(text, z0 + m.start())
        body = text[g0:g1]
        if f'related_pin : "{related}";' in body and f"timing_type : {kind};" in body:
            return group_span(text, text.index(f"{table}(", g0, g1))
    raise KeyError(key)


def with_rows(text, span, rows):
    values = "values(" + ", \\\n".join('"' + ", ".join(f"{v:.6f}" for v in row) + '"' for row in rows) + ");"
    v0 = text.index("values(", *span)
    return text[:v0] + values + text[text.index(";", v0) + 1:]


def with_entry(text, cell, key, value):
    """A copy of the Liberty text with entry `key` (independent.measured_entries' keys) of
    `cell` set to `value` (SI units), in the Liberty's own units and table order."""
    lib = libread.Library(text)
    units = independent.liberty_units(independent.library_head(text))
    if key[0] == "area":
        return with_attr(text, cell_span(text, cell), "area", value * 1e12)
    if key[0] == "cell_leakage_power":
        return with_attr(text, cell_span(text, cell), "cell_leakage_power", value / units["leak"])
    if key[0] == "capacitance":
        return with_attr(text, pin_span(text, cell, key[1]), "capacitance", value / units["cap"])
    span = table_span(text, cell, key)
    group = libread.parse(text[span[0]:span[1]]).groups[0]
    rows = independent.table_rows(group).tolist()
    variables = [lib.templates[group.name].attrs[f"variable_{k}"] for k in (1, 2)
                 if f"variable_{k}" in lib.templates[group.name].attrs]
    at = {v: key[-2] if key[0] == "arc" else key[2] for v in libread.SLEW_VARS}
    at |= {v: key[-1] for v in libread.LOAD_VARS}
    index = [independent.table_index(lib, group, k + 1).index(at[v]) for k, v in enumerate(variables)]
    i, j = index if len(index) == 2 else (0, index[0])
    rows[i][j] = value / (units["energy"] if key[0] == "clk_power" else units["time"])
    return with_rows(text, span, rows)


def entry_kind(key):
    return key[3] if key[0] == "arc" else key[1] if key[0] == "clk_power" else key[0]


def agreeing_entries(text, cell, result):
    """A copy whose simulated entries are the bench's values: the entry check passes on it,
    and one fault at a time is planted on it."""
    for key, value in result.entries.items():
        text = with_entry(text, cell, key, value)
    return text


class ZInternalPower(unittest.TestCase):
    def test_every_entry_positive(self):
        for corner, text in TEXTS.items():
            for cell in CELLS:
                with self.subTest(cell=cell, corner=corner):
                    self.assertEqual(independent.positive_problems(independent.read_cell(text, cell)), [])

    def test_zero_entry_is_caught(self):
        for corner, text in TEXTS.items():
            for cell in CELLS:
                with self.subTest(cell=cell, corner=corner):
                    planted = independent.read_cell(with_far_entry(text, cell, "rise_power", 0.0), cell)
                    i, j = (n - 1 for n in planted.rise_power.shape)
                    problems = independent.positive_problems(planted)
                    self.assertIn(f"rise_power[{i}][{j}] = 0 pJ", " ".join(problems))

    def test_entries_match_settled_simulation(self):
        """Every slew at the largest table load (the far corner among them), within 10 %."""
        each(self, lambda cell, corner, r: self.assertEqual(independent.energy_problems(r.cell, r.energy), []))

    def test_window_cut_short_is_caught(self):
        """A rise window ending when Z reaches 96 % of VDD: the bench's own settling guard
        refuses it, and its energy in the Liberty fails the comparison."""
        def check(cell, corner, r):
            s = r.cell.power_slews[-1]
            w = next(w for w in r.windows if w["kind"] == "clk_rise" and w["slew"] == s)
            cut = independent.crossing(r.wave.t, r.wave.z, CUT_AT * r.cell.vdd, True, w["start"])
            windows = [dict(x, end=cut) if x is w else x for x in r.windows]
            with self.assertRaisesRegex(CavettaError, "not settled"):
                independent.reference_energies(r.cell, r.wave, windows, r.energy_load)
            energy = r.wave.energy(r.cell, w, cut)[0] - r.energy_load * 1e-12 * r.cell.vdd ** 2 * 1e12
            text = agreeing_copy(TEXTS[corner], cell, r)
            planted = independent.read_cell(with_far_entry(text, cell, "rise_power", energy), cell)
            self.assertEqual(len(independent.energy_problems(planted, r.energy)), 1, f"cut-short energy {energy:.5f} pJ")
        each(self, check)

    def test_entry_eleven_percent_off_is_caught_nine_passes(self):
        def check(cell, corner, r):
            text = agreeing_copy(TEXTS[corner], cell, r)
            self.assertEqual(independent.energy_problems(independent.read_cell(text, cell), r.energy), [])
            far = r.energy[r.cell.power_slews[-1]]
            for kind in ("rise_power", "fall_power"):
                ref = far[kind.replace("_power", "_pj")]
                for factor, caught in ((1.11, 1), (0.89, 1), (1.09, 0), (0.91, 0)):
                    planted = independent.read_cell(with_far_entry(text, cell, kind, ref * factor), cell)
                    self.assertEqual(len(independent.energy_problems(planted, r.energy)), caught, f"{kind} x {factor}")
        each(self, check)


class ZMaxCapacitance(unittest.TestCase):
    def test_limit_measured_on_both_sides(self):
        """The bench's limit is a simulated load within max_transition with the next step
        simulated above it (the search's bracket, not its assumption)."""
        def check(cell, corner, r):
            self.assertFalse(r.beyond_search, f"limit beyond the search, at least {r.limit_pf} pF")
            worst_at, worst_above = r.probes[r.limit_pf][0], r.probes[round(r.limit_pf + STEP_PF, 6)][0]
            self.assertLessEqual(worst_at, r.cell.max_transition)
            self.assertGreater(worst_above, r.cell.max_transition)
        each(self, check)

    def test_liberty_limit_agrees_with_simulation(self):
        """R18: at max_capacitance every transition at every table slew within max_transition,
        and the worst above it 2 steps higher."""
        each(self, lambda cell, corner, r: self.assertEqual(
            independent.limit_problems(r.cell, r.cell.max_capacitance, r), []))

    def test_max_capacitance_past_limit_is_caught(self):
        """At the table edge and 3 steps above the limit: caught; 3 steps below: caught (not
        the largest); the limit and one step below it pass."""
        def check(cell, corner, r):
            text = TEXTS[corner]
            edge = r.cell.power_loads[-1]
            self.assertGreater(edge, r.limit_pf + STEP_PF, "the table edge is no fault here")
            for value, caught in ((edge, True), (r.limit_pf + 3 * STEP_PF, True), (r.limit_pf - 3 * STEP_PF, True),
                                  (r.limit_pf, False), (r.limit_pf - STEP_PF, False)):
                planted = independent.read_cell(with_max_capacitance(text, cell, value), cell)
                problems = independent.limit_problems(planted, planted.max_capacitance, r)
                self.assertEqual(bool(problems), caught, f"max_capacitance {value:g} pF: {problems}")
        each(self, check)


class ZMaxCapacitanceBoundary(unittest.TestCase):
    def test_one_step_above_within_the_resolution(self):
        """A Liberty value one step above the bench's limit: passes where the worst transition
        there is over max_transition by the benches' resolution or less, fails just past it;
        two steps above fails whatever the probe."""
        cell = type("Cell", (), {"name": "c", "max_transition": 1.5})
        limit, res = 0.197, independent.TRANSITION_RESOLUTION_NS
        window = {"kind": "in_rise", "slew": 1.5}
        for over, caught in ((res, False), (res + 1e-6, True), (0.0005, True)):
            for above in (1, 2):
                m = round(limit + above * STEP_PF, 6)
                r = types.SimpleNamespace(limit_pf=limit, beyond_search=False,
                                          probes={limit: (1.4999, window), m: (1.5 + over, window)})
                with self.subTest(over=over, above=above):
                    self.assertEqual(bool(independent.limit_problems(cell, m, r)), caught or above == 2)


class LibertyEntries(unittest.TestCase):
    """Every other entry type against the bench (independent.entry_problems)."""

    def test_entries_match_independent_simulation(self):
        each(self, lambda cell, corner, r: self.assertEqual(independent.entry_problems(TEXTS[corner], cell, r), []))

    def test_clk_arcs_take_the_slowest_vector(self):
        """The vector of the CLK arcs is the one with the largest rank delay, on every cell;
        on the cells whose vectors' delays differ, not the one with the least."""
        def check(cell, corner, r):
            vectors = independent.evaluating_vectors(r.cell)
            delays = r.rank_delays
            self.assertEqual(len(delays), len(vectors))
            self.assertEqual(r.vector, vectors[delays.index(max(delays))])
            if max(delays) > min(delays):
                self.assertNotEqual(r.vector, vectors[delays.index(min(delays))])
        each(self, check)

    def test_every_entry_kind_is_measured(self):
        """Each cell and corner: every arc's delay and transition at the first and last slew of
        the first load and at the last load, every pin's capacitance, CLK's rise and fall power
        at both slews, leakage and area."""
        def check(cell, corner, r):
            lib = independent.read_cell(TEXTS[corner], cell)
            kinds = {(k[0], k[1] if len(k) > 1 else None, k[3] if k[0] == "arc" else None) for k in r.entries}
            arcs = {("arc", "CLK", t) for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            arcs |= {("arc", p, t) for p in lib.inputs for t in ("cell_rise", "rise_transition")}
            pins = {("capacitance", p, None) for p in ["CLK", *lib.inputs]}
            power = {("clk_power", t, None) for t in ("rise_power", "fall_power")}
            self.assertEqual(kinds, arcs | pins | power | {("area", None, None), ("cell_leakage_power", None, None)})
            for p in ["CLK", *lib.inputs]:
                points = {(k[4], k[5]) for k in r.entries if k[0] == "arc" and k[1] == p}
                self.assertLessEqual({(lib.slews[0], lib.loads[0]), (lib.slews[-1], lib.loads[0]),
                                      (lib.slews[0], lib.loads[-1])}, points, p)
            vectors = independent.deciding_vectors(lib)
            for key, values in r.measured.items():
                if key[0] == "arc" and key[1] != "CLK":
                    self.assertEqual([v for v, _ in values], vectors[key[1]], key)
                elif key[0] == "arc" and key[5] == lib.loads[0]:
                    self.assertEqual([v for v, _ in values], independent.evaluating_vectors(lib), key)
        each(self, check)

    def test_worst_entry_is_the_largest_in_either_order(self):
        slow, fast = {"A": 1, "B": 0}, {"A": 1, "B": 1}
        key = ("arc", "A", "combinational", "cell_rise", 0.01, 0.0)
        for values in ([(slow, 2.0e-10), (fast, 1.0e-10)], [(fast, 1.0e-10), (slow, 2.0e-10)]):
            self.assertEqual(independent.worst_entries({key: values}), {key: 2.0e-10})

    def test_an_input_arc_of_a_faster_vector_is_caught(self):
        """Each cell and corner whose vectors' rise delays (an input's, or CLK's at the first
        load) at a table point differ by more than the tolerance: the Liberty entry set to the
        fastest vector's delay is caught (that entry alone), the slowest's passes."""
        planted = 0
        for (cell, corner), future in benches().items():
            r = future.result()
            spread = {key: values for key, values in r.measured.items() if key[0] == "arc" and key[3] == "cell_rise"
                      and min(v for _, v in values) < (1 - independent.TOLERANCE["cell_rise"]) * r.entries[key]}
            if not spread:
                continue
            key = max(spread, key=lambda k: r.entries[k] / min(v for _, v in spread[k]))
            text = agreeing_entries(TEXTS[corner], cell, r)
            for value, caught in ((min(v for _, v in spread[key]), True), (r.entries[key], False)):
                with self.subTest(cell=cell, corner=corner, entry=key, value=value):
                    problems = independent.entry_problems(with_entry(text, cell, key, value), cell, r)
                    self.assertEqual(len(problems), int(caught), problems)
            planted += 1
        self.assertGreater(planted, 0, "no cell whose input vectors differ by more than the tolerance")

    def planted_cells(self):
        return {c: benches()[c, "tt"].result() for c in damage.cells("liberty_entries")}

    def test_each_kind_past_its_tolerance_is_caught(self):
        """On a copy agreeing with the bench, one entry of each kind at a time: 1.2 x its
        tolerance above and below and halved is caught (that entry alone), 0.8 x passes."""
        for cell, r in self.planted_cells().items():
            text = agreeing_entries(TEXTS["tt"], cell, r)
            self.assertEqual(independent.entry_problems(text, cell, r), [], cell)
            firsts = {}
            for key in r.entries:
                firsts.setdefault(entry_kind(key), key)
            for kind, key in firsts.items():
                tol, ref = independent.TOLERANCE[kind], r.entries[key]
                for factor, caught in ((1 + 1.2 * tol, True), (1 - 1.2 * tol, True), (0.5, True),
                                       (1 + 0.8 * tol, False), (1 - 0.8 * tol, False)):
                    with self.subTest(cell=cell, entry=key, factor=factor):
                        problems = independent.entry_problems(with_entry(text, cell, key, ref * factor), cell, r)
                        self.assertEqual(len(problems), int(caught), problems)
                        if caught:
                            self.assertIn(str(key), problems[0])

    def test_exchanged_edges_sense_axes_and_units_are_caught(self):
        for cell, r in self.planted_cells().items():
            text = TEXTS["tt"]
            z0, z1 = pin_span(text, cell, "Z")
            c0, c1 = pin_span(text, cell, "CLK")
            pin = independent.read_cell(text, cell).inputs[0]
            rising = table_span(text, cell, ("arc", "CLK", "rising_edge", "cell_rise"))
            rows = independent.table_rows(libread.parse(text[rising[0]:rising[1]]).groups[0])
            planted = {
                # CLK's arcs: the rising and falling edges' timing types exchanged
                "clk_edges": text[:z0] + text[z0:z1].replace("timing_type : rising_edge", "timing_type : @")
                .replace("timing_type : falling_edge", "timing_type : rising_edge")
                .replace("timing_type : @", "timing_type : falling_edge") + text[z1:],
                # the CLK pin's rise_power and fall_power exchanged
                "clk_power": text[:c0] + text[c0:c1].replace("rise_power(", "@(").replace("fall_power(", "rise_power(")
                .replace("@(", "fall_power(") + text[c1:],
                "sense": text[:z0] + re.sub(rf'(related_pin : "{pin}";\s*timing_sense : )positive_unate',
                                            r"\1negative_unate", text[z0:z1]) + text[z1:],
                "transposed": with_rows(text, rising, rows.T.tolist()),
                "leakage_unit": text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'),
            }
            for name, bad in planted.items():
                with self.subTest(cell=cell, fault=name):
                    self.assertNotEqual(bad, text)
                    self.assertTrue(independent.entry_problems(bad, cell, r), name)

    def test_changed_function_is_caught(self):
        """A nor2's function written as CLK & A: Z rises on a vector the Liberty says is false
        (B alone), and A's rise with B high (a vector where the Liberty says A alone decides
        Z) leaves Z where it was; a nand2's written as a nor2's: Z does not rise where it
        says true."""
        nor = "dmn_nor2_kj"
        text = TEXTS["tt"].replace('function : "(CLK & (A | B))";', 'function : "(CLK & A)";', 1)
        self.assertNotEqual(text, TEXTS["tt"])
        r = independent.bench(text, nor, "tt", extract.rc_path(nor, "tt"), BUILD / "gds" / f"{nor}.gds", tag="function")
        problems = independent.entry_problems(text, nor, r)
        self.assertTrue(any("where the function is false" in p for p in problems), problems)
        self.assertTrue(any("A->Z with {'A': 1, 'B': 1} at slew" in p and "did not rise" in p for p in problems), problems)
        nand = "dmn_nand2_kj"
        text = TEXTS["tt"].replace('function : "(CLK & (A & B))";', 'function : "(CLK & (A | B))";', 1)
        self.assertNotEqual(text, TEXTS["tt"])
        with self.assertRaisesRegex(CavettaError, "did not rise"):
            independent.bench(text, nand, "tt", extract.rc_path(nand, "tt"), BUILD / "gds" / f"{nand}.gds",
                              tag="function")

    def test_missing_table_and_garbled_unit_fail(self):
        cell = damage.cells("liberty_entries")[0]
        r = self.planted_cells()[cell]
        text = TEXTS["tt"]
        span = table_span(text, cell, ("arc", "CLK", "falling_edge", "cell_fall"))
        problems = independent.entry_problems(text[:span[0]] + text[span[1]:], cell, r)
        self.assertTrue(any("not in the Liberty" in p and "cell_fall" in p for p in problems), problems)
        with self.assertRaises(ValueError):
            independent.entry_problems(text.replace('time_unit : "1ns";', 'time_unit : "1 light-year";'), cell, r)


RISE, FALL = independent.DATASHEET_HEAD[2:4]


class Datasheets(unittest.TestCase):
    """lib/datasheets/<cell>.md (R23): each figure of each corner row against
    independent.datasheet_bench on the cell's RC netlist of the corner (R20's tolerances);
    planted on copies of the text: the rise and fall exchanged, each figure doubled and
    halved, the fastest vector's rise or fall in place of the slowest; a table without its
    head or with a value that does not read; and the rows of ../shared/cases/c-datasheet-figures."""

    def test_figures_match_independent_bench(self):
        for (cell, corner), future in datasheet_benches().items():
            with self.subTest(cell=cell, corner=corner):
                self.assertEqual(independent.datasheet_problems(datasheet_text(cell), corner, future.result()), [])

    def test_slowest_vector_in_either_order(self):
        """The rise and fall figures are the largest of the vectors' (a planted bench result
        in both orders)."""
        slow, fast = {"A": 1, "B": 0}, {"A": 1, "B": 1}
        for order in ([(slow, 120.0), (fast, 100.0)], [(fast, 100.0), (slow, 120.0)]):
            self.assertEqual(independent.worst_entries({RISE: order}), {RISE: 120.0})

    def test_planted_datasheets_are_caught(self):
        """On every cell and corner: each figure doubled or halved is caught (that figure
        alone); the rise and fall exchanged where they differ by more than twice the
        tolerance; the fastest vector's rise or fall where the vectors differ by more than it."""
        vectors_apart = 0
        for (cell, corner), future in datasheet_benches().items():
            bench, text = future.result(), datasheet_text(cell)
            agreeing = with_datasheet_row(text, corner, bench.figures)
            self.assertEqual(independent.datasheet_problems(agreeing, corner, bench), [])
            for column, ref in bench.figures.items():
                for factor in (2.0, 0.5):
                    with self.subTest(cell=cell, corner=corner, column=column, factor=factor):
                        problems = independent.datasheet_problems(with_datasheet_row(agreeing, corner, {column: ref * factor}),
                                                                  corner, bench)
                        self.assertEqual(len(problems), 1, problems)
                        self.assertIn(column, problems[0])
            rise, fall = bench.figures[RISE], bench.figures[FALL]
            if abs(rise - fall) > 2 * independent.DATASHEET_TOLERANCE[RISE] * max(rise, fall):
                with self.subTest(cell=cell, corner=corner, fault="rise and fall exchanged"):
                    self.assertTrue(independent.datasheet_problems(
                        with_datasheet_row(agreeing, corner, {RISE: fall, FALL: rise}), corner, bench))
            for column in (RISE, FALL):
                fastest = min(v for _, v in bench.measured[column])
                if fastest < (1 - independent.DATASHEET_TOLERANCE[column]) * bench.figures[column]:
                    vectors_apart += 1
                    with self.subTest(cell=cell, corner=corner, fault=f"fastest vector's {column}"):
                        self.assertTrue(independent.datasheet_problems(
                            with_datasheet_row(agreeing, corner, {column: fastest}), corner, bench))
        self.assertGreater(vectors_apart, 0, "no cell whose vectors differ by more than the tolerance")

    def test_missing_head_or_garbled_value_fails(self):
        cell, corner = "dmn_nand2_kj", "tt"
        bench = datasheet_benches()[cell, corner].result()
        text = datasheet_text(cell)
        for bad in (text.replace("| corner |", "| corners |", 1), text.replace(RISE, "CLK->Z rise (ps)", 1),
                    re.sub(r"^\| tt \| [\d.]+", "| tt | n/a", text, flags=re.M)):
            with self.subTest(bad=bad[:0]):
                self.assertNotEqual(bad, text)
                with self.assertRaises(ValueError):
                    independent.datasheet_problems(bad, corner, bench)

    def test_slice_report_states_the_datasheets(self):
        """reports/slice.md's CLK cap, CLK->Z rise and energy (tt/ss) of every cell are its
        datasheet's figures, so that the check above holds for them too."""
        seen = set()
        for line in (ROOT / "reports" / "slice.md").read_text().splitlines():
            f = [x.strip() for x in line.strip().strip("|").split("|")]
            if not f[0].startswith("dmn_"):
                continue
            seen.add(f[0])
            rows = independent.datasheet_rows(datasheet_text(f[0]))
            for k, column in ((4, "CLK cap (fF)"), (5, RISE), (6, independent.DATASHEET_HEAD[4])):
                with self.subTest(cell=f[0], column=column):
                    self.assertEqual(tuple(map(float, f[k].split("/"))), (rows["tt"][column], rows["ss"][column]))
        self.assertEqual(seen, set(CELLS))

    def test_case_rows(self):
        """Each row: the committed datasheet within R20's tolerance of this bench, and this
        bench within CASE_AGREEMENT of the case's own figures."""
        rows = datasheet_case_rows()
        self.assertEqual(len(rows), 11, "the case's table, figure by figure")
        for cell, corner, column, datasheet, case_bench in rows:
            bench = datasheet_benches()[cell, corner].result()
            with self.subTest(cell=cell, corner=corner, column=column):
                self.assertEqual([p for p in independent.datasheet_problems(datasheet_text(cell), corner, bench)
                                  if column in p], [])
                self.assertLessEqual(abs(bench.figures[column] - case_bench), CASE_AGREEMENT * case_bench,
                                     f"this bench {bench.figures[column]:.4g}, the case's {case_bench:g}")


def datasheet_case_rows():
    """The figures of ../shared/cases/c-datasheet-figures's table: (cell, corner, datasheet
    column, the committed datasheet's figure then, the case bench's figure)."""
    names = {"CLK cap": "CLK cap (fF)", "CLK->Z rise": RISE, "rise": RISE, "CLK->Z fall": FALL, "fall": FALL,
             "energy": independent.DATASHEET_HEAD[4], "leakage": independent.DATASHEET_HEAD[5]}
    number = lambda text: float(re.match(r"\s*([-\d.]+)", text).group(1))
    rows = []
    for line in (DATASHEET_CASE / "README.md").read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) >= 5 and f[0].startswith("dmn_"):
            for name, ds, bench in zip(*(x.split(" / ") for x in f[2:5])):
                rows.append((f[0], f[1], names[name.strip()], number(ds), number(bench)))
    return rows


def input_arc_rows():
    """The rows of ../shared/cases/c-liberty-input-arcs's table: (cell, corner, input, slew
    ns, load pF)."""
    rows = []
    for line in (INPUT_ARCS_CASE / "README.md").read_text().splitlines():
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(f) >= 5 and f[0].startswith("dmn_"):
            rows.append((f[0], f[1], f[2], float(f[3]), float(f[4])))
    return rows


def liberty_input_delay(corner, cell, pin, slew, load):
    """The Liberty's pin->Z cell_rise at (slew ns, load pF), interpolated, in s."""
    text = TEXTS[corner]
    span = table_span(text, cell, ("arc", pin, "combinational", "cell_rise"))
    lib = libread.Library(text)
    units = independent.liberty_units(independent.library_head(text))
    return lib.lookup(libread.parse(text[span[0]:span[1]]).groups[0], slew, load) * units["time"]


def below_slowest(value, delays):
    """Whether a table entry `value` (s) is below the slowest of `delays` ([(levels, s)]) by
    more than R20's tolerance: a timer that applies it to the slowest vector is optimistic."""
    return value < (1 - independent.TOLERANCE["cell_rise"]) * max(d for _, d in delays)


class InputArcsCase(unittest.TestCase):
    """../shared/cases/c-liberty-input-arcs: at each row's point the input->Z cell_rise of
    lib/ is at least the slowest vector's delay, less R20's 5 %, every vector measured by
    `independent.input_arc_delays` on the cell's own RC netlist of the corner, and at tt on
    the case's second extraction of the cell where it has one."""

    def test_case_rows(self):
        rows = input_arc_rows()
        self.assertEqual(len(rows), 5, "the case's table")
        for cell, corner, pin, slew, load in rows:
            lib_cell = independent.read_cell(TEXTS[corner], cell)
            netlists = [extract.rc_path(cell, corner)]
            if corner == "tt" and (INPUT_ARCS_CASE / f"{cell}.pex.spice").is_file():
                netlists.append(INPUT_ARCS_CASE / f"{cell}.pex.spice")
            value = liberty_input_delay(corner, cell, pin, slew, load)
            for netlist in netlists:
                with self.subTest(cell=cell, corner=corner, pin=pin, slew=slew, load=load, netlist=netlist.name):
                    delays = independent.input_arc_delays(lib_cell, corner, netlist, pin, slew, load,
                                                          f"case_{netlist.stem}_{pin}_{slew}_{load}")
                    self.assertEqual([v for v, _ in delays], independent.deciding_vectors(lib_cell)[pin])
                    self.assertFalse(below_slowest(value, delays), f"Liberty {value * 1e12:.1f} ps; "
                                     + ", ".join(f"{v}: {d * 1e12:.1f} ps" for v, d in delays))
                    if netlist.name.endswith(".pex.spice"):
                        continue
                    # the row tells the vectors apart: the first vector's delay in the Liberty is caught
                    self.assertTrue(below_slowest(delays[0][1], delays), delays)

    def test_missing_case_netlist_fails(self):
        lib_cell = independent.read_cell(TEXTS["tt"], "dmn_aoi21_kj")
        with self.assertRaises((CavettaError, OSError, ValueError)):
            independent.input_arc_delays(lib_cell, "tt", INPUT_ARCS_CASE / "no_such.pex.spice", "B1", 0.01, 0.0,
                                         "case_missing")


if __name__ == "__main__":
    unittest.main()
