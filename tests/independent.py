"""An independent bench for the Liberty's Z internal power and Z max_capacitance (R18, R20,
R23), written apart from the characteriser: its own stimulus, its input vectors from the
Liberty's own `function` and pin list, its own measurements. One ngspice session per cell
and corner, on the corner's R+C netlist.

Conventions (the README's "How the Liberty is measured"; thresholds the Liberty's own):
- A table slew s is a linear ramp whose time between the slew thresholds (20-80 %) is s.
- The slowest vector: among every input vector that evaluates Z to 1, the one with the
  largest CLK->Z delay (50-50 %) at R20's 0.1 ns and 5 fF, chosen in the session (at the
  largest table load Z's own edge makes the paths' delays nearly equal, within 0.1 %,
  while their energies differ by up to 12 %).
- Z's transitions (20-80 %), the Liberty's arcs: CLK->Z rise (CLK rises, the inputs set to
  the slowest vector), CLK->Z fall (CLK falls after that evaluate) and input->Z rise (CLK
  high, the other inputs set so that the input alone completes the function).
- rise_power (Z's internal energy related to CLK, Z rising): Z rises on CLK's rising edge
  with the slowest vector, one vector for the whole table. The energy is VDD times
  the supply's charge (VPWR and VPB) from the start of CLK's edge until Z has settled,
  minus C_L VDD^2 (the load's energy, which a timer counts as switching power).
- fall_power (Z falling on CLK's falling edge after that evaluate): VDD times the supply's
  charge from the start of CLK's falling edge until Z has settled.
- Settled: Z within SETTLED x VDD of its rails when an energy window starts and ends,
  asserted (a window cut short is an error of this bench, never a result): what a window
  may leave uncounted, SETTLED x C_L VDD^2, is below 6e-5 pJ at the largest table load.
  The supply's leakage over a window (30-33 ns) is counted: measured, at most 1.5 % of an
  entry (a fall_power at ss, up to 11 nA precharged with every input high).
- The charge is the trapezoid integral over ngspice's own time points (trap integration:
  a capacitor's current over its time points integrates to exactly its change of charge).
- max_capacitance (R18): the largest load, in steps of the Liberty step, at which every
  transition at every table slew is at most max_transition: searched in the session,
  first at the Liberty's value and two steps above, then by bisection from zero load to
  SEARCH_ABOVE steps above the Liberty's value (a limit beyond is reported so). The worst
  transition grows with the load, so the Liberty's value M is right when
  limit - 1 step <= M <= limit: every transition at M within max_transition and the worst
  at M + 2 steps above it."""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavetta.sim import SIGNOFF, fet_models
from cavetta.tools import CavettaError, run, write_atomic
from cavetta.views import libread
from tests import damage

ENERGY_TOLERANCE = 0.10    # R20: energies within 10 %
SETTLED = 1e-4            # Z within this fraction of VDD of its rail when an energy window ends
STEP_PF = float(SIGNOFF["library"]["max_capacitance_step_pf"])
SETUP = 1e-9              # an edge follows the previous one (inputs set, CLK high) by this
FIXED_EDGE = 100e-12      # 0-100 % ramp of the edges that are not the measured arc's
# Each phase lasts the arc's ramp + base + per-pF x the largest load simulated: Z settles
# to SETTLED in an energy phase, to well below 1 % in a transition phase.
PHASE_BASE, ENERGY_PER_PF, TRANSITION_PER_PF = 3e-9, 120e-9, 60e-9
RANK_SLEW_NS, RANK_LOAD_PF = 0.1, 0.005   # R20's reference point: a light load, where the paths differ
# ngspice's iteration limits by count (R22), its defaults stated (operating point, DC
# sweep point, transient time point), and tolerances tighter than its defaults: the rise
# energy is a few % of C_L VDD^2.
OPTIONS = ".options itl1=100 itl2=50 itl4=10 reltol=1e-4 abstol=1e-15 vntol=1e-7"
# Largest time steps: energies change by 0.05 % from 50 ps to 10 ps; a transition near
# max_transition by 0.2 ps from 50 ps to 20 ps and 0.04 ps from 20 ps to 10 ps (a load
# step moves it by 11-15 ps).
ENERGY_MAX_STEP, TRANSITION_MAX_STEP = 50e-12, 20e-12
SEARCH_ABOVE = 3          # steps searched above the Liberty's max_capacitance


@dataclass
class LibCell:
    """What the bench takes from one cell of a Liberty file."""
    name: str
    inputs: list             # data inputs, in the Liberty's pin order
    function: str            # Z's function
    slews: list              # ns: index_1 of Z's timing tables
    power_slews: list        # ns: index_1 of Z's internal_power tables
    power_loads: list        # pF: their index_2
    max_capacitance: float   # pF
    max_transition: float    # ns
    rise_power: np.ndarray   # pJ, [slew, load]
    fall_power: np.ndarray
    vdd: float
    thresholds: dict         # "rise"/"fall": the slew thresholds (lower, upper), fractions of VDD
    derate: float            # slew_derate_from_library

    def ramp(self, slew_ns, rising):
        return edge_time(slew_ns, rising, self.thresholds, self.derate)


def edge_time(slew_ns, rising, thresholds, derate):
    """The 0-100 % time (s) of a linear edge whose table slew is `slew_ns`."""
    lower, upper = thresholds["rise" if rising else "fall"]
    return slew_ns * 1e-9 * derate / (upper - lower)


def library_head(lib_text):
    """The library group's own attributes (those before its first cell)."""
    return libread.parse(lib_text[:re.search(r"\bcell\s*\(", lib_text).start()] + "}").groups[0].attrs


def slew_thresholds(head):
    """"rise"/"fall": the slew thresholds (lower, upper) of a library head, fractions of VDD."""
    return {e: tuple(float(head[f"slew_{k}_threshold_pct_{e}"]) / 100 for k in ("lower", "upper"))
            for e in ("rise", "fall")}


def table_rows(table):
    return np.array([[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', table.attrs["values"])])


def table_index(lib, table, k):
    tmpl = lib.templates[table.name].attrs
    return [float(v) for v in libread.unquote(table.attrs.get(f"index_{k}", tmpl[f"index_{k}"])).split(",")]


def read_cell(lib_text, name):
    lib = libread.Library(lib_text)
    head = library_head(lib_text)
    cell = lib.cell(name)
    z = cell.pin("Z")
    powers = [g for g in z.all("internal_power") if g.attrs.get("related_pin") == "CLK"]
    if len(powers) != 1:
        raise ValueError(f"{name}: {len(powers)} Z internal_power groups related to CLK")
    rise, fall = (next(t for t in powers[0].groups if t.kind == k) for k in ("rise_power", "fall_power"))
    arc = next(t for g in z.all("timing") for t in g.groups if t.kind == "rise_transition")
    return LibCell(name, [p.name for p in cell.all("pin") if p.attrs["direction"] == "input" and p.name != "CLK"],
                   z.attrs["function"], table_index(lib, arc, 1), table_index(lib, rise, 1),
                   table_index(lib, rise, 2), float(z.attrs["max_capacitance"]),
                   float(z.attrs.get("max_transition", head.get("default_max_transition"))),
                   table_rows(rise), table_rows(fall), lib.voltage, slew_thresholds(head),
                   float(head.get("slew_derate_from_library", 1.0)))


def function_of(text, names):
    """A Liberty function (identifiers, & | ! and parentheses) as a Python predicate."""
    words = {"&": " and ", "|": " or ", "!": " not ", "(": "(", ")": ")"}
    out = []
    for tok in re.findall(r"\w+|\S", text):
        if tok in words:
            out.append(words[tok])
        elif tok in names:
            out.append(f"v[{tok!r}]")
        else:
            raise ValueError(f"function {text!r}: unexpected {tok!r}")
    code = compile("".join(out), "<function>", "eval")
    return lambda v: bool(eval(code, {"__builtins__": {}}, {"v": v}))


def evaluating_vectors(cell):
    """Every input vector with Z = 1 while CLK is high, in counting order."""
    f = function_of(cell.function, cell.inputs + ["CLK"])
    vecs = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    return [v for v in vecs if f(v | {"CLK": 1})]


def deciding_vectors(cell):
    """Per input, every vector (in counting order) where that input alone decides Z."""
    f = function_of(cell.function, cell.inputs + ["CLK"])
    return {p: [v for v in evaluating_vectors(cell) if v[p] and not f(v | {p: 0, "CLK": 1})] for p in cell.inputs}


def sensitising(cell):
    """Per input, the first vector (in counting order) where that input alone decides Z."""
    return {p: vecs[0] for p, vecs in deciding_vectors(cell).items() if vecs}


SLOWEST = {}   # a vector argument: the slowest vector, chosen in the session (its levels are parameters)


def level_param(pin):
    return f"s_{pin.lower()}"


class Stimulus:
    """PWL sources of CLK and the inputs, built edge by edge, and the windows of the arcs.
    A level is 0, 1 or a parameter's name (0 or 1 once the session sets it)."""

    def __init__(self, inputs, vdd):
        self.vdd, self.t = vdd, SETUP
        self.wave = {p: [(0.0, 0)] for p in ["CLK", *inputs]}
        self.windows = []

    def edge(self, pin, level, ramp):
        level0 = self.wave[pin][-1][1]
        if level0 != level:
            self.wave[pin] += [(self.t, level0), (self.t + ramp, level)]

    def hold(self, vector):
        """Move the pins of `vector` (fixed edges), then wait SETUP; SLOWEST: every input
        to its parameter."""
        for p, level in (vector or {p: level_param(p) for p in self.wave if p != "CLK"}).items():
            self.edge(p, level, FIXED_EDGE)
        self.t += FIXED_EDGE + SETUP

    def arc(self, section, kind, pin, level, ramp, phase, **tags):
        """`pin` moves to `level` over `ramp`; the arc's window lasts `phase` from its start."""
        start = self.t
        self.edge(pin, level, ramp)
        self.t += phase
        self.windows.append(dict(section=section, kind=kind, start=start, end=self.t, ramp=ramp,
                                 rising=kind != "clk_fall", **tags))

    def pwl(self, pin):
        value = lambda level: f"{{{self.vdd:g}*{level}}}" if isinstance(level, str) else f"{level * self.vdd:g}"
        return "PWL(" + " ".join(f"{t:.12g} {value(level)}" for t, level in self.wave[pin]) + ")"


def add_arcs(st, cell, section, vectors, slews, phase_per_pf, load_pf, settle_inputs=False):
    """Per slew, each vector's CLK rise then fall (Z rises, then falls), every phase long
    enough for `load_pf`; with `settle_inputs`, a phase more after the inputs move (their
    edges disturb Z by up to 0.3 % of VDD)."""
    phase = lambda ramp: ramp + PHASE_BASE + phase_per_pf * load_pf
    for s in slews:
        rise, fall = cell.ramp(s, True), cell.ramp(s, False)
        for k, v in enumerate(vectors):
            st.hold(v)
            st.t += phase(0) if settle_inputs else 0
            st.arc(section, "clk_rise", "CLK", 1, rise, phase(rise), slew=s, vector=k)
            st.arc(section, "clk_fall", "CLK", 0, fall, phase(fall), slew=s, vector=k)


def add_input_arcs(st, cell, sens, load_pf):
    """Per timing slew, each input's rise with CLK high and the others sensitising it."""
    phase = lambda ramp: ramp + PHASE_BASE + TRANSITION_PER_PF * load_pf
    for s in cell.slews:
        rise = cell.ramp(s, True)
        for p, v in sens.items():
            st.hold(v | {p: 0})
            st.hold({"CLK": 1})
            st.arc("transition", "in_rise", p, 1, rise, phase(rise), slew=s, input=p)
            st.hold({"CLK": 0})
            st.t += phase(0)


def stimulus(cell, top_load_pf, energy_load_pf):
    """The session's one stimulus, in three sections, each run at its own loads:
    rank: every evaluating vector at RANK_SLEW_NS (run at RANK_LOAD_PF);
    transition: per timing slew, CLK->Z rise and fall with the slowest vector, then each
      input->Z rise (run at each searched load, up to `top_load_pf`);
    energy: per power slew, CLK->Z rise and fall with the slowest vector (run at
      `energy_load_pf`).
    Before the transition and the energy sections, a wait for Z to settle at any load."""
    st = Stimulus(cell.inputs, cell.vdd)
    add_arcs(st, cell, "rank", evaluating_vectors(cell), [RANK_SLEW_NS], TRANSITION_PER_PF, RANK_LOAD_PF)
    st.t += PHASE_BASE + ENERGY_PER_PF * top_load_pf
    add_arcs(st, cell, "transition", [SLOWEST], cell.slews, TRANSITION_PER_PF, top_load_pf)
    add_input_arcs(st, cell, sensitising(cell), top_load_pf)
    st.t += PHASE_BASE + ENERGY_PER_PF * energy_load_pf
    add_arcs(st, cell, "energy", [SLOWEST], cell.power_slews, ENERGY_PER_PF, energy_load_pf, settle_inputs=True)
    return st


def subckt_pins(netlist, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in {netlist}")
    return m.group(1).split()


def section(st, name):
    return [w for w in st.windows if w["section"] == name]


def rank_block(cell, st):
    """Control lines: the rank run, each evaluating vector's CLK->Z delay (-1 where Z does
    not rise), the slowest's index echoed and its levels set as the parameters."""
    lines = [f"alter cload = {RANK_LOAD_PF * 1e-12:g}",
             f"tran 10p {section(st, 'rank')[-1]['end']:.12g} 0 {TRANSITION_MAX_STEP:g}",
             "let slowest = -1", "set slow = -1"]
    rises = [w for w in section(st, "rank") if w["kind"] == "clk_rise"]
    for w in rises:
        k = w["vector"]
        lines += [f"let d{k} = -1", f"meas tran d{k} when v(z)={cell.vdd / 2:g} rise=1 td={w['start']:.12g}",
                  f"if d{k} > 0", f"let d{k} = d{k} - {w['start'] + w['ramp'] / 2:.12g}", "end",
                  f"if d{k} > slowest", f"let slowest = d{k}", f"set slow = {k}", "end"]
    lines.append("echo RANK $slow " + " ".join(f"$&d{w['vector']}" for w in rises))
    for k, v in enumerate(evaluating_vectors(cell)):
        lines += [f"if $slow eq {k}"] + [f"alterparam {level_param(p)} = {level}" for p, level in v.items()] + ["end"]
    return lines + ["destroy all", "reset"]


def transition_block(cell, windows, t_stop):
    """Control lines: a transient to `t_stop` at the load of step $k, each window's 20-80 %
    transition (1 s where Z does not complete it: a failure), the worst of them, echoed."""
    lines = ["let cap = $k * %g" % (STEP_PF * 1e-12), "alter cload = $&cap",
             f"tran 10p {t_stop:.12g} 0 {TRANSITION_MAX_STEP:g}", "let worst = 0"]
    for j, w in enumerate(windows):
        lower, upper = (f * cell.vdd for f in cell.thresholds["rise" if w["rising"] else "fall"])
        edge, (a, b) = ("rise", (lower, upper)) if w["rising"] else ("fall", (upper, lower))
        lines += [f"let tr{j} = 1",
                  f"meas tran tr{j} trig v(z) val={a:.6g} {edge}=1 td={w['start']:.12g} "
                  f"targ v(z) val={b:.6g} {edge}=1 td={w['start']:.12g}",
                  f"if tr{j} > worst", f"let worst = tr{j}", "end"]
    lines.append("echo PROBE $k $&worst " + " ".join(f"$&tr{j}" for j in range(len(windows))))
    return lines


def deck(cell, corner, netlist, st, energy_load, first_step, top_step):
    """The session: the rank run (which sets the slowest vector), the energy run, then the
    search of the limit: steps `first_step` and `first_step` + 2 (the Liberty's value and
    the load R18's rounding must exceed), then bisection between the passing and the
    failing step (step 0 passes, `top_step` fails by assumption: beyond the search)."""
    c = SIGNOFF["corners"][corner]
    nets = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd", "VPB": "vdd",
                                                 "VGND": "0", "VNB": "0"}
    lines = [f"* independent bench {cell.name} {corner}", f".include {fet_models(c['models'])}",
             f".include {Path(netlist).resolve()}", f".temp {float(c['temp_c']):g}", OPTIONS,
             ".param " + " ".join(f"{level_param(p)}=0" for p in cell.inputs), f"Vdd vdd 0 {cell.vdd:g}"]
    lines += [f"V{p} {nets[p]} 0 {st.pwl(p)}" for p in ["CLK", *cell.inputs]]
    lines += [f"Xdut {' '.join(nets[p] for p in subckt_pins(netlist, cell.name))} {cell.name}",
              f"Cload z 0 {energy_load:g}p", ".control", "set wr_singlescale"]
    lines += rank_block(cell, st)
    lines += [f"alter cload = {energy_load * 1e-12:g}", f"tran 10p {st.t:.12g} 0 {ENERGY_MAX_STEP:g}",
              "wrdata energy.txt v(z) i(vdd)", "destroy all"]
    lines += ["set lo = 0", f"set hi = {top_step}", "set n = 0", "while $hi - $lo > 1",
              "if $n eq 0", f"set k = {first_step}", "else", "if $n eq 1", f"set k = {first_step + 2}", "else",
              "let mid = floor(($lo + $hi) / 2)", "set k = \"$&mid\"", "end", "end"]
    lines += transition_block(cell, section(st, "transition"), section(st, "transition")[-1]["end"])
    lines += [f"if worst > {cell.max_transition * 1e-9:g}", "if $k < $hi", "set hi = $k", "end",
              "else", "if $k > $lo", "set lo = $k", "end", "end",
              "let n1 = $n + 1", "set n = \"$&n1\"", "destroy all", "end",
              "echo LIMIT $lo $hi", "echo INDEPENDENT_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(t, y, level, rising, after):
    """The first time after `after` at which y reaches `level` in the given direction."""
    k0 = np.searchsorted(t, after)
    hit = np.nonzero(y[k0:] >= level if rising else y[k0:] <= level)[0]
    if not len(hit):
        return None
    k = k0 + hit[0]
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


@dataclass
class Wave:
    t: np.ndarray
    z: np.ndarray
    charge: np.ndarray   # the supply's charge since t=0, C

    @classmethod
    def load(cls, path):
        data = np.loadtxt(path)
        t, z, idd = data[:, 0], data[:, 1], -data[:, 2]
        return cls(t, z, np.concatenate([[0.0], np.cumsum(np.diff(t) * (idd[1:] + idd[:-1]) / 2)]))

    def energy(self, cell, w, end):
        """(supply energy in pJ from the window's start to `end`, Z's distance from its rail
        at `end` as a fraction of VDD)."""
        q = np.interp(end, self.t, self.charge) - np.interp(w["start"], self.t, self.charge)
        rail = cell.vdd if w["rising"] else 0.0
        return q * cell.vdd * 1e12, abs(np.interp(end, self.t, self.z) - rail) / cell.vdd


def reference_energies(cell, wave, windows, load_pf):
    """Per power slew: rise_power and fall_power (pJ) of the energy windows at `load_pf`;
    raises where Z is not settled at the start (on the other rail) or the end of a window."""
    out = {}
    for s in cell.power_slews:
        energies = {}
        for w in windows:
            if w["slew"] != s:
                continue
            e, off = wave.energy(cell, w, w["end"])
            before = np.interp(w["start"], wave.t, wave.z) / cell.vdd
            for where, miss in (("start", abs(before - (0 if w["rising"] else 1))), ("end", off)):
                if miss > SETTLED:
                    raise CavettaError(cell.name, "independent", "ngspice",
                                       f"Z {miss:.1e} x VDD from its rail at the {where} of {w['kind']} (slew {s} "
                                       f"ns, {load_pf} pF): not settled within {SETTLED:g}")
            energies[w["kind"]] = e
        out[s] = {"rise_pj": energies["clk_rise"] - load_pf * 1e-12 * cell.vdd ** 2 * 1e12,
                  "fall_pj": energies["clk_fall"]}
    return out


@dataclass
class Result:
    cell: LibCell
    vector: dict         # the slowest evaluating vector: that of the CLK arcs and the energies
    energy: dict         # power slew -> {"rise_pj", "fall_pj"} at energy_load
    energy_load: float
    limit_pf: float      # the largest step load with every transition within max_transition
    beyond_search: bool  # every probed load passed: the limit is at least limit_pf
    probes: dict         # load (pF) -> (worst transition ns, its window)
    wave: Wave           # the energy run
    windows: list        # the energy section's windows


def bench(lib_text, cell_name, corner, netlist, tag="lib"):
    """One ngspice session for one cell and corner of a Liberty text; a Result."""
    cell = read_cell(lib_text, cell_name)
    energy_load = cell.power_loads[-1]
    first_step = int(np.floor(cell.max_capacitance / STEP_PF + 1e-6))
    top_step = first_step + SEARCH_ABOVE
    st = stimulus(cell, top_step * STEP_PF, energy_load)
    wd = damage.scratch("independent", tag, cell_name, corner)     # in this process's run folder
    (wd / "energy.txt").unlink(missing_ok=True)
    write_atomic(wd / "bench.sp", deck(cell, corner, netlist, st, energy_load, first_step, top_step))
    proc = run(["ngspice", "-b", "bench.sp"], cell_name, "independent", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    rank, limit = (re.search(rf"^{key} (.*)$", log, re.M) for key in ("RANK", "LIMIT"))
    if "INDEPENDENT_DONE" not in log or not rank or not limit or not (wd / "energy.txt").is_file():
        raise CavettaError(cell_name, "independent", "ngspice", f"{corner}: " + " | ".join(log.strip().splitlines()[-4:]))
    slow, *delays = rank.group(1).split()
    if min(float(d) for d in delays) <= 0:
        raise CavettaError(cell_name, "independent", "ngspice", f"{corner}: Z did not rise in the rank run: {delays}")
    transitions = section(st, "transition")
    probes = {}
    for m in re.finditer(r"^PROBE (\d+) (\S+) (.*)$", log, re.M):
        worst_window = transitions[int(np.argmax([float(x) for x in m.group(3).split()]))]
        probes[round(int(m.group(1)) * STEP_PF, 6)] = (float(m.group(2)) * 1e9, worst_window)
    lo, hi = map(int, limit.group(1).split())
    wave, windows = Wave.load(wd / "energy.txt"), section(st, "energy")
    return Result(cell, evaluating_vectors(cell)[int(slow)], reference_energies(cell, wave, windows, energy_load),
                  energy_load, round(lo * STEP_PF, 6), hi == top_step, probes, wave, windows)


def positive_problems(cell):
    """Every entry of Z's internal_power tables related to CLK is positive."""
    return [f"{cell.name} Z {kind}[{i}][{j}] = {v:g} pJ (slew {cell.power_slews[i]} ns, load {cell.power_loads[j]} pF)"
            for kind, rows in (("rise_power", cell.rise_power), ("fall_power", cell.fall_power))
            for (i, j), v in np.ndenumerate(rows) if not v > 0]


def energy_problems(cell, reference):
    """Z's rise_power and fall_power at the largest table load and every table slew, within
    ENERGY_TOLERANCE of the reference (`reference_energies` of an independent run)."""
    out = []
    for i, s in enumerate(cell.power_slews):
        for kind, rows in (("rise", cell.rise_power), ("fall", cell.fall_power)):
            lib, ref = rows[i][-1], reference[s][f"{kind}_pj"]
            if not abs(lib - ref) <= ENERGY_TOLERANCE * abs(ref):
                out.append(f"{cell.name} Z {kind}_power at {s} ns, {cell.power_loads[-1]} pF: Liberty {lib:.5f} pJ, "
                           f"independent {ref:.5f} pJ ({(lib - ref) / abs(ref):+.1%})")
    return out


def limit_problems(cell, max_capacitance, result):
    """R18: `max_capacitance` is a whole number of steps, and the independent limit or one
    step below it (every transition within max_transition at it, the worst above it two
    steps higher)."""
    limit, step, eps = result.limit_pf, STEP_PF, 1e-9
    where = f"{cell.name} Z max_capacitance {max_capacitance:g} pF"
    out = []
    if abs(max_capacitance / step - round(max_capacitance / step)) > 1e-6:
        out.append(f"{where}: not rounded down to {step:g} pF")
    if result.beyond_search:
        out.append(f"{where}: every transition within {cell.max_transition} ns up to {limit:g} pF, "
                   f"the end of the search ({SEARCH_ABOVE} steps above)")
    elif max_capacitance > limit + eps:
        below = max(load for load in result.probes if load <= max_capacitance + eps)
        worst, w = result.probes[below]
        out.append(f"{where}: above {limit:g} pF, the largest load with every transition within "
                   f"{cell.max_transition} ns (at {below:g} pF the worst is {worst:.3f} ns, {w['kind']} at "
                   f"slew {w['slew']} ns)")
    elif max_capacitance < limit - step - eps:
        out.append(f"{where}: not the largest; every transition is within {cell.max_transition} ns up to {limit:g} pF")
    return out
