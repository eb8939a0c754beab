"""The per-cell flow: schematic -> layout -> rail keep-out, DRC -> extraction -> LVS -> simulation.
Each stage is timed; results go to build/results/<cell>.json (written atomically)."""
import json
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


def run_cell(name, overrides=None):
    """Every gate of one cell (`overrides` replace its knobs: run in a build folder of its own)."""
    t0 = time.time()
    times, res = {}, {"cell": name} | ({"knobs": overrides} if overrides else {})

    def stage(label, fn):
        progress(name, label, t0)
        s = time.time()
        out = fn()
        times[label] = round(time.time() - s, 2)
        return out

    cell, width = stage("layout", lambda: write_views(name, overrides))
    res["width_sites"] = int(round(width / 0.48))
    res["devices"] = [[d.name, d.model, d.w, d.l, d.nf] for d in cell.devices]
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
    sims = stage("sim", lambda: sim.main_sim(name, paths["rc"]))
    res["sim"] = {c: {"function_ok": r["function_ok"], "clk_cap_ff": round(r["clk_cap_ff"], 3),
                      "eval_rise_ps": round(r["delays"]["eval_rise_ps"], 1),
                      "pre_fall_ps": round(r["delays"]["pre_fall_ps"], 1),
                      "eval_vector": r["delays"]["eval_vector"],
                      "energy_fj": round(r["energies"]["toggle"]["vpwr_fj"] + r["energies"]["toggle"]["clk_fj"], 2)}
                  for c, r in sims.items()}
    res["noise_ps"] = stage("noise", lambda: noise_test(name, paths["rc"]["tt"]))
    res["times_s"] = times
    write_atomic(BUILD / "results" / f"{name}.json", json.dumps(res, indent=1, sort_keys=True) + "\n")
    progress(name, "done", t0)
    return res
