"""Liberty characterisation on the extracted (R+C) netlist: one ngspice session per cell
and corner sweeps every table point with `alterparam` and finds the constraints by
bisection in the control language. Results: build/char/<cell>/<corner>.json.

Measured (slews are 20-80 % times, delays 50 %-50 %, as the hs Liberty):
  CLK->Z   rise (evaluate, sensitising vector of the slowest path) and fall (precharge)
  input->Z rise: the input rises while CLK is high, the only way an input moves Z
  energies per transition from the VPWR supply; the CLK pin's own energy in a quiet cycle
  setup_rising  rise: input rising this long before CLK still gives CLK->Z within +10 %
                fall: input falling this long before CLK leaves Z below 10 % VDD
  hold_falling  rise: input rising this long after CLK falls leaves Z below 10 % VDD
"""
import itertools
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import sim, tech, topology
from .verify import extract
from .tools import BUILD, CavettaError, progress, run, write_atomic

N_INDEX = 7
SLEW_SPAN = 0.6          # 20-80 % of a linear ramp
T_START = 1.2e-9         # precharged from the operating point (CLK low) until then
SETTLE_BASE, SETTLE_PER_PF = 1.0e-9, 20e-9   # evaluate/precharge window: Z settles within


def settle(ramp, load_pf):
    return SETTLE_BASE + 1.5 * ramp + SETTLE_PER_PF * load_pf

PUSHOUT = 0.10           # setup: CLK->Z may grow by this fraction
GLITCH = sim.GLITCH      # hold / fall setup: Z stays below this fraction of VDD
BISECT_STEPS = 8        # 2 ns / 2^8: 8 ps resolution
LEAD_RANGE = (-1.0e-9, 1.0e-9)
CONSTRAINT_LOAD_PF = 0.005
MAX_STEP = "20p"         # caps the time step in the flat parts; edges are step-controlled


def table_indices():
    """7 slews (ns) and 7 loads (pF) spanning the hs Liberty tables (read from the lib)."""
    rng = tech.hs_table_range()
    slews = np.geomspace(rng["slew"][0], rng["slew"][1], N_INDEX)
    loads = np.concatenate([[rng["load"][0]], np.geomspace(rng["load_min_nonzero"], rng["load"][1], N_INDEX - 1)])
    return [float(f"{v:.4g}") for v in slews], [float(f"{v:.4g}") for v in loads]


def sensitising(cell):
    """Per input: a vector where that input alone decides f (f=1 with it, 0 without)."""
    out = {}
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        for pin in cell.inputs:
            if pin in out or not v[pin]:
                continue
            if topology.function_value(cell, v) and not topology.function_value(cell, v | {pin: 0}):
                out[pin] = v
    return out


def deck(cell, netlist, corner, slews, loads, clk_vector, quiet_vector, sens):
    lib, temp, vdd = sim.CORNERS[corner]
    lo_th, hi_th, half = 0.2 * vdd, 0.8 * vdd, vdd / 2
    pins = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd",
                                                  "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    # CLK: rises at T_START, falls {st} later. Inputs: static level, or one ramp at {tin}.
    lines = [f"* {cell.name} characterisation {corner}",
             f".include {sim.fet_models(lib)}",
             f".include {Path(netlist).resolve()}", f".temp {temp:g}", sim.LIMITS,
             ".param rc=83.3p rin=83.3p cl=5f tin=100n st=8n",
             f".param t1={T_START} t2={{{T_START}+rc+st}}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clk 0 PWL(0 0 {{t1}} 0 {{t1+rc}} {vdd} {{t2}} {vdd} {{t2+rc}} 0)"]
    for p in cell.inputs:
        lines.append(f".param s_{p}=0 d_{p}=0")   # static level, and 1 if it ramps
        lines.append(f"V{p} in_{p} 0 PWL(0 {{{vdd}*s_{p}}} {{tin}} {{{vdd}*s_{p}}} "
                     f"{{tin+rin}} {{{vdd}*(s_{p}+d_{p})}})")
    lines += [f"Xdut {' '.join(pins[p] for p in cell.pins)} {cell.name}", "Cload z 0 {cl}", ".control",
              "set wr_singlescale", "option numdgt=7"]
    t_end = lambda r, st: f"{T_START + 2 * (r + st):.4g}"

    def setup(vector, ramp=None, rising=1, tin=100e-9):
        out = [f"alterparam {k}={v}" for k, v in (
            [(f"s_{p}", vector[p]) for p in cell.inputs] + [(f"d_{p}", 0) for p in cell.inputs])]
        if ramp:
            out += [f"alterparam s_{ramp}={0 if rising else 1}", f"alterparam d_{ramp}={1 if rising else -1}"]
        return out + [f"alterparam tin={tin:.5g}"]

    def run_tran(stop):
        return ["reset", f"tran 5p {stop} 0 {MAX_STEP}"]

    # CLK -> Z arcs and transition energies
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            r = s * 1e-9 / SLEW_SPAN
            st = settle(r, c)
            lines += setup(clk_vector) + [f"alterparam rc={r:.5g}", f"alterparam cl={c * 1e-12:.5g}",
                                          f"alterparam st={st:.5g}"]
            lines += run_tran(t_end(r, st))
            tc_r, tc_f = T_START + r / 2, T_START + r + st + r / 2
            t2 = T_START + r + st
            lines += [f"let dr = 1", f"let df = 1", f"let trr = 1", f"let trf = 1",
                      f"meas tran dr when v(z)={half:g} rise=1", f"meas tran df when v(z)={half:g} fall=1",
                      f"meas tran trr trig v(z) val={lo_th:g} rise=1 targ v(z) val={hi_th:g} rise=1",
                      f"meas tran trf trig v(z) val={hi_th:g} fall=1 targ v(z) val={lo_th:g} fall=1",
                      "let idd = -i(vdd)",
                      f"meas tran qr integ idd from={T_START:.5g} to={t2:.5g}",
                      f"meas tran qf integ idd from={t2:.5g} to={t_end(r, st)}",
                      f"echo CLKARC {i} {j} $&dr $&df $&trr $&trf $&qr $&qf {tc_r:.6g} {tc_f:.6g}",
                      "destroy all"]
    # CLK pin: quiet cycle (f = 0) energy and charge, per CLK slew
    for i, s in enumerate(slews):
        r = s * 1e-9 / SLEW_SPAN
        st = settle(r, 0.005)
        lines += setup(quiet_vector) + [f"alterparam rc={r:.5g}", "alterparam cl=5f", f"alterparam st={st:.5g}"]
        lines += run_tran(t_end(r, st))
        t2 = T_START + r + st
        lines += ["let idd = -i(vdd)", "let iclk = -i(vclk)",
                  f"meas tran qr integ idd from={T_START:.5g} to={t2:.5g}",
                  f"meas tran qf integ idd from={t2:.5g} to={t_end(r, st)}",
                  f"meas tran qc integ iclk from={T_START:.5g} to={T_START + r + 0.3e-9:.5g}",
                  f"meas tran leak avg idd from={0.2 * T_START:.5g} to={0.9 * T_START:.5g}",   # CLK low
                  f"echo CLKPIN {i} $&qr $&qf $&qc $&leak", "destroy all"]
    # input -> Z arcs (CLK high, the input rises 0.3 ns after CLK) and input pin charge
    t_in = T_START + 0.5e-9
    for p, vec in sens.items():
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = s * 1e-9 / SLEW_SPAN
                st = settle(r, c)
                lines += setup(vec, p, 1, t_in) + [f"alterparam rin={r:.5g}", "alterparam rc=83.3p",
                                                   f"alterparam cl={c * 1e-12:.5g}", f"alterparam st={st + 1e-9:.5g}"]
                lines += run_tran(f"{t_in + r + st:.4g}")
                lines += ["let d = 1", "let tr = 1", f"let iin = -i(v{p.lower()})",
                          f"meas tran d when v(z)={half:g} rise=1",
                          f"meas tran tr trig v(z) val={lo_th:g} rise=1 targ v(z) val={hi_th:g} rise=1",
                          f"meas tran qin integ iin from={t_in:.5g} to={t_in + r + 0.3e-9:.5g}",
                          f"echo INARC {p} {i} {j} $&d $&tr $&qin {t_in + r / 2:.6g}", "destroy all"]
    # constraints by bisection on the lead of the input edge before the CLK edge
    r_mid = slews[len(slews) // 2] * 1e-9 / SLEW_SPAN
    st = settle(r_mid, CONSTRAINT_LOAD_PF) + -LEAD_RANGE[0]
    base = [f"alterparam rc={r_mid:.5g}", f"alterparam rin={r_mid:.5g}",
            f"alterparam cl={CONSTRAINT_LOAD_PF * 1e-12:.5g}", f"alterparam st={st:.5g}"]
    t_clk50 = T_START + r_mid / 2
    t_fall50 = T_START + r_mid + st + r_mid / 2
    stop = t_end(r_mid, st)
    for p, vec in sens.items():
        # nominal CLK->Z with the input long settled
        lines += setup(vec) + base + run_tran(stop) + [
            "let d = 1", f"meas tran d when v(z)={half:g} rise=1", f"let dnom = d - {t_clk50:.6g}",
            "set dnom = \"$&dnom\"", "destroy all"]
        kinds = (("setup_rise", 1, t_clk50, f"meas tran d when v(z)={half:g} rise=1",
                  f"d - {t_clk50:.6g} < {1 + PUSHOUT} * $dnom"),
                 ("setup_fall", 0, t_clk50, f"meas tran d max v(z) from={T_START:.5g} to={t_clk50 + st / 2:.5g}",
                  f"d < {GLITCH * vdd:g}"),
                 ("hold_rise", 1, t_fall50, f"meas tran d max v(z) from={t_fall50 - st / 2:.5g} to={stop}",
                  f"d < {GLITCH * vdd:g}"))
        for name, rising, edge, meas, ok in kinds:
            sign = "-" if name.startswith("setup") else "+"
            # lead > 0: input 50 % point before the edge (setup); after the edge (hold)
            lines += [f"set lo = {LEAD_RANGE[0]:g}", f"set hi = {LEAD_RANGE[1]:g}"]
            for _ in range(BISECT_STEPS):
                lines += ["let mid = ($lo + $hi) / 2",
                          f"let tin = {edge:.6g} {sign} mid - {r_mid / 2:.6g}",
                          "alterparam tin = $&tin"]
                lines += [l for l in setup(vec, p, rising, 0) if not l.startswith("alterparam tin")]
                lines += base + run_tran(stop) + ["let d = 1", meas,
                                                  f"if {ok}", "set hi = \"$&mid\"", "else",
                                                  "set lo = \"$&mid\"", "end", "destroy all"]
            lines.append(f"echo CONSTR {p} {name} $hi")
    lines += ["echo CHAR_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, slews, loads, inputs, vdd):
    n, m = len(slews), len(loads)
    arrays = {k: np.zeros((n, m)) for k in ("clk_rise", "clk_fall", "clk_rise_tr", "clk_fall_tr",
                                            "e_rise", "e_fall")}
    ins = {p: {"delay": np.zeros((n, m)), "tr": np.zeros((n, m)), "q": []} for p in inputs}
    clkpin, constr = {}, {}
    seen = 0
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "CLKARC":
            i, j = int(f[1]), int(f[2])
            dr, df, trr, trf, qr, qf, tcr, tcf = map(float, f[3:11])
            if min(dr, df) == 1 or min(trr, trf) == 1:
                raise ValueError(f"CLK arc at slew {slews[i]} ns, load {loads[j]} pF: Z did not switch")
            arrays["clk_rise"][i, j], arrays["clk_fall"][i, j] = dr - tcr, df - tcf
            arrays["clk_rise_tr"][i, j], arrays["clk_fall_tr"][i, j] = trr, trf
            cl = loads[j] * 1e-12
            arrays["e_rise"][i, j] = qr * vdd - cl * vdd ** 2       # the load's CV^2 is switching power
            arrays["e_fall"][i, j] = qf * vdd
            seen += 1
        elif f[0] == "CLKPIN":
            clkpin[int(f[1])] = list(map(float, f[2:6]))
        elif f[0] == "INARC":
            p, i, j = f[1], int(f[2]), int(f[3])
            d, tr, q, t50 = map(float, f[4:8])
            if d == 1 or tr == 1:
                raise ValueError(f"{p}->Z at slew {slews[i]} ns, load {loads[j]} pF: Z did not rise")
            ins[p]["delay"][i, j], ins[p]["tr"][i, j] = d - t50, tr
            if j == 0:
                ins[p]["q"].append(q)
        elif f[0] == "CONSTR":
            constr.setdefault(f[1], {})[f[2]] = float(f[3])
    if seen != n * m or len(clkpin) != n:
        raise ValueError("incomplete sweep")
    ns, pj = 1e9, 1e12
    q0 = clkpin[0]
    return {
        "slews_ns": slews, "loads_pf": loads, "vdd": vdd,
        "clk_rise_ns": (arrays["clk_rise"] * ns).tolist(), "clk_fall_ns": (arrays["clk_fall"] * ns).tolist(),
        "clk_rise_tr_ns": (arrays["clk_rise_tr"] * ns).tolist(),
        "clk_fall_tr_ns": (arrays["clk_fall_tr"] * ns).tolist(),
        "z_rise_energy_pj": (arrays["e_rise"] * pj).tolist(), "z_fall_energy_pj": (arrays["e_fall"] * pj).tolist(),
        "clk_quiet_rise_pj": [clkpin[i][0] * vdd * pj for i in range(n)],   # supply only: the pin's
        "clk_quiet_fall_pj": [clkpin[i][1] * vdd * pj for i in range(n)],   # CV^2 is switching power
        "clk_cap_pf": q0[2] / vdd * pj, "leakage_nw": q0[3] * vdd * 1e9,
        "inputs": {p: {"delay_ns": (v["delay"] * ns).tolist(), "tr_ns": (v["tr"] * ns).tolist(),
                       "cap_pf": v["q"][0] / vdd * pj, **{k: t * ns for k, t in constr.get(p, {}).items()}}
                   for p, v in ins.items()},
    }


def resimulate(cell_name, netlist, corner, slew_ns, load_pf, tag="resim"):
    """CLK->Z rise delay (ns) and CLK pin capacitance (pF) at one point, in a fresh
    session: the check of a Liberty table entry between its indices."""
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    res = json.loads((BUILD / "results" / f"{cell_name}.json").read_text())
    clk_vector = sim.sequence(cell)[0][res["sim"][corner]["eval_vector"]]
    wd = BUILD / "char" / cell_name / f"{corner}_{tag}"
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "char.sp", deck(cell, netlist, corner, [slew_ns], [load_pf], clk_vector,
                                      dict.fromkeys(cell.inputs, 0), {}))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "resim", "ngspice", cwd=wd, check=False)
    try:
        d = parse(proc.stdout + proc.stderr, [slew_ns], [load_pf], [], vdd)
    except ValueError as e:
        raise CavettaError(cell_name, "resim", "ngspice", f"{corner}: {e}")
    return d["clk_rise_ns"][0][0], d["clk_cap_pf"]


def characterise(cell_name, netlist, corner):
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    slews, loads = table_indices()
    sens = sensitising(cell)
    res = json.loads((BUILD / "results" / f"{cell_name}.json").read_text())
    vecs = sim.sequence(cell)[0]
    clk_vector = vecs[res["sim"][corner]["eval_vector"]]
    quiet_vector = dict.fromkeys(cell.inputs, 0)
    wd = BUILD / "char" / cell_name / corner
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "char.sp", deck(cell, netlist, corner, slews, loads, clk_vector, quiet_vector, sens))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "characterise", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    if "CHAR_DONE" not in log:
        raise CavettaError(cell_name, "characterise", "ngspice",
                           f"{corner}: " + " | ".join(log.strip().splitlines()[-4:]))
    try:
        data = parse(log, slews, loads, cell.inputs, vdd)
    except ValueError as e:
        raise CavettaError(cell_name, "characterise", "ngspice", f"{corner}: {e}")
    data |= {"cell": cell_name, "corner": corner, "clk_vector": clk_vector,
             "sensitising": sens, "area_um2": round(res["width_sites"] * tech.SITE_WIDTH * tech.ROW_HEIGHT, 4)}
    return data


def run_cell(cell_name):
    """Every corner in parallel, one ngspice session each; writes build/char/<cell>.json."""
    t0 = time.time()
    progress(cell_name, "characterise", t0)
    netlists = {c: extract.rc_path(cell_name, c) for c in sim.CORNERS}   # each with its corner's style (R19)
    for netlist in netlists.values():
        if not netlist.is_file():
            raise CavettaError(cell_name, "characterise", "magic", f"no extracted netlist {netlist}")
    with ThreadPoolExecutor(len(netlists)) as pool:
        out = dict(zip(netlists, pool.map(lambda c: characterise(cell_name, netlists[c], c), netlists)))
    write_atomic(BUILD / "char" / f"{cell_name}.json", json.dumps(out, indent=1, sort_keys=True) + "\n")
    progress(cell_name, "characterised", t0)
    return out
