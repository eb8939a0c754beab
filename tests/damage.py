"""The cells each damage kind is planted on: fixed lists in tests/cases/faults.yaml, no
randomness (R22), so every run damages the same cells; the DRC gates' answers read by rule;
the tables of ../shared/cases/c-gates-just-past. Also what a test module's process shares
with the others the test command runs beside it (tests/run.py, R22):

- its run folder (`scratch`): build/tests/<job>/ under the test command, where everything
  the module writes goes (damaged copies, benches, variants, temporary files: TMPDIR points
  into it), so that two modules running at once never write the same path; the library's
  build (results, gds, lef, char, ext, ...) is only read;
- the job budget (`Pool`): the test command runs at most one job per core, each job holds
  one token of a pipe of tokens, and each further task a module runs at once takes one more
  from the pipe and gives it back, so that the modules together run at most one task per
  core. A module run alone (python -m unittest) runs as many tasks as it has cores."""
import os
import select
import stat
import tempfile
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import yaml

from cavetta.tools import BUILD, ROOT
from cavetta.verify import drc

WORKERS = len(os.sched_getaffinity(0))   # one per core this process may use
FAULTS = yaml.safe_load((ROOT / "tests" / "cases" / "faults.yaml").read_text())
RUN_ENV = "CAVETTA_TEST_RUN"      # the run folder tests/run.py gives each job
JOBS_ENV = "CAVETTA_TEST_JOBS"    # "<read fd>,<write fd>" of its pipe of job tokens


_made = threading.Lock()


def run_folder():
    """This process's run folder: the test command's for this job, else a fresh one under
    build/tests/alone/ (a module run on its own), made once."""
    with _made:
        return _run_folder()


@lru_cache(None)
def _run_folder():
    given = os.environ.get(RUN_ENV)
    if given:
        folder = Path(given)
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (BUILD / "tests" / "alone").mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{os.getpid()}-", dir=BUILD / "tests" / "alone"))


def scratch(*parts):
    """A folder in this process's run folder (made if missing)."""
    folder = run_folder().joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def overlay(name, read):
    """A build folder `name` in this process's run folder whose subfolders `read` are links to
    the library's (only read) and whose others are its own: given as a cavetta module's
    BUILD, the work folders that module writes beside the library's outputs land here."""
    root = scratch(name)
    for sub in read:
        link = root / sub
        if not link.is_symlink():
            link.symlink_to(BUILD / sub, target_is_directory=True)
    return root


class Budget:
    """Job tokens shared with tests/run.py and the other jobs: the job's own token (taken by
    its first task at a time) and one byte of the pipe per further task."""

    def __init__(self, read_fd, write_fd):
        for fd in (read_fd, write_fd):
            try:
                if not stat.S_ISFIFO(os.fstat(fd).st_mode):
                    raise OSError
            except OSError:
                raise RuntimeError(f"{JOBS_ENV}: file descriptor {fd} is not a pipe of job tokens") from None
        self.r, self.w = read_fd, write_fd
        self.wake_r, self.wake_w = os.pipe()     # the own token given back, for tasks waiting on the pipe
        os.set_blocking(self.wake_r, False)
        self.lock, self.own_taken = threading.Lock(), False

    def acquire(self, block=True):
        """A token: None for the job's own, else the byte taken from the pipe; without
        `block`, False when none is free."""
        while True:
            with self.lock:
                if not self.own_taken:
                    self.own_taken = True
                    return None
            ready = select.select([self.r, self.wake_r], [], [], None if block else 0)[0]
            if self.wake_r in ready:
                try:
                    os.read(self.wake_r, 64)
                except BlockingIOError:
                    pass
                continue
            if self.r in ready:
                try:
                    token = os.read(self.r, 1)
                except BlockingIOError:      # another process took it first
                    continue
                if not token:
                    raise RuntimeError(f"{JOBS_ENV}: the pipe of job tokens was closed")
                return token
            if not block:
                return False

    def release(self, token):
        if token is None:
            with self.lock:
                self.own_taken = False
            os.write(self.wake_w, b"+")
        else:
            os.write(self.w, token)


class Alone:
    """The budget of a module run on its own: WORKERS tasks at once."""

    def __init__(self, n):
        self.sem = threading.BoundedSemaphore(n)

    def acquire(self, block=True):
        return None if self.sem.acquire(block) else False

    def release(self, token):
        self.sem.release()


@lru_cache(None)
def _budget():
    fds = os.environ.get(JOBS_ENV)
    if not fds:
        return Alone(WORKERS)
    r, w = (int(x) for x in fds.split(","))
    return Budget(r, w)


def budget():
    with _made:
        return _budget()


def on_token(fn, *args, **kwargs):
    """`fn(*args, **kwargs)` while holding a job token."""
    token = budget().acquire()
    try:
        return fn(*args, **kwargs)
    finally:
        budget().release(token)


class Pool(ThreadPoolExecutor):
    """A thread pool (WORKERS threads unless given) whose every task runs on a job token, so
    that the test command's modules together run one task per core. Its tasks do not start
    pools of their own on tokens (a task waiting for its own tasks' tokens could wait for
    ever)."""

    def __init__(self, max_workers=None, *args, **kwargs):
        super().__init__(max_workers or WORKERS, *args, **kwargs)

    def submit(self, fn, /, *args, **kwargs):
        return super().submit(on_token, fn, *args, **kwargs)


def cells(kind):
    return FAULTS[kind]["cells"]


DRC_TOOLS = {"magic": drc.magic_drc, "klayout": drc.klayout_drc}


def drc_answers(cell, gds):
    """Both DRC gates on `gds` (they write beside it): {tool: {context: (errors, summary)}}."""
    return {tool: gate(cell, gds) for tool, gate in DRC_TOOLS.items()}


def drc_caught(answers, *rules):
    """Whether every tool of `answers` (drc_answers) reports errors in every context under
    each of `rules` ({tool: its name of a rule}) and each line of its summary names one."""
    def caught(names, n, lines):
        return n > 0 and all(any(r in l for r in names) for l in lines) and all(any(r in l for l in lines) for r in names)
    return all(caught([r[tool] for r in rules], n, text.splitlines())
               for tool, ctx in answers.items() for n, text in ctx.values())


def drc_counts(answers):
    """{tool: {context: errors}} of `answers` (drc_answers), to compare with DRC_ZERO."""
    return {tool: {k: n for k, (n, _) in ctx.items()} for tool, ctx in answers.items()}


DRC_ZERO = {tool: {"taps": 0, "array": 0} for tool in DRC_TOOLS}
GATES_CASE = ROOT.parent / "shared" / "cases" / "c-gates-just-past"


def gates_case_rows(suffix):
    """The rows of ../shared/cases/c-gates-just-past's tables whose file ends in `suffix`:
    [(file, expected pass)], the verdict the first word of the row's last column."""
    rows = []
    for line in (GATES_CASE / "README.md").read_text().splitlines():
        f = [x.strip().strip("`") for x in line.strip().strip("|").split("|")]
        if len(f) >= 3 and f[0].endswith(suffix) and f[-1].split()[0] in ("pass", "fail"):
            rows.append((f[0], f[-1].split()[0] == "pass"))
    return rows


def each(test, kind, check):
    """`check(cell)` on every cell of `kind`, one task per job token (threads: the work is in
    the tools' subprocesses); each cell's outcome, its failed assertion or error, is
    reported in its own subTest of `test`."""
    with Pool() as pool:
        done = {c: pool.submit(check, c) for c in cells(kind)}
    for c, future in done.items():
        with test.subTest(cell=c):
            future.result()


def in_processes(fn, kind):
    """`fn(cell)` on every cell of `kind` in processes, for Python work (the router) that
    threads would run one at a time, each on a job token: {cell: future}, all done; a check
    reads its cell's."""
    with ProcessPoolExecutor(WORKERS) as procs, Pool() as pool:
        return {c: pool.submit(lambda c=c: procs.submit(fn, c).result()) for c in cells(kind)}
