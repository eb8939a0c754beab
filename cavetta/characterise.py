"""Liberty characterisation on the extracted (R+C) netlist: one ngspice session per cell
and corner sweeps every table point with `alterparam`, integrates each energy until the
cell has settled, and finds the constraints and Z's max_capacitance by bisection in the
control language. Results: build/char/<cell>.json.

Measured (slews are 20-80 % times, delays 50 %-50 %, as the hs Liberty):
  CLK->Z   rise (evaluate, sensitising vector of the slowest path) and fall (precharge)
  input->Z rise: the input rises while CLK is high, the only way an input moves Z
  energies per transition from the VPWR supply; the CLK pin's own energy in a quiet cycle.
           Each window is lengthened in rounds until the cell has settled at its end.
  setup_rising  rise: input rising this long before CLK still gives CLK->Z within +10 %
                fall: input falling this long before CLK leaves Z below 10 % VDD
  hold_falling  rise: input rising this long after CLK falls leaves Z below 10 % VDD
  max_capacitance of Z (R18): the largest load, rounded down to the step, at which every
                Z transition stays within max_transition at every table slew

Cost (R20's CI minutes): every `alterparam` takes effect by `reset`, which re-reads the whole
deck, FET models included, so each session includes only the model bins its netlist's devices
can select (`bin_models`: the same cards, so the same numbers), and a nominal constraint run
that another input of the same vector already made is not made again. The session records
its own CPU (user and system seconds of ngspice and the children it waited for, from
/proc/<pid>/stat) at the end of each part of the deck (`CPU_PARTS`): build/char/<cell>.json
"cpu_s", {corner: {part: seconds}}.
"""
import hashlib
import itertools
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import sim, tech, topology
from .verify import extract
from .tools import BUILD, CavettaError, first_lines, progress, run, write_atomic

N_INDEX = 7
SLEW_SPAN = 0.6          # 20-80 % of a linear ramp
T_START = 1.2e-9         # precharged from the operating point (CLK low) until then
WINDOW_BASE, WINDOW_PER_PF = 1.0e-9, 20e-9   # after 1.5 ramps: Z has passed 80 % (delays, slews)
ENERGY_PER_PF = 80e-9    # an energy window's first length per pF (then lengthened until settled)
SETTLE_ROUNDS, SETTLE_GROWTH = 3, 2.0   # an unsettled energy window grows this often, by this factor
# Settled: at the end of each energy window (evaluate, then precharge) Z is within SETTLED_Z
# x VDD of its rail and the VPWR and VGND currents are below SETTLED_I. Left out: at most
# SETTLED_Z C_L VDD^2 in the load (1e-4 of the load's own switching energy; 0.24 fJ at the
# largest table load, 0.737 pF, and 1.8 V), and about VDD SETTLED_I tau in the
# cell's nodes (tau <= 0.1 ns, fF through kOhm), 0.09 fJ, under 1 % of the smallest Z internal
# energy of the tables (~11 fJ). Leakage (tens of nA at most) and the
# stack's inner nodes creeping up below threshold after precharge (current ~ 1/t, ~0.3 fJ
# per doubling of the window) stay below SETTLED_I and are not counted.
SETTLED_Z = 1e-4
SETTLED_I = 0.5e-6
END_BEFORE = 10e-12      # each window's end is read this long before CLK's next edge (or the stop)

PUSHOUT = 0.10           # setup: CLK->Z may grow by this fraction
GLITCH = sim.GLITCH      # hold / fall setup: Z stays below this fraction of VDD
BISECT_STEPS = 8        # 2 ns / 2^8: 8 ps resolution
LEAD_RANGE = (-1.0e-9, 1.0e-9)
CONSTRAINT_LOAD_PF = 0.005
MAX_STEP = "20p"         # caps the time step in the flat parts; edges are step-controlled

MAX_TRANSITION = sim.SIGNOFF["library"]["max_transition_ns"] * 1e-9        # R18
MAX_CAP_STEP_PF = sim.SIGNOFF["library"]["max_capacitance_step_pf"]
MAX_CAP_ROUNDS = 12      # a bracket of two table loads (<= 0.43 pF) / 2^12 < 0.2 x the step
MAX_CAP_PASSES = 3       # an arc over max_transition at the value found is bisected in turn

# The parts of a session whose CPU is recorded, in the deck's order: the start (ngspice
# reading and parsing the models and the netlist), then each part's simulations (each with
# its `reset`s, which parse the deck again). clk_arcs: CLK->Z delay and transition tables
# with Z's internal energy (one run per table point, lengthened until settled); clk_pin: the
# CLK pin's quiet-cycle energy, capacitance and the leakage (one run per slew); input_arcs:
# input->Z delay and transition tables and the input pin capacitances; constraints: setup
# and hold bisections; max_capacitance: Z's limit (R18).
CPU_PARTS = ("load", "clk_arcs", "clk_pin", "input_arcs", "constraints", "max_capacitance")
MODEL_SCALE = 1e-6        # the models' `.option scale=1.0u`: instance l and w are in um
BIN_SLACK = 0.01          # a bin is kept when a device is within 1 % of its bounds (a superset)


def window(ramp, load_pf):
    return WINDOW_BASE + 1.5 * ramp + WINDOW_PER_PF * load_pf


def first_energy_window(ramp, load_pf):
    return WINDOW_BASE + 1.5 * ramp + ENERGY_PER_PF * load_pf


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


def z_transition(var, edge, vdd):
    """The meas line of Z's 20-80 % transition time on its first `edge` (rise, fall) into `var`."""
    a, b = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    return f"meas tran {var} trig v(z) val={a:g} {edge}=1 targ v(z) val={b:g} {edge}=1"


def z_arcs(sens):
    """Z's transitions that bound max_capacitance, in the order of the deck's arc indices:
    CLK->Z rise and fall, each input->Z rise."""
    return [("CLK", "rise"), ("CLK", "fall")] + [(p, "rise") for p in sens]


def cpu_mark(part):
    """The deck line that records the session's CPU at the end of `part` (`CPU_PARTS`):
    ngspice's own user and system time and its waited-for children's, in clock ticks
    (/proc/<pid>/stat fields 14-17; ngspice puts its pid for $$ and runs the backquotes)."""
    return f'echo CPU {part} `cut -d " " -f 14-17 /proc/$$/stat`'


def parse_cpu(text):
    """{part: CPU seconds} from a session's CPU lines: each part's change since the one
    before (the first, `load`, counts from the process's start)."""
    tick = os.sysconf("SC_CLK_TCK")
    marks = []
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["CPU"] and len(f) == 6 and f[1] in CPU_PARTS:
            marks.append((f[1], sum(int(v) for v in f[2:]) / tick))
    if [p for p, _ in marks] != list(CPU_PARTS):
        raise ValueError(f"CPU recorded for {[p for p, _ in marks]}, not for each of {list(CPU_PARTS)} "
                         "(read from /proc/<pid>/stat)")
    return {p: round(t - (marks[k - 1][1] if k else 0.0), 2) for k, (p, t) in enumerate(marks)}


def device_sizes(netlist_text):
    """{subckt of a sky130_fd_pr device: {(l, w, nf) in m, m, fingers}} of a flat netlist;
    None for a device whose l or w is not a plain number (all its bins are then kept)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    out = {}
    for line in text.splitlines():
        f = line.split()
        dev = next((t for t in f[1:] if t.startswith("sky130_fd_pr__")), None) if f[:1] and f[0][0] in "Xx" else None
        if dev is None:
            continue
        p = dict(t.lower().split("=", 1) for t in f if "=" in t)
        try:
            size = (float(p["l"]) * MODEL_SCALE, float(p["w"]) * MODEL_SCALE, float(p.get("nf", 1)))
        except (KeyError, ValueError):
            size = None
        out.setdefault(dev.lower(), set()).add(size)
    return out


def bin_fits(card, sizes):
    """Whether any device of `sizes` may select the bin `card` (its lmin, lmax, wmin, wmax),
    with W alone or per finger and BIN_SLACK either side: a superset of ngspice's choice."""
    r = {k.lower(): float(v) for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)(?=\s|$)", card, re.I)}
    if len(r) < 4 or None in sizes:
        return True
    lo, hi = 1 - BIN_SLACK, 1 + BIN_SLACK
    return any(r["lmin"] * lo <= l <= r["lmax"] * hi and any(r["wmin"] * lo <= x <= r["wmax"] * hi for x in (w, w / nf))
               for l, w, nf in sizes)


def trimmed_fet_models(text, sizes):
    """The kit's FET model file `text` with only the subcircuits of `sizes` and, in each, only
    the `.model` bins one of its devices may select (`bin_fits`); every other line as it is."""
    lines, out, sub, i = text.splitlines(), [], None, 0
    while i < len(lines):
        line = lines[i]
        low = line[:8].lower()
        if low.startswith(".subckt"):
            sub = line.split()[1].lower()
        if sub is not None and sub not in sizes:
            sub = None if low.startswith(".ends") else sub
            i += 1
            continue
        if sub is not None and low.startswith(".model"):
            j = i + 1     # the card: its continuation lines, through comments between them
            while j < len(lines) and (lines[j][:1] == "+" or not lines[j].strip() or lines[j].lstrip()[:1] == "*"):
                j += 1
            while lines[j - 1][:1] != "+" and j > i + 1:
                j -= 1
            if bin_fits(" ".join(l.lstrip("+") for l in lines[i:j] if l.lstrip()[:1] != "*"), sizes[sub]):
                out += lines[i:j]
            i = j
            continue
        if low.startswith(".ends"):
            sub = None
        out.append(line)
        i += 1
    return "\n".join(out) + "\n"


def bin_models(netlist, lib):
    """The corner's FET models (`sim.fet_models`) for `netlist`: that file with its FET model
    include pointing at `trimmed_fet_models` of the netlist's devices, both written under
    build/char/models/ named by the digest of their text. Each `reset` parses the deck
    again, and each device carries every bin of its subcircuit through that (40-48 per
    device type): with only the bins its devices may select, a reset of dmn_nand2_kj's deck
    takes 17 ms of CPU instead of 58. The cards kept are the same text and a superset of
    those any device selects, so ngspice selects the same card and every number is the same
    (a card left out that a device selects fails the run: ngspice finds no model for it).
    A netlist that includes other files keeps the whole model file."""
    base = sim.fet_models(lib)
    text = Path(netlist).read_text()
    lines = base.read_text().splitlines()
    fets = [k for k, l in enumerate(lines) if re.match(r"\.include\s+\S*/models_fet\.spice\s*$", l)]
    if len(fets) != 1 or re.search(r"^\s*\.(include|lib)\b", text, re.I | re.M):
        return base
    src = Path(lines[fets[0]].split(None, 1)[1].strip())
    models = f"* {src}: the subcircuits and bins of one netlist's devices\n" + trimmed_fet_models(
        src.read_text(), device_sizes(text))
    folder = BUILD / "char" / "models"
    lines[fets[0]] = f".include {folder / ('models_fet_' + hashlib.sha256(models.encode()).hexdigest()[:16])}.spice"
    wrapper = "\n".join(lines) + "\n"
    out = folder / f"{lib}_{hashlib.sha256(wrapper.encode()).hexdigest()[:16]}.spice"
    for path, body in ((Path(lines[fets[0]].split(None, 1)[1]), models), (out, wrapper)):
        if not (path.is_file() and path.read_text() == body):   # the same name, the same text
            write_atomic(path, body)
    return out


def deck(cell, netlist, corner, slews, loads, clk_vector, quiet_vector, sens, limits=True,
         settle_rounds=SETTLE_ROUNDS, max_capacitance_pf=None, constraints=True):
    """limits: find Z's max_capacitance (or, given max_capacitance_pf, only check it);
    settle_rounds: how often an unsettled energy window is lengthened; constraints: find
    the setup and hold times."""
    lib, temp, vdd = sim.CORNERS[corner]
    half = vdd / 2
    n, m = len(slews), len(loads)
    arcs = z_arcs(sens)
    pins = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd",
                                                  "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    # CLK: rises at T_START, falls {st} later. Inputs: static level, or one ramp at {tin}.
    lines = [f"* {cell.name} characterisation {corner}",
             f".include {bin_models(netlist, lib)}",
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
              cpu_mark("load"), "set wr_singlescale", "option numdgt=7",
              f"let trtab = vector({len(arcs) * n * m}) * 0"]   # Z transitions of the tables (max_capacitance)
    t_end = lambda r, st: f"{T_START + 2 * (r + st):.4g}"
    tab = lambda a, i, j: (a * n + i) * m + j

    def setup(vector, ramp=None, rising=1, tin=100e-9):
        out = [f"alterparam {k}={v}" for k, v in (
            [(f"s_{p}", vector[p]) for p in cell.inputs] + [(f"d_{p}", 0) for p in cell.inputs])]
        if ramp:
            out += [f"alterparam s_{ramp}={0 if rising else 1}", f"alterparam d_{ramp}={1 if rising else -1}"]
        return out + [f"alterparam tin={tin:.5g}"]

    def run_tran(stop):
        return ["reset", f"tran 5p {stop} 0 {MAX_STEP}"]

    def settled_run(tag, r, z_rail, measures, echo):
        """One CLK cycle (ramp r) whose energy windows, st long (the const vector `st`, set
        before), grow until the cell has settled at the end of each (Z at `z_rail`, then 0)."""
        tol = SETTLED_Z * vdd
        out = ["let settled = 0", "let round = 0", f"repeat {settle_rounds + 1}",
               "alterparam st = $&st", f"let t2 = {T_START + r:.6g} + st",
               f"let tstop = {T_START + 2 * r:.6g} + 2 * st",
               f"let t_eval_end = t2 - {END_BEFORE:g}", f"let t_pre_end = tstop - {END_BEFORE:g}",
               "reset", f"tran 5p $&tstop 0 {MAX_STEP}", "let idd = -i(vdd)", "let iss = i(vss)"]
        for end, at in (("e", "$&t_eval_end"), ("p", "$&t_pre_end")):
            out += [f"meas tran z{end} find v(z) at={at}", f"meas tran id{end} find idd at={at}",
                    f"meas tran is{end} find iss at={at}"]
        out += [f"let settled = (abs(ze - {z_rail:g}) le {tol:.4g}) and (abs(zp) le {tol:.4g})"
                + "".join(f" and (abs({i}) le {SETTLED_I:g})" for i in ("ide", "ise", "idp", "isp"))]
        out += measures + [f"echo {tag} $&round $&settled $&st $&ze $&zp $&ide $&ise $&idp $&isp " + echo,
                           "destroy all", "if settled", "break", "end",
                           f"let st = {SETTLE_GROWTH:g} * st", "let round = round + 1", "end"]
        return out

    # CLK -> Z arcs and transition energies
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            r = s * 1e-9 / SLEW_SPAN
            lines += setup(clk_vector) + [f"alterparam rc={r:.5g}", f"alterparam cl={c * 1e-12:.5g}",
                                          f"let st = {first_energy_window(r, c):.5g}"]
            measures = ["let dr = 1", "let df = 1", "let trr = 1", "let trf = 1",
                        f"meas tran dr when v(z)={half:g} rise=1", f"meas tran df when v(z)={half:g} fall=1",
                        z_transition("trr", "rise", vdd),
                        z_transition("trf", "fall", vdd),
                        f"meas tran qr integ idd from={T_START:.5g} to=$&t2",
                        "meas tran qf integ idd from=$&t2 to=$&t_pre_end",
                        f"let tcf = t2 + {r / 2:.6g}",
                        f"let trtab[{tab(0, i, j)}] = trr", f"let trtab[{tab(1, i, j)}] = trf"]
            lines += settled_run(f"CLKARC {i} {j}", r, vdd, measures,
                                 f"$&dr $&df $&trr $&trf $&qr $&qf {T_START + r / 2:.6g} $&tcf")
    lines.append(cpu_mark("clk_arcs"))
    # CLK pin: quiet cycle (f = 0) energy and charge, per CLK slew
    for i, s in enumerate(slews):
        r = s * 1e-9 / SLEW_SPAN
        lines += setup(quiet_vector) + [f"alterparam rc={r:.5g}", "alterparam cl=5f",
                                        f"let st = {first_energy_window(r, 0.005):.5g}"]
        measures = ["let iclk = -i(vclk)",
                    f"meas tran qr integ idd from={T_START:.5g} to=$&t2",
                    "meas tran qf integ idd from=$&t2 to=$&t_pre_end",
                    f"meas tran qc integ iclk from={T_START:.5g} to={T_START + r + 0.3e-9:.5g}",
                    f"meas tran leak avg idd from={0.2 * T_START:.5g} to={0.9 * T_START:.5g}"]   # CLK low
        lines += settled_run(f"CLKPIN {i}", r, 0, measures, "$&qr $&qf $&qc $&leak")
    lines.append(cpu_mark("clk_pin"))
    # input -> Z arcs (CLK high, the input rises 0.5 ns after CLK) and input pin charge
    t_in = T_START + 0.5e-9
    for a, p in enumerate(sens, start=2):
        vec = sens[p]
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = s * 1e-9 / SLEW_SPAN
                st = window(r, c)
                lines += setup(vec, p, 1, t_in) + [f"alterparam rin={r:.5g}", "alterparam rc=83.3p",
                                                   f"alterparam cl={c * 1e-12:.5g}", f"alterparam st={st + 1e-9:.5g}"]
                lines += run_tran(f"{t_in + r + st:.4g}")
                lines += ["let d = 1", "let tr = 1", f"let iin = -i(v{p.lower()})",
                          f"meas tran d when v(z)={half:g} rise=1",
                          z_transition("tr", "rise", vdd),
                          f"meas tran qin integ iin from={t_in:.5g} to={t_in + r + 0.3e-9:.5g}",
                          f"let trtab[{tab(a, i, j)}] = tr",
                          f"echo INARC {p} {i} {j} $&d $&tr $&qin {t_in + r / 2:.6g}", "destroy all"]
    lines.append(cpu_mark("input_arcs"))
    # constraints by bisection on the lead of the input edge before the CLK edge
    r_mid = slews[len(slews) // 2] * 1e-9 / SLEW_SPAN
    st = window(r_mid, CONSTRAINT_LOAD_PF) + -LEAD_RANGE[0]
    base = [f"alterparam rc={r_mid:.5g}", f"alterparam rin={r_mid:.5g}",
            f"alterparam cl={CONSTRAINT_LOAD_PF * 1e-12:.5g}", f"alterparam st={st:.5g}"]
    t_clk50 = T_START + r_mid / 2
    t_fall50 = T_START + r_mid + st + r_mid / 2
    stop = t_end(r_mid, st)
    nominal = []   # the vectors whose nominal CLK->Z is made: input k's is $dnom<k>
    for p, vec in sens.items() if constraints else ():
        # nominal CLK->Z with the input long settled: the same run for inputs of one vector
        if vec not in nominal:
            nominal.append(vec)
            lines += setup(vec) + base + run_tran(stop) + [
                "let d = 1", f"meas tran d when v(z)={half:g} rise=1", f"let dnom = d - {t_clk50:.6g}",
                f"set dnom{len(nominal) - 1} = \"$&dnom\"", "destroy all"]
        dnom = f"$dnom{nominal.index(vec)}"
        kinds = (("setup_rise", 1, t_clk50, f"meas tran d when v(z)={half:g} rise=1",
                  f"d - {t_clk50:.6g} < {1 + PUSHOUT} * {dnom}"),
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
    lines.append(cpu_mark("constraints"))
    if limits:
        lines += max_capacitance_lines(arcs, slews, loads, clk_vector, sens, setup, vdd, max_capacitance_pf)
    lines += [cpu_mark("max_capacitance"), "echo CHAR_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def max_capacitance_lines(arcs, slews, loads, clk_vector, sens, setup, vdd, given_pf):
    """Z's max_capacitance (R18): bracketed by the first table load at which a Z transition
    exceeds max_transition, bisected on the worst arc and slew there, rounded down to the
    step, then every arc checked at every slew; an arc still over max_transition is bisected
    in turn. given_pf: only check that value."""
    n, m, na = len(slews), len(loads), len(arcs)
    t_in = T_START + 0.5e-9
    # made here, in the const plot, so that what a run writes into them outlives its plot
    lines = [f"let ramps = vector({n})", f"let loadtab = vector({m})",
             "let tz_rise = 1", "let tz_fall = 1", "let trx = 1", "let ramp = 0", "let load = 0"]
    lines += [f"let ramps[{i}] = {s * 1e-9 / SLEW_SPAN:.6g}" for i, s in enumerate(slews)]
    lines += [f"let loadtab[{j}] = {c:.6g}" for j, c in enumerate(loads)]

    def window_lines():
        return [f"let st = {WINDOW_BASE:g} + 1.5 * ramp + {WINDOW_PER_PF:g} * load", "let clf = load * 1e-12",
                "alterparam cl = $&clf"]

    def clk_run():   # CLK->Z at (ramp, load): tz_rise, tz_fall
        return setup(clk_vector) + window_lines() + [
            "alterparam rc = $&ramp", "alterparam st = $&st", f"let tstop = {T_START:g} + 2 * (ramp + st)",
            "reset", f"tran 5p $&tstop 0 {MAX_STEP}", "let trr = 1", "let trf = 1",
            z_transition("trr", "rise", vdd),
            z_transition("trf", "fall", vdd),
            "let tz_rise = trr", "let tz_fall = trf", "destroy all"]

    def input_run(p):   # p->Z at (ramp, load): tz_rise
        return setup(sens[p], p, 1, t_in) + window_lines() + [
            "alterparam rin = $&ramp", "alterparam rc=83.3p", "let st1 = st + 1e-9", "alterparam st = $&st1",
            f"let tstop = {t_in:g} + ramp + st", "reset", f"tran 5p $&tstop 0 {MAX_STEP}", "let tr = 1",
            z_transition("tr", "rise", vdd),
            "let tz_rise = tr", "destroy all"]

    # each run and the arcs it measures: {arc index: the vector holding its transition}
    runs = [(clk_run(), {0: "tz_rise", 1: "tz_fall"})] + [(input_run(p), {a: "tz_rise"})
                                                          for a, p in enumerate(sens, start=2)]
    # every arc at every slew, at load cmax: the worst arc over max_transition in fa, fi
    check = ["let load = cmax", "let fa = -1", f"let ftr = {MAX_TRANSITION:g}", "let i = 0", f"while i lt {n}",
             "let ramp = ramps[i]"]
    for run_lines, measured in runs:
        check += run_lines
        for a, vec in measured.items():
            check += [f"echo TRCHECK $&pass {a} $&i $&{vec}", f"if {vec} gt ftr", f"let ftr = {vec}",
                      f"let fa = {a}", "let fi = i", "end"]
    check += ["let i = i + 1", "end"]
    if given_pf is not None:
        return lines + ["let pass = 0", f"let cmax = {given_pf:g}"] + check + ["echo MAXCAP $&cmax"]

    # the bracket: the first table load at which some Z transition exceeds max_transition
    lines += [f"let jhi = {m}", f"let j = {m - 1}", "while j ge 0", "let k = j", f"while k lt {na * n * m}",
              f"if trtab[k] gt {MAX_TRANSITION:g}", "let jhi = j", "end", f"let k = k + {m}", "end",
              "let j = j - 1", "end", "echo MAXCAP_BRACKET $&jhi"]
    # the worst arc and slew at that load
    worst = ["let wa = 0", "let wi = 0", "let wtr = 0", "let a = 0", f"while a lt {na}", "let i = 0",
             f"while i lt {n}", f"let k = (a * {n} + i) * {m} + jhi", "if trtab[k] gt wtr", "let wtr = trtab[k]",
             "let wa = a", "let wi = i", "end", "let i = i + 1", "end", "let a = a + 1", "end"]
    bisect = ["let load = (lo + hi) / 2", "let ramp = ramps[wi]"]
    for run_lines, measured in runs:
        bisect += [f"if (wa ge {min(measured)}) and (wa le {max(measured)})"] + run_lines
        bisect += [l for a, vec in measured.items() for l in (f"if wa eq {a}", f"let trx = {vec}", "end")] + ["end"]
    bisect += [f"if trx gt {MAX_TRANSITION:g}", "let hi = load", "else", "let lo = load", "end"]
    search = worst + ["let jlo = jhi - 1", "let hi = loadtab[jhi]", "let pass = 0", f"repeat {MAX_CAP_PASSES}",
                      "let lo = loadtab[jlo]", f"repeat {MAX_CAP_ROUNDS}"] + bisect + [
        "end", f"let cmax = floor(lo / {MAX_CAP_STEP_PF:g}) * {MAX_CAP_STEP_PF:g}"] + check + [
        "if fa lt 0", "break", "end", "let wa = fa", "let wi = fi", "let hi = cmax", "let pass = pass + 1", "end",
        "echo MAXCAP $&cmax"]
    return lines + [f"if (jhi gt 0) and (jhi lt {m})"] + search + ["end"]


def last_lines(text, tag, n_keys):
    """The fields of the last `tag` line per key (the first n_keys fields after the tag)."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == tag:
            out[tuple(f[1:1 + n_keys])] = f[1 + n_keys:]
    return out


def settled_or_raise(fields, what, vdd):
    """The measurements of a settled run (fields: round, settled, window, Z at the end of
    evaluate and of precharge, VPWR and VGND currents at each end, then the measurements)."""
    rounds, settled, st = int(float(fields[0])), float(fields[1]), float(fields[2])
    if not settled:
        ze, zp = (float(v) / vdd for v in fields[3:5])
        i_end = max(abs(float(v)) for v in fields[5:9])
        raise ValueError(f"{what}: not settled after {rounds} lengthenings of its energy window (now "
                         f"{st * 1e9:.3g} ns): Z at {ze:.5f} VDD after evaluate, {zp:.5f} VDD after precharge, "
                         f"supply current {i_end * 1e6:.3g} uA (settled: Z within {SETTLED_Z:g} VDD of its rail, "
                         f"currents below {SETTLED_I * 1e6:g} uA)")
    return [float(v) for v in fields[9:]]


def parse_max_capacitance(text, arcs, slews, loads):
    """max_capacitance (pF) and the largest Z transition (ns) there, checked on every arc and slew."""
    bracket = last_lines(text, "MAXCAP_BRACKET", 0)
    if bracket:
        j = int(float(bracket[()][0]))
        if j == len(loads):
            raise ValueError(f"Z's transitions stay within max_transition ({MAX_TRANSITION * 1e9:g} ns) up to "
                             f"the largest table load {loads[-1]} pF: the table does not reach max_capacitance")
        if j == 0:
            raise ValueError(f"a Z transition exceeds max_transition ({MAX_TRANSITION * 1e9:g} ns) at load 0")
    found = last_lines(text, "MAXCAP", 0)
    checks = [l.split()[1:] for l in text.splitlines() if l.startswith("TRCHECK ")]
    if not found or not checks:
        raise ValueError("no max_capacitance found")
    last = [c for c in checks if c[0] == checks[-1][0]]
    if len(last) != len(arcs) * len(slews):
        raise ValueError(f"max_capacitance checked on {len(last)} of {len(arcs) * len(slews)} arcs and slews")
    cmax = float(found[()][0])
    tr = {(arcs[int(float(a))], slews[int(float(i))]): float(t) for _, a, i, t in last}
    over = [f"{pin}->Z {edge} at slew {s} ns: {t * 1e9:.4f} ns" for ((pin, edge), s), t in tr.items()
            if t > MAX_TRANSITION]
    if over:
        raise ValueError(f"at max_capacitance {cmax:g} pF, over max_transition ({MAX_TRANSITION * 1e9:g} ns): "
                         + "; ".join(over))
    return round(round(cmax / MAX_CAP_STEP_PF) * MAX_CAP_STEP_PF, 6), max(tr.values()) * 1e9


def parse(text, slews, loads, inputs, vdd, arcs=None):
    """arcs: Z's arcs when the session found max_capacitance (`z_arcs`), else None."""
    n, m = len(slews), len(loads)
    arrays = {k: np.zeros((n, m)) for k in ("clk_rise", "clk_fall", "clk_rise_tr", "clk_fall_tr",
                                            "e_rise", "e_fall")}
    ins = {p: {"delay": np.zeros((n, m)), "tr": np.zeros((n, m)), "q": []} for p in inputs}
    clkarcs, clkpins = last_lines(text, "CLKARC", 2), last_lines(text, "CLKPIN", 1)
    if len(clkarcs) != n * m or len(clkpins) != n:
        raise ValueError("incomplete sweep")
    for (i, j), fields in clkarcs.items():
        i, j = int(i), int(j)
        dr, df, trr, trf, qr, qf, tcr, tcf = settled_or_raise(
            fields, f"CLK->Z at slew {slews[i]} ns, load {loads[j]} pF", vdd)
        if min(dr, df) == 1 or min(trr, trf) == 1:
            raise ValueError(f"CLK arc at slew {slews[i]} ns, load {loads[j]} pF: Z did not switch")
        arrays["clk_rise"][i, j], arrays["clk_fall"][i, j] = dr - tcr, df - tcf
        arrays["clk_rise_tr"][i, j], arrays["clk_fall_tr"][i, j] = trr, trf
        cl = loads[j] * 1e-12
        arrays["e_rise"][i, j] = qr * vdd - cl * vdd ** 2       # the load's CV^2 is switching power
        arrays["e_fall"][i, j] = qf * vdd
    clkpin = {int(i): settled_or_raise(f, f"CLK quiet cycle at slew {slews[int(i)]} ns", vdd)
              for (i,), f in clkpins.items()}
    constr = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "INARC":
            p, i, j = f[1], int(f[2]), int(f[3])
            d, tr, q, t50 = map(float, f[4:8])
            if d == 1 or tr == 1:
                raise ValueError(f"{p}->Z at slew {slews[i]} ns, load {loads[j]} pF: Z did not rise")
            ins[p]["delay"][i, j], ins[p]["tr"][i, j] = d - t50, tr
            if j == 0:
                ins[p]["q"].append(q)
        elif f and f[0] == "CONSTR":
            constr.setdefault(f[1], {})[f[2]] = float(f[3])
    ns, pj = 1e9, 1e12
    q0 = clkpin[0]
    out = {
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
    if arcs is not None:
        out["max_capacitance_pf"], out["max_capacitance_tr_ns"] = parse_max_capacitance(text, arcs, slews, loads)
    return out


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
                                      dict.fromkeys(cell.inputs, 0), {}, limits=False))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "resim", "ngspice", cwd=wd, check=False)
    try:
        d = parse(proc.stdout + proc.stderr, [slew_ns], [load_pf], [], vdd)
    except ValueError as e:
        raise CavettaError(cell_name, "resim", "ngspice", f"{corner}: {e}")
    return d["clk_rise_ns"][0][0], d["clk_cap_pf"]


def point(cell_name, netlist, corner, clk_vector, slew_ns, load_pf, wd):
    """The tables' entries at one slew and load (CLK->Z, every input->Z, pin charges, the
    CLK pin's quiet-cycle energy), no constraints or limits, in one session in `wd`: the
    figures R20 reads from a Liberty, for a netlist that has none (the optimiser's)."""
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    sens = sensitising(cell)
    Path(wd).mkdir(parents=True, exist_ok=True)
    write_atomic(Path(wd) / "char.sp", deck(cell, netlist, corner, [slew_ns], [load_pf], clk_vector,
                                            dict.fromkeys(cell.inputs, 0), sens, limits=False, constraints=False))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "characterise", "ngspice", cwd=wd, check=False)
    try:
        return parse(proc.stdout + proc.stderr, [slew_ns], [load_pf], cell.inputs, vdd)
    except ValueError as e:
        raise CavettaError(cell_name, "characterise", "ngspice", f"{corner}: {e}: " + first_lines(proc.stderr, 2))


def characterise(cell_name, netlist, corner, slews=None, loads=None, settle_rounds=SETTLE_ROUNDS,
                 max_capacitance_pf=None, tag=None):
    """One session: the tables (default `table_indices`), constraints and max_capacitance.
    settle_rounds and max_capacitance_pf (checked instead of found) plant faults in tests;
    tag names the run folder beside the corner's."""
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    if slews is None:
        slews, loads = table_indices()
    sens = sensitising(cell)
    res = json.loads((BUILD / "results" / f"{cell_name}.json").read_text())
    vecs = sim.sequence(cell)[0]
    clk_vector = vecs[res["sim"][corner]["eval_vector"]]
    quiet_vector = dict.fromkeys(cell.inputs, 0)
    wd = BUILD / "char" / cell_name / (f"{corner}_{tag}" if tag else corner)
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "char.sp", deck(cell, netlist, corner, slews, loads, clk_vector, quiet_vector, sens,
                                      settle_rounds=settle_rounds, max_capacitance_pf=max_capacitance_pf))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "characterise", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    if "CHAR_DONE" not in log:
        raise CavettaError(cell_name, "characterise", "ngspice",
                           f"{corner}: " + " | ".join(log.strip().splitlines()[-4:]))
    try:
        data = parse(log, slews, loads, cell.inputs, vdd, z_arcs(sens))
        data["cpu_s"] = parse_cpu(log)
    except ValueError as e:
        raise CavettaError(cell_name, "characterise", "ngspice", f"{corner}: {e}")
    data |= {"cell": cell_name, "corner": corner, "clk_vector": clk_vector,
             "sensitising": sens, "area_um2": round(res["width_sites"] * tech.SITE_WIDTH * tech.ROW_HEIGHT, 4)}
    return data


def run_cell(cell_name):
    """Every corner in parallel, one ngspice session each; writes build/char/<cell>.json:
    {corner: data} and "cpu_s", {corner: {part: CPU seconds}} (`CPU_PARTS`)."""
    t0 = time.time()
    progress(cell_name, "characterise", t0)
    netlists = extract.rc_paths(cell_name)   # each with its corner's style (R19)
    for netlist in netlists.values():
        if not netlist.is_file():
            raise CavettaError(cell_name, "characterise", "magic", f"no extracted netlist {netlist}")
    with ThreadPoolExecutor(len(netlists)) as pool:
        out = dict(zip(netlists, pool.map(lambda c: characterise(cell_name, netlists[c], c), netlists)))
    out["cpu_s"] = {c: out[c].pop("cpu_s") for c in netlists}
    write_atomic(BUILD / "char" / f"{cell_name}.json", json.dumps(out, indent=1, sort_keys=True) + "\n")
    progress(cell_name, "characterised", t0)
    return out
