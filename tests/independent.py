"""An independent bench for the Liberty's entries (R18, R20, R23), written apart from the
characteriser: its own stimulus, its input vectors from the Liberty's own `function` and pin
list, its own measurements. Two ngspice sessions per cell and corner (the main one and the
table points' at the first load), on the corner's R+C netlist. It measures Z's internal power and max_capacitance, and every other entry type
at points that tell the table's ends, rise from fall and the two axes apart
(`entry_problems`): each timing arc's delay and transition at the first and last slew at
the first load, and at the last load (CLK->Z at every slew, input->Z at the first), the
pin capacitances, the CLK pin's internal energies at the first and last slew, the leakage,
the area (the GDS's areaid.standardc), the function (every vector: Z rises where it is true
and stays low where it is false) and the input arcs' sense (Z rises as an input rises).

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
  first at the Liberty's value, then by bisection from zero load to SEARCH_ABOVE steps
  above the Liberty's value (a limit beyond is reported so): where the Liberty's value
  passes, the next probe is one step above it, so a right value takes two runs. The worst
  transition grows with the load, so the Liberty's value M is right when
  limit - 1 step <= M <= limit: every transition at M within max_transition and the worst
  at M + 2 steps above it.
- Delays 50-50 % from the driving edge's 50 % point; transitions between the slew
  thresholds. The vectors: CLK->Z at the table points of the first load with every vector
  that evaluates Z (each from rest, the inputs held), elsewhere with the slowest vector;
  input->Z with every vector where the input alone decides Z, one arc each. A table has no
  `when` condition, so a timer applies it whatever the other inputs are: its reference at
  a point is the largest delay (and transition, and pin charge) over those vectors
  (`worst_entries`); every vector's own value is kept (Result.measured).
- A datasheet's corner table (`datasheet_bench`): CLK->Z rise and fall at 0.03 ns and 5 fF,
  the largest over every vector that evaluates Z, each from rest with the inputs held; the
  CLK pin's capacitance as above; the leakage; the energy of a cycle with every input high
  after one, the supply's and the CLK source's.
- input->Z: CLK rises, and INPUT_AFTER_CLK later the input (the README's 0.5 ns).
- The table points at the first load start from the operating point (CLK low, the inputs
  at the point's vector: the cell at rest), one transient each (`point_deck`).
- Pin capacitance: the charge the pin's source gives over its rising edge at the first
  slew and CHARGE_AFTER beyond (the cell has switched), over VDD: CLK in a quiet cycle
  (every input low, Z stays low), an input in its input->Z arc at the first load.
- The CLK pin's rise_power and fall_power: VDD times the supply's charge over the quiet
  cycle's CLK rise and CLK fall, each until the next edge (the pin's own C V^2 is not the
  supply's: a timer counts it as switching power).
- Leakage: VDD times the supply's current at the operating point with CLK and every
  input low.
Units are the Liberty head's own (time, capacitive load, voltage, leakage power; energy
= capacitive load unit x voltage unit^2)."""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from cavetta.sim import SIGNOFF, fet_models
from cavetta.tools import CavettaError, run, write_atomic
from cavetta.views import libread
from tests import damage

ENERGY_TOLERANCE = 0.10    # R20: energies within 10 %
# R20: delays, transitions, capacitances within 5 %; energies (and the leakage) within 10 %
TOLERANCE = {"cell_rise": 0.05, "cell_fall": 0.05, "rise_transition": 0.05, "fall_transition": 0.05,
             "capacitance": 0.05, "rise_power": ENERGY_TOLERANCE, "fall_power": ENERGY_TOLERANCE,
             "cell_leakage_power": ENERGY_TOLERANCE, "area": 1e-6}
CHARGE_AFTER = 1e-9       # a pin's charge is integrated this long past the end of its edge
INPUT_AFTER_CLK = 0.5e-9  # an input->Z arc's input edge starts this long after CLK's
# an input->Z arc at the last load: its vector is held this long in precharge before CLK
# rises (the stack's inner nodes charge through the inputs that are on towards their rest
# levels, which set how much charge an evaluate removes)
VECTOR_REST = 20e-9
# the table points at the first load: CLK rises this long after the operating point, every
# run with this largest time step (dmn_oai211_kc at ss: transitions within 0.3 % and pin
# charges within 2 % of 1 ps steps' at a fifth of their CPU; with 20 ps steps transitions
# came out up to 5 % long)
POINT_START, POINT_MAX_STEP = 0.5e-9, 5e-12
QUIET_PHASE = 10e-9       # a quiet cycle's phases last the ramp and this
SETTLED_AMP = 0.5e-6      # the supply's current at the end of a quiet phase, at most (A)
AREA_LAYER = (81, 4)      # areaid.standardc: the cell's outline
SETTLED = 1e-4            # Z within this fraction of VDD of its rail when an energy window ends
STEP_PF = float(SIGNOFF["library"]["max_capacitance_step_pf"])
SETUP = 1e-9              # an edge follows the previous one (inputs set, CLK high) by this
FIXED_EDGE = 100e-12      # 0-100 % ramp of the edges that are not the measured arc's
# Each phase lasts the arc's ramp + base + per-pF x the largest load simulated: Z settles
# to SETTLED in an energy phase, to well below 1 % in a transition phase (30 ns/pF is about
# 7 time constants of Z at the largest load; against 60 ns/pF every transition, delay and
# max_capacitance probe moved by under 0.1 ps and every energy by under 0.05 %, at about 70 % of
# the CPU: dmn_nand2_kj at tt, dmn_oai211_kc at ss)
PHASE_BASE, ENERGY_PER_PF, TRANSITION_PER_PF = 3e-9, 120e-9, 30e-9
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
# Two benches' transitions near max_transition agree to about this (ns): this bench's own moved
# by 0.2 ps from 50 to 20 ps steps. A Liberty max_capacitance one step above the limit found
# here, whose worst transition there is over max_transition by less, is not refused: a
# boundary that neither bench resolves (one load step moves the transition by several ps).
TRANSITION_RESOLUTION_NS = 0.2e-3


@dataclass
class LibCell:
    """What the bench takes from one cell of a Liberty file."""
    name: str
    inputs: list             # data inputs, in the Liberty's pin order
    function: str            # Z's function
    slews: list              # ns: index_1 of Z's timing tables
    loads: list              # pF: their index_2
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
                   z.attrs["function"], table_index(lib, arc, 1), table_index(lib, arc, 2), table_index(lib, rise, 1),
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


def falsifying_vectors(cell):
    """Every input vector with Z = 0 while CLK is high, in counting order."""
    f = function_of(cell.function, cell.inputs + ["CLK"])
    vecs = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    return [v for v in vecs if not f(v | {"CLK": 1})]


def deciding_vectors(cell):
    """Per input, every vector (in counting order) where that input alone decides Z."""
    f = function_of(cell.function, cell.inputs + ["CLK"])
    return {p: [v for v in evaluating_vectors(cell) if v[p] and not f(v | {p: 0, "CLK": 1})] for p in cell.inputs}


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
        """Whether `pin` moved (it was not at `level`)."""
        level0 = self.wave[pin][-1][1]
        if level0 != level:
            self.wave[pin] += [(self.t, level0), (self.t + ramp, level)]
        return level0 != level

    def hold(self, vector):
        """Move the pins of `vector` (fixed edges), then wait SETUP; SLOWEST: every input
        to its parameter. Whether any pin moved."""
        moved = [self.edge(p, level, FIXED_EDGE)
                 for p, level in (vector or {p: level_param(p) for p in self.wave if p != "CLK"}).items()]
        self.t += FIXED_EDGE + SETUP
        return any(moved)

    def arc(self, section, kind, pin, level, ramp, phase, **tags):
        """`pin` moves to `level` over `ramp`; the arc's window lasts `phase` from its start."""
        start = self.t
        self.edge(pin, level, ramp)
        self.t += phase
        self.windows.append(dict(section=section, kind=kind, start=start, end=self.t, ramp=ramp,
                                 rising=kind in ("clk_rise", "in_rise"), pin=pin, **tags))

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
            moved = st.hold(v)
            st.t += phase(0) if moved and settle_inputs else 0
            st.arc(section, "clk_rise", "CLK", 1, rise, phase(rise), slew=s, vector=k)
            st.arc(section, "clk_fall", "CLK", 0, fall, phase(fall), slew=s, vector=k)


def add_input_arcs(st, cell, section, slews, load_pf, rest=0.0):
    """Per slew, each input's rise INPUT_AFTER_CLK after CLK rises, once per vector of the
    others where it alone decides Z (set `rest` before CLK rises)."""
    phase = lambda ramp: ramp + PHASE_BASE + TRANSITION_PER_PF * load_pf
    for s in slews:
        rise = cell.ramp(s, True)
        for p, vectors in deciding_vectors(cell).items():
            for v in vectors:
                st.hold(v | {p: 0})
                st.t += rest
                st.edge("CLK", 1, FIXED_EDGE)
                st.t += INPUT_AFTER_CLK
                st.arc(section, "in_rise", p, 1, rise, phase(rise), slew=s, input=p, levels=v)
                st.hold({"CLK": 0})
                st.t += phase(0)


def stimulus(cell, top_load_pf, energy_load_pf):
    """The session's main stimulus, in sections, each run at its own loads:
    rank: every evaluating vector at RANK_SLEW_NS, and low: every other vector (run
      together at RANK_LOAD_PF);
    transition: per timing slew, CLK->Z rise and fall with the slowest vector, then each
      input->Z rise with each of its vectors (run at each searched load, up to `top_load_pf`);
    energy: per power slew, CLK->Z rise and fall with the slowest vector, then each
      input->Z rise with each of its vectors at the first timing slew (run at `energy_load_pf`).
    Before the transition and the energy sections, a wait for Z to settle at any load."""
    st = Stimulus(cell.inputs, cell.vdd)
    add_arcs(st, cell, "rank", evaluating_vectors(cell), [RANK_SLEW_NS], TRANSITION_PER_PF, RANK_LOAD_PF)
    add_arcs(st, cell, "low", falsifying_vectors(cell), [RANK_SLEW_NS], TRANSITION_PER_PF, RANK_LOAD_PF)
    st.t += PHASE_BASE + ENERGY_PER_PF * top_load_pf
    add_arcs(st, cell, "transition", [SLOWEST], cell.slews, TRANSITION_PER_PF, top_load_pf)
    add_input_arcs(st, cell, "transition", cell.slews, top_load_pf)
    st.t += PHASE_BASE + ENERGY_PER_PF * energy_load_pf
    add_arcs(st, cell, "energy", [SLOWEST], cell.power_slews, ENERGY_PER_PF, energy_load_pf, settle_inputs=True)
    add_input_arcs(st, cell, "energy", cell.slews[:1], energy_load_pf, rest=VECTOR_REST)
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
    not rise), the slowest's index echoed and its levels set as the parameters; each other
    vector's highest Z in its evaluate, echoed."""
    lines = [f"alter cload = {RANK_LOAD_PF * 1e-12:g}",
             f"tran 10p {section(st, 'low')[-1]['end']:.12g} 0 {TRANSITION_MAX_STEP:g}",
             "let slowest = -1", "set slow = -1"]
    lows = [w for w in section(st, "low") if w["kind"] == "clk_rise"]
    for w in lows:
        lines += [f"meas tran zl{w['vector']} max v(z) from={w['start']:.12g} to={w['end']:.12g}"]
    lines.append("echo LOW " + " ".join(f"$&zl{w['vector']}" for w in lows))
    rises = [w for w in section(st, "rank") if w["kind"] == "clk_rise"]
    for w in rises:
        k = w["vector"]
        lines += [f"let d{k} = -1", f"meas tran d{k} when v(z)={cell.vdd / 2:g} rise=1 td={w['start']:.12g}",
                  f"if d{k} > {w['end']:.12g}", f"let d{k} = -1", "end",       # a later vector's rise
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


def entry_lines(cell, windows, tag, first=0):
    """Control lines after a run: per window of `windows`, Z's delay from the driving edge's
    50 % point and its transition (arcs), the driving source's charge over the edge and
    CHARGE_AFTER (input rises, quiet CLK rises), the supply's charge over the window and its
    current at the end (quiet cycles); echoed as 'ENTRY tag j delay transition charge
    supply_charge end_current' (1 where not measured or where Z did not switch)."""
    lines = []
    for j, w in enumerate(windows, start=first):
        names = [f"{x}{tag}{j}" for x in ("d", "t", "q", "e", "i")]
        d, t, q, e, i = names
        lines += [f"let {x} = 1" for x in names]
        end_edge = w["start"] + w["ramp"] + CHARGE_AFTER
        if w["kind"] in ("clk_rise", "clk_fall", "in_rise"):
            edge = "rise" if w["rising"] else "fall"
            lower, upper = (f * cell.vdd for f in cell.thresholds[edge])
            a, b = (lower, upper) if w["rising"] else (upper, lower)
            lines += [f"meas tran {d} when v(z)={cell.vdd / 2:g} {edge}=1 td={w['start']:.12g}",
                      f"if {d} > {w['end']:.12g}", f"let {d} = 1", "end",           # a later window's edge
                      f"if {d} < 1", f"let {d} = {d} - {w['start'] + w['ramp'] / 2:.12g}", "end",
                      f"meas tran {t} trig v(z) val={a:.6g} {edge}=1 td={w['start']:.12g} "
                      f"targ v(z) val={b:.6g} {edge}=1 td={w['start']:.12g}"]
        if w["kind"] in ("in_rise", "quiet_rise"):
            lines.append(f"meas tran {q} integ i(v{w['pin'].lower()}) from={w['start']:.12g} to={end_edge:.12g}")
        if w["kind"] in ("quiet_rise", "quiet_fall"):
            lines += [f"meas tran {e} integ i(vdd) from={w['start']:.12g} to={w['end']:.12g}",
                      f"meas tran {i} find i(vdd) at={w['end']:.12g}"]
        lines.append(f"echo ENTRY {tag} {j} " + " ".join(f"$&{x}" for x in names))
    return lines


def deck_head(cell, corner, netlist, waves, params, load_pf):
    """A deck's circuit up to `.control`: the cell on `netlist`, each pin of CLK and the inputs
    driven by its PWL `waves[pin]`, the parameters `params`, `load_pf` on Z."""
    c = SIGNOFF["corners"][corner]
    nets = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd", "VPB": "vdd",
                                                 "VGND": "0", "VNB": "0"}
    lines = [f"* independent bench {cell.name} {corner}", f".include {fet_models(c['models'])}",
             f".include {Path(netlist).resolve()}", f".temp {float(c['temp_c']):g}", OPTIONS,
             ".param " + " ".join(f"{k}={v:g}" for k, v in params.items()), f"Vdd vdd 0 {cell.vdd:g}"]
    lines += [f"V{p} {nets[p]} 0 {waves[p]}" for p in ["CLK", *cell.inputs]]
    return lines + [f"Xdut {' '.join(nets[p] for p in subckt_pins(netlist, cell.name))} {cell.name}",
                    f"Cload z 0 {load_pf:g}p", ".control", "set wr_singlescale", "option numdgt=7"]


class PointDeck:
    """A session of table points at one load, each point a transient of its own from the
    operating point (the inputs at the point's vector, CLK low: the cell at rest), with
    POINT_MAX_STEP; `windows` holds the windows of its ENTRY lines (tag a)."""

    def __init__(self, cell, corner, netlist, load_pf):
        vdd = cell.vdd
        self.cell, self.windows = cell, []
        self.params = {"rc": FIXED_EDGE, "tc": POINT_START, "rf": FIXED_EDGE, "tf": 1.0}
        self.params |= {f"{k}_{p.lower()}": v for p in cell.inputs
                        for k, v in (("s", 0), ("e", 0), ("r", FIXED_EDGE), ("t", 1e-12))}
        waves = {"CLK": f"PWL(0 0 {{tc}} 0 {{tc+rc}} {vdd:g} {{tf}} {vdd:g} {{tf+rf}} 0)"}
        waves |= {p: f"PWL(0 {{{vdd:g}*s_{q}}} {{t_{q}}} {{{vdd:g}*s_{q}}} {{t_{q}+r_{q}}} {{{vdd:g}*e_{q}}})"
                  for p in cell.inputs for q in [p.lower()]}
        self.lines = deck_head(cell, corner, netlist, waves, self.params, load_pf)

    def point(self, levels, clk, stop, new, edge=None):
        """One point: the inputs at `levels`, CLK's edges `clk` (rc, tf, rf), `edge` (pin,
        start, ramp) the input that rises; a transient to `stop` and the ENTRY lines of `new`."""
        cell = self.cell
        values = clk | {f"{k}_{p.lower()}": levels[p] for p in cell.inputs for k in ("s", "e")}
        if edge:
            pin, start, ramp = edge
            values |= {f"s_{pin.lower()}": 0, f"e_{pin.lower()}": 1, f"t_{pin.lower()}": start,
                       f"r_{pin.lower()}": ramp}
        self.lines += [f"alterparam {k}={values.get(k, v):.6g}" for k, v in self.params.items()]
        self.lines += ["reset", f"tran 1p {stop + 10e-12:.6g} 0 {POINT_MAX_STEP:g}"]   # each window ends inside the run
        self.lines += entry_lines(cell, new, "a", len(self.windows)) + ["destroy all"]
        self.windows.extend(new)

    def input_arcs(self, slew, pins):
        """Each input of `pins` rising INPUT_AFTER_CLK after CLK rises, once per vector of
        the others where it alone decides Z."""
        rise = self.cell.ramp(slew, True)
        start = POINT_START + INPUT_AFTER_CLK
        stop = start + rise + PHASE_BASE
        for p in pins:
            for v in deciding_vectors(self.cell)[p]:
                new = [dict(kind="in_rise", pin=p, input=p, levels=v, start=start, ramp=rise, end=stop,
                            rising=True, slew=slew)]
                self.point(v, {"rc": FIXED_EDGE, "tf": 1.0, "rf": FIXED_EDGE}, stop, new, (p, start, rise))

    def text(self):
        return "\n".join(self.lines + ["echo TABLE_DONE", ".endc", ".end"]) + "\n"


def point_deck(cell, corner, netlist):
    """The table points' session at the first timing load (`PointDeck`): the leakage (every
    pin low); per first and last timing slew a quiet cycle (every input low), CLK->Z rise
    and fall with each evaluating vector, each input->Z rise with each of its vectors.
    Returns the deck's text and the windows of its ENTRY lines (tag a)."""
    deck = PointDeck(cell, corner, netlist, cell.loads[0])
    deck.lines += ["op", "let leak = -i(vdd)", "echo LEAK $&leak", "destroy all"]
    t0 = POINT_START
    for s in (cell.slews[0], cell.slews[-1]):
        rise, fall = cell.ramp(s, True), cell.ramp(s, False)
        for kind, vector, phase in [("quiet", dict.fromkeys(cell.inputs, 0), QUIET_PHASE)] + [
                ("clk", v, PHASE_BASE) for v in evaluating_vectors(cell)]:
            t_fall = t0 + rise + phase
            stop = t_fall + fall + phase
            levels = vector if kind == "clk" else None
            new = [dict(kind=f"{kind}_rise", pin="CLK", start=t0, ramp=rise, end=t_fall, rising=True, slew=s,
                        levels=levels),
                   dict(kind=f"{kind}_fall", pin="CLK", start=t_fall, ramp=fall, end=stop, rising=False, slew=s,
                        levels=levels)]
            deck.point(vector, {"rc": rise, "tf": t_fall, "rf": fall}, stop, new)
        deck.input_arcs(s, cell.inputs)
    return deck.text(), deck.windows


def input_arc_delays(cell, corner, netlist, pin, slew_ns, load_pf, tag):
    """`pin`->Z's delay (s) at one slew and load, anywhere in the table, with each vector of
    the other inputs where `pin` alone decides Z (`PointDeck`): [(levels, delay)]."""
    points = PointDeck(cell, corner, netlist, load_pf)
    points.input_arcs(slew_ns, [pin])
    wd = damage.scratch("independent", tag, cell.name, corner)
    write_atomic(wd / "arcs.sp", points.text())
    proc = run(["ngspice", "-b", "arcs.sp"], cell.name, "independent", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    got = {int(m.group(1)): float(m.group(2).split()[0]) for m in re.finditer(r"^ENTRY a (\d+) (.*)$", log, re.M)}
    if "TABLE_DONE" not in log or sorted(got) != list(range(len(points.windows))) or 1.0 in got.values():
        raise CavettaError(cell.name, "independent", "ngspice", f"{corner}: {pin}->Z at {slew_ns} ns, {load_pf} pF: "
                           f"{len(got)} of {len(points.windows)} delays measured (1: Z did not rise) | "
                           + " | ".join(log.strip().splitlines()[-4:]))
    return [(w["levels"], got[j]) for j, w in enumerate(points.windows)]


def deck(cell, corner, netlist, st, energy_load, first_step, top_step):
    """The session: the rank run (which sets the slowest vector), the energy run, then the
    search of the limit: step `first_step` (the Liberty's value), then bisection between
    the passing and the failing step (step 0 passes, `top_step` fails by assumption: beyond
    the search), which tries `first_step` + 1 next when `first_step` passed."""
    lines = deck_head(cell, corner, netlist, {p: st.pwl(p) for p in ["CLK", *cell.inputs]},
                      {level_param(p): 0 for p in cell.inputs}, energy_load)
    lines += rank_block(cell, st)
    lines += [f"alter cload = {energy_load * 1e-12:g}", f"tran 10p {st.t:.12g} 0 {ENERGY_MAX_STEP:g}",
              "wrdata energy.txt v(z) i(vdd)"]
    lines += entry_lines(cell, section(st, "energy"), "b") + ["destroy all"]
    lines += ["set lo = 0", f"set hi = {top_step}", "set n = 0", "while $hi - $lo > 1",
              "if $n eq 0", f"set k = {first_step}", "else",
              "let mid = floor(($lo + $hi) / 2)", "set k = \"$&mid\"", "end"]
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
    windows: list        # the energy section's CLK windows
    rank_delays: list    # CLK->Z delay (s) of each evaluating vector in the rank run
    entries: dict        # entry key (`entry_problems`) -> the simulated value, SI units (`worst_entries`)
    measured: dict       # entry key -> [(the other inputs' levels or None, value)]: every vector's own
    dead_arcs: list      # (input, levels, slew ns, load pF) of each input->Z run where Z did not rise
    low_peaks: list      # (vector, highest Z in V) of each vector where Z is false


def bench(lib_text, cell_name, corner, netlist, gds, tag="lib"):
    """The two ngspice sessions for one cell and corner of a Liberty text (the area from
    `gds`); a Result."""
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
    wave = Wave.load(wd / "energy.txt")
    windows = [w for w in section(st, "energy") if w["kind"] in ("clk_rise", "clk_fall")]
    low = re.search(r"^LOW (.*)$", log, re.M)
    peaks = [float(x) for x in low.group(1).split()] if low else []
    if len(peaks) != len(falsifying_vectors(cell)):
        raise CavettaError(cell_name, "independent", "ngspice", f"{corner}: {len(peaks)} low vectors measured, "
                           f"{len(falsifying_vectors(cell))} expected")
    vector = evaluating_vectors(cell)[int(slow)]
    table, table_windows = point_deck(cell, corner, netlist)
    write_atomic(wd / "table.sp", table)
    table_log = ngspice_log(cell, corner, wd, "table.sp", "TABLE_DONE", "independent")
    dead_arcs = []
    measured = (measured_entries(cell, table_windows, table_log, "a", cell.loads[0], corner, dead_arcs)
                | measured_entries(cell, section(st, "energy"), log, "b", cell.loads[-1], corner, dead_arcs)
                | leakage(cell, table_log, corner) | {("area",): [(None, gds_area(cell_name, gds))]})
    return Result(cell, vector, reference_energies(cell, wave, windows, energy_load),
                  energy_load, round(lo * STEP_PF, 6), hi == top_step, probes, wave, windows,
                  [float(d) for d in delays], worst_entries(measured), measured, dead_arcs,
                  list(zip(falsifying_vectors(cell), peaks)))


def worst_entries(measured):
    """{entry key: the largest of its values} of `measured` ({key: [(levels, value)]}): a
    table entry without a `when` condition holds whatever the other inputs are, so it is the
    slowest vector's (the largest delay and transition; the largest pin charge)."""
    return {key: max(value for _, value in values) for key, values in measured.items()}


# A datasheet's corner table (lib/datasheets/<cell>.md): its columns, each figure's point
# and R20's tolerance (5 % for delays and capacitances, 10 % for energies and leakage)
DATASHEET_HEAD = ("corner", "CLK cap (fF)", "CLK->Z rise @5 fF (ps)", "CLK->Z fall @5 fF (ps)",
                  "energy/cycle, Z toggling, 5 fF (fJ)", "leakage (nW)")
DATASHEET_TOLERANCE = dict(zip(DATASHEET_HEAD[1:], (0.05, 0.05, 0.05, ENERGY_TOLERANCE, ENERGY_TOLERANCE)))
DATASHEET_SLEW_NS, DATASHEET_LOAD_PF = 0.03, 0.005   # CLK's edge (20-80 %, a 50 ps ramp) and Z's load
ENERGY_CYCLE = 2e-9       # the energy's cycle: CLK low (precharge), then high (evaluate), each half


@dataclass
class Datasheet:
    figures: dict        # DATASHEET_HEAD's column -> the value in the column's unit
    measured: dict       # rise and fall column -> [(vector, value)]: every evaluating vector's own


def datasheet_bench(cell, corner, netlist, tag):
    """The datasheet's figures, measured here on `netlist`: CLK->Z rise and fall at
    DATASHEET_SLEW_NS and DATASHEET_LOAD_PF, each evaluating vector a run of its own from
    the operating point (the inputs held at it, CLK low), the largest of each (a datasheet
    states the cell's worst case); CLK's charge over its rise at the first timing slew and
    CHARGE_AFTER beyond, every input low, over VDD; the leakage at the operating point with
    every pin low; and VDD times the supply's charge plus the CLK source's energy over one
    ENERGY_CYCLE with every input high, after a cycle with every input high."""
    points = PointDeck(cell, corner, netlist, DATASHEET_LOAD_PF)
    points.lines += ["op", "let leak = -i(vdd)", "echo LEAK $&leak", "destroy all"]
    t0 = POINT_START
    rise = cell.ramp(cell.slews[0], True)
    quiet = [dict(kind="quiet_rise", pin="CLK", start=t0, ramp=rise, end=t0 + rise + QUIET_PHASE, rising=True,
                  slew=cell.slews[0])]
    points.point(dict.fromkeys(cell.inputs, 0), {"rc": rise, "tf": 1.0, "rf": FIXED_EDGE}, quiet[0]["end"], quiet)
    rise, fall = cell.ramp(DATASHEET_SLEW_NS, True), cell.ramp(DATASHEET_SLEW_NS, False)
    t_fall = t0 + rise + PHASE_BASE
    stop = t_fall + fall + PHASE_BASE
    for v in evaluating_vectors(cell):
        new = [dict(kind="clk_rise", pin="CLK", start=t0, ramp=rise, end=t_fall, rising=True, levels=v),
               dict(kind="clk_fall", pin="CLK", start=t_fall, ramp=fall, end=stop, rising=False, levels=v)]
        points.point(v, {"rc": rise, "tf": t_fall, "rf": fall}, stop, new)
    wd = damage.scratch("datasheet", tag, cell.name, corner)
    write_atomic(wd / "points.sp", points.text())
    log = ngspice_log(cell, corner, wd, "points.sp", "TABLE_DONE", "datasheet")
    got = {int(m.group(1)): [float(x) for x in m.group(2).split()] for m in re.finditer(r"^ENTRY a (\d+) (.*)$", log, re.M)}
    if sorted(got) != list(range(len(points.windows))):
        raise CavettaError(cell.name, "datasheet", "ngspice", f"{corner}: {len(got)} of {len(points.windows)} windows measured")
    measured = {"CLK->Z rise @5 fF (ps)": [], "CLK->Z fall @5 fF (ps)": []}
    for j, w in enumerate(points.windows):
        d, _, q, _, _ = got[j]
        if w["kind"] == "quiet_rise":
            cap = -q / cell.vdd
            continue
        if d == 1:
            raise CavettaError(cell.name, "datasheet", "ngspice", f"{corner}: Z did not switch in {w['kind']} with {w['levels']}")
        measured["CLK->Z rise @5 fF (ps)" if w["kind"] == "clk_rise" else "CLK->Z fall @5 fF (ps)"].append((w["levels"], d * 1e12))
    energy = cycle_energy(cell, corner, netlist, wd)
    figures = {"CLK cap (fF)": cap * 1e15, **worst_entries(measured),
               "energy/cycle, Z toggling, 5 fF (fJ)": energy * 1e15,
               "leakage (nW)": leakage(cell, log, corner)[("cell_leakage_power",)][0][1] * 1e9}
    return Datasheet(figures, measured)


def cycle_energy(cell, corner, netlist, wd):
    """VDD times the supply's charge plus the CLK source's energy (J) over the second of two
    ENERGY_CYCLEs with every input high (CLK's edges DATASHEET_SLEW_NS, DATASHEET_LOAD_PF on Z)."""
    rise, fall = cell.ramp(DATASHEET_SLEW_NS, True), cell.ramp(DATASHEET_SLEW_NS, False)
    half, vdd = ENERGY_CYCLE / 2, cell.vdd
    edges = [(half, rise, vdd), (2 * half, fall, 0), (3 * half, rise, vdd), (4 * half, fall, 0)]
    clk = "PWL(0 0 " + " ".join(f"{t:.6g} {vdd if level == 0 else 0:g} {t + r:.6g} {level:g}" for t, r, level in edges) + ")"
    waves = {"CLK": clk, **{p: f"DC {vdd:g}" for p in cell.inputs}}
    lines = deck_head(cell, corner, netlist, waves, {"unused": 0}, DATASHEET_LOAD_PF)
    lines += [f"tran 1p {4 * half:.6g} 0 {POINT_MAX_STEP:g}", "let pclk = -v(clk) * i(vclk)",
              f"meas tran qdd integ i(vdd) from={2 * half:.6g} to={4 * half:.6g}",
              f"meas tran eclk integ pclk from={2 * half:.6g} to={4 * half:.6g}",
              "echo ENERGY $&qdd $&eclk", "echo TABLE_DONE", ".endc", ".end"]
    write_atomic(wd / "energy.sp", "\n".join(lines) + "\n")
    log = ngspice_log(cell, corner, wd, "energy.sp", "TABLE_DONE", "datasheet")
    m = re.search(r"^ENERGY (\S+) (\S+)$", log, re.M)
    if not m:
        raise CavettaError(cell.name, "datasheet", "ngspice", f"{corner}: no cycle energy measured")
    return -float(m.group(1)) * vdd + float(m.group(2))


def ngspice_log(cell, corner, wd, deck_name, done, stage):
    """ngspice's output of the deck `deck_name` in `wd` (kept beside it); raises, naming
    `stage`, where it does not print `done`."""
    proc = run(["ngspice", "-b", deck_name], cell.name, stage, "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / f"{deck_name}.log", log)
    if done not in log:
        raise CavettaError(cell.name, stage, "ngspice", f"{corner}: {deck_name}: " + " | ".join(log.strip().splitlines()[-4:]))
    return log


def datasheet_rows(md_text):
    """{corner: {column: value}} of a datasheet's corner table; raises where its head is not
    DATASHEET_HEAD or a value does not read."""
    lines = md_text.splitlines()
    head = next((k for k, l in enumerate(lines) if l.startswith("| corner |")), None)
    if head is None:
        raise ValueError("no corner table")
    columns = tuple(x.strip() for x in lines[head].strip().strip("|").split("|"))
    if columns != DATASHEET_HEAD:
        raise ValueError(f"the corner table's columns are {columns}, not {DATASHEET_HEAD}")
    out = {}
    for line in lines[head + 2:]:
        if not line.startswith("|"):
            break
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        out[f[0]] = {c: float(v) for c, v in zip(DATASHEET_HEAD[1:], f[1:], strict=True)}
    return out


def datasheet_problems(md_text, corner, bench):
    """Each figure of the datasheet's `corner` row against the bench's (DATASHEET_TOLERANCE)."""
    row = datasheet_rows(md_text).get(corner)
    if row is None:
        return [f"no {corner} row"]
    out = []
    for column, tol in DATASHEET_TOLERANCE.items():
        ref = bench.figures[column]
        if not abs(row[column] - ref) <= tol * abs(ref):
            out.append(f"{corner} {column}: datasheet {row[column]:g}, independent {ref:.4g} "
                       f"({(row[column] - ref) / abs(ref):+.1%}, tolerance {tol:.0%})")
    return out


def gds_area(cell_name, gds):
    """The area (um2) of the cell's areaid.standardc outline in `gds`."""
    top = next((c for c in gdstk.read_gds(str(gds)).cells if c.name == cell_name), None)
    outline = [p for p in (top.polygons if top else []) if (p.layer, p.datatype) == AREA_LAYER]
    if len(outline) != 1:
        raise CavettaError(cell_name, "independent", "gdstk", f"{len(outline)} areaid.standardc shapes in {gds}")
    return abs(outline[0].area()) * 1e-12


def leakage(cell, log, corner):
    """{("cell_leakage_power",): W} from the LEAK line of `log`."""
    leak = re.search(r"^LEAK (\S+)$", log, re.M)
    if not leak:
        raise CavettaError(cell.name, "independent", "ngspice", f"{corner}: no leakage measured")
    return {("cell_leakage_power",): [(None, float(leak.group(1)) * cell.vdd)]}


def measured_entries(cell, windows, log, tag, load, corner, dead_arcs):
    """{entry key: [(the other inputs' levels or None, simulated value (s, F, J))]} from the
    ENTRY lines `tag` of `log`, a run of `windows` at `load` (pF): each arc's delay and
    transition (an input's, once per vector), at the first slew and the first load each
    pin's capacitance, each quiet cycle's CLK energy. `load` is the timing tables' first or
    last (the power tables' last too). An input->Z run where Z does not rise (its vector
    from the Liberty's function, which the cell does not follow) goes to `dead_arcs`."""
    where = f"{corner}, {load} pF"
    if load != cell.loads[0] and not load == cell.loads[-1] == cell.power_loads[-1]:
        raise CavettaError(cell.name, "independent", "-", f"{where}: not the first or the last load of "
                           f"both the timing and the power tables")
    got = {int(m.group(1)): [float(x) for x in m.group(2).split()]
           for m in re.finditer(rf"^ENTRY {tag} (\d+) (.*)$", log, re.M)}
    if sorted(got) != list(range(len(windows))):
        raise CavettaError(cell.name, "independent", "ngspice", f"{where}: {len(got)} of {len(windows)} "
                           f"windows measured")
    arcs = {"clk_rise": ("CLK", "rising_edge", "cell_rise", "rise_transition"),
            "clk_fall": ("CLK", "falling_edge", "cell_fall", "fall_transition")}
    out = {}
    for j, w in enumerate(windows):
        d, t, q, e, i = got[j]
        add = lambda key, value: out.setdefault(key, []).append((w.get("levels"), value))
        if w["kind"] == "in_rise" and 1 in (d, t):
            dead_arcs.append((w["input"], w["levels"], w["slew"], load))
            continue
        if w["kind"] in ("clk_rise", "clk_fall", "in_rise"):
            if 1 in (d, t):
                raise CavettaError(cell.name, "independent", "ngspice", f"{where}: Z did not switch in "
                                   f"{w['kind']} {w.get('input', '')} at slew {w['slew']} ns")
            related, kind, delay, transition = arcs.get(w["kind"]) or (w["input"], "combinational",
                                                                      "cell_rise", "rise_transition")
            add(("arc", related, kind, delay, w["slew"], load), d)
            add(("arc", related, kind, transition, w["slew"], load), t)
        if load == cell.loads[0] and w["slew"] == cell.slews[0] and w["kind"] in ("in_rise", "quiet_rise"):
            add(("capacitance", w["pin"]), -q / cell.vdd)
        if w["kind"] in ("quiet_rise", "quiet_fall"):
            if abs(i) > SETTLED_AMP:
                raise CavettaError(cell.name, "independent", "ngspice", f"{where}: supply current {i:.2e} A at "
                                   f"the end of {w['kind']} (slew {w['slew']} ns): not settled")
            add(("clk_power", w["kind"].replace("quiet_", "") + "_power", w["slew"]), -e * cell.vdd)
    return out


def liberty_units(head):
    """Multipliers to SI of the Liberty head's units: time, capacitance, energy, leakage."""
    def unit(text, names):
        m = re.fullmatch(r'"?\s*([\d.]+)\s*([a-zA-Z]+)\s*"?', text.strip())
        prefix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
        if not m or m.group(2)[:-len(names)] not in prefix or not m.group(2).endswith(names):
            raise ValueError(f"Liberty unit {text!r}: not a multiple of {names}")
        return float(m.group(1)) * prefix[m.group(2)[:-len(names)]]
    size, name = (x.strip().strip('"') for x in head["capacitive_load_unit"].split(","))
    cap = float(size) * {"ff": 1e-15, "pf": 1e-12}[name.lower()]
    volt = unit(head["voltage_unit"], "V")
    return {"time": unit(head["time_unit"], "s"), "cap": cap, "energy": cap * volt ** 2,
            "leak": unit(head["leakage_power_unit"], "W")}


def liberty_entry(lib, cell, key, units):
    """The Liberty's value of entry `key` in SI units (`measured_entries`' keys), or raises
    KeyError naming what the cell lacks."""
    if key[0] == "area":
        return float(cell.attrs["area"]) * 1e-12
    if key[0] == "cell_leakage_power":
        return float(cell.attrs["cell_leakage_power"]) * units["leak"]
    if key[0] == "capacitance":
        return float(cell.pin(key[1]).attrs["capacitance"]) * units["cap"]
    if key[0] == "clk_power":
        tables = [t for g in cell.pin("CLK").all("internal_power") for t in g.groups if t.kind == key[1]]
        if len(tables) != 1:
            raise KeyError(f"{len(tables)} CLK {key[1]} tables")
        return lib.lookup(tables[0], key[2], 0.0) * units["energy"]
    _, related, kind, table, slew, load = key
    groups = [g for g in cell.pin("Z").all("timing")
              if g.attrs.get("related_pin") == related and g.attrs.get("timing_type") == kind]
    tables = [t for g in groups for t in g.groups if t.kind == table]
    if len(groups) != 1 or len(tables) != 1:
        raise KeyError(f"{len(groups)} Z {kind} arcs from {related}, {len(tables)} {table} tables in them")
    return lib.lookup(tables[0], slew, load) * units["time"]


def entry_problems(lib_text, cell_name, result):
    """Each simulated entry of `result` against the Liberty's (TOLERANCE of its kind), the
    function (Z at or below 10 % VDD on every vector where it is false; the bench raises
    where Z does not rise on one where it is true) and each input arc's sense (Z rises as
    the input rises: positive_unate)."""
    lib = libread.Library(lib_text)
    cell = lib.cell(cell_name)
    units = liberty_units(library_head(lib_text))
    out = []
    for key, ref in result.entries.items():
        kind = key[3] if key[0] == "arc" else key[1] if key[0] == "clk_power" else key[0]
        try:
            value = liberty_entry(lib, cell, key, units)
        except (KeyError, StopIteration, ValueError) as e:
            out.append(f"{cell_name} {key}: not in the Liberty ({e})")
            continue
        if not abs(value - ref) <= TOLERANCE[kind] * abs(ref):
            out.append(f"{cell_name} {key}: Liberty {value:.5g}, independent {ref:.5g} "
                       f"({(value - ref) / abs(ref):+.1%}, tolerance {TOLERANCE[kind]:.0%})")
    for p in result.cell.inputs:
        senses = [g.attrs.get("timing_sense") for g in cell.pin("Z").all("timing") if g.attrs.get("related_pin") == p]
        if senses != ["positive_unate"]:
            out.append(f"{cell_name} {p}->Z: timing_sense {senses}, simulated positive_unate (Z rises as {p} rises)")
    vdd = result.cell.vdd
    out += [f"{cell_name} Z reaches {peak:.3f} V with {v}, where the function is false"
            for v, peak in result.low_peaks if peak > 0.1 * vdd]
    out += [f"{cell_name} {p}->Z with {levels} at slew {s} ns, {load} pF: Z did not rise, where the function "
            f"says {p} alone decides it" for p, levels, s, load in result.dead_arcs]
    return out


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
    steps higher); one step above the limit passes where its worst transition, probed, is
    over max_transition by at most TRANSITION_RESOLUTION_NS."""
    limit, step, eps = result.limit_pf, STEP_PF, 1e-9
    where = f"{cell.name} Z max_capacitance {max_capacitance:g} pF"
    out = []
    if abs(max_capacitance / step - round(max_capacitance / step)) > 1e-6:
        out.append(f"{where}: not rounded down to {step:g} pF")
    if result.beyond_search:
        out.append(f"{where}: every transition within {cell.max_transition} ns up to {limit:g} pF, "
                   f"the end of the search ({SEARCH_ABOVE} steps above)")
    elif max_capacitance > limit + eps and not (
            max_capacitance <= limit + step + eps and round(max_capacitance, 6) in result.probes
            and result.probes[round(max_capacitance, 6)][0] <= cell.max_transition + TRANSITION_RESOLUTION_NS):
        below = max(load for load in result.probes if load <= max_capacitance + eps)
        worst, w = result.probes[below]
        out.append(f"{where}: above {limit:g} pF, the largest load with every transition within "
                   f"{cell.max_transition} ns (at {below:g} pF the worst is {worst:.5f} ns, {w['kind']} at "
                   f"slew {w['slew']} ns)")
    elif max_capacitance < limit - step - eps:
        out.append(f"{where}: not the largest; every transition is within {cell.max_transition} ns up to {limit:g} pF")
    return out
