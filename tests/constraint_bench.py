"""An independent bench for the Liberty's input constraints (R23: setup_rising rise and fall,
hold_falling rise), written apart from the characteriser: its own stimulus, its input
vectors from the Liberty's own `function`, its slews and load from the Liberty's own tables,
its verdicts judged here from what ngspice measures.

Definitions (the README's "How the Liberty is measured"; thresholds the Liberty's own):
- A table slew s is a linear edge whose time between the slew thresholds is s.
- A lead c of an input edge: its 50 % point c before CLK's rising 50 % point (setup), or c
  after CLK's falling 50 % point (hold). The Liberty's value is the least safe lead.
- setup_rise: the input rises; safe when CLK->Z (50-50 %) is at most (1 + PUSHOUT) x its
  value with the input high throughout (the nominal, same vector and CLK slew).
- setup_fall: the input falls; safe when Z stays at or below GLITCH x VDD through evaluate.
- hold_rise: the input rises after CLK falls; safe when Z stays at or below GLITCH x VDD
  from CLK's rise to HOLD_AFTER past the input's edge.
- Every vector where the input alone decides Z, and every slew pair of `slew_pairs` (CLK
  slew, input slew) of the timing tables' index; the lightest load of that index.

A Liberty's constraint passes when every point is safe at its value (`unsafe`) and some
point is unsafe TOLERANCE below it (`loose`: R23's 10 ps). Each trial is one transient in
one ngspice session per cell and corner; a trial that does not answer is an error."""
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from cavetta.sim import SIGNOFF, fet_models
from cavetta.tools import CavettaError, run, write_atomic
from cavetta.views import libread
from tests import damage
from tests.independent import deciding_vectors, edge_time, library_head, slew_thresholds, subckt_pins

KINDS = {"setup_rise": ("setup_rising", "rise_constraint"), "setup_fall": ("setup_rising", "fall_constraint"),
         "hold_rise": ("hold_falling", "rise_constraint")}
PUSHOUT, GLITCH = 0.10, 0.10
TOLERANCE = 10e-12        # R23: constraints within 10 ps
T_RISE = 4.5e-9           # CLK's rising 50 % point: a setup edge of up to 2 ns lead and 2.5 ns ramp fits before it
START = 0.2e-9            # each trial moved earlier so that its first edge starts here (`clk_rise`)
EVALUATE = 4.5e-9         # CLK's 50 % points apart: a late setup edge and its effect fit in it
HOLD_AFTER = 3e-9         # a hold trial's window ends this long after the input's edge (or CLK's fall)
# largest time step: a slow input's setup_rise boundary is within 0.1 ps of 2 ps steps' with
# 10 ps; the glitch kinds' within 0.3 ps of 5 ps steps' with 20 ps
MAX_STEP = {"nominal": 10e-12, "setup_rise": 10e-12, "setup_fall": 20e-12, "hold_rise": 20e-12}
BELOW_BATCH = 4           # points tried per session in the search below the value


@dataclass
class LibConstraints:
    """What the bench takes from one cell of a Liberty file."""
    name: str
    inputs: list
    function: str
    vdd: float
    slews: list              # ns: index_1 of Z's timing tables
    load: float              # pF: the lightest index_2 of Z's timing tables
    thresholds: dict         # "rise"/"fall": the slew thresholds (lower, upper), fractions of VDD
    derate: float
    values: dict             # pin -> kind -> lead (s)

    def ramp(self, slew_ns, rising):
        return edge_time(slew_ns, rising, self.thresholds, self.derate)


def read(lib_text, name):
    """The constraints and conditions of cell `name`; raises when any is missing."""
    lib = libread.Library(lib_text)
    head = library_head(lib_text)
    cell = lib.cell(name)
    z = cell.pin("Z")
    arc = next(t for g in z.all("timing") for t in g.groups if t.kind == "cell_rise")
    tmpl = lib.templates[arc.name].attrs
    index = lambda k: [float(v) for v in libread.unquote(arc.attrs.get(f"index_{k}", tmpl[f"index_{k}"])).split(",")]
    inputs = [p.name for p in cell.all("pin") if p.attrs["direction"] == "input" and p.name != "CLK"]
    values = {}
    for p in inputs:
        for kind, (ttype, group) in KINDS.items():
            timing = [g for g in cell.pin(p).all("timing")
                      if g.attrs.get("timing_type") == ttype and g.attrs.get("related_pin") == "CLK"]
            tables = [t for g in timing for t in g.groups if t.kind == group]
            if len(tables) != 1:
                raise ValueError(f"{name} {p}: {len(tables)} {ttype} {group} tables related to CLK")
            rows = re.findall(r'"([^"]+)"', tables[0].attrs.get("values", ""))
            if len(rows) != 1 or "," in rows[0]:
                raise ValueError(f"{name} {p} {ttype} {group}: not one scalar value: {rows}")
            values.setdefault(p, {})[kind] = float(rows[0]) * 1e-9
    return LibConstraints(name, inputs, z.attrs["function"], lib.voltage, index(1), index(2)[0], slew_thresholds(head),
                          float(head.get("slew_derate_from_library", 1.0)), values)


def with_value(lib_text, cell, pin, kind, value_s):
    """A copy of a Liberty text with one constraint of `cell`'s `pin` set to `value_s`."""
    ttype, group = KINDS[kind]
    c0 = lib_text.index(f'cell ("{cell}")')
    c1 = c0 + len(libread.group_text(lib_text, c0))
    p0 = lib_text.index(f'pin ("{pin}")', c0, c1)
    p1 = p0 + len(libread.group_text(lib_text, p0))
    t0 = lib_text.index(f"timing_type : {ttype};", p0, p1)
    v0 = lib_text.index("values(", lib_text.index(f"{group}(", t0, p1))
    return lib_text[:v0] + f'values("{value_s * 1e9:.6f}")' + lib_text[lib_text.index(")", v0) + 1:]


def slew_pairs(slews):
    """(CLK slew, input slew) pairs (ns) of the table's index: its corners, edge middles and
    centre (first, middle, last index), and two pairs between those (second and last but one)."""
    n = len(slews)
    ends = [0, n // 2, n - 1]
    return [(slews[i], slews[j]) for i, j in [*itertools.product(ends, ends), (1, n - 2), (n - 2, 1)]]


@dataclass(frozen=True)
class Trial:
    pin: str
    kind: str                # a KINDS key, or "nominal" (setup_rise's reference, input high throughout)
    vector: tuple            # ((pin, level), ...)
    clk_slew: float          # ns
    in_slew: float           # ns
    lead: float = 0.0        # s

    def point(self):
        return (self.pin, self.kind, self.vector, self.clk_slew, self.in_slew)


@dataclass
class Answer:
    value: float             # Z's peak (V), or CLK->Z (s) for setup_rise and nominal
    safe: bool = None


def clk_rise(cell, t):
    """Trial t's CLK rising 50 % point: T_RISE moved earlier so that its first edge (CLK's or
    the input's) starts at START (the cell rests at its operating point until then)."""
    edges = [T_RISE - cell.ramp(t.clk_slew, True) / 2]
    if t.kind in ("setup_rise", "setup_fall"):
        edges.append(T_RISE - t.lead - cell.ramp(t.in_slew, t.kind == "setup_rise") / 2)
    return T_RISE - (min(edges) - START)


def trial_lines(cell, k, t, load_pf):
    """One transient of trial t (its echo: TRIAL k value)."""
    vdd, vec = cell.vdd, dict(t.vector)
    clk_r, clk_f = cell.ramp(t.clk_slew, True), cell.ramp(t.clk_slew, False)
    rising = t.kind != "setup_fall"
    ramp = cell.ramp(t.in_slew, rising)
    rise50 = clk_rise(cell, t)
    fall50 = rise50 + EVALUATE
    levels = {p: vec[p] for p in cell.inputs}
    lines = [f"alterparam cr={clk_r:.6g}", f"alterparam cf={clk_f:.6g}", f"alterparam cl={load_pf * 1e-12:.6g}",
             f"alterparam tr={rise50:.9g}"]
    if t.kind == "nominal":
        edge, stop = rise50, fall50
    else:
        edge = (fall50 + t.lead) if t.kind == "hold_rise" else (rise50 - t.lead)
        levels[t.pin] = 0 if rising else 1
        stop = fall50 if t.kind != "hold_rise" else max(fall50, edge + ramp / 2) + HOLD_AFTER
    for p in cell.inputs:
        moves = p == t.pin and t.kind != "nominal"
        lines += [f"alterparam a_{p}={levels[p] * vdd:g}",
                  f"alterparam b_{p}={((1 if rising else 0) if moves else levels[p]) * vdd:g}",
                  f"alterparam e_{p}={(edge - ramp / 2) if moves else 1e-9:.9g}",
                  f"alterparam r_{p}={ramp if moves else 1e-10:.6g}"]
    lines += ["reset", f"tran 5p {stop:.9g} 0 {MAX_STEP[t.kind]:g}", "let v = -1"]
    if t.kind in ("nominal", "setup_rise"):
        lines.append(f"meas tran v when v(z)={vdd / 2:g} rise=1 td={rise50 - clk_r / 2:.9g}")
    else:
        lines.append(f"meas tran v max v(z) from={rise50 - clk_r / 2:.9g} to={stop:.9g}")
    return lines + [f"echo TRIAL {k} $&v", "destroy all"]


def session(cell, corner, netlist, trials, load_pf, tag):
    """Every trial in one ngspice session; {trial: Answer} (CLK->Z measured from CLK's 50 %)."""
    c = SIGNOFF["corners"][corner]
    nets = {p: f"in_{p}" for p in cell.inputs} | {"CLK": "clk", "Z": "z", "VPWR": "vdd", "VPB": "vdd",
                                                 "VGND": "0", "VNB": "0"}
    lines = [f"* constraint bench {cell.name} {corner}", f".include {fet_models(c['models'])}",
             f".include {Path(netlist).resolve()}", f".temp {float(c['temp_c']):g}",
             ".options itl1=100 itl2=50 itl4=10", f"Vdd vdd 0 {cell.vdd:g}",
             f".param cr=0.1n cf=0.1n cl=0 tr={T_RISE:g}",
             f"Vclk clk 0 PWL(0 0 {{tr-cr/2}} 0 {{tr+cr/2}} {cell.vdd:g} "
             f"{{tr+{EVALUATE:g}-cf/2}} {cell.vdd:g} {{tr+{EVALUATE:g}+cf/2}} 0)"]
    for p in cell.inputs:
        lines += [f".param a_{p}=0 b_{p}=0 e_{p}=1n r_{p}=0.1n",
                  f"V{p} {nets[p]} 0 PWL(0 {{a_{p}}} {{e_{p}}} {{a_{p}}} {{e_{p}+r_{p}}} {{b_{p}}})"]
    lines += [f"Xdut {' '.join(nets[p] for p in subckt_pins(netlist, cell.name))} {cell.name}",
              "Cload z 0 {cl}", ".control"]
    for k, t in enumerate(trials):
        lines += trial_lines(cell, k, t, load_pf)
    lines += ["echo BENCH_DONE", ".endc", ".end"]
    wd = damage.scratch("constraints", tag, cell.name, corner)
    write_atomic(wd / "bench.sp", "\n".join(lines) + "\n")
    proc = run(["ngspice", "-b", "bench.sp"], cell.name, "constraint bench", "ngspice", cwd=wd, check=False)
    log = proc.stdout + proc.stderr
    write_atomic(wd / "ngspice.log", log)
    got = {int(k): float(v) for k, v in re.findall(r"^TRIAL (\d+) (\S+)$", log, re.M)}
    if "BENCH_DONE" not in log or len(got) != len(trials):
        raise CavettaError(cell.name, "constraint bench", "ngspice",
                           f"{corner}: {len(got)} of {len(trials)} trials answered: "
                           + " | ".join(log.strip().splitlines()[-4:]))
    out = {}
    for k, t in enumerate(trials):
        v = got[k]
        if t.kind in ("nominal", "setup_rise"):
            v = v - clk_rise(cell, t) if v > 0 else None      # Z did not rise: no delay
        elif v == -1:
            raise CavettaError(cell.name, "constraint bench", "ngspice", f"{corner}: no Z peak measured in {t}")
        out[t] = Answer(v)
    return out


def judge(cell, answers, nominal):
    """Each answer's verdict, in place: setup_rise against its nominal, the others against GLITCH."""
    for t, a in answers.items():
        if t.kind == "setup_rise":
            ref = nominal[(t.vector, t.clk_slew)]
            a.safe = a.value is not None and a.value <= (1 + PUSHOUT) * ref
        else:
            a.safe = a.value <= GLITCH * cell.vdd


@dataclass
class Result:
    cell: LibConstraints
    nominal: dict            # (vector, CLK slew) -> CLK->Z (s)
    at_value: dict = field(default_factory=dict)   # (pin, kind) -> {Trial at the Liberty's value: Answer}
    below: dict = field(default_factory=dict)      # (pin, kind) -> (Trial TOLERANCE below, Answer) or None

    def problems(self):
        """What fails R23: an unsafe point at the Liberty's value, or no unsafe point
        TOLERANCE below it."""
        out = []
        for (p, kind), answers in self.at_value.items():
            value = self.cell.values[p][kind]
            bad = [t for t, a in answers.items() if not a.safe]
            for t in bad:
                out.append(f"{self.cell.name} {p} {kind} {value * 1e9:.4f} ns: unsafe at {dict(t.vector)}, "
                           f"CLK slew {t.clk_slew} ns, input slew {t.in_slew} ns ({describe(answers[t], t)})")
            if not bad and self.below.get((p, kind)) is None:
                out.append(f"{self.cell.name} {p} {kind} {value * 1e9:.4f} ns: every point is safe "
                           f"{TOLERANCE * 1e12:g} ps below it (more than R23's tolerance above the worst case)")
        return out


def describe(answer, t):
    return ("Z did not rise" if answer.value is None else
            f"CLK->Z {answer.value * 1e12:.1f} ps" if t.kind == "setup_rise" else f"Z peak {answer.value:.3f} V")


def margin(answer, t, nominal, vdd):
    """How close a safe answer is to unsafe (smaller: closer), for the order of the search below."""
    if t.kind == "setup_rise":
        return (1 + PUSHOUT) * nominal[(t.vector, t.clk_slew)] - answer.value
    return GLITCH * vdd - answer.value


def bench(lib_text, cell_name, corner, netlist, tag="lib", only=None):
    """The Result of every input and kind (or those in `only`) of one cell and corner."""
    cell = read(lib_text, cell_name)
    vectors = deciding_vectors(cell)
    pairs = slew_pairs(cell.slews)
    keys = [(p, k) for p in cell.inputs for k in KINDS if only is None or (p, k) in only]
    for p, _ in keys:
        if not vectors[p]:
            raise CavettaError(cell_name, "constraint bench", "liberty", f"no vector where {p} decides Z")
    trials = {(p, k): [Trial(p, k, tuple(v.items()), cs, ds, cell.values[p][k]) for v in vectors[p] for cs, ds in pairs]
              for p, k in keys}
    nominal_trials = list(dict.fromkeys(Trial("", "nominal", t.vector, t.clk_slew, t.in_slew)
                                        for (p, k), ts in trials.items() if k == "setup_rise" for t in ts))
    answers = session(cell, corner, netlist, nominal_trials + [t for ts in trials.values() for t in ts],
                      cell.load, f"{tag}_at")
    nominal = {}
    for t in nominal_trials:
        if answers[t].value is None:
            raise CavettaError(cell_name, "constraint bench", "ngspice", f"{corner}: Z did not rise in the nominal "
                               f"evaluate of {dict(t.vector)} at CLK slew {t.clk_slew} ns")
        nominal[(t.vector, t.clk_slew)] = answers[t].value
    at_value = {key: {t: answers[t] for t in ts} for key, ts in trials.items()}
    for a in at_value.values():
        judge(cell, a, nominal)
    result = Result(cell, nominal, at_value, below=dict.fromkeys(trials))
    # TOLERANCE below the value, the points closest to unsafe first, until one is unsafe
    queue = {key: sorted(ts, key=lambda t: margin(at_value[key][t], t, nominal, cell.vdd))
             for key, ts in trials.items() if all(a.safe for a in at_value[key].values())}
    rank = 0
    while queue:
        lowered = [Trial(t.pin, t.kind, t.vector, t.clk_slew, t.in_slew, t.lead - TOLERANCE)
                   for ts in queue.values() for t in ts[rank:rank + BELOW_BATCH]]
        got = session(cell, corner, netlist, lowered, cell.load, f"{tag}_below{rank}")
        judge(cell, got, nominal)
        for t in lowered:
            if not got[t].safe and result.below[t.pin, t.kind] is None:
                result.below[t.pin, t.kind] = (t, got[t])
        rank += BELOW_BATCH
        queue = {key: ts for key, ts in queue.items() if result.below[key] is None and rank < len(ts)}
    return result
