"""The test command (`make test`, CI): every test module as a job of its own (the classes of
the longest modules as several jobs, `SPLIT`), each job in its own process and run folder
(build/tests/<job>/, its TMPDIR under it; R22), at most one job per core this process may
use and, inside the jobs, one task per core in all (the pipe of job tokens of
tests/damage.py). The jobs start in a committed order, the longest expected first (`FIRST`),
then the others in the order of discovery; each job's output goes to its log
(build/tests/<job>/log.txt) and is printed whole, in the order of discovery, once it and
every job before it have ended. A job whose process crashes, is killed, or leaves no
readable result counts its tests as failed.

Then a summary from all jobs' outcomes: per gate the cells that passed, the planted damage
kinds caught, the wall time of each stage; its last line is `N passed, N failed`. A failed,
erroneous or skipped test fails the run (exit 1). Then this run's minutes by stage (wall and
CPU), its record (build/ci/run-<cores>cores.json) and the unmet list (reports/unmet.md, R24).

`python -m tests.run --job NAME --result FILE TEST...` is one job's process: it runs the
named tests and writes their outcomes and seconds to FILE as JSON."""
import argparse
import json
import os
import queue
import resource
import select
import shutil
import subprocess
import sys
import threading
import time
import unittest
from pathlib import Path

from cavetta import margin, topology, unmet
from cavetta.tools import BUILD, ROOT, write_atomic
from tests import damage
from tests.damage import FAULTS

RUNS = BUILD / "tests"          # one run folder per job
OUTCOMES = ("pass", "fail", "skip")
# Modules whose classes run as several jobs: {module: {part: [Class or Class.method, ...]}};
# the module's other tests are the job named after it. Tests that share work a module
# caches (test_layout's fingered variants, test_independent's benches) stay in one job.
SPLIT = {
    "test_layout": {"fingered": ["FingeredCells", "Templates.test_each_device_is_a_template_instance"]},
    "test_views": {"rebuild": ["Reproducible"], "resim": ["LibertyChecks"], "char": ["SettledEnergiesAndLimits"]},
    "test_cells": {"faults": ["PlantedFaults", "KeeperRemoved"]},
}
# Jobs started first, the longest expected first: a serial chain (the fingered cells' layout,
# about 800 s of routing; a rebuild's layout and characterisation), then the most CPU
# seconds (test_independent's 48 benches, about 2900 s; test_constraints' 8 benches and
# planted copies); the others follow in the order of discovery.
FIRST = ["test_layout.fingered", "test_independent", "test_constraints", "test_views.rebuild", "test_cells.faults", "test_primitives",
         "test_margin", "test_optimise", "test_verify_primitives", "test_cells", "test_views.char", "test_views.resim"]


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

    def addUnexpectedSuccess(self, test):
        self.outcome[test.id()] = "fail"
        super().addUnexpectedSuccess(test)


class Merged:
    """The outcomes ({test id: pass, fail or skip}) and seconds ({test id: s}) of every job."""

    def __init__(self):
        self.outcome, self.times = {}, {}


def tests_of(suite):
    for t in suite:
        if isinstance(t, unittest.TestSuite):
            yield from tests_of(t)
        else:
            yield t


def module_of(test):
    """The test module's name (test_cells) of a discovered test, also of one whose module
    failed to import."""
    if isinstance(test, unittest.loader._FailedTest):
        return test._testMethodName.rsplit(".", 1)[-1]
    return test.id().split(".")[1]


def plan(suite, split=SPLIT, first=FIRST):
    """[(job, [test names])] in start order, the jobs' order of discovery, and the problems
    of the committed split and order (a selector or job name that matches nothing). Every
    discovered test is in exactly one job; a module that failed to import is a job of its
    name, whose process fails the same way."""
    jobs, problems, used = {}, [], set()
    for t in tests_of(suite):
        mod = module_of(t)
        if isinstance(t, unittest.loader._FailedTest):
            jobs.setdefault(mod, []).append(t._testMethodName)
            continue
        rest = t.id().split(".", 2)[2]            # Class.method
        job = mod
        for part, selectors in split.get(mod, {}).items():
            hit = next((s for s in selectors if rest == s or rest.startswith(s + ".")), None)
            if hit:
                job = f"{mod}.{part}"
                used.add((mod, hit))
                break
        jobs.setdefault(job, []).append(t.id())
    problems += [f"SPLIT {mod}: {s} is no test" for mod, parts in split.items() for ss in parts.values()
                 for s in ss if (mod, s) not in used]
    problems += [f"FIRST: {j} is no job" for j in first if j not in jobs]
    order = [j for j in first if j in jobs] + [j for j in jobs if j not in first]
    return [(j, jobs[j]) for j in order], list(jobs), problems


def worker_command(job, result, names):
    return [sys.executable, "-m", "tests.run", "--job", job, "--result", str(result), *names]


class Job:
    def __init__(self, name, names, folder):
        self.name, self.names, self.folder = name, names, folder
        self.log, self.result = folder / "log.txt", folder / "result.json"
        self.outcome, self.times, self.problem = {}, {}, None
        self.wall_s = self.cpu_s = 0.0
        self.status = None


def read_result(job):
    """The job's outcomes and seconds from its result file, or the reason they cannot be had;
    a test it does not name (never run, or lost) fails."""
    if job.status != 0:
        how = f"signal {-job.status}" if job.status < 0 else f"status {job.status}"
        job.problem = f"its process ended by {how}"
    try:
        data = json.loads(job.result.read_text())
        outcome, times = data["outcome"], data["times"]
        if not (isinstance(outcome, dict) and isinstance(times, dict)
                and all(isinstance(k, str) and v in OUTCOMES for k, v in outcome.items())
                and all(isinstance(k, str) and isinstance(v, (int, float)) for k, v in times.items())):
            raise ValueError("not outcomes and seconds by test")
        if data.get("successful") is not (all(v == "pass" for v in outcome.values()) and bool(outcome)):
            raise ValueError("its verdict disagrees with its outcomes")
    except FileNotFoundError:
        job.problem = (job.problem + ", " if job.problem else "") + "no result written"
        outcome, times = {}, {}
    except (ValueError, KeyError, TypeError) as e:
        job.problem = (job.problem + ", " if job.problem else "") + f"result not readable: {e}"
        outcome, times = {}, {}
    job.outcome, job.times = dict(outcome), dict(times)
    names = [n for n in job.names if "." in n.split(".", 2)[-1]]      # test ids (a failed import: its module)
    for n in names:
        job.outcome.setdefault(n, "fail")
    if job.problem:
        job.outcome[f"tests.{job.name} (job process)"] = "fail"


def run_jobs(jobs, cores, command=worker_command, print_order=None, out=sys.stdout, runs=RUNS):
    """Run `jobs` ([(name, test names)], in start order) at most `cores` at a time, one task per
    core in all (the job tokens), each in its run folder under `runs`; print each job's log whole,
    in `print_order`, once it and every job before it have ended. Returns {name: Job}."""
    tokens_r, tokens_w = os.pipe()
    os.set_blocking(tokens_r, False)
    os.write(tokens_w, b"t" * cores)
    wake_r, wake_w = os.pipe()
    os.set_blocking(wake_r, False)
    ended = queue.Queue()
    pending, running, done = list(jobs), {}, {}
    print_order = list(print_order or [n for n, _ in jobs])
    printed = 0

    waiters = []

    def wait(job, proc, t0):
        _, status, usage = os.wait4(proc.pid, 0)
        job.status = os.waitstatus_to_exitcode(status)
        job.wall_s, job.cpu_s = time.time() - t0, usage.ru_utime + usage.ru_stime
        proc.returncode = job.status
        ended.put(job)
        os.write(wake_w, b"+")               # the pipes are closed only once every waiter has ended

    def start(name, names):
        job = Job(name, names, runs / name)
        shutil.rmtree(job.folder, ignore_errors=True)
        (job.folder / "tmp").mkdir(parents=True)
        env = os.environ | {damage.RUN_ENV: str(job.folder), "TMPDIR": str(job.folder / "tmp"),
                            damage.JOBS_ENV: f"{tokens_r},{tokens_w}", "PYTHONUNBUFFERED": "1"}
        running[name] = job
        try:
            with open(job.log, "w") as log:
                proc = subprocess.Popen(command(name, job.result, names), cwd=ROOT, env=env, stdout=log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, pass_fds=(tokens_r, tokens_w))
        except OSError as e:                         # never started: a failure of its tests
            job.log.write_text(f"{name}: could not start its process: {e}\n")
            job.status = 127
            ended.put(job)
            os.write(wake_w, b"+")
            return
        waiters.append(threading.Thread(target=wait, args=(job, proc, time.time()), daemon=True))
        waiters[-1].start()

    t0 = time.time()
    try:
        while pending or running:
            if pending:
                try:
                    if os.read(tokens_r, 1):
                        start(*pending.pop(0))
                        continue
                except BlockingIOError:
                    pass
            select.select([tokens_r, wake_r] if pending else [wake_r], [], [])
            try:
                os.read(wake_r, 4096)
            except BlockingIOError:
                pass
            while not ended.empty():
                job = ended.get()
                del running[job.name]
                done[job.name] = job
                os.write(tokens_w, b"t")              # the job's own token back
                if not running:                      # tokens a killed job held are lost: reset the pipe
                    while True:
                        try:
                            if not os.read(tokens_r, 4096):
                                break
                        except BlockingIOError:
                            break
                    os.write(tokens_w, b"t" * cores)
                read_result(job)
                n = {o: sum(v == o for v in job.outcome.values()) for o in OUTCOMES}
                print(f"[{time.time() - t0:6.0f} s] ended {job.name}: {n['pass']} passed, {n['fail']} failed, "
                      f"{n['skip']} skipped; {job.wall_s:.0f} s wall, {job.cpu_s:.0f} s CPU"
                      + (f"; {job.problem}" if job.problem else ""), file=out, flush=True)
            while printed < len(print_order) and print_order[printed] in done:
                job = done[print_order[printed]]
                text = job.log.read_text(errors="replace") if job.log.is_file() else ""
                print(f"== {job.name} ({len(job.names)} tests; log {job.log}) ==\n{text.rstrip()}", file=out, flush=True)
                if job.problem:
                    print(f"FAIL {job.name}: {job.problem}", file=out, flush=True)
                printed += 1
    finally:
        for w in waiters:
            w.join()
        for fd in (tokens_r, tokens_w, wake_r, wake_w):
            os.close(fd)
    return done


def merge(done, problems=()):
    res = Merged()
    for job in done.values():
        res.outcome |= job.outcome
        res.times |= job.times
    for p in problems:
        res.outcome[f"tests.run: {p}"] = "fail"
    return res


def reduced_margins(folders, cell):
    """The reduced margin sweep of `cell` written by this run (test_margin's run folder)."""
    return next((p for f in folders if (p := f / "margin" / "reduced" / f"{cell}.json").is_file()), None)


def summary(res, folders=()):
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
        path = reduced_margins(folders, c)
        if path is None:
            out.append(f"  {c:<16} not run")
            continue
        r = json.loads(path.read_text())
        p = [r["points"]["0"], r["points"][f"{r['s_library']:g}"]]
        out.append(f"  {c:<16} " + "  ".join(" -> ".join(f(x) for x in p) for f in (
            lambda x: margin.fmt_ps(x["noise_ps"]["tt"]), lambda x: f"{x['crosstalk']['tt']['max_l']:.2f}",
            lambda x: margin.fmt_hold(x["hold_s"]["tt"]))))
    planted = {t: o for t, o in res.outcome.items() if "caught" in t.rsplit(".", 1)[-1]}
    out.append(f"damage kinds caught / planted: {sum(o == 'pass' for o in planted.values())} / {len(planted)}")
    for t, o in sorted(planted.items()):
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
    n = {o: sum(v == o for v in res.outcome.values()) for o in OUTCOMES}
    out.append(f"{n['skip']} skipped" + (" (a skipped test fails the run)" if n["skip"] else ""))
    out.append(f"{n['pass']} passed, {n['fail']} failed")
    return "\n".join(out)


def passed(res):
    """The run's verdict: no failure, no error and no skipped test (a Recorder, or the merged
    outcomes of the jobs: at least one test, each passed)."""
    if isinstance(res, unittest.TestResult):
        return res.wasSuccessful() and not res.skipped
    return bool(res.outcome) and all(v == "pass" for v in res.outcome.values())


def cpu_seconds(who):
    r = resource.getrusage(who)
    return r.ru_utime + r.ru_stime


def number(path, key=None):
    if not path.is_file():
        return None
    return json.loads(path.read_text()).get(key) if key else float(path.read_text())


def library_cpu():
    """CPU seconds of the library stage: every cell's flow and characterisation (build/results
    and build/char `cpu_s`), or None where a cell has none recorded."""
    def total(v):
        return sum(map(total, v.values())) if isinstance(v, dict) else float(v)
    s = 0.0
    for c in topology.library_data()["cells"]:
        for kind in ("results", "char"):
            cpu = number(BUILD / kind / f"{c}.json", "cpu_s")
            if cpu is None:
                return None
            s += total(cpu)
    return s


def stage_minutes(tests_s, tests_cpu_s):
    """This run's stages: {stage: (wall s, CPU s)}, None where not recorded."""
    return {"library": (number(BUILD / "ci" / "library_wall_s"), library_cpu()),
            "block": (number(BUILD / "block" / "result.json", "wall_s"), number(BUILD / "block" / "result.json", "cpu_s")),
            "tests": (tests_s, tests_cpu_s)}


def minutes_text(stages):
    m = lambda s: "not recorded" if s is None else f"{s / 60:6.1f} min"    # noqa: E731
    return "\n".join(["== this run's minutes =="] + [f"  {k:<8} wall {m(w)}   CPU {m(c)}" for k, (w, c) in stages.items()])


def record(res, stages, done):
    """This run's wall and CPU seconds by stage, test module and job, and its outcome
    (build/ci, never committed); the tests' module seconds are their jobs' summed."""
    n = {o: sum(v == o for v in res.outcome.values()) for o in OUTCOMES}
    cores = len(os.sched_getaffinity(0))
    modules, jobs = {}, {}
    for job in done.values():
        mod = job.name.split(".")[0]
        m = modules.setdefault(mod, {"wall_s": 0.0, "cpu_s": 0.0})
        m["wall_s"] = round(m["wall_s"] + job.wall_s, 1)
        m["cpu_s"] = round(m["cpu_s"] + job.cpu_s, 1)
        jobs[job.name] = {"module": mod, "tests": len(job.names), "wall_s": round(job.wall_s, 1),
                          "cpu_s": round(job.cpu_s, 1), "failed": job.problem is not None or "fail" in job.outcome.values()}
    rnd = lambda v: None if v is None else round(v, 1)     # noqa: E731
    run = {"cores": cores, "library_s": stages["library"][0], "library_cpu_s": rnd(stages["library"][1]),
           "block_s": stages["block"][0], "block_cpu_s": stages["block"][1],
           "tests_s": round(stages["tests"][0]), "tests_cpu_s": rnd(stages["tests"][1]),
           "modules": dict(sorted(modules.items())), "jobs": jobs,
           "passed": n["pass"], "failed": n["fail"], "skipped": n["skip"]}
    write_atomic(BUILD / "ci" / f"run-{cores}cores.json", json.dumps(run, indent=1) + "\n")


def worker(job, result, names):
    """One job's process: run `names`, write {outcome, times, successful} to `result`."""
    suite = unittest.defaultTestLoader.loadTestsFromNames(names)
    res = unittest.TextTestRunner(verbosity=2, resultclass=Recorder, stream=sys.stdout).run(suite)
    data = {"job": job, "outcome": res.outcome, "times": res.times,
            "successful": passed(res) and bool(res.outcome) and all(v == "pass" for v in res.outcome.values())}
    write_atomic(Path(result), json.dumps(data, indent=1) + "\n")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tests.run")
    ap.add_argument("--job")
    ap.add_argument("--result")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    if a.job:
        return worker(a.job, a.result, a.names)
    t0 = time.time()
    suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), top_level_dir=str(ROOT))
    jobs, order, problems = plan(suite)
    cores = len(os.sched_getaffinity(0))
    print(f"{sum(len(n) for _, n in jobs)} tests in {len(jobs)} jobs, at most {cores} at once "
          f"(one per core), started in this order: {', '.join(j for j, _ in jobs)}", flush=True)
    for p in problems:
        print(f"FAIL plan: {p}", flush=True)
    done = run_jobs(jobs, cores, print_order=order)
    res = merge(done, problems)
    print(summary(res, [j.folder for j in done.values()]), flush=True)
    stages = stage_minutes(time.time() - t0, cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN))
    print(minutes_text(stages), flush=True)
    record(res, stages, done)
    unmet.write()
    return 0 if passed(res) else 1


if __name__ == "__main__":
    sys.exit(main())
