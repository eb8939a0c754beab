"""The committed Verilog models (lib/cavetta.v) hold Z low in precharge and evaluate
monotonically (R7), with inputs that rise and fall during evaluate and precharge: step
sequences generated for every cell from its function, and the step tables of
cases/c-verilog-evaluate. The expected Z comes from R7's words alone; each term of that
verdict is proven by a planted model, and a check that cannot run fails (R21)."""
import re
import unittest

from cavetta import topology, verilog
from cavetta.tools import ROOT, CavettaError
from tests import damage

CELLS = topology.library_data()["cells"]
MODELS = ROOT / "lib" / "cavetta.v"
CASES = ROOT.parent / "shared" / "cases" / "c-verilog-evaluate"
# the case README's steps per table, and the steps a model that follows f in evaluate misses
CASE_STEPS = {"dmn_nand2_kj": 28, "dmn_nor2_kc": 28, "dmn_oai21_kj": 88, "dmn_aoi22_kc": 304}
FOLLOWS_F_MISSES = {"dmn_nand2_kj": 3, "dmn_nor2_kc": 3, "dmn_oai21_kj": 25, "dmn_aoi22_kc": 117}
BLOCK = re.compile(r"(?<=    initial Z = 1'b0;\n).*?(?=endmodule\n)", re.S)   # a model's always block
# Deliberate test bugs: each replaces the always block of every module in a copy of
# lib/cavetta.v's text, never the product, and breaks one term of the verdict.
PLANTED = {
    "follows_f_in_evaluate": "    // deliberate test bug: Z follows f while CLK is 1, so it falls when f falls\n"
                             "    always @(*) if (!CLK) Z <= 1'b0; else Z <= f;\n",
    "holds_in_precharge": "    // deliberate test bug: Z keeps its value while CLK is 0\n"
                          "    always @(*) if (!CLK) Z <= Z; else if (f) Z <= 1'b1;\n",
    "follows_f_in_precharge": "    // deliberate test bug: Z is f while CLK is 0\n"
                              "    always @(*) if (!CLK) Z <= f; else if (f) Z <= 1'b1;\n",
    "rises_with_clk": "    // deliberate test bug: Z rises with CLK whatever f\n"
                      "    always @(*) if (!CLK) Z <= 1'b0; else Z <= 1'b1;\n",
    "samples_f_on_clk_only": "    // deliberate test bug: f is read only when CLK changes,\n"
                             "    // so Z misses f rising in evaluate\n"
                             "    always @(CLK) if (!CLK) Z <= 1'b0; else if (f) Z <= 1'b1;\n",
    "reads_f_before_it_settles": "    // deliberate test bug: the always block without `else Z <= Z`, so a 1 set\n"
                                 "    // from f as CLK rises in the time step the inputs change, before f\n"
                                 "    // has followed them, is kept\n"
                                 "    always @(*) if (!CLK) Z <= 1'b0; else if (f) Z <= 1'b1;\n",
    "rises_late": "    // deliberate test bug: Z rises 1.5 ns after f is 1, past the step's 1 ns\n"
                  "    always @(*) if (!CLK) Z <= 1'b0; else if (f) Z <= #1.5 1'b1;\n",
}


def vector(cell, x):
    """Input vector number `x`, the first input its most significant bit."""
    n = len(cell.inputs)
    return {p: (x >> (n - 1 - j)) & 1 for j, p in enumerate(cell.inputs)}


def gray(i):
    return i ^ (i >> 1)


def sequence(name):
    """Steps [(CLK, {input: value})] of `name`: a precharge through every vector; an evaluate
    through the vectors where f is 0; for every start vector s, a precharge through every
    vector and an evaluate through every vector from s, in Gray order (one input changes a
    step); then for every two vectors p, s of unequal f, a precharge with p and an evaluate
    with s, so that CLK rises and falls in the step the inputs change."""
    cell = topology.build(name)
    n = 1 << len(cell.inputs)
    vecs = [vector(cell, x) for x in range(n)]
    f = [topology.function_value(cell, v) for v in vecs]
    steps = [(0, vecs[gray(i)]) for i in range(n)]
    steps += [(1, vecs[gray(i)]) for i in range(n) if not f[gray(i)]]
    last = gray(n - 1)
    for s in range(n):
        steps += [(0, vecs[last ^ gray(i)]) for i in range(n)]
        steps += [(1, vecs[s ^ gray(i)]) for i in range(n)]
        last = s ^ gray(n - 1)
    for p in range(n):
        steps += [step for s in range(n) if f[p] != f[s] for step in ((0, vecs[p]), (1, vecs[s]))]
    return steps


def expected(name, steps):
    """Z after each step by R7's words: 0 while CLK is 0; while CLK is 1, 1 from the first step
    where f is 1 to the end of that evaluate."""
    cell, z, out = topology.build(name), 0, []
    for clk, v in steps:
        z = int(bool(clk) and (z == 1 or topology.function_value(cell, v)))
        out.append(z)
    return out


def read_case(path, name):
    """The steps of a case file and the Z each expects. The header names CLK, the cell's
    inputs and Z; a line with another number of fields or a value not 0 or 1 raises ValueError."""
    columns = ["CLK", *topology.build(name).inputs, "Z"]
    lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    headers = [l[1:] for l in lines if l[0] == "#" and l[1:2] == ["CLK"]]
    if headers != [columns]:
        raise ValueError(f"{path.name}: header {headers}, not one '# {' '.join(columns)}'")
    steps, want = [], []
    for fields in (l for l in lines if not l[0].startswith("#")):
        if len(fields) != len(columns) or any(f not in ("0", "1") for f in fields):
            raise ValueError(f"{path.name}: line {' '.join(fields)!r} is not {len(columns)} values of 0 or 1")
        values = dict(zip(columns, map(int, fields)))
        steps.append((values.pop("CLK"), {p: values[p] for p in columns[1:-1]}))
        want.append(values["Z"])
    if not steps:
        raise ValueError(f"{path.name}: no steps")
    return steps, want


def case_runs(folder=CASES):
    """[(cell, steps)] and [expected Z] of the four case files."""
    read = [read_case(folder / f"{c}.txt", c) for c in CASE_STEPS]
    return [(c, steps) for c, (steps, _) in zip(CASE_STEPS, read)], [want for _, want in read]


def misses(runs, wants, got):
    """The number of steps of each run whose Z is not the expected one."""
    return [sum(g != str(w) for g, w in zip(z, want)) for want, z in zip(wants, got)]


def planted(kind):
    text, n = BLOCK.subn(PLANTED[kind], MODELS.read_text())
    assert n == len(CELLS), f"{n} always blocks patched, not one per cell"
    return text


class Generated(unittest.TestCase):
    def test_sequences_move_f_both_ways_in_evaluate_and_precharge(self):
        """Each cell's sequence has f rising and falling from one step to the next while CLK
        stays 1 and in the step CLK rises, and f at 1 and at 0 while CLK is 0 after an evaluate
        that ended with Z at 1."""
        for name in CELLS:
            cell, steps = topology.build(name), sequence(name)
            f = [topology.function_value(cell, v) for _, v in steps]
            z = expected(name, steps)
            seen, high = set(), False
            for k, (clk, v) in enumerate(steps):
                if clk and k and steps[k - 1][0]:
                    seen.add(("evaluate", f[k - 1], f[k]))
                if clk and k and not steps[k - 1][0] and steps[k - 1][1] != v:
                    seen.add(("rise", f[k - 1], f[k]))
                if clk:
                    high = z[k] == 1
                elif high:
                    seen.add(("precharge", f[k]))
            with self.subTest(cell=name):
                self.assertLessEqual({("evaluate", False, True), ("evaluate", True, False), ("rise", False, True),
                                      ("rise", True, False), ("precharge", True), ("precharge", False)}, seen)

    def test_expectation_agrees_with_the_case_tables(self):
        runs, wants = case_runs()
        for (name, steps), want in zip(runs, wants):
            self.assertEqual(expected(name, steps), want, name)


class CommittedModels(unittest.TestCase):
    """lib/cavetta.v, and each planted copy, in one Icarus run: the case tables and the
    generated sequences of every cell."""

    @classmethod
    def setUpClass(cls):
        cases, cls.case_wants = case_runs()
        cls.runs = cases + [(c, sequence(c)) for c in CELLS]
        cls.wants = cls.case_wants + [expected(c, steps) for c, steps in cls.runs[len(cases):]]
        cls.ncases = len(cases)

    def simulate(self, text, folder):
        """{case cell: steps that disagree}, {cell: steps of its generated sequence that disagree}."""
        found = misses(self.runs, self.wants, verilog.run_steps(text, self.runs, damage.scratch("verilog", folder)))
        names = [c for c, _ in self.runs]
        return dict(zip(names[:self.ncases], found)), dict(zip(names[self.ncases:], found[self.ncases:]))

    def test_case_tables_have_their_steps(self):
        self.assertEqual({c: len(steps) for c, steps in self.runs[:self.ncases]}, CASE_STEPS)

    def test_every_step_agrees(self):
        cases, generated = self.simulate(MODELS.read_text(), "committed")
        self.assertEqual(cases, dict.fromkeys(CASE_STEPS, 0))
        self.assertEqual(generated, dict.fromkeys(CELLS, 0))

    def caught(self, kind):
        """The planted model disagrees on every cell's generated sequence; its misses per case table."""
        cases, generated = self.simulate(planted(kind), kind)
        self.assertEqual([c for c, n in generated.items() if n == 0], [], f"{kind} passes on these cells")
        return cases

    def test_follows_f_in_evaluate_caught(self):
        self.assertEqual(self.caught("follows_f_in_evaluate"), FOLLOWS_F_MISSES)

    def test_holds_in_precharge_caught(self):
        self.caught("holds_in_precharge")

    def test_follows_f_in_precharge_caught(self):
        self.caught("follows_f_in_precharge")

    def test_rises_with_clk_caught(self):
        self.caught("rises_with_clk")

    def test_samples_f_on_clk_only_caught(self):
        self.caught("samples_f_on_clk_only")

    def test_reads_f_before_it_settles_caught(self):
        self.caught("reads_f_before_it_settles")

    def test_rises_late_caught(self):
        self.caught("rises_late")


class CannotRun(unittest.TestCase):
    """A check that cannot run raises, never passes (R21)."""

    def steps_of(self, text, folder, runs=None):
        return verilog.run_steps(text, runs or [(c, sequence(c)) for c in CELLS], damage.scratch("verilog", folder))

    def test_missing_module_raises(self):
        text = MODELS.read_text()
        model = verilog.model(topology.build("dmn_oai21_kc"))
        self.assertIn(model, text)
        with self.assertRaises(CavettaError) as cm:
            self.steps_of(text.replace(model, ""), "no_module")
        self.assertEqual((cm.exception.stage, cm.exception.tool), ("sim", "iverilog"))

    def test_compile_failure_raises(self):
        with self.assertRaises(CavettaError):
            self.steps_of(MODELS.read_text().replace("endmodule", "endmodul", 1), "no_compile")

    def test_missing_steps_raise(self):
        """A model copy that ends the simulation at 5 ns (deliberate test bug) prints too few steps."""
        text = MODELS.read_text().replace(
            "endmodule", "    initial #5 $finish(0);  // deliberate test bug: ends the run at 5 ns\nendmodule", 1)
        with self.assertRaisesRegex(CavettaError, "no Z printed"):
            self.steps_of(text, "early_finish")

    def test_unparsed_line_raises(self):
        """A model copy that prints a line of its own (deliberate test bug)."""
        text = MODELS.read_text().replace(
            "endmodule", '    initial #2 $display("Z settled");  // deliberate test bug: a stray line\nendmodule', 1)
        with self.assertRaisesRegex(CavettaError, "unparsed"):
            self.steps_of(text, "stray_line")

    def test_missing_case_file_raises(self):
        with self.assertRaises(FileNotFoundError):
            case_runs(damage.scratch("verilog", "no_cases"))

    def garbled(self, change):
        """The nand2 case table with `change` applied to its text, read back."""
        path = damage.scratch("verilog", "garbled") / "dmn_nand2_kj.txt"
        path.write_text(change((CASES / "dmn_nand2_kj.txt").read_text()))
        return read_case(path, "dmn_nand2_kj")

    def test_garbled_case_lines_raise(self):
        self.assertEqual(len(self.garbled(lambda t: t)[0]), CASE_STEPS["dmn_nand2_kj"])
        changes = {"a field missing": lambda t: t.replace("\n1 1 1 1\n", "\n1 1 1\n", 1),
                   "a field too many": lambda t: t.replace("\n1 1 1 1\n", "\n1 1 1 1 0\n", 1),
                   "a value not 0 or 1": lambda t: t.replace("\n1 1 1 1\n", "\n1 1 x 1\n", 1),
                   "a value of 2": lambda t: t.replace("\n1 1 1 1\n", "\n1 1 2 1\n", 1),
                   "the header's pins": lambda t: t.replace("# CLK A B Z", "# CLK A1 B Z"),
                   "no header": lambda t: t.replace("# CLK A B Z", ""),
                   "no steps": lambda t: "\n".join(l for l in t.splitlines() if l.startswith("#"))}
        for what, change in changes.items():
            with self.subTest(what), self.assertRaises(ValueError):
                self.garbled(change)


if __name__ == "__main__":
    unittest.main()
