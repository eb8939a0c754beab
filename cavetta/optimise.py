"""Optimiser (R1, R8): size -> lay out -> extract -> measure -> re-size, on extracted numbers.

A candidate is one point of the knob lattice of data/optimise.yaml. It is evaluated in a
process of its own (`python -m cavetta evaluate`) whose build folder is
build/opt/<cell>/<key>/: layout, Magic DRC, extraction, LVS, then one ngspice session at tt
on the RC netlist giving CLK capacitance, energy, delay and the DC noise margin of the
dynamic node; then the propagated-noise width (noise.noise_margin, the one noise-margin function
of the project, R9) and a function check at ss (a gate only). Results append to build/opt/<cell>/cache.jsonl, so an interrupted run
continues where it stopped; a failed candidate is recorded with its error and never chosen.
The search is a pattern search on the lattice from the rule-of-thumb start: all one-level
neighbours of the best point are evaluated in parallel, the best feasible one is taken,
until no neighbour improves.
"""
import hashlib
import itertools
import json
import math
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache

import yaml

from . import flow, noise, sim, topology
from .tools import BUILD, ROOT, CavettaError, first_lines, progress, write_atomic
from .verify import drc, extract, lvs

DATA = ROOT / "data" / "optimise.yaml"
OPT = BUILD / "opt"
TERMS = ("clk_cap_ff", "energy_fj", "delay_ps", "width_sites")


@lru_cache(None)
def settings():
    return yaml.safe_load(DATA.read_text())


@lru_cache(None)
def source_hash():
    """Fingerprint of what a candidate's figures depend on besides its knobs (the flow's
    code, the cell list, the sizing reference); cache records of another one are stale."""
    h = hashlib.sha256()
    for p in sorted((ROOT / "cavetta").rglob("*.py")):
        if not p.name.startswith("optimise"):
            h.update(p.read_bytes())
    h.update((ROOT / "data" / "cells.yaml").read_bytes())
    h.update(json.dumps(topology.knob_data()["reference"], sort_keys=True).encode())
    return h.hexdigest()[:12]


def space(name):
    return settings()["space"][topology.split_name(name)[1]]


def key(knobs):
    return ",".join(f"{k}={knobs[k]:g}" for k in sorted(knobs))


def start_knobs(name):
    """The rule-of-thumb start: the keeper style's defaults, on the lattice."""
    d = topology.knob_data()["defaults"][topology.split_name(name)[1]]
    sp = space(name)
    off = {k: d[k] for k in sp if d[k] not in sp[k]}
    if off:
        raise CavettaError(name, "optimise", "cavetta", f"start knobs {off} are not levels of {DATA.name}")
    return {k: d[k] for k in sp}


# --- one candidate (runs in its own process, CAVETTA_BUILD = its folder) ----------------
def evaluate_here(name, knobs):
    cell, width = flow.write_views(name, knobs)
    for k, (n, text) in drc.magic_drc(name).items():
        if n:
            raise CavettaError(name, "drc", "magic", f"{k}: {n} errors: {text[:300]}")
    paths = extract.extract(name)
    ok, summary = lvs.lvs(name)
    if not ok:
        raise CavettaError(name, "lvs", "netgen", summary[:300])
    r = sim.run_cell(name, paths["rc"]["tt"], "tt")
    gate = sim.run_cell(name, paths["rc"]["ss"], "ss")   # a gate only: the ss models must accept it
    for corner, res in (("tt", r), ("ss", gate)):
        if not res["function_ok"]:
            bad = next(v for v in res["vectors"] if not v["ok"])
            raise CavettaError(name, "sim", "ngspice", f"{corner}: vector {bad['index']}: {bad['reason']}")
    return figures(r, width, noise.noise_margin(name, paths["rc"]["tt"], "tt"))


def figures(r, width, noise_ps):
    e, vdd = r["energies"], r["vdd"]
    return {"clk_cap_ff": r["clk_cap_ff"], "delay_ps": r["delays"]["eval_rise_ps"],
            "energy_fj": e["toggle"]["vpwr_fj"] + e["toggle"]["clk_fj"],
            "clock_energy_fj": r["clk_cap_ff"] * vdd ** 2 + e["quiet"]["clk_fj"],
            "width_sites": int(round(width / 0.48)), "noise_margin_ps": noise_ps}


# --- cache and parallel evaluation ------------------------------------------------
def records(name, source):
    """Cached candidate records of `name` made by the code with fingerprint `source`
    (all of them if `source` is None)."""
    path = OPT / name / "cache.jsonl"
    lines = path.read_text().splitlines() if path.is_file() else []
    return [rec for rec in map(json.loads, filter(str.strip, lines)) if source in (None, rec.get("source"))]


class Evaluator:
    """Evaluates candidates of one cell in parallel processes, through the cache."""

    def __init__(self, name, workers=None):
        self.name, self.dir = name, OPT / name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.cache_file = self.dir / "cache.jsonl"
        self.cache = {key(rec["knobs"]): rec for rec in records(name, source_hash())}
        self.workers = workers or os.cpu_count()
        self.lock = threading.Lock()
        self.requested = set()   # distinct candidates this run asked for (cached or not)

    def run_one(self, knobs):
        k = key(knobs)
        t0 = time.time()
        env = dict(os.environ, CAVETTA_BUILD=str(self.dir / k), PYTHONHASHSEED="0")
        proc = subprocess.run([sys.executable, "-m", "cavetta", "evaluate", "--cell", self.name,
                               "--knobs", json.dumps(knobs)], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        out = proc.stdout.strip().splitlines()
        if proc.returncode == 0 and out:
            rec = {"knobs": knobs, "status": "ok", "figures": json.loads(out[-1])}
        else:
            rec = {"knobs": knobs, "status": "fail", "error": first_lines(proc.stderr or proc.stdout, 3)}
        rec["wall_s"] = round(time.time() - t0, 1)
        rec["source"] = source_hash()
        with self.lock:
            self.cache[k] = rec
            with open(self.cache_file, "a") as f:
                f.write(json.dumps(rec, sort_keys=True) + "\n")
        print(f"[opt] {self.name} {k}: {rec['status']} ({rec['wall_s']} s)"
              + (f" {rec['error']}" if rec["status"] == "fail" else ""), file=sys.stderr, flush=True)
        return rec

    def batch(self, knob_list):
        todo = []
        for kn in knob_list:
            self.requested.add(key(kn))
            if key(kn) not in self.cache and kn not in todo:
                todo.append(kn)
        with ThreadPoolExecutor(self.workers) as pool:
            list(pool.map(self.run_one, todo))
        return [self.cache[key(kn)] for kn in knob_list]


# --- cost and search --------------------------------------------------------------
def cost(rec, ref):
    """Weighted cost normalised to the start `ref` figures; inf if failed or infeasible."""
    if rec["status"] != "ok":
        return math.inf
    f, w = rec["figures"], settings()["weights"]
    if f["noise_margin_ps"] < settings()["noise_floor"] * ref["noise_margin_ps"]:
        return math.inf
    if f["clock_energy_fj"] > ref["clock_energy_fj"]:
        return math.inf
    return sum(w[t] * f[t] / ref[t] for t in TERMS)


def neighbours(point, levels):
    """All points one level away from `point` (a dict of knob -> level index)."""
    out = []
    for k in sorted(levels):
        for d in (-1, 1):
            i = point[k] + d
            if 0 <= i < len(levels[k]):
                out.append({**point, k: i})
    return out


def pattern_search(levels, start, batch_cost):
    """Minimise over the lattice `levels` (knob -> list) from `start` (knob -> value);
    `batch_cost` maps a list of knob dicts to their costs. Each round evaluates every
    one-level neighbour of the best point together, then keeps stepping the winning knob
    in its direction while that improves. Returns (best knobs, best cost)."""
    to_knobs = lambda p: {k: levels[k][i] for k, i in p.items()}
    best = {k: levels[k].index(v) for k, v in start.items()}
    best_cost = batch_cost([to_knobs(best)])[0]
    if math.isinf(best_cost):
        return to_knobs(best), best_cost
    while True:
        cand = neighbours(best, levels)
        costs = batch_cost([to_knobs(p) for p in cand])
        c, i = min(zip(costs, range(len(cand))))
        if c >= best_cost:
            return to_knobs(best), best_cost
        step = {k: cand[i][k] - best[k] for k in best}
        best, best_cost = cand[i], c
        while True:
            nxt = {k: best[k] + step[k] for k in best}
            if not all(0 <= nxt[k] < len(levels[k]) for k in nxt):
                break
            c = batch_cost([to_knobs(nxt)])[0]
            if c >= best_cost:
                break
            best, best_cost = nxt, c


def schematic_figures(name, knobs):
    """CLK capacitance and delay of a candidate's schematic (no parasitics), for the report."""
    folder = OPT / name / key(knobs)
    r = sim.run_cell(name, folder / "cdl" / f"{name}.cdl", "tt", wd=folder / "sim" / "schematic")
    return {"clk_cap_ff": r["clk_cap_ff"], "delay_ps": r["delays"]["eval_rise_ps"]}


def grid_points(levels):
    names = sorted(levels)
    return [dict(zip(names, vals)) for vals in itertools.product(*(levels[k] for k in names))]


def optimise(name, grid=False):
    """Search (and, with `grid`, the whole lattice); write build/opt/<cell>/summary.json."""
    t0 = time.time()
    ev = Evaluator(name)
    start = start_knobs(name)
    ref_rec = ev.batch([start])[0]
    if ref_rec["status"] != "ok":
        raise CavettaError(name, "optimise", "cavetta", f"the start point failed: {ref_rec['error']}")
    ref = ref_rec["figures"]
    batch_cost = lambda kl: [cost(r, ref) for r in ev.batch(kl)]
    progress(name, "search", t0)
    best, best_cost = pattern_search(space(name), start, batch_cost)
    out = {"cell": name, "source": source_hash(), "start": start, "chosen": best, "cost": best_cost,
           "floor_ps": settings()["noise_floor"] * ref["noise_margin_ps"],
           "start_figures": ref, "chosen_figures": ev.cache[key(best)]["figures"],
           "evaluations": len(ev.requested), "wall_s": round(time.time() - t0, 1),
           "failed": sum(ev.cache[k]["status"] != "ok" for k in ev.requested),
           "schematic": {tag: schematic_figures(name, kn) for tag, kn in (("start", start), ("chosen", best))}}
    if grid:
        progress(name, "grid", t0)
        pts = grid_points(space(name))
        costs = batch_cost(pts)
        g = min(range(len(pts)), key=lambda i: costs[i])
        out["grid"] = {"best": pts[g], "cost": costs[g], "evaluations": len(pts)}
    write_atomic(OPT / name / "summary.json", json.dumps(out, indent=1, sort_keys=True) + "\n")
    progress(name, f"done: cost {best_cost:.4f} in {out['evaluations']} evaluations", t0)
    return out


def verify(name):
    """Re-evaluate the start and the chosen knobs with the current code (the search may
    have run on an earlier layout); the choice stands only if it still holds the noise
    floor and the clock energy and costs less. Adds `verified` to the summary."""
    t0 = time.time()
    path = OPT / name / "summary.json"
    summary = json.loads(path.read_text())
    a, b = Evaluator(name).batch([summary["start"], summary["chosen"]])
    if a["status"] != "ok":
        raise CavettaError(name, "optimise", "cavetta", f"the start point failed: {a['error']}")
    ok = b["status"] == "ok" and cost(b, a["figures"]) < cost(a, a["figures"])
    summary["verified"] = {"source": source_hash(), "start_figures": a["figures"],
                           "chosen_figures": b.get("figures"), "accepted": ok,
                           "cost": cost(b, a["figures"]), "floor_ps": settings()["noise_floor"] * a["figures"]["noise_margin_ps"],
                           "schematic": {tag: schematic_figures(name, kn) for tag, kn in
                                         (("start", summary["start"]), ("chosen", summary["chosen"]))}}
    write_atomic(path, json.dumps(summary, indent=1, sort_keys=True) + "\n")
    progress(name, f"verified: {'accepted' if ok else 'start kept'}", t0)
    return summary


def apply(cells):
    """Write the verified chosen knobs of `cells` into data/knobs.yaml (its `cells:` section);
    a cell whose choice did not verify keeps its start knobs."""
    path = ROOT / "data" / "knobs.yaml"
    head, _, _ = path.read_text().partition("\ncells:")
    chosen = dict(topology.knob_data().get("cells") or {})
    for c in cells:
        summary = json.loads((OPT / c / "summary.json").read_text())
        if summary.get("verified", {}).get("accepted"):
            chosen[c] = summary["chosen"]
        else:
            chosen.pop(c, None)
    body = "".join(f"  {c}: {{{', '.join(f'{k}: {v:g}' for k, v in sorted(chosen[c].items()))}}}\n"
                   for c in sorted(chosen))
    write_atomic(path, head + "\ncells:\n" + body)
