"""The cells each damage kind is planted on: fixed lists in tests/cases/faults.yaml, no
randomness (R22), so every run damages the same cells."""
import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import yaml

from cavetta.tools import ROOT

WORKERS = len(os.sched_getaffinity(0))   # one per core this process may use
FAULTS = yaml.safe_load((ROOT / "tests" / "cases" / "faults.yaml").read_text())


def cells(kind):
    return FAULTS[kind]["cells"]


def each(test, kind, check):
    """`check(cell)` on every cell of `kind`, as many at a time as this process has cores
    (threads: the work is in the tools' subprocesses); each cell's outcome, its failed
    assertion or error, is reported in its own subTest of `test`."""
    with ThreadPoolExecutor(WORKERS) as pool:
        done = {c: pool.submit(check, c) for c in cells(kind)}
    for c, future in done.items():
        with test.subTest(cell=c):
            future.result()


def in_processes(fn, kind):
    """`fn(cell)` on every cell of `kind` in processes, for Python work (the router) that
    threads would run one at a time: {cell: future}, all done; a check reads its cell's."""
    with ProcessPoolExecutor(WORKERS) as pool:
        return {c: pool.submit(fn, c) for c in cells(kind)}
