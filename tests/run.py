"""The test command (`make test`, CI): every test by level, then a summary: per gate the
cells that passed, the planted damage kinds caught, the wall time of each stage; the last
line is `N passed, N failed`. A failed, erroneous or skipped test fails the run (exit 1).
Then the unmet list (reports/unmet.md, R24) from today's figures and this run's wall time."""
import json
import os
import sys
import time
import unittest

from cavetta import margin, topology, unmet
from cavetta.tools import BUILD
from tests.damage import FAULTS


class Recorder(unittest.TextTestResult):
    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.times, self.outcome = {}, {}

    def startTest(self, test):
        self._t0 = time.time()
        super().startTest(test)

    def stopTest(self, test):
        self.times[test.id()] = time.time() - self._t0
        self.outcome.setdefault(test.id(), "pass")
        super().stopTest(test)

    def addFailure(self, test, err):
        self.outcome[test.id()] = "fail"
        super().addFailure(test, err)

    def addError(self, test, err):
        self.outcome[test.id()] = "fail"
        super().addError(test, err)

    def addSubTest(self, test, subtest, err):
        if err is not None:
            self.outcome[test.id()] = "fail"
        super().addSubTest(test, subtest, err)

    def addSkip(self, test, reason):
        self.outcome[test.id()] = "skip"
        super().addSkip(test, reason)


def summary(res):
    out = ["", "== summary =="]
    cells = topology.library_data()["cells"]
    results = {c: json.loads(p.read_text()) for c in cells if (p := BUILD / "results" / f"{c}.json").is_file()}
    out.append("gate                            cells passed / total")
    for gate, ok in unmet.GATES.items():
        out.append(f"  {gate:<30} {sum(ok(r) for r in results.values()):>3} / {len(cells)}")
    chars = sum((BUILD / "char" / f"{c}.json").is_file() for c in cells)
    out.append(f"  {'characterised (tt, ss)':<30} {chars:>3} / {len(cells)}")
    out.append("margins, reduced sweep at tt (s=0 -> library s): noise width ps, crosstalk max l, hold 125 C")
    for c in margin.REDUCED_CELLS:
        path = BUILD / "margin" / "reduced" / f"{c}.json"
        if not path.is_file():
            out.append(f"  {c:<16} not run")
            continue
        r = json.loads(path.read_text())
        p = [r["points"]["0"], r["points"][f"{r['s_library']:g}"]]
        out.append(f"  {c:<16} " + "  ".join(" -> ".join(f(x) for x in p) for f in (
            lambda x: margin.fmt_ps(x["noise_ps"]["tt"]), lambda x: f"{x['crosstalk']['tt']['max_l']:.2f}",
            lambda x: margin.fmt_hold(x["hold_s"]["tt"]))))
    damage = {t: o for t, o in res.outcome.items() if "caught" in t.rsplit(".", 1)[-1]}
    out.append(f"damage kinds caught / planted: {sum(o == 'pass' for o in damage.values())} / {len(damage)}")
    for t, o in sorted(damage.items()):
        out.append(f"  {'caught' if o == 'pass' else o.upper():<7} {t.rsplit('.', 1)[-1]}")
    out.append("damaged cells (fixed, tests/cases/faults.yaml):")
    out += [f"  {kind:<22} " + (f"all {len(cells)}" if set(f["cells"]) == set(cells) else ", ".join(f["cells"]))
            for kind, f in FAULTS.items()]
    stage_s = {}
    for r in results.values():
        for k, v in r["times_s"].items():
            stage_s[k] = stage_s.get(k, 0) + v
    out.append("cell flow, seconds summed over cells: " + ", ".join(f"{k} {v:.0f}" for k, v in stage_s.items()))
    levels = {}
    for t, s in res.times.items():
        levels[t.split(".")[1]] = levels.get(t.split(".")[1], 0) + s
    out.append("tests, wall seconds by level: " + ", ".join(f"{k} {v:.0f}" for k, v in levels.items()))
    n = {o: sum(v == o for v in res.outcome.values()) for o in ("pass", "fail", "skip")}
    out.append(f"{n['skip']} skipped" + (" (a skipped test fails the run)" if n["skip"] else ""))
    out.append(f"{n['pass']} passed, {n['fail']} failed")
    return "\n".join(out)


def passed(res):
    """The run's verdict: no failure, no error and no skipped test."""
    return res.wasSuccessful() and not res.skipped


def record(res, tests_s):
    """This run's wall times by stage and outcome (build/ci, never committed; the unmet list's
    CI row reads them)."""
    def number(path, key=None):
        if not path.is_file():
            return None
        return json.loads(path.read_text())[key] if key else float(path.read_text())
    n = {o: sum(v == o for v in res.outcome.values()) for o in ("pass", "fail", "skip")}
    cores = len(os.sched_getaffinity(0))
    run = {"cores": cores, "library_s": number(BUILD / "ci" / "library_wall_s"),
           "block_s": number(BUILD / "block" / "result.json", "wall_s"), "tests_s": round(tests_s),
           "passed": n["pass"], "failed": n["fail"], "skipped": n["skip"]}
    (BUILD / "ci").mkdir(parents=True, exist_ok=True)
    (BUILD / "ci" / f"run-{cores}cores.json").write_text(json.dumps(run, indent=1) + "\n")


def main():
    t0 = time.time()
    suite = unittest.defaultTestLoader.discover("tests", top_level_dir=".")
    runner = unittest.TextTestRunner(verbosity=2, resultclass=Recorder, stream=sys.stdout)
    res = runner.run(suite)
    print(summary(res), flush=True)
    record(res, time.time() - t0)
    unmet.write()
    return 0 if passed(res) else 1


if __name__ == "__main__":
    sys.exit(main())
