"""The per-cell flow: schematic -> layout -> rail keep-out, DRC -> extraction -> LVS -> simulation.
Each stage is timed (wall and CPU seconds); results go to build/results/<cell>.json (written
atomically)."""
import json
import resource
import time
from pathlib import Path

from . import layout, noise, sim, tech, topology
from .tools import BUILD, CavettaError, atomic_path, progress, write_atomic
from .verify import drc, extract, lvs, rails
from .views import lef


def write_views(name, overrides=None):
    """Schematic CDL, GDS and LEF macro of one cell (CDL and GDS both from the topology,
    never from each other; the LEF from the laygo2 design), and build/layout/<cell>.json:
    its placement, the design's device instances and shapes, and the shapes the router
    checked; `overrides` replace knobs."""
    cell = topology.build(name, overrides)
    write_atomic(BUILD / "cdl" / f"{name}.cdl", topology.cdl(cell))
    with atomic_path(BUILD / "gds" / f"{name}.gds") as tmp:
        try:
            _, width, sh, dsn = layout.write_gds(name, tmp, overrides)
        except layout.LayoutError as e:
            raise CavettaError(name, "layout", "laygo2/gdstk", str(e))
    write_atomic(BUILD / "lef" / f"{name}.lef", lef.macro(cell, width, dsn))
    write_atomic(BUILD / "layout" / f"{name}.json", json.dumps(layout.record(width, sh, dsn)) + "\n")
    return cell, width


def noise_test(name, rc, folder=None):
    """The noise test's two figures at tt: the tolerated propagated-noise width of `rc` and
    of the same netlist with its keeper cut off X (the bare dynamic gate, written to
    `folder`, default build/noise/<cell>)."""
    bare = noise.without_keeper(rc, Path(folder or BUILD / "noise" / name) / f"{name}_bare.spice")
    return {k: round(noise.noise_margin(name, n, "tt"), 1) for k, n in (("keeper", rc), ("bare", bare))}


def device_record(cell):
    """The devices of a topology cell as build/results/<cell>.json records them."""
    return [[d.name, d.model, d.w, d.l, d.nf] for d in cell.devices]


def cpu_seconds():
    """CPU seconds (user and system) of this process and of the children it has waited for:
    the tools a stage runs are its children (tools.run), so a stage's CPU is the change of
    this over it."""
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))


class Stages:
    """Runs and times the stages of one cell's flow, printing progress: wall seconds in
    `times`, CPU seconds in `cpu` (by stage; the budget of R16/R20, `cavetta/budget.py`).
    The CPU is the process's, so one cell's flow per process (as make runs it)."""

    def __init__(self, name):
        self.name, self.t0, self.times, self.cpu = name, time.time(), {}, {}

    def __call__(self, label, fn):
        progress(self.name, label, self.t0)
        s, c = time.time(), cpu_seconds()
        out = fn()
        self.times[label] = round(time.time() - s, 2)
        self.cpu[label] = round(cpu_seconds() - c, 2)
        return out


def build(name, overrides=None, stage=None):
    """The physical gates of one cell, the path every built cell takes (the library's, the
    optimiser's and the margin sweep's, each in its own CAVETTA_BUILD): layout, rail
    keep-out, Magic and KLayout DRC (taps and array), extraction (every corner) and LVS.
    Returns (cell, width um, RC netlists by corner, results so far); raises at the first gate
    that fails."""
    stage = stage or Stages(name)
    res = {"cell": name} | ({"knobs": overrides} if overrides else {})
    cell, width = stage("layout", lambda: write_views(name, overrides))
    res["width_sites"] = int(round(width / 0.48))
    res["devices"] = device_record(cell)
    near = stage("rails", lambda: rails.met2_near_rails(BUILD / "gds" / f"{name}.gds"))
    res["met2_near_rails"] = len(near)
    if near:
        raise CavettaError(name, "rails", "gdstk", f"met2 within {tech.M2_RAIL_KEEPOUT:.2f} um of a rail: {near[:3]}")
    mag = stage("drc_magic", lambda: drc.magic_drc(name))
    kl = stage("drc_klayout", lambda: drc.klayout_drc(name))
    res["drc"] = {f"magic_{k}": v[0] for k, v in mag.items()} | {f"klayout_{k}": v[0] for k, v in kl.items()}
    for k, v in list(mag.items()) + list(kl.items()):
        if v[0]:
            raise CavettaError(name, "drc", "magic/klayout", f"{k}: {v[0]} errors: {v[1][:400]}")
    paths = stage("extract", lambda: extract.extract(name))
    res["caps_ff"] = extract.net_caps(name)
    ok, summary = stage("lvs", lambda: lvs.lvs(name))
    if not ok:
        raise CavettaError(name, "lvs", "netgen", summary[:400])
    res["lvs"] = "match"
    return cell, width, paths["rc"], res


def run_cell(name, overrides=None):
    """Every gate of one cell (`overrides` replace its knobs: run in a build folder of its own):
    `build`, then the function sims at every corner against the Verilog model and the noise test."""
    stage = Stages(name)
    cell, width, rc, res = build(name, overrides, stage)
    sims = stage("sim", lambda: sim.main_sim(name, rc))
    res["sim"] = {c: {"function_ok": r["function_ok"], "clk_cap_ff": round(r["clk_cap_ff"], 3),
                      "eval_rise_ps": round(r["delays"]["eval_rise_ps"], 1),
                      "pre_fall_ps": round(r["delays"]["pre_fall_ps"], 1),
                      "eval_vector": r["delays"]["eval_vector"],
                      "energy_fj": round(r["energies"]["toggle"]["vpwr_fj"] + r["energies"]["toggle"]["clk_fj"], 2)}
                  for c, r in sims.items()}
    res["noise_ps"] = stage("noise", lambda: noise_test(name, rc["tt"]))
    res["times_s"], res["cpu_s"] = stage.times, stage.cpu
    write_atomic(BUILD / "results" / f"{name}.json", json.dumps(res, indent=1, sort_keys=True) + "\n")
    progress(name, "done", stage.t0)
    return res
