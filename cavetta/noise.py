"""Propagated noise (R9): the one noise-margin function of the project. The library's noise
test, the optimiser's noise floor and the margin report all read `noise_margin`. Also the
ngspice session and bench helpers the other margin benches (margin.py) share, and the
threshold: the nfet_01v8_lvt Vth of the corner, derived by simulation (constant current)."""
import hashlib
import json
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import sim
from .tools import BUILD, CavettaError, pdk_root, run, write_atomic

WORK = BUILD / "margin"
RAMP = 100e-12          # 0-100 % edge of noise pulses and aggressor ramps (about an hs FO4)
LOAD_FF = 5.0           # output load of every bench (the sizing rule's reference load)
T_CLK = 0.3e-9          # CLK rises here (precharge before), noise starts at T_NOISE
T_NOISE = 0.8e-9
WIDTHS_PS = (0, 25, 50, 100, 160, 250, 400, 600, 900, 1400, 2200, 3500, 6000)   # VDD/2 plateau
VTH_I_PER_SQ = 100e-9   # constant-current Vth criterion: Id = 100 nA x W/L at Vds = 0.1 V
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
KEEPER_MODEL = "sky130_fd_pr__pfet_01v8_hvt"   # every keeper device and nothing else (R4)


def session(tag, text, cell):
    """Run one ngspice deck under build/margin/runs/<tag>; return its measurements."""
    wd = WORK / "runs" / tag
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "bench.sp", text)
    proc = run(["ngspice", "-b", "bench.sp"], cell, "margin", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    bad = [l.strip()[:120] for l in log.splitlines() if any(s in l.lower() for s in sim.FAIL_TEXT)]
    if bad or "BENCH_DONE" not in log:
        raise CavettaError(cell, "margin", "ngspice", f"{tag}{sim.at_limit(bad)}: " + " | ".join(
            (bad or log.strip().splitlines()[-3:])[:3]))
    return sim.parse_meas(log)


def header(corner_def, title, full=False):
    """Deck head: the corner's FET models (`full`: the whole combined-library section)."""
    lib, temp, vdd = corner_def
    models = f".lib {pdk_root()}/libs.tech/combined/sky130.lib.spice {lib}" if full else f".include {sim.fet_models(lib)}"
    return [f"* {title}", models, f".temp {temp:g}", sim.LIMITS, f"Vdd vdd 0 {vdd}"]


def vth_bench(corner_def, full=False):
    vdd = corner_def[2]
    return header(corner_def, "vth", full) + [
        "Vd d 0 0.1", "Vg g 0 0", "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15",
        ".control", f"dc Vg 0 {vdd} 0.001", "let id = -i(vd)",
        f"meas dc vth when id={VTH_I_PER_SQ / 0.15:.6g}", "echo BENCH_DONE", ".endc", ".end"]


@lru_cache(None)
def vth(corner_def):
    """nfet_01v8_lvt Vth (W=1, L=0.15) at Id = 100 nA x W/L, Vds = 0.1 V (constant current)."""
    lib, temp, vdd = corner_def
    cache = WORK / "vth" / f"{lib}_{temp:g}_{vdd:g}.json"   # the models do not change under a build
    if cache.is_file():
        return json.loads(cache.read_text())["vth"]
    v = session(f"vth_{lib}_{temp:g}", "\n".join(vth_bench(corner_def)) + "\n", "-")["vth"]
    write_atomic(cache, json.dumps({"vth": v}) + "\n")
    return v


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


def watched_node(netlist):
    """(output port, node watched): Y of a static cell, the dynamic node X of a domino cell."""
    return ("Y", "y") if is_static(netlist) else ("Z", sim.dynamic_node(netlist).lower())


def inputs_of(netlist):
    return [p for p in subckt(netlist)[1] if p not in RAILS and p not in ("CLK", "Z", "Y")]


def without_keeper(netlist, out):
    """A copy of `netlist` at `out` with the keeper cut off the dynamic node: every keeper
    device (pfet_01v8_hvt) with a terminal on X deleted (the jam latch's one pfet, the CDL
    dual gate's Z-gated pfet; the CDL input-gated pfets stay, tied to VPWR). A netlist
    with no keeper on X is copied as it is."""
    x = sim.dynamic_node(netlist).split(".")[0]
    lines = Path(netlist).read_text().splitlines()
    cut = [l for l in lines if l.split()[:1] and l.split()[0][0] in "Xx" and KEEPER_MODEL in l.split()
           and x in (l.split()[1].split(".")[0], l.split()[3].split(".")[0])]
    write_atomic(out, "\n".join(l for l in lines if l not in cut) + "\n")
    return Path(out)


def passes(widths, gain):
    """The noise test: the keeper raises the tolerated width at least `gain`-fold over the
    bare dynamic gate (`widths` as written by flow.noise_test)."""
    return widths["keeper"] >= gain * widths["bare"]


def pulse(plateau, vhi):
    """0 -> vhi over RAMP at T_NOISE, held `plateau`, back to 0 over RAMP."""
    a = T_NOISE
    return sim.pwl([(0, 0), (a, 0), (a + RAMP, vhi), (a + RAMP + plateau, vhi),
                    (a + 2 * RAMP + plateau, 0)])


def noise_sweep(name, netlist, corner):
    """Drop of the watched node for each plateau of WIDTHS_PS, all inputs pulsed together to
    VDD/2, CLK high (f = 0 before the pulse); one transient, a copy of the cell per width."""
    corner_def = sim.CORNERS[corner]
    vdd = corner_def[2]
    out, node = watched_node(netlist)
    lines = header(corner_def, f"noise {name} {corner}") + [f".include {Path(netlist).resolve()}",
                                                            clk_source(vdd)]
    t_end = T_NOISE + 2 * RAMP + WIDTHS_PS[-1] * 1e-12 + 0.5e-9
    probes = []
    for k, w in enumerate(WIDTHS_PS):
        lines.append(f"Vn{k} n{k} 0 {pulse(w * 1e-12, vdd / 2)}")
        lines.append(instance(k, netlist, {**dict.fromkeys(inputs_of(netlist), f"n{k}"), "CLK": "clk",
                                           out: f"o{k}"}))
        lines.append(f"Cl{k} o{k} 0 {LOAD_FF:g}f")
        probes.append(f"o{k}" if out == "Y" else f"xd{k}.{node}")
    # 10 ps cap on the step: the widths agree with 2 ps to 1 mV of drop, at 60 % of the time
    return drops(f"noise_{name}_{corner}_{digest(netlist)}", name, lines, probes, "10p", t_end)


def drops(tag, name, lines, probes, step, t_end):
    """One transient of the deck `lines`; for each probe, its fall from T_NOISE to its
    minimum before t_end."""
    meas = [m for k, p in enumerate(probes) for m in (f"meas tran v0_{k} find v({p}) at={T_NOISE:.4g}",
            f"meas tran vmin_{k} min v({p}) from={T_NOISE:.4g} to={t_end:.4g}")]
    lines = lines + [".control", f"tran {step} {t_end:.4g}", *meas, "echo BENCH_DONE", ".endc", ".end"]
    m = session(tag, "\n".join(lines) + "\n", name)
    return [m[f"v0_{k}"] - m[f"vmin_{k}"] for k in range(len(probes))]


def noise_margin(name, netlist, corner):
    """Tolerated propagated-noise pulse width in ps (width at half the VDD/2 pulse height,
    so plateau + one ramp): the longest pulse on all inputs after which the watched node
    has moved by less than the corner's nfet_01v8_lvt Vth. inf if the longest swept pulse
    is tolerated. One ngspice session on `netlist` (any extracted netlist of `name`)."""
    drops = noise_sweep(name, netlist, corner)
    plateau = crossing(list(WIDTHS_PS), drops, vth(sim.CORNERS[corner]))
    return 0.0 if plateau == 0 else plateau + RAMP * 1e12
