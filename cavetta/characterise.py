"""Liberty characterisation on the extracted (R+C) netlist: one ngspice session per cell
and corner sweeps every table point with `alterparam`, integrates each energy until the
cell has settled, and finds the constraints and Z's max_capacitance by bisection in the
control language. Results: build/char/<cell>.json.

Measured (slews are 20-80 % times, delays 50 %-50 %, as the hs Liberty):
  CLK->Z   rise (evaluate) and fall (precharge), each table entry the largest over the CLK
           arcs' vectors: a session of its own first simulates every vector that evaluates
           Z to 1, each from the operating point with the inputs held at it, at the
           datasheet's point and the tables' four corners (`screen`); the vector of the
           largest rise at the datasheet's point (whose runs also give the energies) and
           each vector that is the slowest of a delay or a transition at one of those points
           are the CLK arcs' vectors; the largest rise and fall at the datasheet's point are
           the datasheet's figures (build/char/<cell>.json "datasheet")
  input->Z rise: the input rises while CLK is high, the only way an input moves Z, once per
           vector of the other inputs where it alone decides f; each table entry is the
           largest over those vectors (`worst_over_vectors`): an arc without a `when`
           condition holds whatever the other inputs are
  energies per transition from the VPWR supply; the CLK pin's own energy in a quiet cycle.
           Each window is lengthened in rounds until the cell has settled at its end.
  setup_rising  rise: input rising this long before CLK still gives CLK->Z within +10 %
                fall: input falling this long before CLK leaves Z below 10 % VDD
  hold_falling  rise: input rising this long after CLK falls leaves Z below 10 % VDD
                Each is the worst (largest) lead over every sensitising vector of the input
                and every pair of `constraint_slews` (CLK slew, input slew), at the lightest
                table load, to CONSTRAINT_RESOLUTION (`constraint_lines`).
  max_capacitance of Z (R18): the largest load, rounded down to the step, at which every
                Z transition stays within max_transition at every table slew

Cost (R20's CI minutes): every `alterparam` takes effect by `reset`, which re-reads the whole
deck, FET models included, so each session includes only the model bins its netlist's devices
can select (`bin_models`: the same cards, so the same numbers), a nominal constraint run
that another input of the same vector already made is not made again, and each constraint
trial starts at its first edge and stops once its verdict is decided (`trial_timing`). The session records
its own CPU (user and system seconds of ngspice and the children it waited for, from
/proc/<pid>/stat) at the end of each part of the deck (`CPU_PARTS`, and the screen's session
as "screen"): build/char/<cell>.json "cpu_s", {corner: {part: seconds}}.
"""
import functools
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
# cell's nodes (tau <= 0.1 ns, fF through kOhm), 0.09 fJ, about 1 % of the smallest Z internal
# energy of the tables (9.4 fJ tt, 8.0 fJ ss: dmn_nor4_kc's CLK->Z rise in lib/). Leakage
# (tens of nA at most) and the stack's inner nodes creeping up below threshold after
# precharge (current ~ 1/t: about the same charge in each doubling of the window) stay below
# SETTLED_I and are not counted.
SETTLED_Z = 1e-4
SETTLED_I = 0.5e-6
END_BEFORE = 10e-12      # each window's end is read this long before CLK's next edge (or the stop)

PUSHOUT = 0.10           # setup: CLK->Z may grow by this fraction
GLITCH = sim.GLITCH      # hold / fall setup: Z stays below this fraction of VDD
MAX_STEP = "20p"         # caps the time step in the flat parts; edges are step-controlled
# A table point's largest time step: a sixth of Z's fastest transition at its load (the
# table's fastest, 30 ps at 0 pF, and 5.7 ns/pF beyond), at most MAX_STEP: a 30 ps transition
# measured with 20 ps steps came out up to 18 % long, with 5 ps steps within 1 % of 1 ps
# steps. A pin's charge over a 17 ps edge (the first slew) moves by up to 17 % from 20 ps
# steps to 1 ps and by 1 % from 2 ps to 1 ps: those runs take CHARGE_MAX_STEP.
Z_FASTEST_TR, Z_TR_PER_PF, STEPS_PER_TR = 30e-12, 5.7e-9, 6
CHARGE_MAX_STEP = 1e-12
# A pin's charge is counted until this long after its edge ends, once the cell has switched
# (the Miller charge of the node the pin drives included: the slowest input->Z at the first
# slew and load is 0.42 ns; 0.3 ns left up to 12 % of an input's charge out at ss)
CHARGE_AFTER = 1e-9
# Constraint search (R23: the worst case over the table's slews). A constraint is a lead of
# the input's 50 % point on CLK's (before the rising edge for setup, after the falling one
# for hold), searched within LEAD_RANGE to CONSTRAINT_RESOLUTION. The slews of the search:
# the table's first, middle and last index, CLK's and the input's each.
LEAD_RANGE = (-2.0e-9, 2.0e-9)
CONSTRAINT_RESOLUTION = 1e-12
LEAD_PROBE, LEAD_PROBE_GROWTH = 8e-12, 4   # first step from a lead tried, its growth
# Largest time step of a constraint run. setup_rise's verdict is ill-conditioned where the
# input's edge is slow (CLK->Z moves little with the lead): at a 1.5 ns input slew its
# boundary came out 20 ps low with 20 ps steps and the same to 0.1 ps with 10, 5 and 2 ps
# (dmn_aoi21_kc A1, tt). The glitch kinds' boundaries moved by under 0.3 ps from 20 to 5 ps.
CONSTRAINT_MAX_STEP = {"setup_rise": "10p", "setup_fall": MAX_STEP, "hold_rise": MAX_STEP}
CONSTRAINT_AFTER = 1e-9      # a glitch run lasts this long after the later of CLK's edge and the input's
SETUP_AFTER = 20e-12         # a setup_rise run lasts this long past CLK->Z's limit
CONSTRAINT_START = 0.2e-9    # a constraint run's first edge: the cell is at rest (the operating point) until then

# The datasheet's point: R20's light load and CLK's edge as the function bench's (sim.SLEW,
# 0-100 %), here as a 20-80 % slew
SCREEN_SLEW_NS, SCREEN_LOAD_PF = round(sim.SLEW * SLEW_SPAN * 1e9, 6), 0.005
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
SCREEN_CPU_PARTS = ("load", "screen")
MODEL_SCALE = 1e-6        # the models' `.option scale=1.0u`: instance l and w are in um
BIN_SLACK = 0.01          # a bin is kept when a device is within 1 % of its bounds (a superset)


def max_step(load_pf):
    """A table point's largest time step (s) at `load_pf`."""
    return min(float(MAX_STEP.rstrip("p")) * 1e-12, (Z_FASTEST_TR + Z_TR_PER_PF * load_pf) / STEPS_PER_TR)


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


def sensitising_vectors(cell):
    """Per input: every vector where that input alone decides f (f=1 with it, 0 without)."""
    out = {pin: [] for pin in cell.inputs}
    for v in evaluating_vectors(cell):
        for pin in cell.inputs:
            if v[pin] and not topology.function_value(cell, v | {pin: 0}):
                out[pin].append(v)
    return out


def evaluating_vectors(cell):
    """Every vector where f = 1 (Z rises in evaluate), in counting order."""
    vectors = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    return [v for v in vectors if topology.function_value(cell, v)]


def input_arc_vectors(cell):
    """Per input that has one: its input->Z arcs' vectors (`sensitising_vectors`)."""
    return {pin: vecs for pin, vecs in sensitising_vectors(cell).items() if vecs}


def worst_over_vectors(tables):
    """The elementwise largest of one entry's tables (or values), one per vector."""
    return np.max(np.asarray(tables, dtype=float), axis=0)


def constraint_slews(slews):
    """The slews of the constraint search: the table's first, middle and last (ns)."""
    return list(dict.fromkeys([slews[0], slews[len(slews) // 2], slews[-1]]))


# The search's first slew pair (CLK slew, input slew) per kind, by index into
# `constraint_slews` (-1: the last): the pair where the constraint was largest on the cells
# measured first (fewer re-searches). The order sets only the cost, never the value.
CONSTRAINT_ORDER = {"setup_rise": (0, -1), "setup_fall": (0, 0), "hold_rise": (-1, 0)}
CONSTRAINT_KINDS = ("setup_rise", "setup_fall", "hold_rise")


def nominal_vectors(vectors):
    """The distinct vectors of every input's constraint points, each as a sorted tuple: those
    whose nominal CLK->Z (input settled) setup_rise is judged against."""
    return list(dict.fromkeys(tuple(sorted(v.items())) for vs in vectors.values() for v in vs))


def constraint_points(kind, vectors, slews):
    """The (vector, CLK slew, input slew) points of one input's `kind` search, in its order."""
    ends = constraint_slews(slews)
    first = tuple(i % len(ends) for i in CONSTRAINT_ORDER[kind])
    rest = [ij for ij in itertools.product(range(len(ends)), repeat=2) if ij != first]
    return [(vec, ends[i], ends[j]) for i, j in [first] + rest for vec in vectors]


def z_transition(var, edge, vdd):
    """The meas line of Z's 20-80 % transition time on its first `edge` (rise, fall) into `var`."""
    a, b = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    return f"meas tran {var} trig v(z) val={a:g} {edge}=1 targ v(z) val={b:g} {edge}=1"


def z_arcs(sens):
    """Z's transitions that bound max_capacitance, in the order of the deck's arc indices:
    (pin, edge, the other inputs' vector): CLK->Z rise and fall, each input->Z rise with
    each of its vectors (`sens`: {input: [vector]})."""
    return [("CLK", "rise", None), ("CLK", "fall", None)] + [(p, "rise", v) for p, vecs in sens.items() for v in vecs]


def cpu_mark(part):
    """The deck line that records the session's CPU at the end of `part` (`CPU_PARTS`):
    ngspice's own user and system time and its waited-for children's, in clock ticks
    (/proc/<pid>/stat fields 14-17; ngspice puts its pid for $$ and runs the backquotes)."""
    return f'echo CPU {part} `cut -d " " -f 14-17 /proc/$$/stat`'


def parse_cpu(text, parts=CPU_PARTS):
    """{part: CPU seconds} from a session's CPU lines, one per `parts`: each part's change
    since the one before (the first, `load`, counts from the process's start)."""
    tick = os.sysconf("SC_CLK_TCK")
    marks = []
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["CPU"] and len(f) == 6 and f[1] in parts:
            marks.append((f[1], sum(int(v) for v in f[2:]) / tick))
    if [p for p, _ in marks] != list(parts):
        raise ValueError(f"CPU recorded for {[p for p, _ in marks]}, not for each of {list(parts)} "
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


def deck_head(cell, netlist, corner):
    """A session's netlist and the start of its control block: the cell, its load, CLK (rises
    at T_START, falls {st} later) and each input (a static level, or one ramp at {tin})."""
    lib, temp, vdd = sim.CORNERS[corner]
    pins = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd",
                                                  "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    lines = [f"* {cell.name} characterisation {corner}",
             f".include {bin_models(netlist, lib)}",
             f".include {Path(netlist).resolve()}", f".temp {temp:g}", sim.LIMITS,
             ".param rc=83.3p rin=83.3p cl=5f tin=100n st=8n",
             f".param t1={T_START}", ".param t2={t1+rc+st}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clk 0 PWL(0 0 {{t1}} 0 {{t1+rc}} {vdd} {{t2}} {vdd} {{t2+rc}} 0)"]
    for p in cell.inputs:
        lines.append(f".param s_{p}=0 d_{p}=0")   # static level, and 1 if it ramps
        lines.append(f"V{p} in_{p} 0 PWL(0 {{{vdd}*s_{p}}} {{tin}} {{{vdd}*s_{p}}} "
                     f"{{tin+rin}} {{{vdd}*(s_{p}+d_{p})}})")
    return lines + [f"Xdut {' '.join(pins[p] for p in cell.pins)} {cell.name}", "Cload z 0 {cl}", ".control",
                    cpu_mark("load"), "set wr_singlescale", "option numdgt=7"]


def setup_lines(cell, vector, ramp=None, rising=1, tin=100e-9):
    """The inputs held at `vector`, `ramp` (an input) rising or falling at `tin`."""
    out = [f"alterparam {k}={v}" for k, v in (
        [(f"s_{p}", vector[p]) for p in cell.inputs] + [(f"d_{p}", 0) for p in cell.inputs])]
    if ramp:
        out += [f"alterparam s_{ramp}={0 if rising else 1}", f"alterparam d_{ramp}={1 if rising else -1}"]
    return out + [f"alterparam tin={tin:.5g}"]


def deck(cell, netlist, corner, slews, loads, clk_vectors, quiet_vector, sens, limits=True,
         settle_rounds=SETTLE_ROUNDS, max_capacitance_pf=None, constraints=True):
    """clk_vectors: the CLK arcs' vectors (`parse_screen`), each table entry the largest
    over them; the first's runs also give the transition energies. limits: find Z's
    max_capacitance (or, given max_capacitance_pf, only check it); settle_rounds: how often
    an unsettled energy window is lengthened; constraints: find the setup and hold times."""
    _, _, vdd = sim.CORNERS[corner]
    half = vdd / 2
    n, m = len(slews), len(loads)
    arcs = z_arcs(sens)
    lines = deck_head(cell, netlist, corner) + [
        f"let trtab = vector({len(arcs) * n * m}) * 0"]   # Z transitions of the tables (max_capacitance)
    tab = lambda a, i, j: (a * n + i) * m + j

    setup = functools.partial(setup_lines, cell)

    def run_tran(stop, step):
        return ["reset", f"tran 5p {stop} 0 {step:.3g}"]

    def settled_run(tag, r, z_rail, measures, echo, step):
        """One CLK cycle (ramp r) whose energy windows, st long (the const vector `st`, set
        before), grow until the cell has settled at the end of each (Z at `z_rail`, then 0)."""
        tol = SETTLED_Z * vdd
        out = ["let settled = 0", "let round = 0", f"repeat {settle_rounds + 1}",
               "alterparam st = $&st", f"let t2 = {T_START + r:.6g} + st",
               f"let tstop = {T_START + 2 * r:.6g} + 2 * st",
               f"let t_eval_end = t2 - {END_BEFORE:g}", f"let t_pre_end = tstop - {END_BEFORE:g}",
               "reset", f"tran 5p $&tstop 0 {step:.3g}", "let idd = -i(vdd)", "let iss = i(vss)"]
        for end, at in (("e", "$&t_eval_end"), ("p", "$&t_pre_end")):
            out += [f"meas tran z{end} find v(z) at={at}", f"meas tran id{end} find idd at={at}",
                    f"meas tran is{end} find iss at={at}"]
        out += [f"let settled = (abs(ze - {z_rail:g}) le {tol:.4g}) and (abs(zp) le {tol:.4g})"
                + "".join(f" and (abs({i}) le {SETTLED_I:g})" for i in ("ide", "ise", "idp", "isp"))]
        out += measures + [f"echo {tag} $&round $&settled $&st $&ze $&zp $&ide $&ise $&idp $&isp " + echo,
                           "destroy all", "if settled", "break", "end",
                           f"let st = {SETTLE_GROWTH:g} * st", "let round = round + 1", "end"]
        return out

    # CLK -> Z arcs and transition energies (the first vector), then the other vectors' arcs
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            r = s * 1e-9 / SLEW_SPAN
            lines += setup(clk_vectors[0]) + [f"alterparam rc={r:.5g}", f"alterparam cl={c * 1e-12:.5g}",
                                              f"let st = {first_energy_window(r, c):.5g}"]
            measures = clk_edge_lines(vdd) + [
                        f"meas tran qr integ idd from={T_START:.5g} to=$&t2",
                        "meas tran qf integ idd from=$&t2 to=$&t_pre_end",
                        f"let tcf = t2 + {r / 2:.6g}",
                        f"let trtab[{tab(0, i, j)}] = trr", f"let trtab[{tab(1, i, j)}] = trf"]
            lines += settled_run(f"CLKARC {i} {j}", r, vdd, measures,
                                 f"$&dr $&df $&trr $&trf $&qr $&qf {T_START + r / 2:.6g} $&tcf", max_step(c))
            for k, v in enumerate(clk_vectors[1:], start=1):
                lines += setup(v) + clk_run_lines(r, c, vdd) + [
                    f"echo CLKVEC {k} {i} {j} $&rise $&fall $&trr $&trf",
                    f"if trr gt trtab[{tab(0, i, j)}]", f"let trtab[{tab(0, i, j)}] = trr", "end",
                    f"if trf gt trtab[{tab(1, i, j)}]", f"let trtab[{tab(1, i, j)}] = trf", "end", "destroy all"]
    lines.append(cpu_mark("clk_arcs"))
    # CLK pin: quiet cycle (f = 0) energy and charge, per CLK slew
    for i, s in enumerate(slews):
        r = s * 1e-9 / SLEW_SPAN
        lines += setup(quiet_vector) + [f"alterparam rc={r:.5g}", "alterparam cl=5f",
                                        f"let st = {first_energy_window(r, 0.005):.5g}"]
        measures = ["let iclk = -i(vclk)",
                    f"meas tran qr integ idd from={T_START:.5g} to=$&t2",
                    "meas tran qf integ idd from=$&t2 to=$&t_pre_end",
                    f"meas tran qc integ iclk from={T_START:.5g} to={T_START + r + CHARGE_AFTER:.5g}",
                    f"meas tran leak avg idd from={0.2 * T_START:.5g} to={0.9 * T_START:.5g}"]   # CLK low
        lines += settled_run(f"CLKPIN {i}", r, 0, measures, "$&qr $&qf $&qc $&leak",
                             CHARGE_MAX_STEP if i == 0 else max_step(0.005))   # the pin charge: slew 0
    lines.append(cpu_mark("clk_pin"))
    # input -> Z arcs (CLK high, the input rises 0.5 ns after CLK, each vector of the others)
    # and input pin charge
    t_in = T_START + 0.5e-9
    for a, (p, _, vec) in enumerate(arcs[2:], start=2):
        k = sens[p].index(vec)
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = s * 1e-9 / SLEW_SPAN
                st = window(r, c)
                lines += setup(vec, p, 1, t_in) + [f"alterparam rin={r:.5g}", "alterparam rc=83.3p",
                                                   f"alterparam cl={c * 1e-12:.5g}", f"alterparam st={st + 1e-9:.5g}"]
                lines += run_tran(f"{t_in + r + st:.4g}", CHARGE_MAX_STEP if i == j == 0 else max_step(c))
                lines += ["let d = 1", "let tr = 1", f"let iin = -i(v{p.lower()})",
                          f"meas tran d when v(z)={half:g} rise=1",
                          z_transition("tr", "rise", vdd),
                          f"meas tran qin integ iin from={t_in:.5g} to={t_in + r + CHARGE_AFTER:.5g}",
                          f"let trtab[{tab(a, i, j)}] = tr",
                          f"echo INARC {p} {k} {i} {j} $&d $&tr $&qin {t_in + r / 2:.6g}", "destroy all"]
    lines.append(cpu_mark("input_arcs"))
    # constraints: per input and kind, the worst lead over its points (`constraint_lines`)
    if constraints:
        lines += constraint_lines(vdd, sens, slews, loads[0], setup)
    lines.append(cpu_mark("constraints"))
    if limits:
        lines += max_capacitance_lines(arcs, slews, loads, clk_vectors, setup, vdd, max_capacitance_pf)
    lines += [cpu_mark("max_capacitance"), "echo CHAR_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clk_edge_lines(vdd):
    """Z's CLK->Z edges of a run: the times of its 50 % rise and fall into dr, df and its
    transitions into trr, trf (each 1 where Z did not switch)."""
    return ["let dr = 1", "let df = 1", "let trr = 1", "let trf = 1",
            f"meas tran dr when v(z)={vdd / 2:g} rise=1", f"meas tran df when v(z)={vdd / 2:g} fall=1",
            z_transition("trr", "rise", vdd), z_transition("trf", "fall", vdd)]


def clk_run_lines(r, load_pf, vdd):
    """One CLK cycle (ramp r, `load_pf` on Z) from the operating point, the inputs as set:
    CLK->Z rise and fall delays (s) into rise, fall and Z's transitions into trr, trf (1
    where Z did not switch)."""
    st = window(r, load_pf)
    t_eval, t_pre = T_START + r / 2, T_START + r + st + r / 2
    return [f"alterparam rc={r:.5g}", f"alterparam cl={load_pf * 1e-12:.5g}", f"alterparam st={st:.5g}",
            "reset", f"tran 5p {T_START + 2 * (r + st):.5g} 0 {max_step(load_pf):.3g}", *clk_edge_lines(vdd),
            f"let rise = dr - {t_eval:.6g}", f"let fall = df - {t_pre:.6g}",
            "if dr eq 1", "let rise = 1", "end", "if df eq 1", "let fall = 1", "end"]


def screen_points(slews, loads):
    """The screen's (slew ns, load pF): the datasheet's point, then the tables' corners."""
    points = [(SCREEN_SLEW_NS, SCREEN_LOAD_PF)]
    for p in ((slews[0], loads[0]), (slews[-1], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[-1])):
        if p not in points:
            points.append(p)
    return points


def screen_deck(cell, netlist, corner, points):
    """Every vector of `evaluating_vectors` at each of `points`, each a run of its own from
    the operating point (the inputs held at it, CLK low): `SCREEN point vector rise fall
    rise_tr fall_tr` (s; 1 where Z did not switch)."""
    _, _, vdd = sim.CORNERS[corner]
    lines = deck_head(cell, netlist, corner)
    for q, (slew, load) in enumerate(points):
        for k, v in enumerate(evaluating_vectors(cell)):
            lines += setup_lines(cell, v) + clk_run_lines(slew * 1e-9 / SLEW_SPAN, load, vdd) + [
                f"echo SCREEN {q} {k} $&rise $&fall $&trr $&trf", "destroy all"]
    return "\n".join(lines + [cpu_mark("screen"), "echo SCREEN_DONE", ".endc", ".end"]) + "\n"


def parse_screen(text, vectors, points):
    """The screen (`screen_deck`): {"clk_vectors": the CLK arcs' vectors: first the one of the
    largest rise at the datasheet's point (points[0]), then each other that is the slowest of
    a delay or a transition at some point; "datasheet": the largest rise and fall over
    `vectors` at points[0], their vectors, the point}. A vector or point not measured, or a Z
    that did not switch, raises."""
    got = last_lines(text, "SCREEN", 2)
    want = {(str(q), str(k)) for q in range(len(points)) for k in range(len(vectors))}
    if set(got) != want:
        raise ValueError(f"the screen measured {len(set(got) & want)} of {len(want)} vector points")
    figures = np.zeros((len(points), len(vectors), 4))
    for (q, k), fields in got.items():
        figures[int(q), int(k)] = [float(x) for x in fields[:4]]
        if 1 in figures[int(q), int(k)]:
            slew, load = points[int(q)]
            raise ValueError(f"the screen: Z did not switch with {vectors[int(k)]} at slew {slew} ns, load {load} pF")
    chosen = [int(np.argmax(figures[0, :, 0]))]
    for k in np.argmax(figures, axis=1).flatten():
        if int(k) not in chosen:
            chosen.append(int(k))
    k_rise, k_fall = chosen[0], int(np.argmax(figures[0, :, 1]))
    return {"clk_vectors": [vectors[k] for k in chosen],
            "datasheet": {"slew_ns": points[0][0], "load_pf": points[0][1],
                          "rise_ns": float(figures[0, k_rise, 0]) * 1e9, "rise_vector": vectors[k_rise],
                          "fall_ns": float(figures[0, k_fall, 1]) * 1e9, "fall_vector": vectors[k_fall]}}


def screen(cell, netlist, corner, slews, loads, wd):
    """The screen's session in `wd` (`screen_deck`, `parse_screen`)."""
    points = screen_points(slews, loads)
    write_atomic(wd / "screen.sp", screen_deck(cell, netlist, corner, points))
    proc = run(["ngspice", "-b", "screen.sp"], cell.name, "characterise", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "screen.log", log)
    if "SCREEN_DONE" not in log:
        raise CavettaError(cell.name, "characterise", "ngspice", f"{corner}: the screen: " + " | ".join(log.strip().splitlines()[-4:]))
    try:
        out = parse_screen(log, evaluating_vectors(cell), points)
    except ValueError as e:
        raise CavettaError(cell.name, "characterise", "ngspice", f"{corner}: {e}")
    out["cpu_s"] = sum(parse_cpu(log, SCREEN_CPU_PARTS).values())
    return out


def constraint_lines(vdd, vectors, slews, load_pf, setup):
    """The constraint search of every input and kind (CONSTRAINT_KINDS), at `load_pf`. Each
    point (`constraint_points`) is first tried at the largest lead found so far, m (at first
    LEAD_RANGE's low end); where that fails, leads above m are probed (LEAD_PROBE, growing
    by LEAD_PROBE_GROWTH, up to LEAD_RANGE's high end) until one passes, then bisected to
    CONSTRAINT_RESOLUTION, and m becomes the lead that passed. An input's first point after
    the first input's starts at the previous input's first answer instead, probing down
    from it while it passes (to LEAD_RANGE's low end) or up while it fails. Each point echoes
    `CONSTR <pin> <kind> <point> <at_most|found|undecided> <lead>`: at_most, its
    constraint is at most m; found, its constraint (the least passing lead, to the
    resolution) raised m; undecided, no lead in LEAD_RANGE passed."""
    half, lo_end, hi_end = vdd / 2, LEAD_RANGE[0], LEAD_RANGE[1]
    lines = ["let m = 0", "let lo = 0", "let hi = 0", "let lead = 0", "let step = 0", "let ok = 0",
             "let found = 0", "let ended = 0", "let t1v = 0", "let r50 = 0", "let tin = 0", "let tstop = 0",
             "let edge_end = 0"]
    timing = {}

    def clk_high(r_in):
        """How long CLK stays high: an input rising up to -LEAD_RANGE[0] before CLK falls (hold)
        starts after CLK has risen, and a nominal or setup run ends before CLK falls."""
        return max(-lo_end, hi_end) + r_in / 2 + CONSTRAINT_AFTER

    def base(r_clk, r_in):
        return [f"alterparam rc={r_clk:.6g}", f"alterparam rin={r_in:.6g}", f"alterparam cl={load_pf * 1e-12:.6g}",
                f"alterparam st={clk_high(r_in):.6g}"]

    def trial_timing(kind, r_clk, r_in, dnom):
        """A trial's times from its `lead`, its first edge at CONSTRAINT_START: CLK's rise t1, the
        input's edge tin and the stop tstop. setup_rise stops once CLK->Z has passed its limit
        (1 + PUSHOUT) x the nominal `dnom`; the glitch kinds CONSTRAINT_AFTER after the later
        of CLK's edge and the input's."""
        if kind == "hold_rise":
            fall50 = CONSTRAINT_START + r_clk + clk_high(r_in) + r_clk / 2
            out = [f"let t1v = {CONSTRAINT_START:g}", f"let r50 = {CONSTRAINT_START + r_clk / 2:.6g}",
                   f"let tin = {fall50 - r_in / 2:.6g} + lead", f"let tstop = {fall50 + r_clk / 2:.6g}"]
        else:
            out = [f"let t1v = lead + {r_in / 2 - r_clk / 2:.6g}", "if t1v lt 0", "let t1v = 0", "end",
                   f"let t1v = t1v + {CONSTRAINT_START:g}", f"let r50 = t1v + {r_clk / 2:.6g}",
                   f"let tin = r50 - {r_in / 2:.6g} - lead", f"let tstop = t1v + {r_clk:.6g}"]
        if kind == "setup_rise":
            return out + [f"let tstop = r50 + {1 + PUSHOUT:g} * ${dnom} + {SETUP_AFTER:g}", "alterparam t1 = $&t1v"]
        return out + [f"let edge_end = tin + {r_in:.6g}", "if edge_end gt tstop", "let tstop = edge_end", "end",
                      f"let tstop = tstop + {CONSTRAINT_AFTER:g}", "alterparam t1 = $&t1v"]

    def verdict(kind, dnom):
        """A trial's `ok`: CLK->Z within its limit (setup_rise), else Z below GLITCH from CLK's
        rise (hold_rise) or the start (setup_fall) to the stop."""
        if kind == "setup_rise":
            return [f"meas tran d when v(z)={half:g} rise=1", f"let ok = (d - r50) lt {1 + PUSHOUT:g} * ${dnom}"]
        start = "$&r50" if kind == "hold_rise" else f"{CONSTRAINT_START:g}"
        return [f"meas tran d max v(z) from={start} to=$&tstop", f"let ok = d lt {GLITCH * vdd:g}"]

    # nominal CLK->Z of each vector at each CLK slew, the input settled (setup_rise's reference)
    for vec in nominal_vectors(vectors):
        for cs in constraint_slews(slews):
            key = (vec, cs)
            r_clk = cs * 1e-9 / SLEW_SPAN
            timing[key] = f"dnom{len(timing)}"
            lines += setup(dict(vec)) + base(r_clk, 0.0) + [
                f"alterparam t1={CONSTRAINT_START:g}", "reset",
                f"tran 5p {CONSTRAINT_START + r_clk + clk_high(0.0):.6g} 0 {CONSTRAINT_MAX_STEP['setup_rise']}", "let d = 1",
                f"meas tran d when v(z)={half:g} rise=1", f"let dn = d - {CONSTRAINT_START + r_clk / 2:.6g}",
                f"set {timing[key]} = \"$&dn\"", f"echo CONSTR_NOMINAL {timing[key]} $&dn", "destroy all"]

    def bisect(trial):   # lo fails, hi passes: halve until within the resolution
        return [f"while hi - lo gt {CONSTRAINT_RESOLUTION:g}", "let lead = (lo + hi) / 2"] + trial(
            ["let hi = lead"], ["let lo = lead"]) + ["end"]

    def search_up(trial, tag):   # `lead` (= hi) failed: probe above it, bisect, raise m
        return [f"let step = {LEAD_PROBE:g}", "let ended = 0", "while (found eq 0) and (ended eq 0)",
                "let lo = hi", "let lead = lo + step", f"if lead ge {hi_end:g}", f"let lead = {hi_end:g}",
                "let ended = 1", "end", "let hi = lead"] + trial(["let found = 1"]) + [
                f"let step = step * {LEAD_PROBE_GROWTH:g}", "end",
                "if found"] + bisect(trial) + ["let m = hi", f"{tag} found $&m", "else", f"{tag} undecided $&hi", "end"]

    def search_down(trial, tag):   # `lead` (= hi) passed: probe below it, bisect, set m
        return [f"let step = {LEAD_PROBE:g}", "let ended = 0", "while (found eq 1) and (ended eq 0)",
                "let lead = hi - step", f"if lead le {lo_end:g}", f"let lead = {lo_end:g}", "let ended = 1",
                "end"] + trial(["let hi = lead"], ["let lo = lead", "let found = 0"]) + [
                f"let step = step * {LEAD_PROBE_GROWTH:g}", "end",
                "if found", "let m = hi", f"{tag} at_most $&m", "else"] + bisect(trial) + [
                "let m = hi", f"{tag} found $&m", "end"]

    lines += [f"let guess_{kind} = 0" for kind in CONSTRAINT_KINDS]
    for n_pin, (p, vecs) in enumerate(vectors.items()):
        for kind in CONSTRAINT_KINDS:
            rising = kind != "setup_fall"
            lines += [f"let m = {lo_end:g}"]
            for k, (vec, cs, ds) in enumerate(constraint_points(kind, vecs, slews)):
                r_clk, r_in = cs * 1e-9 / SLEW_SPAN, ds * 1e-9 / SLEW_SPAN
                dnom = timing.get((tuple(sorted(vec.items())), cs))
                run = ([l for l in setup(vec, p, rising, 0) if not l.startswith("alterparam tin")]
                       + base(r_clk, r_in) + trial_timing(kind, r_clk, r_in, dnom)
                       + ["alterparam tin = $&tin", "reset", f"tran 5p $&tstop 0 {CONSTRAINT_MAX_STEP[kind]}",
                          "let d = 1"] + verdict(kind, dnom))

                def trial(on_pass, on_fail=(), run=run):   # one run at `lead`, then its verdict's branch
                    return run + ["if ok", *on_pass] + (["else", *on_fail] if on_fail else []) + ["end", "destroy all"]

                tag = f"echo CONSTR {p} {kind} {k}"
                if k == 0 and n_pin > 0:
                    # the first point from the previous input's first point: probe down or up
                    lines += [f"let lead = guess_{kind}", "let found = 0"] + trial(["let found = 1"]) + [
                        "let hi = lead", "if found"] + search_down(trial, tag) + ["else"] + search_up(trial, tag) + [
                        "end"]
                else:
                    # at m, the largest lead so far (at first LEAD_RANGE's low end): passes, or probe up
                    lines += ["let lead = m", "let found = 0"] + trial(["let found = 1"]) + [
                        "let hi = lead", "if found", f"{tag} at_most $&m", "else"] + search_up(trial, tag) + ["end"]
                if k == 0:
                    lines.append(f"let guess_{kind} = m")
    return lines + [f"alterparam t1={T_START}"]   # the other parts' CLK


def parse_constraints(text, cell_inputs, vectors, slews):
    """{pin: {kind: lead (s), kind_at: the point that set it}} from the CONSTR lines: each
    kind's constraint is the greatest lead over its points; every point must have answered
    (at_most no more than that, or found), none undecided."""
    got, nominal = {}, {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "CONSTR_NOMINAL":
            nominal[f[1]] = float(f[2])
        elif f and f[0] == "CONSTR":
            got.setdefault((f[1], f[2]), {})[int(f[3])] = (f[4], float(f[5]))
    n_nominal = len(nominal_vectors(vectors)) * len(constraint_slews(slews))
    evaluate = max(-LEAD_RANGE[0], LEAD_RANGE[1]) + CONSTRAINT_AFTER   # the nominal run's CLK high (`clk_high`)
    if len(nominal) != n_nominal or not all(0 < d < evaluate for d in nominal.values()):
        raise ValueError(f"setup's nominal CLK->Z: {len(nominal)} of {n_nominal} runs gave a delay within the "
                         f"evaluate phase ({sorted(nominal.values())[:3]} s ...)")
    out = {}
    for p in cell_inputs:
        for kind in CONSTRAINT_KINDS:
            points = constraint_points(kind, vectors[p], slews)
            answers = got.get((p, kind), {})
            where = lambda k: (f"{p} {kind} at {points[k][0]}, CLK slew {points[k][1]} ns, "
                               f"input slew {points[k][2]} ns")
            missing = [k for k in range(len(points)) if k not in answers]
            if missing:
                raise ValueError(f"{len(missing)} of {len(points)} constraint points did not answer: {where(missing[0])}")
            undecided = [k for k, (how, _) in answers.items() if how == "undecided"]
            if undecided:
                raise ValueError(f"no lead within {LEAD_RANGE[0] * 1e9:g}..{LEAD_RANGE[1] * 1e9:g} ns passes: "
                                 f"{where(undecided[0])}")
            if any(how not in ("at_most", "found") for how, _ in answers.values()):
                raise ValueError(f"unreadable constraint answer for {p} {kind}")
            worst = max(answers, key=lambda k: answers[k][1])
            vec, cs, ds = points[worst]
            out.setdefault(p, {})[kind] = answers[worst][1]
            out[p][f"{kind}_at"] = {"vector": vec, "clk_slew_ns": cs, "input_slew_ns": ds}
    return out


def max_capacitance_lines(arcs, slews, loads, clk_vectors, setup, vdd, given_pf):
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

    def clk_run():   # CLK->Z at (ramp, load): tz_rise, tz_fall, the largest over clk_vectors
        out = ["let tz_rise = 0", "let tz_fall = 0"]
        for v in clk_vectors:
            out += setup(v) + window_lines() + [
                "alterparam rc = $&ramp", "alterparam st = $&st", f"let tstop = {T_START:g} + 2 * (ramp + st)",
                "reset", f"tran 5p $&tstop 0 {MAX_STEP}", "let trr = 1", "let trf = 1",
                z_transition("trr", "rise", vdd),
                z_transition("trf", "fall", vdd),
                "if trr gt tz_rise", "let tz_rise = trr", "end", "if trf gt tz_fall", "let tz_fall = trf", "end",
                "destroy all"]
        return out

    def input_run(p, vec):   # p->Z with `vec` at (ramp, load): tz_rise
        return setup(vec, p, 1, t_in) + window_lines() + [
            "alterparam rin = $&ramp", "alterparam rc=83.3p", "let st1 = st + 1e-9", "alterparam st = $&st1",
            f"let tstop = {t_in:g} + ramp + st", "reset", f"tran 5p $&tstop 0 {MAX_STEP}", "let tr = 1",
            z_transition("tr", "rise", vdd),
            "let tz_rise = tr", "destroy all"]

    # each run and the arcs it measures: {arc index: the vector holding its transition}
    runs = [(clk_run(), {0: "tz_rise", 1: "tz_fall"})] + [(input_run(p, vec), {a: "tz_rise"})
                                                          for a, (p, _, vec) in enumerate(arcs[2:], start=2)]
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
    tr = {(int(float(a)), int(float(i))): float(t) for _, a, i, t in last}   # (arc index, slew index)
    if len(tr) != len(last):
        raise ValueError(f"max_capacitance checked on {len(tr)} distinct arcs and slews of {len(last)} lines")
    over = [f"{arcs[a][0]}->Z {arcs[a][1]}{f' with {arcs[a][2]}' if arcs[a][2] else ''} at slew {slews[i]} ns: "
            f"{t * 1e9:.4f} ns" for (a, i), t in tr.items() if t > MAX_TRANSITION]
    if over:
        raise ValueError(f"at max_capacitance {cmax:g} pF, over max_transition ({MAX_TRANSITION * 1e9:g} ns): "
                         + "; ".join(over))
    return round(round(cmax / MAX_CAP_STEP_PF) * MAX_CAP_STEP_PF, 6), max(tr.values()) * 1e9


def parse(text, slews, loads, vdd, sens, arcs=None, constraints=False, clk_vectors=1):
    """sens: the input arcs' vectors ({input: [vector]}, `input_arc_vectors`); arcs: Z's
    arcs when the session found max_capacitance (`z_arcs`), else None; constraints: whether
    it searched the constraints (over the same vectors); clk_vectors: how many vectors the
    CLK arcs have (each CLK->Z entry the largest over them)."""
    n, m = len(slews), len(loads)
    inputs = list(sens)
    arrays = {k: np.zeros((n, m)) for k in ("clk_rise", "clk_fall", "clk_rise_tr", "clk_fall_tr",
                                            "e_rise", "e_fall")}
    ins = {p: {"delay": np.zeros((len(sens[p]), n, m)), "tr": np.zeros((len(sens[p]), n, m)),
               "q": np.zeros(len(sens[p]))} for p in inputs}
    seen = set()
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
    clkvecs = last_lines(text, "CLKVEC", 3)
    for k in range(1, clk_vectors):
        for i in range(n):
            for j in range(m):
                fields = clkvecs.get((str(k), str(i), str(j)))
                if fields is None:
                    raise ValueError(f"CLK arc with vector {k} at slew {slews[i]} ns, load {loads[j]} pF not measured")
                values = [float(x) for x in fields[:4]]
                if 1 in values:
                    raise ValueError(f"CLK arc with vector {k} at slew {slews[i]} ns, load {loads[j]} pF: Z did not switch")
                for key, value in zip(("clk_rise", "clk_fall", "clk_rise_tr", "clk_fall_tr"), values):
                    arrays[key][i, j] = max(arrays[key][i, j], value)
    clkpin = {int(i): settled_or_raise(f, f"CLK quiet cycle at slew {slews[int(i)]} ns", vdd)
              for (i,), f in clkpins.items()}
    constr = parse_constraints(text, inputs, sens, slews) if constraints else {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == "INARC":
            p, k, i, j = f[1], int(f[2]), int(f[3]), int(f[4])
            d, tr, q, t50 = map(float, f[5:9])
            if d == 1 or tr == 1:
                raise ValueError(f"{p}->Z with {sens[p][k]} at slew {slews[i]} ns, load {loads[j]} pF: Z did not rise")
            ins[p]["delay"][k, i, j], ins[p]["tr"][k, i, j] = d - t50, tr
            if i == j == 0:
                ins[p]["q"][k] = q
            seen.add((p, k, i, j))
    missing = [(p, k, i, j) for p in inputs for k in range(len(sens[p])) for i in range(n) for j in range(m)
               if (p, k, i, j) not in seen]
    if missing:
        p, k, i, j = missing[0]
        raise ValueError(f"{len(missing)} input->Z points not measured, the first {p} with {sens[p][k]} at slew "
                         f"{slews[i]} ns, load {loads[j]} pF")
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
        "inputs": {p: {"delay_ns": (worst_over_vectors(v["delay"]) * ns).tolist(),
                       "tr_ns": (worst_over_vectors(v["tr"]) * ns).tolist(),
                       "cap_pf": float(worst_over_vectors(v["q"])) / vdd * pj,
                       **{k: t * ns if k in CONSTRAINT_KINDS else t for k, t in constr.get(p, {}).items()}}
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
    clk_vectors = json.loads((BUILD / "char" / f"{cell_name}.json").read_text())[corner]["clk_vectors"]
    wd = BUILD / "char" / cell_name / f"{corner}_{tag}"
    wd.mkdir(parents=True, exist_ok=True)
    write_atomic(wd / "char.sp", deck(cell, netlist, corner, [slew_ns], [load_pf], clk_vectors,
                                      dict.fromkeys(cell.inputs, 0), {}, limits=False, constraints=False))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "resim", "ngspice", cwd=wd, check=False)
    try:
        d = parse(proc.stdout + proc.stderr, [slew_ns], [load_pf], vdd, {}, clk_vectors=len(clk_vectors))
    except ValueError as e:
        raise CavettaError(cell_name, "resim", "ngspice", f"{corner}: {e}")
    return d["clk_rise_ns"][0][0], d["clk_cap_pf"]


def point(cell_name, netlist, corner, clk_vector, slew_ns, load_pf, wd):
    """The tables' entries at one slew and load (CLK->Z, every input->Z, pin charges, the
    CLK pin's quiet-cycle energy), no constraints or limits, in one session in `wd`: the
    figures R20 reads from a Liberty, for a netlist that has none (the optimiser's)."""
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    sens = input_arc_vectors(cell)
    Path(wd).mkdir(parents=True, exist_ok=True)
    write_atomic(Path(wd) / "char.sp", deck(cell, netlist, corner, [slew_ns], [load_pf], [clk_vector],
                                            dict.fromkeys(cell.inputs, 0), sens, limits=False, constraints=False))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "characterise", "ngspice", cwd=wd, check=False)
    try:
        return parse(proc.stdout + proc.stderr, [slew_ns], [load_pf], vdd, sens)
    except ValueError as e:
        raise CavettaError(cell_name, "characterise", "ngspice", f"{corner}: {e}: " + first_lines(proc.stderr, 2))


def characterise(cell_name, netlist, corner, slews=None, loads=None, settle_rounds=SETTLE_ROUNDS,
                 max_capacitance_pf=None, tag=None):
    """The screen's session (`screen`: the CLK arcs' vectors and the datasheet's CLK->Z), then
    one session: the tables (default `table_indices`), constraints and max_capacitance.
    settle_rounds and max_capacitance_pf (checked instead of found) plant faults in tests;
    tag names the run folder beside the corner's."""
    cell = topology.build(cell_name)
    _, _, vdd = sim.CORNERS[corner]
    if slews is None:
        slews, loads = table_indices()
    sens = input_arc_vectors(cell)
    res = json.loads((BUILD / "results" / f"{cell_name}.json").read_text())
    quiet_vector = dict.fromkeys(cell.inputs, 0)
    wd = BUILD / "char" / cell_name / (f"{corner}_{tag}" if tag else corner)
    wd.mkdir(parents=True, exist_ok=True)
    screened = screen(cell, netlist, corner, slews, loads, wd)
    clk_vectors = screened["clk_vectors"]
    write_atomic(wd / "char.sp", deck(cell, netlist, corner, slews, loads, clk_vectors, quiet_vector, sens,
                                      settle_rounds=settle_rounds, max_capacitance_pf=max_capacitance_pf))
    proc = run(["ngspice", "-b", "char.sp"], cell_name, "characterise", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    if "CHAR_DONE" not in log:
        raise CavettaError(cell_name, "characterise", "ngspice",
                           f"{corner}: " + " | ".join(log.strip().splitlines()[-4:]))
    try:
        data = parse(log, slews, loads, vdd, sens, z_arcs(sens), constraints=True, clk_vectors=len(clk_vectors))
        data["cpu_s"] = parse_cpu(log) | {"screen": screened["cpu_s"]}
    except ValueError as e:
        raise CavettaError(cell_name, "characterise", "ngspice", f"{corner}: {e}")
    data |= {"cell": cell_name, "corner": corner, "clk_vectors": clk_vectors, "datasheet": screened["datasheet"],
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
