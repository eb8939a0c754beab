"""The test command (tests/run.py): its verdict (a test recorded as skipped fails the run as a
failed one does; each outcome planted on the run's own result, as a runner records it), its
plan (every test in exactly one job, the committed split and order naming only tests and
jobs there are) and its jobs, run by planted job processes: one that passes, and one that
exits without a result, writes a garbled one, is killed, leaves a test out or states a
verdict its outcomes deny, each of which fails its tests; the jobs' logs printed whole in
their order, and no more jobs and tasks at once than cores."""
import fcntl
import io
import json
import os
import re
import subprocess
import sys
import textwrap
import unittest

from cavetta.tools import ROOT
from tests import damage, run


def verdict(outcome):
    """run.passed of a one-test run whose result records `outcome(result, test)`."""
    case = type("Case", (unittest.TestCase,), {"test_it": lambda self: None})   # not collected by discovery
    result, test = run.Recorder(io.StringIO(), False, 0), case("test_it")
    result.startTest(test)
    outcome(result, test)
    result.stopTest(test)
    return run.passed(result)


def failure(result, test):
    try:
        raise AssertionError("planted")
    except AssertionError:
        result.addFailure(test, sys.exc_info())


class Verdict(unittest.TestCase):
    def test_passing_run_passes(self):
        self.assertTrue(verdict(lambda result, test: result.addSuccess(test)))

    def test_planted_skip_fails_the_run(self):
        self.assertFalse(verdict(lambda result, test: result.addSkip(test, "planted")))

    def test_planted_failure_fails_the_run(self):
        self.assertFalse(verdict(failure))

    def test_merged_outcomes(self):
        """The jobs' merged outcomes pass only when there is one and each passed."""
        def merged(outcome):
            res = run.Merged()
            res.outcome = outcome
            return run.passed(res)
        self.assertTrue(merged({"tests.test_a.A.test_1": "pass", "tests.test_b.B.test_1": "pass"}))
        self.assertFalse(merged({"tests.test_a.A.test_1": "pass", "tests.test_b.B.test_1": "skip"}))
        self.assertFalse(merged({"tests.test_a.A.test_1": "fail", "tests.test_b.B.test_1": "pass"}))
        self.assertFalse(merged({}))


def planted_suite():
    """Two classes of a module test_planted (not collected by discovery)."""
    cases = [type(name, (unittest.TestCase,), {"__module__": "tests.test_planted", "test_1": lambda self: None,
                                               "test_2": lambda self: None}) for name in ("A", "B")]
    return unittest.TestSuite(unittest.defaultTestLoader.loadTestsFromTestCase(c) for c in cases)


class Plan(unittest.TestCase):
    def test_split_and_order(self):
        jobs, order, problems = run.plan(planted_suite(), split={"test_planted": {"b": ["B", "A.test_2"]}},
                                         first=["test_planted.b"])
        self.assertEqual(problems, [])
        self.assertEqual(jobs, [("test_planted.b", ["tests.test_planted.A.test_2", "tests.test_planted.B.test_1",
                                                    "tests.test_planted.B.test_2"]),
                                ("test_planted", ["tests.test_planted.A.test_1"])])
        self.assertEqual(order, ["test_planted", "test_planted.b"])      # the order of discovery

    def test_a_stale_split_or_order_is_a_problem(self):
        _, _, problems = run.plan(planted_suite(), split={"test_planted": {"c": ["C"]}}, first=["test_planted.c"])
        self.assertEqual(problems, ["SPLIT test_planted: C is no test", "FIRST: test_planted.c is no job"])

    def test_committed_plan_runs_every_test_once(self):
        suite = unittest.defaultTestLoader.discover(str(ROOT / "tests"), top_level_dir=str(ROOT))
        jobs, order, problems = run.plan(suite)
        self.assertEqual(problems, [])
        names = [n for _, ns in jobs for n in ns]
        self.assertEqual(sorted(names), sorted(t.id() for t in run.tests_of(suite)))
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(sorted(order), sorted(j for j, _ in jobs))


# A planted job process: its behaviour is its job's name (argv 1); it takes as many further
# job tokens as it can get at once (up to 3), counts itself and them in a shared tally (now,
# most), prints three lines and ends as its name says.
WORKER = textwrap.dedent(r"""
    import fcntl, json, os, signal, sys
    from tests import damage
    job, result, tally = sys.argv[1], sys.argv[2], sys.argv[3]
    names = sys.argv[4:]

    def count(delta):
        with open(tally, "a+") as f:
            fcntl.flock(f, fcntl.LOCK_EX)
            f.seek(0)
            now, most = map(int, (f.read() or "0 0").split())
            now += delta
            f.seek(0)
            f.truncate()
            f.write(f"{now} {max(now, most)}")

    budget = damage.budget()
    own = budget.acquire(block=False)
    tokens = [t for t in (budget.acquire(block=False) for _ in range(3)) if t]
    count(1 + len(tokens))
    for k in range(3):
        print(f"{job} line {k}")
    count(-1 - len(tokens))
    if job == "killed":                  # holding its tokens: the runner must not wait for them
        os.kill(os.getpid(), signal.SIGKILL)
    for t in tokens:
        budget.release(t)
    budget.release(own)
    outcome = {n: "pass" for n in names}
    if job == "no_result":
        sys.exit(0)
    if job == "crashed":
        sys.exit(3)
    if job == "leaves_one_out":
        outcome.pop(names[-1])
    text = json.dumps({"outcome": outcome, "times": {n: 0.0 for n in outcome},
                       "successful": job != "denies_its_outcomes"})
    with open(result, "w") as f:
        f.write("{garbled" if job == "garbled" else text)
""")


def run_planted(jobs, cores):
    """run.run_jobs of planted job processes: (jobs done, printed output, most jobs and tasks at once)."""
    folder = damage.scratch("planted_runs")
    tally = folder / "tally.txt"
    tally.write_text("0 0")
    out = io.StringIO()
    command = lambda job, result, names: [sys.executable, "-c", WORKER, job, str(result), str(tally), *names]  # noqa: E731
    done = run.run_jobs([(j, [f"tests.test_planted.{j}.test_{k}" for k in (1, 2)]) for j in jobs], cores,
                        command=command, out=out, runs=folder)
    with open(tally) as f:
        fcntl.flock(f, fcntl.LOCK_SH)
        most = int(f.read().split()[1])
    return done, out.getvalue(), most


class Jobs(unittest.TestCase):
    BAD = ["no_result", "garbled", "killed", "crashed", "leaves_one_out", "denies_its_outcomes"]

    def test_jobs_that_pass_pass(self):
        done, _, _ = run_planted(["good", "also_good"], 2)
        res = run.merge(done)
        self.assertEqual(len(res.outcome), 4)
        self.assertTrue(run.passed(res))

    def test_each_broken_job_fails_its_tests(self):
        done, _, _ = run_planted(["good"] + self.BAD, 2)
        self.assertEqual(set(done["good"].outcome.values()), {"pass"})
        self.assertIsNone(done["good"].problem)
        for j in self.BAD:
            with self.subTest(job=j):
                self.assertIn("fail", done[j].outcome.values())
                self.assertFalse(run.passed(run.merge({j: done[j]})))
                if j != "leaves_one_out":
                    self.assertTrue(done[j].problem)
        self.assertIn("signal 9", done["killed"].problem)
        self.assertEqual(done["leaves_one_out"].outcome, {"tests.test_planted.leaves_one_out.test_1": "pass",
                                                          "tests.test_planted.leaves_one_out.test_2": "fail"})
        self.assertFalse(run.passed(run.merge(done)))

    def test_logs_printed_whole_in_order(self):
        jobs = ["j1", "j2", "j3", "j4", "j5"]
        _, out, _ = run_planted(jobs, 3)
        blocks = [(m.group(1), m.group(2)) for m in re.finditer(r"^== (\S+) \(2 tests; log .*\) ==\n((?:.*\n){3})", out, re.M)]
        self.assertEqual([j for j, _ in blocks], jobs)
        for j, text in blocks:
            self.assertEqual(text, "".join(f"{j} line {k}\n" for k in range(3)))

    def test_no_more_jobs_and_tasks_than_cores(self):
        for cores in (1, 2, 3):
            with self.subTest(cores=cores):
                _, _, most = run_planted([f"j{k}" for k in range(6)], cores)
                self.assertGreaterEqual(most, 1)
                self.assertLessEqual(most, cores)


class Budget(unittest.TestCase):
    def test_tokens_run_dry_and_come_back(self):
        """A job's own token and the pipe's: with all taken, none more; one given back, one more."""
        import os
        r, w = os.pipe()
        os.set_blocking(r, False)
        os.write(w, b"tt")
        try:
            b = damage.Budget(r, w)
            own, t1, t2 = b.acquire(block=False), b.acquire(block=False), b.acquire(block=False)
            self.assertEqual((own, t1, t2), (None, b"t", b"t"))
            self.assertIs(b.acquire(block=False), False)
            b.release(t1)
            self.assertEqual(b.acquire(block=False), b"t")
            b.release(own)
            self.assertIsNone(b.acquire(block=False))
        finally:
            os.close(r)
            os.close(w)

    def test_a_budget_without_its_pipe_is_refused(self):
        with self.assertRaisesRegex(RuntimeError, "not a pipe"):
            damage.Budget(10 ** 6, 10 ** 6 + 1)


class CleanTree(unittest.TestCase):
    """.ci/clean-tree on a scratch repository: clean passes; a committed file changed, one
    deleted, or a new file fails, naming it."""

    def git(self, repo, *args):
        subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True,
                       env={"PATH": os.environ["PATH"], "HOME": str(repo), "GIT_AUTHOR_NAME": "t",
                            "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@t"})

    def check(self, repo):
        return subprocess.run(["bash", str(ROOT / ".ci" / "clean-tree"), str(repo)], capture_output=True, text=True)

    def test_clean_passes_and_each_change_fails(self):
        for change in ("none", "changed", "deleted", "new"):
            with self.subTest(change):
                repo = damage.scratch("clean_tree", change)
                if not (repo / ".git").exists():
                    self.git(repo, "init", "-q")
                    (repo / "view.lib").write_text("entry : 1;\n")
                    self.git(repo, "add", "view.lib")
                    self.git(repo, "commit", "-q", "-m", "view")
                if change == "changed":
                    (repo / "view.lib").write_text("entry : 2;\n")
                elif change == "deleted":
                    (repo / "view.lib").unlink()
                elif change == "new":
                    (repo / "left.txt").write_text("x\n")
                out = self.check(repo)
                self.assertEqual(out.returncode, int(change != "none"), out.stdout + out.stderr)
                if change != "none":
                    self.assertIn("left.txt" if change == "new" else "view.lib", out.stdout)


if __name__ == "__main__":
    unittest.main()
