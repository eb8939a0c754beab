"""ngspice benches: function, CLK-to-Z delay, energy and CLK load of one cell per corner,
all in one transient per cell and corner. Pins only; an internal probe is optional."""
import itertools
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import topology
from .tools import BUILD, ROOT, CavettaError, pdk_root, run, write_atomic

SIGNOFF = yaml.safe_load((ROOT / "data" / "signoff.yaml").read_text())   # R18, R19
# corner -> (models, temperature, VDD), in the order of data/signoff.yaml
CORNERS = {k: (c["models"], float(c["temp_c"]), float(c["vdd"])) for k, c in SIGNOFF["corners"].items()}
PERIOD = 2e-9        # CLK low (precharge) first half, high (evaluate) second half
SLEW = 50e-12        # 0-100 % ramp of CLK and inputs
SAMPLE = 20e-12      # samples taken this long before the end of each phase
CAP_WINDOW = 300e-12  # CLK charge integrated from the rising edge start over this window
LOW, HIGH = 0.1, 0.9  # logic thresholds, fraction of VDD
GLITCH = 0.1         # max Z during an f=0 evaluate, fraction of VDD
DIP = 0.05           # max drop of Z below its running max after it passed 50 % VDD
# Every deck's limits by count (R22), ngspice's own defaults stated: Newton iterations of
# the operating point (itl1), of a DC sweep point (itl2) and of a transient time point
# (itl4); a time point that does not converge halves the step, and a step below ngspice's
# minimum ends the run with "timestep too small" (FAIL_TEXT).
LIMITS = ".options itl1=100 itl2=50 itl4=10"


def at_limit(bad):
    """' at its count limit (...)' when ngspice's failure lines say it ran out of steps."""
    counts = LIMITS.removeprefix(".options ")
    return f" at its count limit ({counts})" if any("timestep too small" in l.lower() for l in bad) else ""


FAIL_TEXT = ("timestep too small", "simulation(s) aborted", "singular matrix",
             "fatal", "could not find", "unknown subckt", "error on line", "no such vector")


def sequence(cell):
    """All 2^n vectors, then all-ones (toggle cycle) and all-zeros twice (quiet cycle)."""
    n = len(cell.inputs)
    vecs = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=n)]
    ones, zeros = dict.fromkeys(cell.inputs, 1), dict.fromkeys(cell.inputs, 0)
    return vecs + [ones, zeros, zeros], len(vecs), len(vecs) + 2


def fet_models(lib):
    """The combined library's `.lib <lib>` section with only its parameter and FET model
    includes (absolute paths), written to build/models/<lib>.spice. Every device of
    the benches is a FET; the section's other models (legacy discrete, RF, SONOS, SRAM)
    take most of ngspice's 10 s start. Its results equal the whole section's (tests)."""
    src = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    out, head = BUILD / "models" / f"{lib}.spice", f"* {lib}: the FET models of {src}\n"
    if not (out.is_file() and out.read_text().startswith(head)):
        m = re.search(rf"^\.lib {lib}\n(.*?)^\.endl {lib}", src.read_text(), re.M | re.S)
        keep = [l.replace(".include ", f".include {src.parent}/", 1) if l.startswith(".include") else l
                for l in m.group(1).splitlines()
                if not l.startswith(".include") or re.match(r"\.include continuous/(parameters_|models_global|models_fet)", l)]
        write_atomic(out, head + "\n".join(keep) + "\n")
    return out


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in points) + ")"


def dynamic_node(netlist):
    """The dynamic node X of a schematic or extracted netlist file (`dynamic_node_in`)."""
    return dynamic_node_in(Path(netlist).read_text(), Path(netlist).stem)


def dynamic_node_in(text, name="-"):
    """The dynamic node X of netlist `text`: the precharge pfet's (sky130_fd_pr__pfet_01v8
    gated by CLK) terminal that is not VPWR."""
    for line in text.splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and f[5] == "sky130_fd_pr__pfet_01v8" and f[2].split(".")[0] == "CLK":
            return next(n for n in (f[1], f[3]) if n.split(".")[0] != "VPWR")
    raise CavettaError(name, "sim", "cavetta", "no precharge pfet in the netlist")


def deck(cell, netlist, corner, load_ff, probe):
    lib, temp, vdd = CORNERS[corner]
    vecs, toggle, quiet = sequence(cell)
    ncyc = len(vecs)
    clk = [(0, 0)]
    for k in range(ncyc):
        r, f = k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
        clk += [(r, 0), (r + SLEW, vdd), (f, vdd), (f + SLEW, 0)]
    lines = [f"* {cell.name} {corner}",
             f".include {fet_models(lib)}",
             f".include {Path(netlist).resolve()}", f".temp {temp:g}", LIMITS,
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vclk clk 0 {pwl(clk)}"]
    for pin in cell.inputs:
        pts, prev = [(0, vecs[0][pin] * vdd)], vecs[0][pin]
        for k, v in enumerate(vecs[1:], 1):
            if v[pin] != prev:
                t = k * PERIOD + PERIOD / 4
                pts += [(t, prev * vdd), (t + SLEW, v[pin] * vdd)]
                prev = v[pin]
        lines.append(f"V{pin} in_{pin} 0 {pwl(pts)}")
    conn = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd",
                                                   "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    lines += [f"Xdut {' '.join(conn[p] for p in cell.pins)} {cell.name}",
              f"Cload z 0 {load_ff:g}f"]
    lines += [".control",
              f"tran 1p {ncyc * PERIOD:.4g} 0 5p",
              "let pclk = -v(clk)*i(vclk)", "let idd = -i(vdd)", "let iclk = -i(vclk)"]
    half = vdd / 2
    for k in range(ncyc):
        t0, te = k * PERIOD, k * PERIOD + PERIOD / 2
        lines += [f"meas tran zp{k} find v(z) at={te - SAMPLE:.5g}",
                  f"meas tran ze{k} find v(z) at={t0 + PERIOD - SAMPLE:.5g}",
                  f"meas tran tr{k} when v(z)={half:g} rise=1 td={te:.5g}",
                  f"meas tran tf{k} when v(z)={half:g} fall=1 td={t0:.5g}"]
        if probe:
            lines.append(f"meas tran xe{k} find v(xdut.{probe.lower()}) at={t0 + PERIOD - SAMPLE:.5g}")
    for tag, k in (("tog", toggle), ("qui", quiet)):
        a, b = k * PERIOD, (k + 1) * PERIOD
        lines += [f"meas tran qdd_{tag} integ idd from={a:.5g} to={b:.5g}",
                  f"meas tran eclk_{tag} integ pclk from={a:.5g} to={b:.5g}"]
    r = quiet * PERIOD + PERIOD / 2
    lines += [f"meas tran qclk integ iclk from={r:.5g} to={r + CAP_WINDOW:.5g}",
              "set wr_singlescale", "wrdata wave.txt v(z) v(clk)", "echo BENCH_DONE",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs, toggle, quiet


def parse_meas(text):
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def waveform_faults(t, z, vdd, t_eval, t_end, f):
    """Glitch / monotonicity fault inside one evaluate window, or ''."""
    sel = (t >= t_eval) & (t <= t_end)
    zz = z[sel]
    if not f:
        zmax = zz.max(initial=0.0)
        return f"glitch: Z reached {zmax:.3f} V > {GLITCH:.0%} VDD" if zmax > GLITCH * vdd else ""
    above = np.nonzero(zz >= vdd / 2)[0]
    if not len(above):
        return ""
    rest = zz[above[0]:]
    drop = (np.maximum.accumulate(rest) - rest).max()
    return f"non-monotonic: Z dipped {drop:.3f} V > {DIP:.0%} VDD" if drop > DIP * vdd else ""


def logic(v, vdd):
    return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else "x"


def run_cell(cell_name, netlist_path, corner, load_ff=5.0, probe=None, wd=None):
    """One ngspice session for `cell_name` at `corner`; returns the measurement dict."""
    t_start = time.time()
    cell = topology.build(cell_name)
    _, temp, vdd = CORNERS[corner]
    text, vecs, toggle, quiet = deck(cell, netlist_path, corner, load_ff, probe)
    wd = wd or BUILD / "sim" / cell_name / corner
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "wave.txt").unlink(missing_ok=True)
    write_atomic(wd / "bench.sp", text)
    proc = run(["ngspice", "-b", "bench.sp"], cell_name, "sim", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    lines = log.splitlines() + [""]
    bad = [l.strip()[:120] + (" " + lines[i + 1].strip()[:100] if "error on line" in l.lower() else "")
           for i, l in enumerate(lines) if any(s in l.lower() for s in FAIL_TEXT)]
    if bad or "BENCH_DONE" not in log or not (wd / "wave.txt").is_file():
        raise CavettaError(cell_name, "sim", "ngspice", f"{corner}: simulation failed{at_limit(bad)}: "
                           + " | ".join((bad or log.strip().splitlines()[-4:])[:4]))
    m = parse_meas(log)
    data = np.loadtxt(wd / "wave.txt", skiprows=1)
    t, z = data[:, 0], data[:, 1]
    rows, d_rise, d_fall = [], [], []
    for k, v in enumerate(vecs):
        t0, te, t1 = k * PERIOD, k * PERIOD + PERIOD / 2, (k + 1) * PERIOD
        f = int(topology.function_value(cell, v))
        zp, ze = m.get(f"zp{k}"), m.get(f"ze{k}")
        if zp is None or ze is None:
            raise CavettaError(cell_name, "sim", "ngspice", f"{corner}: no sample for vector {k}")
        pre, ev = logic(zp, vdd), logic(ze, vdd)
        reasons = []
        if pre != 0:
            reasons.append(f"Z={zp:.3f} V at end of precharge (need < {LOW:.0%} VDD)")
        if ev != f:
            need = f"> {HIGH:.0%}" if f else f"< {LOW:.0%}"
            reasons.append(f"Z={ze:.3f} V at end of evaluate, f={f} (need {need} VDD)")
        wf = waveform_faults(t, z, vdd, te, t1, f)
        if wf:
            reasons.append(wf)
        tr = m.get(f"tr{k}")
        if f and tr is not None and tr < t1:
            d_rise.append(((tr - te - SLEW / 2) * 1e12, k))
        tf = m.get(f"tf{k}")  # Z falls in this precharge after an f=1 evaluate
        if k and rows[-1]["f"] and tf is not None and tf < te:
            d_fall.append(((tf - t0 - SLEW / 2) * 1e12, k))
        row = {"index": k, "inputs": v, "f": f, "z_pre_v": zp, "z_eval_v": ze,
               "pre": pre, "eval": ev, "ok": not reasons, "reason": "; ".join(reasons)}
        if probe:
            row["probe_eval_v"] = m.get(f"xe{k}")
        rows.append(row)
    energies = {tag: {"vpwr_fj": m[f"qdd_{tag}"] * vdd * 1e15, "clk_fj": m[f"eclk_{tag}"] * 1e15}
                for tag in ("tog", "qui")}
    wr, wf_ = max(d_rise, default=(None, None)), max(d_fall, default=(None, None))
    return {"cell": cell_name, "corner": corner, "vdd": vdd, "temp": temp, "load_ff": load_ff,
            "netlist": str(netlist_path), "vectors": rows,
            "function_ok": all(r["ok"] for r in rows),
            "delays": {"eval_rise_ps": wr[0], "eval_vector": wr[1],
                       "pre_fall_ps": wf_[0], "pre_vector": wf_[1]},
            "energies": {"toggle": energies["tog"], "quiet": energies["qui"]},
            "clk_cap_ff": m["qclk"] / vdd * 1e15, "wall_s": time.time() - t_start}


def main_sim(cell, netlists):
    """Run every corner of `netlists` ({corner: its R+C netlist}) in parallel, then the
    Verilog check; print a table, return results."""
    from . import verilog
    with ThreadPoolExecutor(len(netlists)) as pool:
        res = dict(zip(netlists, pool.map(lambda c: run_cell(cell, netlists[c], c), netlists)))
    print(f"{cell}  corner  func  rise_ps  fall_ps  E_tog_fJ  E_qui_fJ  Eclk_fJ  Cclk_fF  wall_s")
    for c, r in res.items():
        d, e = r["delays"], r["energies"]
        print(f"{'':{len(cell)}}  {c:<6}  {'ok' if r['function_ok'] else 'FAIL':<4}  "
              f"{d['eval_rise_ps'] or float('nan'):7.1f}  {d['pre_fall_ps'] or float('nan'):7.1f}  "
              f"{e['toggle']['vpwr_fj']:8.2f}  {e['quiet']['vpwr_fj']:8.2f}  "
              f"{e['toggle']['clk_fj']:7.2f}  {r['clk_cap_ff']:7.2f}  {r['wall_s']:6.1f}")
    for c, r in res.items():
        if not r["function_ok"]:
            bad = next(v for v in r["vectors"] if not v["ok"])
            raise CavettaError(cell, "sim", "ngspice",
                               f"{c}: vector {bad['index']} {bad['inputs']}: {bad['reason']}")
    for c, r in res.items():
        ok, msg = verilog.check(cell, r)
        if not ok:
            raise CavettaError(cell, "sim", "iverilog", f"{c}: {msg}")
    return res
