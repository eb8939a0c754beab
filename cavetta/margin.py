"""Margin tests of the study (R10-R12; R9's propagated noise is noise.py) on extracted RC
netlists: crosstalk, hysteresis of the CDL cells and hold at 125 C, swept over the keeper
knob s, and reports/margins.md. Each bench of one netlist and corner is one ngspice
session; a swept quantity (coupled share l) is swept by copies of the cell in one transient."""
import fcntl
import hashlib
import json
import sys
from pathlib import Path

from . import sim, topology
from .noise import (LOAD_FF, RAMP, T_CLK, T_NOISE, WIDTHS_PS, WORK, clk_source, crossing, digest, drops, header,
                    inputs_of, instance, noise_margin, session, subckt, vth, watched_node)
from .tools import ROOT, CavettaError, flow_home, run, write_atomic

HOLD_CORNERS = {"tt": ("tt", 125.0, 1.8), "ss": ("ss", 125.0, 1.6)}
SHARES = tuple(round(0.1 * k, 1) for k in range(11))
HYST_RAMP = 200e-9      # quasi-static input ramp, each direction
HOLD_T = 20e-6          # longest evaluate phase simulated at 125 C
HOLD_NOISE = 0.5        # DC input level during hold, as a fraction of the 125 C Vth
STATIC = {"nand2": "nand2_1", "nand3": "nand3_1", "nand4": "nand4_1", "nor2": "nor2_1",
          "nor3": "nor3_1", "nor4": "nor4_1", "aoi21": "a21oi_1", "aoi22": "a22oi_1",
          "oai21": "o21ai_1", "oai22": "o22ai_1", "aoi211": "a211oi_1", "oai211": "o211ai_1"}
S_FULL = (0.0, 0.1, 0.25, 0.5, 0.75, 1.0)     # plus each cell's library s
REDUCED_CELLS = ("dmn_nand2_kj", "dmn_nor2_kc", "dmn_aoi21_kj", "dmn_oai21_kc")   # one per family
# the layout sources a variant's extracted netlist depends on (its staleness stamp)
VARIANT_SOURCES = ("cavetta/layout", "cavetta/topology.py", "cavetta/tech.py", "cavetta/verify",
                   "data/cells.yaml", "data/knobs.yaml")


# --- crosstalk (R10) -----------------------------------------------------------------------
def crosstalk_sweep(name, netlist, corner):
    """Drop of the node that can be disturbed (the domino cell's dynamic node X, held high by
    the keeper with f = 0 and CLK high; a static cell's output Y, high with its inputs low)
    for each share l of LOAD_FF on that node coupled to an aggressor ramping VDD -> 0 in
    RAMP, the rest to ground (total constant). One transient, a copy of the cell per l."""
    corner_def = sim.CORNERS[corner]
    vdd = corner_def[2]
    out, node = watched_node(netlist)
    t_end = T_NOISE + RAMP + 1.5e-9
    lines = header(corner_def, f"crosstalk {name} {corner}") + [
        f".include {Path(netlist).resolve()}", clk_source(vdd), "Vin in 0 0",
        f"Vagg agg 0 {sim.pwl([(0, vdd), (T_NOISE, vdd), (T_NOISE + RAMP, 0)])}"]
    victims = []
    for k, l in enumerate(SHARES):
        lines.append(instance(k, netlist, {**dict.fromkeys(inputs_of(netlist), "in"), "CLK": "clk", out: f"o{k}"}))
        victim = f"o{k}" if out == "Y" else f"xd{k}.{node}"
        if out == "Z":
            lines.append(f"Cz{k} o{k} 0 {LOAD_FF:g}f")
        if l < 1:
            lines.append(f"Cg{k} {victim} 0 {(1 - l) * LOAD_FF:.4g}f")
        if l > 0:
            lines.append(f"Cc{k} {victim} agg {l * LOAD_FF:.4g}f")
        victims.append(victim)
    return drops(f"xtalk_{name}_{corner}_{digest(netlist)}", name, lines, victims, "5p", t_end)


def crosstalk_margin(name, netlist, corner):
    """{max_l: largest coupled share at which the node moves by less than Vth (linear between
    the swept l; 1 if l = 1 is tolerated), drop_v_l1: its drop at l = 1}."""
    drops = crosstalk_sweep(name, netlist, corner)
    return {"max_l": min(1.0, crossing(list(SHARES), drops, vth(sim.CORNERS[corner]))), "drop_v_l1": drops[-1]}


# --- hysteresis (R11) ----------------------------------------------------------------------
def hysteresis(name, netlist, corner):
    """Switching points of a quasi-static triangle on all inputs tied (0 -> VDD -> 0, HYST_RAMP
    each way) with CLK high: (V_up, V_down) where Z crosses VDD/2; V_down is None when Z does
    not return (a footed domino holds its evaluated state until precharge)."""
    corner_def = sim.CORNERS[corner]
    vdd = corner_def[2]
    t0 = T_NOISE
    lines = header(corner_def, f"hysteresis {name} {corner}") + [
        f".include {Path(netlist).resolve()}", clk_source(vdd),
        f"Vin in 0 {sim.pwl([(0, 0), (t0, 0), (t0 + HYST_RAMP, vdd), (t0 + 2 * HYST_RAMP, 0)])}",
        instance(0, netlist, {**{p: "in" for p in topology.build(name).inputs}, "CLK": "clk", "Z": "z"}),
        f"Cl z 0 {LOAD_FF:g}f", ".control", f"tran 0.1n {t0 + 2 * HYST_RAMP:.4g}",
        f"meas tran tup when v(z)={vdd / 2:g} rise=1",
        f"meas tran tdn when v(z)={vdd / 2:g} fall=1 td={t0 + HYST_RAMP:.4g}",
        "echo BENCH_DONE", ".endc", ".end"]
    m = session(f"hyst_{name}_{corner}_{digest(netlist)}", "\n".join(lines) + "\n", name)
    if "tup" not in m:
        raise CavettaError(name, "margin", "ngspice", f"hysteresis {corner}: Z never switched")

    def ramp_v(t):
        return vdd * (t - t0) / HYST_RAMP if t < t0 + HYST_RAMP else vdd * (t0 + 2 * HYST_RAMP - t) / HYST_RAMP
    return ramp_v(m["tup"]), (ramp_v(m["tdn"]) if "tdn" in m else None)


# --- hold at 125 C (R12) -------------------------------------------------------------------
def hold_time(name, netlist, corner):
    """Evaluate-phase length (s) after which Z passes 10 % VDD, CLK high and f = 0 with every
    input held at HOLD_NOISE x Vth (DC input noise) at 125 C; inf if it holds HOLD_T."""
    corner_def = HOLD_CORNERS[corner]
    vdd = corner_def[2]
    level = HOLD_NOISE * vth(corner_def)
    lines = header(corner_def, f"hold {name} {corner}") + [
        f".include {Path(netlist).resolve()}", clk_source(vdd), f"Vin in 0 {level:.4g}",
        instance(0, netlist, {**{p: "in" for p in topology.build(name).inputs}, "CLK": "clk", "Z": "z"}),
        f"Cl z 0 {LOAD_FF:g}f", ".control", f"tran 10n {HOLD_T:.4g}",
        f"meas tran tfail when v(z)={sim.LOW * vdd:g} rise=1 td={T_CLK + 0.2e-9:.4g}",
        "echo BENCH_DONE", ".endc", ".end"]
    m = session(f"hold_{name}_{corner}_{digest(netlist)}", "\n".join(lines) + "\n", name)
    return m["tfail"] - T_CLK if "tfail" in m else float("inf")


# --- netlists under test: s variants and the static kit cell ------------------------------
def variant_stamp():
    h = hashlib.sha256()
    for rel in VARIANT_SOURCES:
        p = ROOT / rel
        for f in sorted(p.rglob("*.py")) if p.is_dir() else [p]:
            h.update(f.read_bytes())
    return h.hexdigest()[:12]


def build_variant(name, s):
    """Layout, extraction and LVS of `name` rebuilt with keeper knob s, in its own build
    folder (CAVETTA_BUILD) so the library's outputs are never touched; rebuilt when the
    layout sources changed (stamp). Returns its RC netlists {corner: path}."""
    from .verify import extract
    root = WORK / "variants" / f"{name}_s{s:g}"
    rc, stamp = extract.rc_paths(name, root), root / "stamp"
    if not (all(p.is_file() for p in rc.values()) and stamp.is_file() and stamp.read_text() == variant_stamp()):
        run([sys.executable, "-m", "cavetta", "margin", "variant", "--cell", name, "--s", f"{s:g}"],
            name, "margin", "python", cwd=root, env_extra={"CAVETTA_BUILD": str(root), "PYTHONPATH": str(ROOT)})
        write_atomic(stamp, variant_stamp())
    return rc


def variant_here(name, s):
    """Body of build_variant, run with BUILD set to the variant's folder: the physical gates
    of a library cell (flow.build); its function is measure()'s to judge."""
    from . import flow
    try:
        flow.build(name, {"s": s})
    except CavettaError as e:
        raise CavettaError(name, "margin", e.tool, f"variant s={s}: {e.stage}: {e.message}")


def library_netlist(name):
    """The library's RC netlists of `name`, {corner: path}."""
    from .verify import extract
    rc = extract.rc_paths(name)
    if missing := [str(p) for p in rc.values() if not p.is_file()]:
        raise CavettaError(name, "margin", "cavetta", f"missing {missing[0]}: run `make library` first")
    return rc


def static_netlist(function):
    """RC netlists {corner: path} of the nearest hs cell, extracted from the platform GDS as
    our cells are (each corner's style, each capacitance once) into build/margin/kit (for
    the normalisation only; nothing of it is committed)."""
    from .verify import extract
    cell = f"sky130_fd_sc_hs__{STATIC[function]}"
    root = WORK / "kit"
    rc = extract.rc_paths(cell, root)
    if not all(p.is_file() for p in rc.values()):
        extract.extract(cell, flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds", root)
    return rc


def measure_static(function, corners):
    """Noise and crosstalk of the nearest hs cell, each corner cached in
    build/margin/static/<function>_<corner>.json (under a lock: the two cells of a function
    may ask at once)."""
    out = {"noise_ps": {}, "crosstalk": {}}
    for c in corners:
        path = WORK / "static" / f"{function}_{c}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not path.is_file():
                net = static_netlist(function)[c]
                cell = subckt(net)[0]
                write_atomic(path, json.dumps({"cell": cell, "noise_ps": noise_margin(cell, net, c),
                                               "crosstalk": crosstalk_margin(cell, net, c)}) + "\n")
        r = json.loads(path.read_text())
        out["cell"], out["noise_ps"][c], out["crosstalk"][c] = r["cell"], r["noise_ps"], r["crosstalk"]
    return out


# --- one cell over s -----------------------------------------------------------------------
def measure(name, netlists, corners, stronger):
    """Every margin of `name` on its RC netlists ({corner: path}, each corner on its own),
    and, for a variant with a `stronger` keeper than the library's, whether it still
    functions (the function sim on it: a jam latch can be too strong to evaluate). A weaker
    keeper only helps the evaluate network; the library netlist's function sims are the
    cell flow's. The hold test at 125 C runs with each corner's models on its netlist."""
    res = {}
    if stronger:
        res["function"] = {c: sim.run_cell(name, netlists[c], c, wd=WORK / "runs" / f"func_{name}_{c}_{digest(netlists[c])}")
                           ["function_ok"] for c in corners}
        if not all(res["function"].values()):
            return res            # a keeper too strong to evaluate: no margins to speak of
    res["noise_ps"] = {c: noise_margin(name, netlists[c], c) for c in corners}
    res["crosstalk"] = {c: crosstalk_margin(name, netlists[c], c) for c in corners}
    if topology.split_name(name)[1] == "kc":
        res["hysteresis_v"] = {c: hysteresis(name, netlists[c], c) for c in corners}
    res["hold_s"] = {c: hold_time(name, netlists[c], c) for c in corners}
    return res


def measure_point(name, s, corners):
    """measure() at keeper knob s; a variant that cannot be built or that the models reject
    (e.g. a keeper geometry outside the ss bins, weaker than the library's too) is recorded
    as {error}."""
    s_lib = topology.build(name).knobs["s"]
    if s == s_lib:
        return measure(name, library_netlist(name), corners, False)
    try:
        return measure(name, build_variant(name, s), corners, s > s_lib)
    except CavettaError as e:
        return {"error": e.message}


def sweep(cells, reduced=False, workers=1):
    """Margins of `cells` over s: S_FULL and the library s at tt and ss, with the static
    cell's for the normalisation; or (reduced, for `make test`) s = 0 and the library s at
    tt only, no static cell. The (cell, s) points run on `workers` threads (each bench is
    an ngspice process). Each cell written to build/margin/<cell>.json, or
    build/margin/reduced/<cell>.json."""
    from concurrent.futures import ThreadPoolExecutor
    corners = ("tt",) if reduced else tuple(sim.CORNERS)
    out = {}
    for c in cells:
        s_lib = topology.build(c).knobs["s"]
        out[c] = {"cell": c, "s_library": s_lib, "corners": corners, "points": {},
                  "vth": {k: vth(sim.CORNERS[k]) for k in corners},
                  "vth_125c": {k: vth(HOLD_CORNERS[k]) for k in corners}}
        for s in sorted({0.0, s_lib} if reduced else {*S_FULL, s_lib}):
            out[c]["points"][f"{s:g}"] = None
    with ThreadPoolExecutor(workers) as pool:
        statics = {} if reduced else {c: pool.submit(measure_static, topology.split_name(c)[0], corners) for c in cells}
        points = {(c, s): pool.submit(measure_point, c, float(s), corners) for c in cells for s in out[c]["points"]}
        for (c, s), f in points.items():
            out[c]["points"][s] = f.result()
        for c, f in statics.items():
            out[c]["static"] = f.result()
    for c, r in out.items():
        write_atomic(WORK / ("reduced" if reduced else "") / f"{c}.json", json.dumps(r, indent=1, sort_keys=True) + "\n")
    return out


# --- report ----------------------------------------------------------------------------------
def fmt_ps(v):
    return "> %.0f" % (WIDTHS_PS[-1] + RAMP * 1e12) if v == float("inf") else f"{v:.0f}"


def fmt_ratio(a, b):
    top = WIDTHS_PS[-1] + RAMP * 1e12
    if a == float("inf") and b == float("inf"):
        return "both >"
    if b == float("inf"):
        return f"< {a / top:.2f}"
    return f"> {top / b:.2f}" if a == float("inf") else f"{a / b:.2f}"


def fmt_hold(t):
    return f"> {HOLD_T * 1e6:g} us" if t == float("inf") else f"{t * 1e6:.2f} us"


def load_sweeps(cells):
    return {c: json.loads(p.read_text()) for c in cells if (p := WORK / f"{c}.json").is_file()}


def library_summary(sweeps):
    """The margins of each cell at its library s, rounded so that last-digit simulator
    noise does not change a page (widths to 10 ps, hold to 0.1 us, voltages to 10 mV):
    reports/margins.json, which the datasheets read."""
    ten = lambda v: v if v == float("inf") else round(v, -1)
    out = {}
    for c, r in sweeps.items():
        p, st = r["points"][f"{r['s_library']:g}"], r["static"]
        out[c] = {"s": r["s_library"], "static_cell": st["cell"],
                  "noise_ps": {k: ten(v) for k, v in p["noise_ps"].items()},
                  "static_noise_ps": {k: ten(v) for k, v in st["noise_ps"].items()},
                  "max_l": {k: round(v["max_l"], 2) for k, v in p["crosstalk"].items()},
                  "static_max_l": {k: round(v["max_l"], 2) for k, v in st["crosstalk"].items()},
                  "hold_us": {k: v if v == float("inf") else round(v * 1e6, 1) for k, v in p["hold_s"].items()},
                  **({"v_up_mv": {k: round(v[0] * 100) * 10 for k, v in p["hysteresis_v"].items()}}
                     if "hysteresis_v" in p else {})}
    return out


def plot_figures(sweeps):
    """Figures like the study's 6 and 8 (noise width and max l vs s, normalised to the static
    cell) and 7 (CDL switching point vs s), under build/margin/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    top = WIDTHS_PS[-1] + RAMP * 1e12
    paths = []
    for fig_name, family in (("fig6_nand", "nand"), ("fig8_nor", "nor"), ("fig_aoi_oai", "o")):
        fig, axes = plt.subplots(2, 2, figsize=(9, 6.4), sharex=True)
        for col, corner in enumerate(sim.CORNERS):
            for c, r in sweeps.items():
                if family not in topology.split_name(c)[0]:
                    continue
                st = r["static"]
                pts = sorted((float(k), p) for k, p in r["points"].items() if "noise_ps" in p)
                style = "o-" if c.endswith("kj") else "s--"
                axes[0][col].plot([s for s, _ in pts], [min(p["noise_ps"][corner], top) / min(st["noise_ps"][corner], top)
                                                         for _, p in pts], style, label=c[4:])
                axes[1][col].plot([s for s, _ in pts], [p["crosstalk"][corner]["max_l"] / st["crosstalk"][corner]["max_l"]
                                                         for _, p in pts], style, label=c[4:])
            axes[0][col].set_title(f"{corner}: propagated noise width / static", fontsize=9)
            axes[1][col].set_title(f"{corner}: crosstalk max l / static", fontsize=9)
            axes[1][col].set_xlabel("keeper knob s")
            for ax in (axes[0][col], axes[1][col]):
                ax.axhline(1, color="k", lw=0.6)
        axes[0][0].legend(fontsize=6)
        fig.tight_layout()
        path = WORK / f"{fig_name}.png"
        fig.savefig(path, dpi=100)
        plt.close(fig)
        paths.append(path)
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for c, r in sweeps.items():
        pts = sorted((float(k), p["hysteresis_v"]["tt"][0]) for k, p in r["points"].items() if "hysteresis_v" in p)
        if pts:
            ax.plot(*zip(*pts), "s-", label=c[4:])
    ax.set_xlabel("keeper knob s")
    ax.set_ylabel("tt: input rising switching point (V)")
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(WORK / "fig7_cdl_switching.png", dpi=100)
    plt.close(fig)
    return paths + [WORK / "fig7_cdl_switching.png"]


def margin_report(cells):
    """reports/margins.md and reports/margins.json from build/margin/<cell>.json."""
    sweeps = load_sweeps(cells)
    v = {k: vth(d) for k, d in sim.CORNERS.items()}
    v125 = {k: vth(d) for k, d in HOLD_CORNERS.items()}
    out = ["# Margins (R9-R12)", "",
           f"Generated by `make margins` (`python -m cavetta margin all --cell C` per cell, then `margin report`) "
           f"on the Magic RC netlists; {len(sweeps)} of {len(cells)} cells measured. Method (after the CDL study, "
           "sections 4, 5.2, 6):", "",
           f"- **Threshold**: the nfet_01v8_lvt Vth of the corner, derived by simulation: constant current, "
           f"W=1 L=0.15 um, Vds=0.1 V, Vgs at Id = 100 nA x W/L. tt 25 C: {v['tt'] * 1e3:.0f} mV; ss 100 C: "
           f"{v['ss'] * 1e3:.0f} mV; tt 125 C: {v125['tt'] * 1e3:.0f} mV; ss 125 C: {v125['ss'] * 1e3:.0f} mV.",
           f"- **Propagated noise** (R9, `noise.noise_margin`, also the library's noise test and the optimiser's "
           f"floor): CLK high, f=0, every input pulsed together to VDD/2 ({RAMP * 1e12:.0f} ps ramps, plateau "
           f"swept over {len(WIDTHS_PS)} copies in one transient), {LOAD_FF:g} fF on Z; tolerated width = width at "
           f"half the pulse height (plateau + one ramp) at which the dynamic node X has dropped by Vth (linear "
           f"between swept points). The static hs cell gets the same bench (its output Y watched). "
           f"'{fmt_ps(float('inf'))}' = longest swept pulse tolerated.",
           f"- **Crosstalk** (R10, study Figure 5): the gate's output node that can be disturbed, the dynamic "
           f"node X (held high by the keeper, f=0, CLK high; Z keeps its {LOAD_FF:g} fF), carries {LOAD_FF:g} fF of "
           f"which a share l couples to an aggressor and 1-l goes to ground (total constant); the aggressor "
           f"ramps VDD -> 0 in {RAMP * 1e12:.0f} ps, which moves X toward ground (the study: all simulations switch "
           f"the output closer to ground). The static cell's output Y (high, inputs low) gets the same "
           f"{LOAD_FF:g} fF and aggressor. max l = largest l with the node moving by less than Vth (l in steps "
           f"of 0.1, linear between).",
           f"- **Hysteresis** (R11, `_kc`): all inputs tied, quasi-static triangle 0 -> VDD -> 0 "
           f"({HYST_RAMP * 1e9:.0f} ns each way) with CLK high; switching points where Z crosses VDD/2. "
           "A footed domino gate never returns in evaluate (nothing pulls X up until precharge), so the "
           "falling point is absent and the loop spans from V_up down to 0 V: hysteresis = V_up. "
           "The study reports > 600 mV at 1.8 V for large CDL keepers (set-reset gates); not held to it.",
           f"- **Hold** (R12): 125 C, CLK held high, every input at a DC noise level of {HOLD_NOISE:g} x Vth(125 C) "
           f"(clean inputs hold for microseconds even with no keeper: the off precharge pfet's leakage holds X); "
           f"hold time = evaluate time until Z passes {sim.LOW:.0%} VDD, simulated to {HOLD_T * 1e6:g} us; the "
           f"lowest clock frequency a cell survives is 1 / (2 x hold time).",
           "- s variants: the cell rebuilt (layout, DRC in both tools, Magic extraction, LVS: `flow.build`) with keeper knob s under "
           "build/margin/variants/; the library's outputs untouched. 'function' = the extracted-netlist "
           "function sim of the variant at tt and ss (a too-strong jam latch stops the gate switching; such a "
           "point has no margins).", ""]
    lib = library_summary(sweeps)
    if lib:
        out += ["## Library cells at their own s", "",
                "| cell | s | corner | noise width (ps) | / static | max l | / static | hold 125 C | V_up = hysteresis (mV) |",
                "|---|---|---|---|---|---|---|---|---|"]
        for c, r in lib.items():
            for k in sim.CORNERS:
                out.append(f"| {c} | {r['s']:g} | {k} | {fmt_ps(r['noise_ps'][k])} | "
                           f"{fmt_ratio(r['noise_ps'][k], r['static_noise_ps'][k])} | {r['max_l'][k]:.2f} | "
                           f"{r['max_l'][k] / r['static_max_l'][k]:.2f} | {fmt_hold(r['hold_us'][k] * 1e-6)} | "
                           f"{r.get('v_up_mv', {}).get(k, '-')} |")
        out += ["", "Static hs references (same benches): " + ", ".join(sorted(
            {f"{r['static_cell'][17:]} noise {fmt_ps(r['static_noise_ps']['tt'])}/{fmt_ps(r['static_noise_ps']['ss'])} ps, "
             f"max l {r['static_max_l']['tt']:.2f}/{r['static_max_l']['ss']:.2f} (tt/ss)" for r in lib.values()})), ""]
        out += ["## Sweeps over s", "",
                "| cell | s | function | noise tt (ps) | / static | noise ss (ps) | / static | max l tt/ss | "
                "hold 125 C tt | hold 125 C ss | V_up tt/ss (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in sweeps.items():
            st = r["static"]
            for sk, p in sorted(r["points"].items(), key=lambda kv: float(kv[0])):
                if "noise_ps" not in p:
                    why = p["error"].split(" | ")[0][:90] if "error" in p else "function fails"
                    out.append(f"| {c} | {sk} | {why} | - | - | - | - | - | - | - | - |")
                    continue
                hy = p.get("hysteresis_v")
                out.append(f"| {c} | {sk} | {'library' if float(sk) == r['s_library'] else 'ok'} | "
                           + " | ".join(f"{fmt_ps(p['noise_ps'][k])} | {fmt_ratio(p['noise_ps'][k], st['noise_ps'][k])}"
                                        for k in sim.CORNERS)
                           + f" | {p['crosstalk']['tt']['max_l']:.2f}/{p['crosstalk']['ss']['max_l']:.2f} | "
                           f"{fmt_hold(p['hold_s']['tt'])} | {fmt_hold(p['hold_s']['ss'])} | "
                           + ("-" if not hy else f"{hy['tt'][0] * 1e3:.0f}/{hy['ss'][0] * 1e3:.0f}") + " |")
        figs = plot_figures(sweeps)
        out += ["", "Figures (drawn by `make margins` under build/margin/, not committed): "
                + ", ".join(f"`build/margin/{p.name}`" for p in figs), ""]
    write_atomic(ROOT / "reports" / "margins.md", "\n".join(out))
    write_atomic(ROOT / "reports" / "margins.json", json.dumps(lib, indent=1, sort_keys=True) + "\n")


BENCHES = {"noise": noise_margin, "crosstalk": crosstalk_margin, "hysteresis": hysteresis}


def main(test, cells, s, reduced, workers=1):
    """`margin noise|crosstalk|hysteresis|hold --cell C`: one bench on the library netlist at
    both corners; `margin all --cell C`: the sweep over s; `margin report`; `margin variant`
    (internal: the body of build_variant)."""
    if test == "variant":
        variant_here(cells[0], s)
    elif test == "report":
        margin_report(cells or topology.library_data()["cells"])
    elif test in BENCHES or test == "hold":
        for c in cells:
            for k in (HOLD_CORNERS if test == "hold" else sim.CORNERS):
                print(c, test, k, (hold_time if test == "hold" else BENCHES[test])(c, library_netlist(c)[k], k))
    else:
        for c, r in sweep(cells, reduced, workers).items():
            for sk, p in r["points"].items():
                print(c, f"s={sk}", json.dumps(p))
    return 0
