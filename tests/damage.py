"""The cells each damage kind is planted on: fixed lists in tests/cases/faults.yaml, no
randomness (R22), so every run damages the same cells; the DRC gates' answers read by rule,
of one cell or of many in one run of each tool (`drc_answers_many`);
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
import re
import select
import stat
import tempfile
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import gdstk
import yaml

from cavetta.tools import BUILD, ROOT, CavettaError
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


BATCH_GAP = 20.0   # um of empty space between two cells' contexts in a batch: beyond every rule's reach
def drc_answers_many(layouts, tag):
    """drc_answers of several cells with each tool started once per context: {cell: gds} ->
    {cell: {tool: {context: (errors, summary)}}}. Each cell's context (drc.build_contexts) is
    copied into one flat layout per context, the cells BATCH_GAP apart in y, in
    batch/<tag>/ of this process's run folder; each error goes to the cell whose context
    holds it, its summary in that context's coordinates. Each tool runs through the gates' own
    calls (drc.magic_report, drc.klayout_items); errors are KLayout's items (with their
    multiplicity), as the gate counts them, and Magic's error boxes (`drc listall why`), where
    the gate gives `drc listall count total` (3 against 5 boxes on a met1 cut copy of
    dmn_nand2_kj): on the met1 bar copies of every cell the same rules, summaries and zero
    counts as the gates. An error in no cell's context, or a report that does not read, raises."""
    contexts = {c: drc.build_contexts(c, g) for c, g in layouts.items()}
    folder = scratch("batch", tag)
    frames, jobs = {}, []
    for ctx in ("taps", "array"):
        top, y, frames[ctx] = gdstk.Cell(f"batch_{ctx}"), 0.0, []
        for c, paths in contexts.items():
            src = next(x for x in gdstk.read_gds(str(paths[ctx])).cells if x.name == f"{c}_{ctx}")
            (_, y0), (_, y1) = src.bounding_box()
            top.add(*(p.translate(0, y - y0) for p in src.get_polygons()))
            for label in src.labels:
                moved = label.copy()
                moved.origin = (label.origin[0], label.origin[1] + y - y0)
                top.add(moved)
            frames[ctx].append((c, y - BATCH_GAP / 2, y + y1 - y0 + BATCH_GAP / 2, y - y0))
            y += y1 - y0 + BATCH_GAP
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(top)
        lib.write_gds(str(folder / f"{ctx}.gds"))
        jobs += [("magic", ctx), ("klayout", ctx)]

    def owner(ctx, x, y, what):
        for c, lo, hi, dy in frames[ctx]:
            if lo <= y < hi:
                return c, dy
        raise CavettaError(tag, "drc", what.split()[0], f"{ctx}: an error at ({x:.3f}, {y:.3f}) um in no cell's context: {what}")

    def magic(ctx):
        found = {}
        for x0, y0, x1, y1, why in drc.magic_report(tag, ctx, folder / f"{ctx}.gds", f"batch_{ctx}")[2]:
            c, dy = owner(ctx, (x0 + x1) / 2, (y0 + y1) / 2, f"magic {why}")
            found.setdefault(c, {}).setdefault(why, []).append((x0, y0 - dy))
        return {c: (sum(map(len, found.get(c, {}).values())),
                    "\n".join(f"{why}: {len(b)} boxes, first at ({b[0][0]:.3f}, {b[0][1]:.3f}) um"
                              for why, b in found.get(c, {}).items())) for c in layouts}

    def klayout(ctx):
        count, lines = dict.fromkeys(layouts, 0), {c: [] for c in layouts}
        for rule, n, value in drc.klayout_items(tag, ctx, folder / f"{ctx}.gds", f"batch_{ctx}"):
            value = value or ""
            points = [(float(a), float(b)) for a, b in re.findall(r"(-?[\d.]+),(-?[\d.]+)", value)]
            if not points:
                raise CavettaError(tag, "drc", "klayout", f"{ctx}: an item of {rule} without coordinates: {value!r}")
            x, y = (sum(p[k] for p in points) / len(points) for k in (0, 1))
            c, dy = owner(ctx, x, y, f"klayout {rule}")
            count[c] += n
            if len(lines[c]) < 10:
                lines[c].append(f"{rule}: " + re.sub(r"(-?[\d.]+),(-?[\d.]+)",
                                                     lambda m: f"{m.group(1)},{float(m.group(2)) - dy:g}", value))
        return {c: (count[c], "\n".join(lines[c])) for c in layouts}

    with Pool() as pool:
        done = {(tool, ctx): pool.submit(magic if tool == "magic" else klayout, ctx) for tool, ctx in jobs}
    out = {c: {tool: {} for tool in DRC_TOOLS} for c in layouts}
    for (tool, ctx), future in done.items():
        for c, answer in future.result().items():
            out[c][tool][ctx] = answer
    return out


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
