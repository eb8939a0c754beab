"""reports/unmet.md (R24): the figures of R20 not yet met. Today's measurements against
data/targets.yaml: one row per figure, and per cell where the figure is per cell, that misses
its target; a figure or cell that nothing measures yet is a row too; and one row per DRC rule
of R21 without its case (`drc_rows`). `make release` refuses while the list holds a row
(`release`)."""
import itertools
import json
import math
from pathlib import Path

import yaml

from . import budget, compare, noise, optimise
from .margin import fmt_ps
from .tools import BUILD, ROOT, write_atomic
from .topology import library_data

TARGETS = ROOT / "data" / "targets.yaml"
FAULTS = ROOT / "tests" / "cases" / "faults.yaml"   # which cells the tests compare
DRC_CASES = ROOT / "tests" / "cases" / "drc_rule_cases.yaml"   # the DRC rules the tests plant (R21)
DRC_FIGURE = "a DRC case one grid step past the rule and one at it, through both gates (R21)"
DRC_TARGET = "fails 5 nm past the rule, passes at it, each tool and context"
UNMET = ROOT / "reports" / "unmet.md"
NOT_MEASURED = "not yet measured"
HEADER = "| figure | cell | measured | target |"
MILLI = 1e3   # Liberty ns, pF, pJ -> ps, fF, fJ
# the gates of R16 on build/results/<cell>.json (as tests/run.py counts them)
GATES = {"DRC magic (taps, array)": lambda r: r["drc"].get("magic_taps") == 0 == r["drc"].get("magic_array"),
         "DRC klayout (taps, array)": lambda r: r["drc"].get("klayout_taps") == 0 == r["drc"].get("klayout_array"),
         "LVS netgen": lambda r: r["lvs"] == "match",
         "extracted sim = Verilog, tt": lambda r: r["sim"]["tt"]["function_ok"],
         "extracted sim = Verilog, ss": lambda r: r["sim"]["ss"]["function_ok"],
         "noise test (keeper gain), tt": lambda r: "noise_ps" in r and noise.passes(
             r["noise_ps"], optimise.settings()["noise_test_gain"])}


def targets():
    return yaml.safe_load(TARGETS.read_text())["figures"]


def drc_rules():
    """[(layer, kind, rule)] of R21's DRC cases (data/targets.yaml `drc_rules`)."""
    out = []
    for layer, kinds in yaml.safe_load(TARGETS.read_text())["drc_rules"].items():
        for kind, rules in kinds.items():
            out += [(layer, kind, r) for r in (rules if isinstance(rules, list) else [rules])]
    return out


def drc_rule_cases(path=None):
    """The DRC rules the tests plant a case for (tests/cases/drc_rule_cases.yaml)."""
    return yaml.safe_load(Path(path or DRC_CASES).read_text())["drc_rule_cases"]


def drc_rows(rules, planted):
    """(figure, cell, measured, target) per rule of `rules` without a case in `planted`; a
    planted rule that `rules` does not name raises (a misspelt rule would hide a row)."""
    unknown = sorted(set(planted) - {r for _, _, r in rules})
    if unknown:
        raise ValueError(f"DRC cases of rules that data/targets.yaml's drc_rules does not name: {unknown}")
    return [(DRC_FIGURE, "-", f"{layer} {kind}: {rule} not yet built", DRC_TARGET)
            for layer, kind, rule in rules if rule not in planted]


def md_table(text, after):
    """The rows, as dicts by header, of the first Markdown table at or after the line holding `after`."""
    lines = text.splitlines()
    lines = lines[next((i for i, l in enumerate(lines) if after in l), len(lines)):]
    lines = itertools.dropwhile(lambda l: not l.startswith("|"), lines)
    table = [[c.strip() for c in l.strip().strip("|").split("|")]
             for l in itertools.takewhile(lambda l: l.startswith("|"), lines)]
    return [dict(zip(table[0], r)) for r in table[2:]]


# --- today's figures, in the targets' units ---------------------------------------------------
def gate_failures(cells):
    """Per cell: the gates it fails ([]: signed off), None without a build result."""
    out = {}
    for c in cells:
        path = BUILD / "results" / f"{c}.json"
        out[c] = [g for g, ok in GATES.items() if not ok(json.loads(path.read_text()))] if path.is_file() else None
    return out


def liberty_figures(cells):
    """Per figure and cell: [("", ours, kit's)] from our tt Liberty and the kit's at compare.py's
    slew and load (ps, fF, fJ, um2); a cell not in our Liberty: None."""
    ours, kit = compare.libraries()
    out = {k: {} for k in ("delay", "c_in", "c_clk", "e_quiet", "area")}
    for c in cells:
        try:
            d = compare.domino(ours, c)
        except KeyError:
            for v in out.values():
                v[c] = None
            continue
        s = compare.static(kit, compare.kit_cell(c))
        figs = {"delay": (max(d["clk_z"], d["in_z"]) * MILLI, s["delay"] * MILLI),
                "c_in": (d["c_in"] * MILLI, s["c_in"] * MILLI), "c_clk": (d["c_clk"] * MILLI, None),
                "e_quiet": (d["e_quiet"] * MILLI, None), "area": (d["area"], s["area"])}
        for k, (a, b) in figs.items():
            out[k][c] = [("", a, b)]
    return out


def noise_widths(cells, corners):
    """Per cell: [(corner, ours, kit's)] propagated-noise widths (ps) from reports/margins.json
    (`make margins`); None where a cell or corner is missing."""
    path = ROOT / "reports" / "margins.json"
    lib = json.loads(path.read_text()) if path.is_file() else {}
    return {c: [(k, lib.get(c, {}).get("noise_ps", {}).get(k), lib.get(c, {}).get("static_noise_ps", {}).get(k))
                for k in corners] for c in cells}


def grid_comparison():
    """[(cell, cost gap %, share of the grid's evaluations %)] from the table of search against
    exhaustive grid in reports/optimise.md (`make optimise`); None without one."""
    path = ROOT / "reports" / "optimise.md"
    rows = md_table(path.read_text(), "against the exhaustive grid") if path.is_file() else []
    return [(r["cell"], float(r["gap"].rstrip("%")), 100 * int(r["search evals"]) / int(r["grid evals"]))
            for r in rows] or None


def liberty_coverage(cells):
    """The cells whose Liberty entries `make test` compares with an independent simulation:
    {"cells": every library cell, "constraints": those of tests/constraint_bench.py}
    (tests/independent.py compares every other entry type on every cell, both corners)."""
    compared = yaml.safe_load(FAULTS.read_text())["constraint_bench"]["cells"]
    return {"cells": list(cells), "constraints": [c for c in cells if c in compared]}


def ci_runs(path=None):
    """{cores: minutes} of the CI runs stated in the committed record (reports/ci_runs.json,
    `budget.load`): per core count, the run recorded last, its minutes the wall time of its
    library, block and tests stages. Never read from build/ci, so that the unmet list is the
    same whatever run writes it; a missing or garbled record raises."""
    return {c: budget.minutes(r) for c, r in budget.newest(budget.load(path or budget.RECORD)["runs"]).items()}


def measure(figures):
    """Today's figures by key; a figure left out has nothing to measure it yet."""
    cells = library_data()["cells"]
    corners = next(f["corners"] for f in figures if f["key"] == "noise")
    return {"cells": gate_failures(cells), **liberty_figures(cells), "noise": noise_widths(cells, corners),
            "liberty": liberty_coverage(cells), "optimiser": grid_comparison(), "ci": ci_runs()}


# --- figures against targets ------------------------------------------------------------------
def drive(name):
    return "_2" if name.endswith("_2") else "_1"   # R17's `_2` cells end in _2


def pick(bound, name):
    """A bound for cell `name`: the number, or a map's entry for its drive or keeper (None: no bound)."""
    if not isinstance(bound, dict):
        return bound
    return bound.get(drive(name), bound.get(name.split("_")[2]))


def fmt(v):
    return f"{v:.4g}" if math.isfinite(v) else fmt_ps(v)   # inf: a noise width beyond the longest pulse


def measured_text(ours, kit, unit):
    if kit is None:
        return f"{fmt(ours)} {unit}"
    if math.isfinite(ours) and math.isfinite(kit) and kit:
        return f"{ours / kit:.2f} x kit ({fmt(ours)} vs {fmt(kit)} {unit})"
    return f"{fmt(ours)} vs kit {fmt(kit)} {unit}"


def per_cell(spec, name, parts):
    """(measured, target) if a part (label, ours, kit's) of cell `name` misses its bound or is
    not measured, else None. `kit` bounds are factors of the kit cell's figure."""
    side = spec.get("kit") or ("max" if "max" in spec else "min")
    limit = pick(spec.get("factor", 1) if "kit" in spec else spec[side], name)
    if limit is None:
        return None
    op = "<=" if side == "max" else ">="
    target = (f"{op} kit" if limit == 1 else f"{op} {limit:g} x kit") if "kit" in spec else f"{op} {limit:g} {spec['unit']}"
    missed = []
    for label, ours, kit in parts or [("", None, None)]:
        ref = kit if "kit" in spec else 1
        head = f"{label}: " if label else ""
        if ours is None or ref is None:
            missed.append(head + NOT_MEASURED)
        elif (ours > limit * ref) if side == "max" else (ours < limit * ref):
            missed.append(head + measured_text(ours, kit, spec["unit"]))
    return ("; ".join(missed), target) if missed else None


def check_cells(spec, failures):
    """A row per cell not signed off, and one for the count below its target."""
    out = [(c, NOT_MEASURED if f is None else "fails " + ", ".join(f), "every gate")
           for c, f in failures.items() if f != []]
    signed = sum(f == [] for f in failures.values())
    if signed < spec["min"]:
        out.append(("-", f"{signed} signed off ({len(failures)} in data/cells.yaml)", f">= {spec['min']}"))
    return out


def check_optimiser(spec, grid):
    lim = spec["max"]
    good = [c for c, gap, share in grid if abs(gap) <= lim["cost_gap_pct"] and share <= lim["evaluations_pct"]]
    if len(good) >= spec["min_cells"]:
        return []
    return [("-", "; ".join(f"{c} {gap:+.2f} % cost with {share:.1f} % of evaluations" for c, gap, share in grid),
             f"{spec['min_cells']} cells within {lim['cost_gap_pct']:g} % with <= {lim['evaluations_pct']:g} %")]


def check_ci(spec, runs):
    """Per limit, the slowest run held to it: a run to the first limit with no more cores than
    it has, else to the last."""
    limits = spec["limits"]
    held = lambda cores: next((l for l in limits if cores >= l["cores"]), limits[-1])
    out = []
    for lim in limits:
        target = f"<= {lim['max']:g} min on {lim['cores']} cores"
        worst = max(((m, c) for c, m in runs.items() if held(c) is lim), default=None)
        if worst is None:
            out.append(("-", f"{lim['cores']} cores: {NOT_MEASURED}", target))
        elif worst[0] > lim["max"]:
            out.append(("-", f"{worst[0]:.2f} min on {worst[1]} cores", target))
    return out


def check_liberty(spec, coverage):
    """A row while a cell's constraints are not compared (every other entry type is, at the
    target's tolerances, in `make test`)."""
    n, m = len(coverage["constraints"]), len(coverage["cells"])
    if n == m:
        return []
    return [("-", f"every entry type on all {m} cells at both corners but the constraints, compared on "
                  f"{n} of {m} (tests/cases/faults.yaml)", spec["target"])]


CHECKS = {"cells": check_cells, "liberty": check_liberty, "optimiser": check_optimiser, "ci": check_ci}


def rows(figures, measured):
    """(figure, cell, measured, target) of each figure not met, in the order of R20 by cell."""
    out = []
    for i, spec in enumerate(figures):
        m = measured.get(spec["key"])
        if m is None:
            found = [("-", NOT_MEASURED, spec["target"])]
        elif spec["per_cell"]:
            found = [(c, *miss) for c, parts in m.items() if (miss := per_cell(spec, c, parts))]
        else:
            found = CHECKS[spec["key"]](spec, m)
        out += [(i, spec["figure"], *r) for r in found]
    return [r[1:] for r in sorted(out)]


def render(rows):
    out = ["# Not yet met (R24)", "",
           "Generated by `python -m cavetta unmet`: each figure of SPEC R20 as measured today against its "
           "target in `data/targets.yaml`, one row per figure (per cell where the figure is per cell) that is "
           "not met or not yet measured; and one row per DRC rule of R21 (`drc_rules` in `data/targets.yaml`) "
           "without a case past it and at it (`tests/cases/drc_rule_cases.yaml`). `make release` refuses while "
           "a row is left.", "",
           HEADER, "|---|---|---|---|", *(f"| {' | '.join(r)} |" for r in rows), "", f"Rows left: {len(rows)}."]
    return "\n".join(out) + "\n"


def write():
    """Measure, write reports/unmet.md and return its text."""
    figures = targets()
    text = render(rows(figures, measure(figures)) + drc_rows(drc_rules(), drc_rule_cases()))
    write_atomic(UNMET, text)
    return text


def release(path=UNMET):
    """`make release`: 1 (printing the list) while the unmet list at `path` holds a row or is not
    an unmet list, else 0."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    if HEADER not in text:
        print(f"release refused: no unmet list in {path} (`python -m cavetta unmet` writes it)")
        return 1
    n = len(md_table(text, HEADER))
    if n:
        print(f"{text}\nrelease refused: {path} holds {n} row(s)")
        return 1
    print(f"{path} holds no row: the release may be cut")
    return 0
