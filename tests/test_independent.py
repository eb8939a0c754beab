"""The Liberty's Z internal power and Z max_capacitance against tests/independent.py, a bench
written apart from the characteriser (R18, R20, R23), on every cell at every
corner, one ngspice session each. Each check is proven by faults planted on a copy of the
Liberty text: a zero entry, an energy window cut short, entries 11 % off (9 % passes), a
max_capacitance at the table edge, 3 steps above the limit and 3 steps below it."""
import re
import threading
import unittest

from cavetta import topology
from cavetta.tools import ROOT, CavettaError
from cavetta.verify import extract
from cavetta.views import libread, liberty
from tests import damage, independent
from tests.independent import STEP_PF

CELLS = topology.library_data()["cells"]
# lib/ read once: every test sees the same text
TEXTS = {corner: (ROOT / "lib" / f"{name}.lib").read_text() for corner, name in liberty.LIB_NAMES.items()}
CUT_AT = 0.96    # a rise window cut short: it ends when Z reaches this fraction of VDD
_benches, _lock = {}, threading.Lock()


def benches():
    """{(cell, corner): future of its bench on lib/}, run once, each on a job token."""
    with _lock:
        if not _benches:
            with damage.Pool() as pool:
                for cell in CELLS:
                    for corner, text in TEXTS.items():
                        _benches[cell, corner] = pool.submit(independent.bench, text, cell, corner,
                                                             extract.rc_path(cell, corner))
    return _benches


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


if __name__ == "__main__":
    unittest.main()
