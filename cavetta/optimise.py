"""Optimiser (R1, R8): sizes, lays out, extracts and re-sizes each cell.

The problem, per cell: minimise the clock's cost (CLK pin capacitance and clock energy of a
quiet cycle, each over its R20 limit) subject to the function at tt and ss, R20's limits
(CLK pin capacitance, clock energy, input pin capacitance at most the kit cell's,
propagated-noise width at least the kit cell's at tt and ss, area: a candidate's width is
predicted from its placement, a built point's measured), the library's noise test (the
keeper's gain over the bare gate) and the delay target (evaluate
delay at most R20's factor times the kit cell's slowest edge). A candidate's cost falls in
one of three tiers: limits met and delay target met, the clock cost (0 to 1); limits met,
target missed, 1 + the share by which the delay misses (the fastest point wins); a limit
missed, 2 + the summed relative excess (the nearest point wins). A failed function is inf.

The loop: the search sizes candidates on the extracted netlists (tt and ss) of the last
point built: each candidate's devices re-sized in them, the wiring kept (`resize`), and
measured with the library's benches (sim, characterise.point, noise). The search's choice is
built and checked as a library cell is (`python -m cavetta cell --knobs`, flow.run_cell) in
build/opt/<cell>/built/<key>, and the search runs again on its extraction; at most
`rounds` builds, or until the choice is the point built. The cell takes the built point of
least cost. The first point built is the library's own cell (data/knobs.yaml).

Figures are measured lazily: the function at tt, delays and pin loads first (`cheap`);
the function at ss and the noise widths (`noisy`) only for candidates that could be the best
of their batch, since they can only raise a cost (`Problem.argmin`).
"""
import hashlib
import inspect
import itertools
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import yaml

from . import characterise, noise, sim, tech, topology
from .tools import BUILD, ROOT, CavettaError, first_lines, progress, write_atomic
from .verify import extract

DATA = ROOT / "data" / "optimise.yaml"
OPT = BUILD / "opt"
NOISE_SPAN_PS = noise.WIDTHS_PS[-1] + noise.RAMP * 1e12   # the longest pulse the bench tolerates


@lru_cache(None)
def settings():
    return yaml.safe_load(DATA.read_text())


def space(name):
    return settings()["space"][topology.split_name(name)[1]]


def key(knobs):
    return ",".join(f"{k}={knobs[k]:g}" for k in sorted(knobs))


def start_knobs(name):
    """The library's knobs (data/knobs.yaml) on the lattice: the output pfet's width as built
    where the cell gives none (the fanout rule t), the foot as the stack where it gives none."""
    cell = topology.build(name)
    k = dict(cell.knobs)
    k.setdefault("w_foot", k["w_eval"])
    k.setdefault("w_out", next(d.w for d in cell.devices if d.name == "MPOUT"))
    sp = space(name)
    off = {n: k[n] for n in sp if not any(math.isclose(k[n], v) for v in sp[n])}
    if off:
        raise CavettaError(name, "optimise", "cavetta", f"library knobs {off} are not levels of {DATA.name}")
    return {n: k[n] for n in sp}


# --- limits and target (R20, data/targets.yaml; the kit cell's figures) ----------------------
@lru_cache(None)
def limits(name):
    """The R20 bounds of `name`: c_clk_ff, e_quiet_fj, c_in_ff, noise_ps {corner: width} (the
    kit cell's under the same bench), the delay target delay_ps, the library's noise test
    (noise_gain, a gate of every cell) and the width in sites: R20's area, or the library
    cell's where it is wider (a built point may not make the area worse)."""
    from . import compare, margin, unmet
    spec = {f["key"]: f for f in unmet.targets()}
    kit = compare.static(compare.kit_library(), compare.kit_cell(name))
    floor = margin.measure_static(topology.split_name(name)[0], spec["noise"]["corners"])["noise_ps"]
    return {"c_clk_ff": unmet.pick(spec["c_clk"]["max"], name), "e_quiet_fj": unmet.pick(spec["e_quiet"]["max"], name),
            "c_in_ff": kit["c_in"] * unmet.MILLI * unmet.pick(spec["c_in"].get("factor", 1), name),
            "delay_ps": kit["delay"] * unmet.MILLI * unmet.pick(spec["delay"]["factor"], name),
            "noise_ps": {c: min(w, NOISE_SPAN_PS) for c, w in floor.items()},
            "noise_gain": settings()["noise_test_gain"],
            "width_sites": max(kit["area"] * unmet.pick(spec["area"]["factor"], name) / (tech.SITE_WIDTH * tech.ROW_HEIGHT),
                               library_width(name))}


def excess(fig, lim):
    """Summed relative excess over the R20 limits of the figures measured so far (0: within)."""
    out = sum(max(0.0, fig[k] / lim[k] - 1) for k in ("c_clk_ff", "e_quiet_fj", "c_in_ff"))
    for c, floor in fig.get("noise_ps", {}).items():
        out += max(0.0, 1 - min(floor, NOISE_SPAN_PS) / lim["noise_ps"][c])
    out += max(0.0, 1 - fig.get("noise_gain", math.inf) / lim["noise_gain"])
    return out + max(0.0, fig.get("width_sites", 0) / lim["width_sites"] - 1)


def cost(fig, lim):
    """The tiered cost of a candidate's figures (module doc); a lower bound while its noise
    figures are not yet measured."""
    if fig is None or not fig["function_ok"]:
        return math.inf
    over = excess(fig, lim)
    if over > 0:
        return 2 + over
    if fig["delay_ps"] > lim["delay_ps"]:
        return 1 + (1 - lim["delay_ps"] / fig["delay_ps"])
    w = settings()["clock_weights"]
    return w["c_clk"] * fig["c_clk_ff"] / lim["c_clk_ff"] + w["e_quiet"] * fig["e_quiet_fj"] / lim["e_quiet_fj"]


# --- re-sizing an extracted netlist ---------------------------------------------------------
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$")


def resize(text, base, cand):
    """The extracted netlist `text` of topology cell `base` with each device re-sized to
    `cand`'s: width, area and perimeter of its diffusion scaled by the ratio of the two cells'
    total widths, length set; the wiring kept. A device is known by its gate net and model,
    which name one device of the topology (the dynamic node by the precharge pfet)."""
    x = net_name(sim.dynamic_node_in(text, base.name))
    devices = lambda c: {(d.g, d.model): d for d in c.devices}
    b, c = devices(base), devices(cand)
    if b.keys() != c.keys():
        raise CavettaError(cand.name, "optimise", "cavetta", f"devices {sorted(set(b) ^ set(c))} are not in both cells")
    out = []
    for line in text.splitlines():
        m = DEVICE.match(line)
        if not m:
            out.append(line)
            continue
        g = net_name(m.group(3))
        d_b, d_c = b[("X" if g == x else g, m.group(6))], c[("X" if g == x else g, m.group(6))]
        f = d_c.w / d_b.w
        params = dict(p.split("=") for p in m.group(7).split())
        for p in ("w", "ad", "as", "pd", "ps"):
            params[p] = f"{float(params[p]) * f:.6g}"
        params["l"] = f"{d_c.l:g}"
        out.append(" ".join(m.group(*range(1, 7))) + " " + " ".join(f"{k}={v}" for k, v in params.items()))
    return "\n".join(out) + "\n"


def net_name(node):
    return node.split(".")[0]


# --- figures of one netlist pair (tt, ss) ---------------------------------------------------
def cheap(name, nets, folder):
    """Function at tt, evaluate delay, pin loads and quiet clock energy at R20's slew and load."""
    from . import compare
    r = sim.run_cell(name, nets["tt"], "tt", wd=folder / "sim_tt")
    fig = {"function_ok": r["function_ok"]}
    if not r["function_ok"]:
        return fig
    cell = topology.build(name)
    vector = sim.sequence(cell)[0][r["delays"]["eval_vector"]]
    p = characterise.point(name, nets["tt"], "tt", vector, compare.SLEW_NS, compare.LOAD_PF, folder / "char_tt")
    v2, m = p["vdd"] ** 2, 1e3
    c_clk = p["clk_cap_pf"] * m
    return fig | {"clk_z_ps": p["clk_rise_ns"][0][0] * m,
                  "in_z_ps": max(v["delay_ns"][0][0] for v in p["inputs"].values()) * m,
                  "delay_ps": max(p["clk_rise_ns"][0][0], *(v["delay_ns"][0][0] for v in p["inputs"].values())) * m,
                  "c_in_ff": max(v["cap_pf"] for v in p["inputs"].values()) * m, "c_clk_ff": c_clk,
                  "e_quiet_fj": c_clk * v2 + (p["clk_quiet_rise_pj"][0] + p["clk_quiet_fall_pj"][0]) * m}


def noisy(name, nets, folder):
    """Function at ss, the propagated-noise widths (noise.noise_margin) at tt and ss, and the
    library's noise test at tt: the width over the bare gate's (keeper cut off X)."""
    r = sim.run_cell(name, nets["ss"], "ss", wd=folder / "sim_ss")
    if not r["function_ok"]:
        return {"function_ok": False}
    widths = {c: noise.noise_margin(name, nets[c], c) for c in ("tt", "ss")}
    bare = noise.noise_margin(name, noise.without_keeper(nets["tt"], folder / f"{name}_bare.spice"), "tt")
    return {"noise_ps": widths, "noise_gain": widths["tt"] / bare if bare else math.inf}


# --- points built as library cells ----------------------------------------------------------
def build(name, knobs):
    """Build `knobs` as a library cell (every gate of flow.run_cell) in build/opt/<cell>/built/<key>;
    returns (its RC netlists by corner, its width in sites), or raises naming the stage."""
    root = OPT / name / "built" / key(knobs)
    result = root / "results" / f"{name}.json"
    if not result.is_file():
        env = dict(os.environ, CAVETTA_BUILD=str(root), PYTHONHASHSEED="0")
        proc = subprocess.run([sys.executable, "-m", "cavetta", "cell", "--cell", name, "--knobs", json.dumps(knobs)],
                              cwd=ROOT, env=env, capture_output=True, text=True)
        if proc.returncode:
            raise CavettaError(name, "optimise", "cavetta", f"build of {key(knobs)}: " + first_lines(proc.stderr or proc.stdout, 3))
    return extract.rc_paths(name, root), json.loads(result.read_text())["width_sites"]


def fingerprint(texts):
    """Names the figures of candidates re-sized in the netlists `texts` (by corner): the
    netlists, the benches' code and `resize`'s."""
    h = hashlib.sha256()
    for c in sorted(texts):
        h.update(texts[c].encode())
    for mod in (sim, characterise, noise, topology, tech):
        h.update(Path(mod.__file__).read_bytes())
    h.update(inspect.getsource(resize).encode())
    return h.hexdigest()[:12]


def placed_width(cell):
    """Sites of the narrowest placement of `cell` whose gate pads clear, before routing."""
    from .layout import cell as layout_cell, place
    return next((max(g.x0 + g.span for g in segs) for segs in place.placements(cell) if layout_cell.gates_clear(segs)), math.inf)


class Problem:
    """Candidates of one cell sized on the extraction of one built point (`base`, `width`
    sites), their figures cached by key, measured on `workers` threads (each bench one
    ngspice process). A candidate's width is the base's plus the growth of its placement."""

    def __init__(self, name, base_knobs, base_nets, width, workers):
        self.name, self.workers, self.lim = name, workers, limits(name)
        self.base = topology.build(name, base_knobs)
        self.width = width - placed_width(self.base)
        self.texts = {c: Path(p).read_text() for c, p in base_nets.items()}
        self.dir = OPT / name / "rounds" / fingerprint(self.texts)
        self.figs, self.lock = {}, threading.Lock()
        self.requested, self.t0 = set(), time.time()   # distinct candidates measured

    def folder(self, knobs):
        return self.dir / key(knobs)

    def nets(self, knobs):
        """The candidate's re-sized netlists by corner, written once into its folder (which
        the base's fingerprint and the candidate's knobs name, so an existing one is current)."""
        folder, cand = self.folder(knobs), None
        out = {c: folder / f"{self.name}_rc_{c}.spice" for c in self.texts}
        for c, path in out.items():
            if not path.is_file():
                cand = cand or topology.build(self.name, knobs)
                write_atomic(path, resize(self.texts[c], self.base, cand))
        return out

    def measure_cheap(self, knobs):
        k, saved = key(knobs), self.folder(knobs) / "figures.json"
        if k not in self.figs:
            if saved.is_file():
                fig = json.loads(saved.read_text())
            else:
                try:
                    fig = cheap(self.name, self.nets(knobs), self.folder(knobs))
                except CavettaError as e:
                    fig = {"function_ok": False, "error": e.message}
            if fig["function_ok"] and "width_sites" not in fig:
                fig["width_sites"] = self.width + placed_width(topology.build(self.name, knobs))
            write_atomic(saved, json.dumps(fig) + "\n")
            with self.lock:
                self.figs[k] = fig
        with self.lock:
            self.requested.add(k)
        return self.figs[k]

    def measure_noise(self, knobs):
        fig = self.figs[key(knobs)]
        if fig["function_ok"] and "noise_gain" not in fig:
            try:
                fig.update(noisy(self.name, self.nets(knobs), self.folder(knobs)))
            except CavettaError as e:
                fig.update(function_ok=False, error=e.message)
            write_atomic(self.folder(knobs) / "figures.json", json.dumps(fig) + "\n")
        return fig

    def cost(self, knobs):
        return cost(self.figs.get(key(knobs)), self.lim)

    def argmin(self, knob_list):
        """(index, cost) of the least cost of `knob_list` (lazy_argmin)."""
        with ThreadPoolExecutor(self.workers) as pool:
            list(pool.map(self.measure_cheap, knob_list))
        i, c = lazy_argmin(knob_list, self.cost, self.exact_cost)
        progress(self.name, f"{len(self.requested)} candidates, least of {len(knob_list)}: {c:.4f}", self.t0)
        return i, c

    def exact_cost(self, knobs):
        self.measure_noise(knobs)
        return self.cost(knobs)


def lazy_argmin(items, bound, exact):
    """(index, cost) of the least exact cost of `items`, given `bound(item)`, a lower bound of
    it, for each: the exact cost is computed in the order of the bounds, only while a bound is
    below the least exact cost found (ties: the first item)."""
    order = sorted(range(len(items)), key=lambda i: (bound(items[i]), i))
    best, best_cost = order[0], math.inf
    for i in order:
        if bound(items[i]) >= best_cost:
            break
        c = exact(items[i])
        if c < best_cost or (c == best_cost and i < best):
            best, best_cost = i, c
    return best, best_cost


# --- search on the lattice ---------------------------------------------------------------------
def lines(point, levels):
    """Every other level of one knob, the others as at `point` (knob -> level index): a width
    that adds a finger can be worse than one more finger, so a knob's levels are all polled."""
    return [{**point, k: i} for k in sorted(levels) for i in range(len(levels[k])) if i != point[k]]


def diagonals(point, levels):
    """Points one level away along two knobs at once (both up, both down, or one of each)."""
    out = []
    for a, b in itertools.combinations(sorted(levels), 2):
        for da, db in ((-1, -1), (-1, 1), (1, -1), (1, 1)):
            if 0 <= point[a] + da < len(levels[a]) and 0 <= point[b] + db < len(levels[b]):
                out.append({**point, a: point[a] + da, b: point[b] + db})
    return out


def keeper_moves(point, levels):
    """Points one level away along one knob with the keeper knob s two levels up or down: the
    noise floor ties the keeper to every other knob, so a wider stack may need a keeper
    stronger by more than one level to stay within it."""
    out = []
    for k in sorted(set(levels) - {"s"}):
        for dk, ds in itertools.product((-1, 1), (-2, 2)):
            if 0 <= point[k] + dk < len(levels[k]) and 0 <= point["s"] + ds < len(levels["s"]):
                out.append({**point, k: point[k] + dk, "s": point["s"] + ds})
    return out


def pattern_search(levels, start, argmin):
    """Minimise over the lattice `levels` (knob -> list) from `start` (knob -> value);
    `argmin(knob dicts)` gives (index, cost) of the least. Each round measures the lines of
    the best point, then, if none is better, its two-knob neighbours, then the keeper moves;
    a better point is followed in its direction while that improves. Returns (best knobs,
    its cost)."""
    to_knobs = lambda p: {k: levels[k][i] for k, i in p.items()}
    best = {k: next(i for i, v in enumerate(levels[k]) if math.isclose(v, start[k])) for k in levels}
    best_cost = argmin([to_knobs(best)])[1]
    if math.isinf(best_cost):
        return to_knobs(best), best_cost
    while True:
        for moves in (lines, diagonals, keeper_moves):
            cand = moves(best, levels)
            i, c = argmin([to_knobs(p) for p in cand]) if cand else (None, math.inf)
            if c < best_cost:
                break
        else:
            return to_knobs(best), best_cost
        step = {k: cand[i][k] - best[k] for k in best}
        best, best_cost = cand[i], c
        while all(0 <= best[k] + step[k] < len(levels[k]) for k in best):
            nxt = {k: best[k] + step[k] for k in best}
            _, c = argmin([to_knobs(nxt)])
            if c >= best_cost:
                break
            best, best_cost = nxt, c


def grid_points(levels):
    names = sorted(levels)
    return [dict(zip(names, vals)) for vals in itertools.product(*(levels[k] for k in names))]


# --- the loop ---------------------------------------------------------------------------------
def library_width(name):
    return json.loads((BUILD / "results" / f"{name}.json").read_text())["width_sites"]


def library_point(name, knobs):
    """(RC netlists, width in sites) of the library's build of `name` if it was built from
    `knobs`' devices, else None."""
    path = BUILD / "results" / f"{name}.json"
    if not path.is_file():
        return None
    from . import flow
    res = json.loads(path.read_text())
    return (extract.rc_paths(name), res["width_sites"]) if res["devices"] == flow.device_record(topology.build(name, knobs)) else None


def optimise(name, grid=False, workers=1):
    """The loop of the module doc for cell `name` (with `grid`, also the whole lattice on the
    first extraction); writes build/opt/<cell>/summary.json."""
    t0 = time.time()
    start = base = start_knobs(name)
    levels = space(name)
    nets, width = library_point(name, start) or build(name, start)
    built, rounds, grid_out = {}, [], None
    for r in range(settings()["rounds"] + 1):
        prob = Problem(name, base, nets, width, workers)
        prob.argmin([base])
        built[key(base)] = {"knobs": base, "figures": prob.figs[key(base)], "width_sites": width,
                            "cost": prob.cost(base)}
        progress(name, f"round {r}: search from {key(base)}", t0)
        choice, c = pattern_search(levels, base, prob.argmin)
        rounds.append({"base": base, "choice": choice, "cost": c, "figures": prob.figs[key(choice)],
                       "evaluations": len(prob.requested)})
        if r == 0 and grid:
            pts = grid_points(levels)
            progress(name, f"grid: {len(pts)} points", t0)
            g = Problem(name, base, nets, width, workers)
            i, gc = g.argmin(pts)
            grid_out = {"cost": gc, "evaluations": len(pts), "best": pts[i],
                        "search_cost": c, "search_evaluations": len(prob.requested)}
        if key(choice) in built or r == settings()["rounds"]:
            break
        try:
            nets, width = build(name, choice)
        except CavettaError as e:
            built[key(choice)] = {"knobs": choice, "error": e.message, "cost": math.inf}
            break
        base = choice
    best = min(built.values(), key=lambda b: b["cost"])
    out = {"cell": name, "limits": limits(name), "start": built[key(start)], "chosen": best,
           "built": list(built.values()), "rounds": rounds, "grid": grid_out,
           "evaluations": sum(r["evaluations"] for r in rounds)}
    write_atomic(OPT / name / "summary.json", json.dumps(out, indent=1, sort_keys=True) + "\n")
    progress(name, f"done: {key(best['knobs'])}, cost {best['cost']:.4f}, {out['evaluations']} candidates", t0)
    return out


def apply(cells):
    """Write the chosen knobs of `cells` into data/knobs.yaml (its `cells:` section)."""
    path = ROOT / "data" / "knobs.yaml"
    head, _, _ = path.read_text().partition("\ncells:")
    chosen = dict(topology.knob_data().get("cells") or {})
    for c in cells:
        chosen[c] = json.loads((OPT / c / "summary.json").read_text())["chosen"]["knobs"]
    body = "".join(f"  {c}: {{{', '.join(f'{k}: {v:g}' for k, v in sorted(chosen[c].items()))}}}\n"
                   for c in sorted(chosen))
    write_atomic(path, head + "\ncells:\n" + body)
