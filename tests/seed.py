"""The seed that chooses the cells of the damage tests; printed, so a run can be repeated
with CAVETTA_SEED=<seed>."""
import os
import random
import sys
import time

SEED = int(os.environ.get("CAVETTA_SEED", int(time.time()) % 100000))
print(f"damage tests: CAVETTA_SEED={SEED}", file=sys.stderr, flush=True)


PICKED = {}


def pick(cells, k, kind):
    """`k` cells of `cells` for the damage kind `kind`, the same for one seed (kept in PICKED
    for the summary)."""
    PICKED[kind] = sorted(random.Random(f"{SEED}:{kind}").sample(sorted(cells), k))
    return PICKED[kind]
