"""Margin tests of the study (R9-R12) on extracted RC netlists: propagated noise, crosstalk,
hysteresis of the CDL cells and hold at 125 C. Each test of one netlist and corner is one
ngspice session; the swept quantity (pulse width, coupled share l) is swept by copies of the
cell in one transient, so a sweep costs one run. The threshold is the nfet_01v8_lvt Vth of
the corner, derived by simulation (constant current)."""
import hashlib
import json
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import sim, topology
from .tools import BUILD, ROOT, CavettaError, flow_home, pdk_root, run, write_atomic

WORK = BUILD / "margin"
HOLD_CORNERS = {"tt": ("tt", 125.0, 1.8), "ss": ("ss", 125.0, 1.6)}
RAMP = 100e-12          # 0-100 % edge of noise pulses and aggressor ramps (about an hs FO4)
LOAD_FF = 5.0           # output load of every bench (the sizing rule's reference load)
T_CLK = 0.3e-9          # CLK rises here (precharge before), noise starts at T_NOISE
T_NOISE = 0.8e-9
WIDTHS_PS = (0, 25, 50, 100, 160, 250, 400, 600, 900, 1400, 2200, 3500, 6000)   # VDD/2 plateau
SHARES = tuple(round(0.1 * k, 1) for k in range(11))
HYST_RAMP = 200e-9      # quasi-static input ramp, each direction
HOLD_T = 20e-6          # longest evaluate phase simulated at 125 C
HOLD_NOISE = 0.5        # DC input level during hold, as a fraction of the 125 C Vth
VTH_I_PER_SQ = 100e-9   # constant-current Vth criterion: Id = 100 nA x W/L at Vds = 0.1 V
STATIC = {"nand2": "nand2_1", "nand3": "nand3_1", "nand4": "nand4_1", "nor2": "nor2_1",
          "nor3": "nor3_1", "nor4": "nor4_1", "aoi21": "a21oi_1", "aoi22": "a22oi_1",
          "oai21": "o21ai_1", "oai22": "o22ai_1"}
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def session(tag, text, cell):
    """Run one ngspice deck under build/margin/runs/<tag>; return its measurements."""
    wd = WORK / "runs" / tag
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "bench.sp", text)
    proc = run(["ngspice", "-b", "bench.sp"], cell, "margin", "ngspice", cwd=wd, timeout=900,
               check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    bad = [l.strip()[:120] for l in log.splitlines() if any(s in l.lower() for s in sim.FAIL_TEXT)]
    if bad or "BENCH_DONE" not in log:
        raise CavettaError(cell, "margin", "ngspice", f"{tag}: " + " | ".join(
            (bad or log.strip().splitlines()[-3:])[:3]))
    return sim.parse_meas(log)


def header(corner_def, title):
    lib, temp, vdd = corner_def
    return [f"* {title}", f".lib {pdk_root()}/libs.tech/combined/sky130.lib.spice {lib}",
            f".temp {temp:g}", f"Vdd vdd 0 {vdd}"]


@lru_cache(None)
def vth(corner_def):
    """nfet_01v8_lvt Vth (W=1, L=0.15) at Id = 100 nA x W/L, Vds = 0.1 V (constant current)."""
    lib, temp, vdd = corner_def
    cache = WORK / "vth" / f"{lib}_{temp:g}_{vdd:g}.json"   # the models do not change under a build
    if cache.is_file():
        return json.loads(cache.read_text())["vth"]
    text = header(corner_def, "vth") + [
        "Vd d 0 0.1", "Vg g 0 0", "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15",
        ".control", f"dc Vg 0 {vdd} 0.001", "let id = -i(vd)",
        f"meas dc vth when id={VTH_I_PER_SQ / 0.15:.6g}", "echo BENCH_DONE", ".endc", ".end"]
    v = session(f"vth_{lib}_{temp:g}", "\n".join(text) + "\n", "-")["vth"]
    write_atomic(cache, json.dumps({"vth": v}) + "\n")
    return v


# --- netlists ---------------------------------------------------------------------
def subckt(netlist):
    """(name, ports) of the netlist's one subckt."""
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise CavettaError("-", "margin", "cavetta", f"no .subckt in {netlist}")
    return m.group(1), m.group(2).split()


def instance(idx, netlist, nets):
    """An instance of the netlist's subckt; `nets` maps port -> net (rails implied)."""
    name, ports = subckt(netlist)
    return f"Xd{idx} " + " ".join(nets.get(p, RAILS.get(p, "0")) for p in ports) + f" {name}"


def pulse(plateau, vhi):
    """0 -> vhi over RAMP at T_NOISE, held `plateau`, back to 0 over RAMP."""
    a = T_NOISE
    return sim.pwl([(0, 0), (a, 0), (a + RAMP, vhi), (a + RAMP + plateau, vhi),
                    (a + 2 * RAMP + plateau, 0)])


def clk_source(vdd):
    return f"Vclk clk 0 {sim.pwl([(0, 0), (T_CLK, 0), (T_CLK + sim.SLEW, vdd)])}"


def crossing(xs, ys, limit):
    """Largest x before ys first reaches `limit` (ys rising with x), linearly interpolated;
    inf if it never does, 0 if the first point already does."""
    ys = np.asarray(ys)
    over = np.nonzero(ys >= limit)[0]
    if not len(over):
        return float("inf")
    k = over[0]
    if k == 0:
        return 0.0
    return xs[k - 1] + (limit - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1])


def digest(netlist):
    """Short tag of a netlist path, so that runs of different netlists keep apart."""
    return hashlib.sha1(str(Path(netlist).resolve()).encode()).hexdigest()[:8]


def is_static(netlist):
    return subckt(netlist)[0].startswith("sky130_fd_sc_hs__")


# --- propagated noise (R9) ---------------------------------------------------------------
def noise_sweep(name, netlist, corner):
    """Drop of the switching node (X of the domino cell, Y of a static cell) for each plateau
    of WIDTHS_PS, all inputs pulsed together to VDD/2, CLK high; one transient."""
    corner_def = sim.CORNERS[corner]
    vdd = corner_def[2]
    static = is_static(netlist)
    _, ports = subckt(netlist)
    inputs = [p for p in ports if p not in RAILS and p not in ("CLK", "Z", "Y")]
    out = "Y" if static else "Z"
    node = out.lower() if static else sim.dynamic_node(netlist).lower()
    lines = header(corner_def, f"noise {name} {corner}") + [f".include {Path(netlist).resolve()}",
                                                            clk_source(vdd)]
    t_end = T_NOISE + 2 * RAMP + WIDTHS_PS[-1] * 1e-12 + 0.5e-9
    meas = []
    for k, w in enumerate(WIDTHS_PS):
        lines.append(f"Vn{k} n{k} 0 {pulse(w * 1e-12, vdd / 2)}")
        lines.append(instance(k, netlist, {**{p: f"n{k}" for p in inputs}, "CLK": "clk", out: f"o{k}"}))
        lines.append(f"Cl{k} o{k} 0 {LOAD_FF:g}f")
        probe = f"o{k}" if static else f"xd{k}.{node}"
        meas += [f"meas tran v0_{k} find v({probe}) at={T_NOISE:.4g}",
                 f"meas tran vmin_{k} min v({probe}) from={T_NOISE:.4g} to={t_end:.4g}"]
    lines += [".control", f"tran 2p {t_end:.4g}", *meas, "echo BENCH_DONE", ".endc", ".end"]
    m = session(f"noise_{name}_{corner}_{digest(netlist)}", "\n".join(lines) + "\n", name)
    return [m[f"v0_{k}"] - m[f"vmin_{k}"] for k in range(len(WIDTHS_PS))]


def noise_margin(name, netlist, corner):
    """Tolerated propagated-noise pulse width in ps (width at half the VDD/2 pulse height,
    so plateau + one ramp): the longest pulse on all inputs after which the switching node
    has moved by less than the corner's nfet_01v8_lvt Vth. inf if the longest swept pulse
    is tolerated. One ngspice session on `netlist` (any extracted netlist of `name`)."""
    corner_def = sim.CORNERS[corner]
    drops = noise_sweep(name, netlist, corner)
    plateau = crossing(list(WIDTHS_PS), drops, vth(corner_def))
    return 0.0 if plateau == 0 else plateau + RAMP * 1e12


# --- crosstalk (R10) -----------------------------------------------------------------------
def crosstalk_sweep(name, netlist, corner):
    """Peak rise of the output (low: domino f=0, static cell inputs all high) for each share l
    of the LOAD_FF output cap coupled to an aggressor ramping 0 -> VDD; one transient."""
    corner_def = sim.CORNERS[corner]
    vdd = corner_def[2]
    static = is_static(netlist)
    _, ports = subckt(netlist)
    inputs = [p for p in ports if p not in RAILS and p not in ("CLK", "Z", "Y")]
    out = "Y" if static else "Z"
    t_end = T_NOISE + RAMP + 1.5e-9
    lines = header(corner_def, f"crosstalk {name} {corner}") + [
        f".include {Path(netlist).resolve()}", clk_source(vdd),
        f"Vin in 0 {vdd if static else 0}",
        f"Vagg agg 0 {sim.pwl([(0, 0), (T_NOISE, 0), (T_NOISE + RAMP, vdd)])}"]
    meas = []
    for k, l in enumerate(SHARES):
        lines.append(instance(k, netlist, {**dict.fromkeys(inputs, "in"), "CLK": "clk", out: f"o{k}"}))
        if l < 1:
            lines.append(f"Cg{k} o{k} 0 {(1 - l) * LOAD_FF:.4g}f")
        if l > 0:
            lines.append(f"Cc{k} o{k} agg {l * LOAD_FF:.4g}f")
        meas += [f"meas tran v0_{k} find v(o{k}) at={T_NOISE:.4g}",
                 f"meas tran vmax_{k} max v(o{k}) from={T_NOISE:.4g} to={t_end:.4g}"]
    lines += [".control", f"tran 1p {t_end:.4g}", *meas, "echo BENCH_DONE", ".endc", ".end"]
    m = session(f"xtalk_{name}_{corner}_{digest(netlist)}", "\n".join(lines) + "\n", name)
    return [m[f"vmax_{k}"] - m[f"v0_{k}"] for k in range(len(SHARES))]


def crosstalk_margin(name, netlist, corner):
    """Largest coupled share l (0-1) at which the output moves by less than Vth."""
    return min(1.0, crossing(list(SHARES), crosstalk_sweep(name, netlist, corner),
                             vth(sim.CORNERS[corner])))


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
    ramp_v = lambda t: vdd * (t - t0) / HYST_RAMP if t < t0 + HYST_RAMP else vdd * (t0 + 2 * HYST_RAMP - t) / HYST_RAMP
    if "tup" not in m:
        raise CavettaError(name, "margin", "ngspice", f"hysteresis {corner}: Z never switched")
    return ramp_v(m["tup"]), (ramp_v(m["tdn"]) if "tdn" in m else None)


# --- hold at 125 C (R12) -------------------------------------------------------------------
def hold_time(name, netlist, corner):
    """Evaluate-phase length (s) after which Z passes 10 % VDD, CLK high and f = 0 with every
    input held at HOLD_NOISE x Vth (DC input noise) at 125 C; inf if it holds HOLD_T."""
    corner_def = HOLD_CORNERS[corner]
    vdd = corner_def[2]
    noise = HOLD_NOISE * vth(corner_def)
    lines = header(corner_def, f"hold {name} {corner}") + [
        f".include {Path(netlist).resolve()}", clk_source(vdd), f"Vin in 0 {noise:.4g}",
        instance(0, netlist, {**{p: "in" for p in topology.build(name).inputs}, "CLK": "clk", "Z": "z"}),
        f"Cl z 0 {LOAD_FF:g}f", ".control", f"tran 1n {HOLD_T:.4g} 0 20n",
        f"meas tran tfail when v(z)={sim.LOW * vdd:g} rise=1 td={T_CLK + 0.2e-9:.4g}",
        "echo BENCH_DONE", ".endc", ".end"]
    m = session(f"hold_{name}_{corner}_{digest(netlist)}", "\n".join(lines) + "\n", name)
    return m["tfail"] - T_CLK if "tfail" in m else float("inf")


# --- netlists under test: s variants and the static kit cell ------------------------------
def variant_dir(name, s):
    return WORK / "variants" / f"{name}_s{s:g}"


def build_variant(name, s):
    """Layout, extraction and LVS of `name` rebuilt with keeper knob s, in its own build
    folder (CAVETTA_BUILD) so the library's outputs are never touched; returns the RC netlist."""
    import os
    import sys
    root = variant_dir(name, s)
    rc = root / "ext" / name / f"{name}_rc.spice"
    if not rc.is_file():
        run([sys.executable, "-m", "cavetta", "margin", "variant", "--cell", name, "--s", f"{s:g}"],
            name, "margin", "python", env={**os.environ, "CAVETTA_BUILD": str(root)}, cwd=ROOT)
    return rc


def variant_here(name, s):
    """Body of build_variant, run with BUILD set to the variant's folder."""
    from . import layout
    from .verify import extract, lvs
    write_atomic(BUILD / "cdl" / f"{name}.cdl", topology.cdl(topology.build(name, {"s": s})))
    (BUILD / "gds").mkdir(parents=True, exist_ok=True)
    layout.write_gds(name, BUILD / "gds" / f"{name}.gds", {"s": s})
    extract.extract(name)
    ok, summary = lvs.lvs(name)
    if not ok:
        raise CavettaError(name, "margin", "netgen", f"variant s={s}: LVS failed: {summary[:300]}")


def library_netlist(name):
    rc = BUILD / "ext" / name / f"{name}_rc.spice"
    if not rc.is_file():
        raise CavettaError(name, "margin", "cavetta", f"missing {rc}: run `make library` first")
    return rc


def netlist_for(name, s):
    """The library's own extracted netlist at the cell's knob s, else a rebuilt variant."""
    return library_netlist(name) if s == topology.build(name).knobs["s"] else build_variant(name, s)


MAGIC_KIT = r"""
if {[catch {
    gds read %(gds)s
    load %(cell)s
    select top cell
    port makeall
    extract all
    extresist tolerance 10
    ext2sim labels on
    ext2sim
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice -o %(out)s
} err]} { puts "CAVETTA_ERROR $err" }
quit -noprompt
"""


def static_netlist(function):
    """RC netlist of the nearest hs cell, extracted from the platform GDS into build/margin/kit
    (for the normalisation only; nothing of it is committed)."""
    from .verify.drc import run_magic
    cell = f"sky130_fd_sc_hs__{STATIC[function]}"
    out = WORK / "kit" / cell / f"{cell}_rc.spice"
    if not out.is_file():
        work = out.parent / "work"
        work.mkdir(parents=True, exist_ok=True)
        gds = flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
        run_magic(cell, "margin", MAGIC_KIT % {"gds": gds, "cell": cell, "out": work / "rc.spice"},
                  work / "extract.tcl")
        # Magic marks caps to its substrate node with a comment ngspice cannot parse
        write_atomic(out, (work / "rc.spice").read_text().replace(" **FLOATING", ""))
    return out


# --- sweeps, results and report ------------------------------------------------------------
S_FULL = (0.0, 0.1, 0.25, 0.5, 0.75, 1.0)     # plus each cell's library s
S_REDUCED = (0.0,)                             # plus the library s
REDUCED_CELLS = ("dmn_nand2_kj", "dmn_nor2_kc", "dmn_aoi21_kj", "dmn_oai21_kc")
TESTS = ("noise", "crosstalk", "hysteresis", "hold")


def s_points(name, reduced):
    return sorted({*(S_REDUCED if reduced else S_FULL), topology.build(name).knobs["s"]})


def measure(name, netlist, tests=TESTS):
    """Every margin of one netlist of `name` at both corners (hold: both 125 C corners), and
    whether it still functions (the extracted-netlist function sim)."""
    kc = topology.split_name(name)[1] == "kc"
    res = {"function": {c: sim.run_cell(name, netlist, c, wd=WORK / "runs" / f"func_{name}_{c}_{digest(netlist)}")
                        ["function_ok"] for c in sim.CORNERS}}
    for c in sim.CORNERS:
        if "noise" in tests:
            res.setdefault("noise_ps", {})[c] = noise_margin(name, netlist, c)
        if "crosstalk" in tests:
            peaks = crosstalk_sweep(name, netlist, c)
            res.setdefault("crosstalk", {})[c] = {
                "max_l": min(1.0, crossing(list(SHARES), peaks, vth(sim.CORNERS[c]))), "peak_v_l1": peaks[-1]}
        if "hysteresis" in tests and kc:
            res.setdefault("hysteresis_v", {})[c] = hysteresis(name, netlist, c)
        if "hold" in tests:
            res.setdefault("hold_s", {})[c] = hold_time(name, netlist, c)
    return res


def measure_static(function):
    """Noise and crosstalk of the nearest hs cell (cached beside its netlist)."""
    net = static_netlist(function)
    cache = net.parent / "margins.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    out = {"cell": subckt(net)[0], "noise_ps": {}, "crosstalk": {}}
    for c in sim.CORNERS:
        out["noise_ps"][c] = noise_margin(out["cell"], net, c)
        peaks = crosstalk_sweep(out["cell"], net, c)
        out["crosstalk"][c] = {"max_l": min(1.0, crossing(list(SHARES), peaks, vth(sim.CORNERS[c]))),
                               "peak_v_l1": peaks[-1]}
    write_atomic(cache, json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


def sweep_point(args):
    name, s, tests = args
    return name, s, measure(name, netlist_for(name, s), tests)


def sweep(cells, reduced, tests=TESTS):
    """Every test over s for `cells`, in parallel; written to build/margin/sweep/<cell>.json."""
    from concurrent.futures import ProcessPoolExecutor
    import os
    jobs = [(c, s, tests) for c in cells for s in s_points(c, reduced)]
    functions = sorted({topology.split_name(c)[0] for c in cells})
    out = {c: {"cell": c, "s_library": topology.build(c).knobs["s"],
               "vth": {k: vth(v) for k, v in sim.CORNERS.items()},
               "vth_125c": {k: vth(v) for k, v in HOLD_CORNERS.items()}, "points": {}} for c in cells}
    with ProcessPoolExecutor(os.cpu_count()) as pool:
        statics = dict(zip(functions, pool.map(measure_static, functions)))
        for name, s, r in pool.map(sweep_point, jobs):   # jobs are grouped by cell
            out[name]["points"][f"{s:g}"] = r
            if len(out[name]["points"]) == len(s_points(name, reduced)):
                out[name]["static"] = statics[topology.split_name(name)[0]]
                write_atomic(WORK / "sweep" / f"{name}.json",
                             json.dumps(out[name], indent=1, sort_keys=True) + "\n")
    return out


def datasheet_margins(name):
    """Margins of the library netlist (build/margin/library/<cell>.json) for the datasheet."""
    path = WORK / "library" / f"{name}.json"
    f = topology.split_name(name)[0]
    res = {"cell": name, "margins": measure(name, library_netlist(name)), "static": measure_static(f)}
    write_atomic(path, json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def fmt_ps(v):
    return "> %.0f" % (WIDTHS_PS[-1] + RAMP * 1e12) if v == float("inf") else f"{v:.0f}"


def fmt_ratio(a, b):
    if a == float("inf") and b == float("inf"):
        return "both >"
    if b == float("inf"):
        return f"< {a / (WIDTHS_PS[-1] + RAMP * 1e12):.2f}"
    return "> %.2f" % ((WIDTHS_PS[-1] + RAMP * 1e12) / b) if a == float("inf") else f"{a / b:.2f}"


def fmt_hold(t):
    return f"> {HOLD_T * 1e6:g} us" if t == float("inf") else f"{t * 1e6:.2f} us"


def load_sweeps(cells):
    out = {}
    for c in cells:
        path = WORK / "sweep" / f"{c}.json"
        if path.is_file():
            out[c] = json.loads(path.read_text())
    return out


def plot_figures(sweeps):
    """Figures like the study's 6 and 8 (noise width vs s, normalised to the static cell)
    and 7 (CDL switching point vs s), under build/margin/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    paths = []
    for fig_name, family in (("fig6_nand", "nand"), ("fig8_nor", "nor"), ("fig_aoi_oai", "o")):
        fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
        for ax, corner in zip(axes, sim.CORNERS):
            for c, r in sweeps.items():
                if family not in topology.split_name(c)[0]:
                    continue
                static = r["static"]["noise_ps"][corner]
                pts = sorted((float(k), p) for k, p in r["points"].items())
                xs = [s for s, p in pts if all(p["function"].values())]
                ys = [min(p["noise_ps"][corner], WIDTHS_PS[-1] + RAMP * 1e12) / min(static, WIDTHS_PS[-1] + RAMP * 1e12)
                      for s, p in pts if all(p["function"].values())]
                ax.plot(xs, ys, "o-" if c.endswith("kj") else "s--", label=c[4:])
            ax.axhline(1, color="k", lw=0.6)
            ax.set_title(f"{corner}: propagated noise width / static hs cell")
            ax.set_xlabel("keeper knob s")
        axes[0].legend(fontsize=6)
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
    """reports/margins.md from build/margin/library (library s) and build/margin/sweep (s sweep)."""
    lib = {c: json.loads((WORK / "library" / f"{c}.json").read_text())
           for c in cells if (WORK / "library" / f"{c}.json").is_file()}
    sweeps = load_sweeps(cells)
    v = {k: vth(d) for k, d in sim.CORNERS.items()}
    v125 = {k: vth(d) for k, d in HOLD_CORNERS.items()}
    out = ["# Margins (R9-R12)", "",
           "Generated by `make margins` (`python -m cavetta margin all`, then `margin report`), on the Magic "
           "RC netlists. Method (after the CDL study, sections 4, 5.2, 6):", "",
           f"- **Threshold**: the nfet_01v8_lvt Vth of the corner, derived by simulation: constant current, "
           f"W=1 L=0.15 um, Vds=0.1 V, Vgs at Id = 100 nA x W/L. tt 25 C: {v['tt'] * 1e3:.0f} mV; ss 100 C: "
           f"{v['ss'] * 1e3:.0f} mV; tt 125 C: {v125['tt'] * 1e3:.0f} mV; ss 125 C: {v125['ss'] * 1e3:.0f} mV.",
           f"- **Propagated noise** (R9): CLK high, f=0, every input pulsed together to VDD/2 "
           f"({RAMP * 1e12:.0f} ps ramps, plateau swept over {len(WIDTHS_PS)} copies in one transient), "
           f"{LOAD_FF:g} fF load; tolerated width = width at half the pulse height (plateau + one ramp) at which "
           f"the dynamic node X has dropped by Vth (linear between swept points). The static hs cell gets the "
           f"same bench (its output Y is the node watched). '> {fmt_ps(float('inf'))[2:]}' = longest swept "
           f"pulse tolerated.",
           f"- **Crosstalk** (R10): total output cap {LOAD_FF:g} fF, share l coupled to an aggressor ramping 0 -> VDD "
           f"in {RAMP * 1e12:.0f} ps, output low (domino f=0; static cell inputs high); l swept 0-1 in steps of "
           f"0.1; max l = largest l with the output moving by less than Vth. Z is driven by the output "
           f"inverter, so the keeper does not enter this figure.",
           f"- **Hysteresis** (R11, `_kc`): all inputs tied, quasi-static triangle 0 -> VDD -> 0 "
           f"({HYST_RAMP * 1e9:.0f} ns each way) with CLK high; switching points where Z crosses VDD/2. "
           "A footed domino gate never returns in evaluate (nothing pulls X up until precharge), so the "
           "falling point is absent and the loop spans from V_up down to 0 V: hysteresis >= V_up. "
           "The study reports > 600 mV at 1.8 V for large CDL keepers (set-reset gates); not held to it.",
           f"- **Hold** (R12): 125 C, CLK held high, every input at a DC noise level of {HOLD_NOISE:g} x Vth(125 C) "
           f"(clean inputs hold for microseconds even with no keeper: the off precharge pfet's leakage holds X); "
           f"hold time = evaluate time until Z passes {sim.LOW:.0%} VDD, simulated to {HOLD_T * 1e6:g} us.",
           "- s variants: the cell rebuilt (layout, Magic extraction, LVS) with keeper knob s under "
           "build/margin/variants/; the library's outputs untouched. 'function' = the extracted-netlist "
           "function sim of the variant at tt and ss (a too-strong jam latch stops the gate switching).", ""]
    if lib:
        out += ["## Library cells (their own s), per corner", "",
                "| cell | s | corner | noise width (ps) | / static | static cell | max l | Z move at l=1 (mV) / static | hold 125 C | V_up (mV) |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in lib.items():
            m, st = r["margins"], r["static"]
            for corner in sim.CORNERS:
                hy = m.get("hysteresis_v", {}).get(corner)
                out.append(f"| {c} | {topology.build(c).knobs['s']:g} | {corner} | {fmt_ps(m['noise_ps'][corner])} | "
                           f"{fmt_ratio(m['noise_ps'][corner], st['noise_ps'][corner])} | {st['cell'][17:]} | "
                           f"{m['crosstalk'][corner]['max_l']:.2f} | {m['crosstalk'][corner]['peak_v_l1'] * 1e3:.0f} / "
                           f"{st['crosstalk'][corner]['peak_v_l1'] * 1e3:.0f} | {fmt_hold(m['hold_s'][corner])} | "
                           f"{'-' if hy is None else f'{hy[0] * 1e3:.0f}'} |")
        out.append("")
    if sweeps:
        out += ["## Sweeps over s", "",
                "| cell | s | function | noise tt (ps) | / static | noise ss (ps) | / static | max l tt/ss | "
                "hold 125 C tt | hold 125 C ss | V_up tt/ss (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in sweeps.items():
            st = r["static"]
            for sk, p in sorted(r["points"].items(), key=lambda kv: float(kv[0])):
                hy = p.get("hysteresis_v")
                out.append(f"| {c} | {sk} | {'ok' if all(p['function'].values()) else 'fails'} | "
                           + " | ".join(f"{fmt_ps(p['noise_ps'][k])} | {fmt_ratio(p['noise_ps'][k], st['noise_ps'][k])}"
                                        for k in sim.CORNERS)
                           + f" | {p['crosstalk']['tt']['max_l']:.2f}/{p['crosstalk']['ss']['max_l']:.2f} | "
                           f"{fmt_hold(p['hold_s']['tt'])} | {fmt_hold(p['hold_s']['ss'])} | "
                           + ("-" if not hy else f"{hy['tt'][0] * 1e3:.0f}/{hy['ss'][0] * 1e3:.0f}") + " |")
        out += ["", "Static hs references: " + ", ".join(
            f"{r['static']['cell'][17:]} noise {fmt_ps(r['static']['noise_ps']['tt'])}/"
            f"{fmt_ps(r['static']['noise_ps']['ss'])} ps (tt/ss)" for r in {x["static"]["cell"]: x for x in sweeps.values()}.values()), ""]
        figs = plot_figures(sweeps)
        out += ["Figures (drawn by `make margins` under build/margin/, not committed): "
                + ", ".join(f"`build/margin/{p.name}`" for p in figs), ""]
    write_atomic(ROOT / "reports" / "margins.md", "\n".join(out))


def main(test, cells, s, reduced):
    if test == "variant":
        variant_here(cells[0], s)
        return 0
    if test == "library":
        for c in cells:
            datasheet_margins(c)
        return 0
    if test == "report":
        margin_report(cells or topology.library_data()["cells"])
        return 0
    tests = TESTS if test == "all" else (test,)
    cells = cells or topology.library_data()["cells"]
    for c, r in sweep(cells, reduced, tests).items():
        print(c)
        for sk, p in r["points"].items():
            print(f"  s={sk:<5} function {'ok' if all(p['function'].values()) else 'FAIL'}", end="")
            for k in ("noise_ps", "crosstalk", "hysteresis_v", "hold_s"):
                if k in p:
                    print(f"  {k} {json.dumps(p[k])}", end="")
            print()
    return 0
