"""R18 and R19 (../shared/SPEC.md, "Sign-off values") against what is in use. The spec's two
tables are read from the spec, no number of them is copied here, and compared with: the
block's SDC, the sign-off STA script as formatted for a run, both Liberty files (limits, index
span, header), data/signoff.yaml, the Magic style each cell's extraction ran per corner, and
the OpenRCX rules the block flow uses. One checker per source, a function of texts returning
its problems; each is proven by a planted mismatch."""
import re
import unittest
from pathlib import Path

import yaml

from cavetta import block, topology
from cavetta.tools import BUILD, ROOT, flow_home
from cavetta.unmet import md_table
from cavetta.views.libread import parse

SPEC = ROOT.parent / "shared" / "SPEC.md"
SIGNOFF = ROOT / "data" / "signoff.yaml"
PLATFORM = "sky130hs"
NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SLEW_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition", "constrained_pin_transition")
LOAD_VARS = ("total_output_net_capacitance",)


def same(a, b):
    return a is not None and b is not None and abs(a - b) <= 1e-9 * max(1.0, abs(b))


def number(text):
    """The first number in `text` (None without one)."""
    m = re.search(NUM, text or "")
    return float(m.group()) if m else None


# --- the spec's tables -------------------------------------------------------------------------
def one(pattern, text):
    m = re.search(pattern, text)
    if not m:
        raise ValueError(f"SPEC: {pattern!r} not found in {text!r}")
    return m


def quantity(text, unit):
    return float(one(rf"({NUM})\s*{unit}\b", text).group(1))


def r18(spec):
    """R18's values (ns, pF): clock, design, period, uncertainty, IO delay and edge, input
    transition, load, derates {(early|late, cell_delay|net_delay): factor}, max_transition,
    max_capacitance step, table slews (first, last) and first load."""
    rows = md_table(spec, "R18.")

    def value(item):
        found = [r["value"] for r in rows if r["item"].startswith(item)]
        if len(found) != 1:
            raise ValueError(f"SPEC: R18 has {len(found)} rows '{item}'")
        return found[0]

    clock = one(rf"`(\w+)`; period ({NUM}) ns for (\w+)", value("block clock"))
    io = value("input and output delay")
    derate = value("timing derate")
    early, late = one(rf"early ({NUM}), late ({NUM})", derate).groups()
    kinds = one(r"\((.+) delays\)", derate).group(1).split(" and ")
    index = one(rf"input slew ({NUM}) to ({NUM}) ns; load ({NUM}) to", value("Liberty table index"))
    edge = one(r"against the (rising|falling) edge of `(\w+)`", io)
    return {"clock": clock[1], "period": float(clock[2]), "design": clock[3],
            "uncertainty": quantity(value("clock uncertainty"), "ns"),
            "io_delay": quantity(io, "ns"), "io_edge": edge[1], "io_clock": edge[2],
            "input_transition": quantity(value("input transition"), "ns"),
            "load": quantity(value("output load"), "pF"),
            "derate": {(t, f"{k}_delay"): float(f) for t, f in (("early", early), ("late", late)) for k in kinds},
            "max_transition": quantity(value("max_transition"), "ns"),
            "cap_step": float(one(rf"rounded down to ({NUM}) pF", value("max_capacitance"))[1]),
            "slews": (float(index[1]), float(index[2])), "first_load": float(index[3])}


def r19(spec):
    """R19's rows by Liberty corner: models, temperature (C), VDD (V), Magic extraction style,
    the block's parasitic rules file (None: no block parasitics at that corner)."""
    out = {}
    for r in md_table(spec, "R19."):
        rules = re.search(r"`([^`]+)`", r["block parasitics"])
        out[r["Liberty corner"]] = {"models": r["models"], "temp": quantity(r["temperature"], "C"),
                                    "vdd": quantity(r["VDD"], "V"),
                                    "style": one(r"`extract style (\S+)`", r["cell extraction (Magic)"])[1],
                                    "rules": rules[1] if rules else None}
    return out


# --- SDC and STA -------------------------------------------------------------------------------
VALUED = {"create_clock": {"-name", "-period", "-waveform"}, "set_input_delay": {"-clock"},
          "set_output_delay": {"-clock"}}
OBJECT = {"set_input_transition": "[all_inputs]", "set_load": "[all_outputs]", "set_max_transition": "[current_design]"}


def words(line):
    """Tcl words of one line: a [...], {...} or "..." is one word."""
    out, word, depth, quoted = [], "", 0, False
    for ch in line:
        if ch == '"' and not depth:
            quoted = not quoted
        elif ch in "[{" and not quoted:
            depth += 1
        elif ch in "]}" and not quoted:
            depth -= 1
        if ch.isspace() and not depth and not quoted:
            out, word = out + [word] * bool(word), ""
        else:
            word += ch
    return out + [word] * bool(word)


def commands(text):
    """(name, {option: value or True}, [arguments]) of each command of an SDC or STA script."""
    out = []
    for line in text.replace("\\\n", " ").splitlines():
        w = words(line)
        if not w or w[0].startswith("#"):
            continue
        opts, args, rest = {}, [], w[1:]
        while rest:
            x = rest.pop(0)
            if x.startswith("-") and not re.fullmatch(NUM, x):
                opts[x] = rest.pop(0) if x in VALUED.get(w[0], ()) and rest else True
            else:
                args.append(x)
        out.append((w[0], opts, args))
    return out


def value_of(args):
    return next((float(a) for a in args if re.fullmatch(NUM, a)), None)


def environment_problems(r, cmds, where):
    """R18's clock uncertainty (setup and hold alike, on its clock), input transition (all
    inputs), load (all outputs), max_transition (the design) and derates in `cmds`."""
    p = []
    for name, key in (("set_clock_uncertainty", "uncertainty"), ("set_input_transition", "input_transition"),
                      ("set_load", "load"), ("set_max_transition", "max_transition")):
        got = [(o, a) for n, o, a in cmds if n == name]
        obj = OBJECT.get(name, r["clock"])
        for o, a in got or [({}, [])]:
            if not same(value_of(a), r[key]) or not any(obj in x for x in a) or {"-setup", "-hold"} & set(o):
                p.append(f"{where}: {name} {' '.join(o)} {' '.join(a) or 'missing'}, R18 {r[key]} on {obj}")
    derate = {}
    for n, o, a in cmds:
        if n == "set_timing_derate":
            if {"-clock", "-data", "-rise", "-fall"} & set(o):
                p.append(f"{where}: set_timing_derate restricted to {sorted(o)}")
            kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if f"-{k}" in o] or ["cell_delay", "net_delay"]
            for t in [t for t in ("early", "late") if f"-{t}" in o] or ["early", "late"]:
                derate.update({(t, k): value_of(a) for k in kinds})
    for key in sorted(set(derate) | set(r["derate"])):
        if not same(derate.get(key), r["derate"].get(key)):
            p.append(f"{where}: derate {' '.join(key)} {derate.get(key)}, R18 {r['derate'].get(key)}")
    return p


def clock_name(word):
    """`clk`, `[get_clocks clk]` or `[get_clocks {clk}]` -> clk."""
    return re.sub(r"[][{}]|get_clocks", "", word or "").strip()


def clock_problems(r, cmds, where):
    """R18's design, its one clock and period, and IO delays against the clock's edge."""
    p = []
    if [a for n, o, a in cmds if n == "current_design"] != [[r["design"]]]:
        p.append(f"{where}: current_design is not {r['design']}, the block R18's period is stated for")
    clocks = [o for n, o, a in cmds if n == "create_clock"]
    if len(clocks) != 1 or clocks[0].get("-name") != r["clock"] or not same(number(clocks[0].get("-period")), r["period"]):
        p.append(f"{where}: clocks {clocks}, R18 one clock {r['clock']} of period {r['period']} ns")
    for name in ("set_input_delay", "set_output_delay"):
        for o, a in [(o, a) for n, o, a in cmds if n == name] or [({}, [])]:
            if (not same(value_of(a), r["io_delay"]) or clock_name(o.get("-clock")) != r["io_clock"]
                    or ("-clock_fall" in o) != (r["io_edge"] == "falling")):
                p.append(f"{where}: {name} {o} {a}, R18 {r['io_delay']} ns against the {r['io_edge']} edge of {r['io_clock']}")
    return p


def sdc_problems(spec, sdc):
    """The block's SDC: R18's clock, IO delays and environment."""
    r, cmds = r18(spec), commands(sdc)
    return clock_problems(r, cmds, "SDC") + environment_problems(r, cmds, "SDC")


def sta_problems(spec, sta, final_sdc):
    """The sign-off STA script: the SDC it reads (`final_sdc`, ORFS's) holds R18's clock and IO
    delays, and after its last read_sdc, before its first report, it applies R18's environment
    (whatever that SDC kept)."""
    r, cmds = r18(spec), commands(sta)
    names = [n for n, o, a in cmds]
    if "read_sdc" not in names or "read_spef" not in names:
        return ["STA: reads no SDC or no SPEF"]
    start = len(names) - names[::-1].index("read_sdc")
    end = next((i for i, n in enumerate(names) if n.startswith("report_")), len(names))
    if start >= end:
        return ["STA: reports before read_sdc"]
    return clock_problems(r, commands(final_sdc), "final SDC") + environment_problems(r, cmds[start:end], "STA")


# --- Liberty -----------------------------------------------------------------------------------
def tables(group):
    """Every table group (one with values on a template) under `group`."""
    for g in group.groups:
        if "values" in g.attrs and g.name != "scalar":
            yield g
        yield from tables(g)


def axes(table, templates):
    """{variable: index values} of a table: its own index_n, else its template's."""
    t = templates.get(table.name)
    out = {}
    for n in (1, 2, 3):
        var = t.attrs.get(f"variable_{n}") if t else None
        index = table.attrs.get(f"index_{n}") or (t.attrs.get(f"index_{n}") if t else None)
        if var:
            out[var] = [float(x) for x in re.findall(NUM, index or "")]
    return out


def liberty_problems(spec, lib, corner):
    """One Liberty file at an R19 corner: name, units, nominal temperature and VDD; R18's
    max_transition (default and every pin), each output's max_capacitance (a multiple of the
    step, within its tables' loads), and every table's index span."""
    r, row = r18(spec), r19(spec)[corner]
    top = parse(lib).groups[0]
    a, p = top.attrs, []
    if top.name != f"cavetta__{corner}":
        p.append(f"Liberty {top.name}: not the library of corner {corner}")
    if a.get("time_unit") != "1ns" or not re.fullmatch(r'1(\.0*)?\s*,\s*"pf"', a.get("capacitive_load_unit", "")):
        p.append(f"Liberty {corner}: units {a.get('time_unit')}, {a.get('capacitive_load_unit')}; R18's are ns, pF")
    for key, want in (("nom_temperature", row["temp"]), ("nom_voltage", row["vdd"]),
                      ("default_max_transition", r["max_transition"])):
        if not same(number(a.get(key)), want):
            p.append(f"Liberty {corner}: {key} {a.get(key)}, spec {want}")
    templates = {g.name: g for g in top.groups if g.kind.endswith("_template")}
    for cell in top.all("cell"):
        for t in tables(cell):
            for var, index in axes(t, templates).items():
                if var in SLEW_VARS and (not index or not same(index[0], r["slews"][0]) or not same(index[-1], r["slews"][1])):
                    p.append(f"Liberty {corner} {cell.name} {t.kind}: slews {index}, R18 {r['slews']}")
                if var in LOAD_VARS and (not index or not same(index[0], r["first_load"])):
                    p.append(f"Liberty {corner} {cell.name} {t.kind}: loads {index}, R18 from {r['first_load']}")
        for pin in cell.all("pin"):
            where = f"Liberty {corner} {cell.name}/{pin.name}"
            if not same(number(pin.attrs.get("max_transition")), r["max_transition"]):
                p.append(f"{where}: max_transition {pin.attrs.get('max_transition')}, R18 {r['max_transition']}")
            if pin.attrs.get("direction") != "output":
                continue
            cap = number(pin.attrs.get("max_capacitance"))
            edges = [max(i) for t in tables(pin) for v, i in axes(t, templates).items() if v in LOAD_VARS and i]
            if cap is None or abs(cap / r["cap_step"] - round(cap / r["cap_step"])) > 1e-6:
                p.append(f"{where}: max_capacitance {cap}, not a multiple of {r['cap_step']} pF")
            elif not edges or cap > min(edges) * (1 + 1e-9):
                p.append(f"{where}: max_capacitance {cap} beyond its tables' largest load {min(edges, default=None)}")
    return sorted(set(p), key=p.index)


# --- corners, extraction styles, block parasitics ----------------------------------------------
def signoff_problems(spec, text):
    """data/signoff.yaml: each corner as R19's row of its name; the library limits as R18."""
    r, rows, data = r18(spec), r19(spec), yaml.safe_load(text)
    p = []
    for key, c in data["corners"].items():
        row = rows.get(c["name"])
        if row is None:
            p.append(f"signoff.yaml {key}: {c['name']} is no corner of R19")
            continue
        for mine, theirs in (("models", "models"), ("temp_c", "temp"), ("vdd", "vdd"), ("extract_style", "style")):
            if c.get(mine) != row[theirs] and not (isinstance(row[theirs], float) and same(c.get(mine), row[theirs])):
                p.append(f"signoff.yaml {key}: {mine} {c.get(mine)}, R19 {row[theirs]}")
    for mine, theirs in (("max_transition_ns", "max_transition"), ("max_capacitance_step_pf", "cap_step")):
        if not same(data["library"].get(mine), r[theirs]):
            p.append(f"signoff.yaml library: {mine} {data['library'].get(mine)}, R18 {r[theirs]}")
    return p


def extraction_problems(spec, signoff, scripts):
    """Each extraction's Magic script {(cell, corner key): text or None} sets exactly R19's
    style for the corner (by its name in data/signoff.yaml)."""
    names, rows = {k: c["name"] for k, c in yaml.safe_load(signoff)["corners"].items()}, r19(spec)
    p = []
    for (cell, key), text in sorted(scripts.items()):
        want = rows.get(names[key], {}).get("style")
        got = re.findall(r"^\s*extract style (\S+)\s*$", text or "", re.M)
        if got != [want]:
            p.append(f"{cell} {key}: extract style {got or 'none (no script)'}, R19 {want}")
    return p


def make_var(text, name):
    """The last value given to a make variable (continuation lines joined)."""
    found = re.findall(rf"^(?:export\s+)?{name}\s*[:?]?=\s*(.*?)\s*$", text.replace("\\\n", " "), re.M)
    return found[-1] if found else None


def parasitics_problems(spec, platform_config, block_config, report_log):
    """The block reads Liberty only at corners whose R19 row names block parasitics, and the
    flow extracts with that rules file: the platform's RCX_RULES, not overridden by the block,
    is the file ORFS's final report read."""
    rows = r19(spec)
    rules = make_var(platform_config, "RCX_RULES")
    libs = f"{make_var(platform_config, 'LIB_FILES')} {make_var(block_config, 'ADDITIONAL_LIBS')}"
    used = re.findall(r"Reading extraction model file (\S+)", report_log)
    p = ["block/config.mk sets its own RCX_RULES"] if make_var(block_config, "RCX_RULES") else []
    corners = [c for c in rows if c in libs]
    if not corners:
        p.append(f"no R19 corner in the block's Liberty files {libs}")
    for c in corners:
        want = rows[c]["rules"]
        if want is None or rules is None or rules.split("/")[-1] != want:
            p.append(f"the block reads {c} Liberty: platform RCX_RULES {rules}, R19 {want}")
        if [u.split("/")[-1] for u in used] != [want]:
            p.append(f"ORFS extracted with {used or 'no rules file'}, R19 {want} for {c}")
    return p


# --- the files in use --------------------------------------------------------------------------
def spec():
    return SPEC.read_text()


def signoff():
    return SIGNOFF.read_text()


def liberty(key):
    name = yaml.safe_load(signoff())["corners"][key]["name"]
    return name, (ROOT / "lib" / f"cavetta__{name}.lib").read_text()


def scripts():
    keys = yaml.safe_load(signoff())["corners"]
    files = {(c, k): BUILD / "ext" / c / "work" / f"extract_{k}.tcl" for c in topology.library_data()["cells"] for k in keys}
    return {ck: f.read_text() if f.is_file() else None for ck, f in files.items()}


def platform_config():
    return (flow_home() / "platforms" / PLATFORM / "config.mk").read_text()


def report_log():
    log = block.LOGS / "6_report.log"
    return log.read_text() if log.is_file() else ""


def planted(test, problems, text, old, new):
    """`problems` finds something new in `text` with its first `old` replaced by `new` (new:
    the planted fault is caught even where the file in use has problems of its own)."""
    test.assertIn(old, text)
    test.assertTrue(set(problems(text.replace(old, new, 1))) - set(problems(text)), f"{old!r} -> {new!r} passed")


def doubled(line, unit):
    """`line` with its number before `unit` doubled."""
    return re.sub(rf"({NUM})(\s*{unit}\b)", lambda m: f"{2 * float(m[1])}{m[2]}", line, count=1)


class Spec(unittest.TestCase):
    """The values compared are the spec's: a number changed in either table is seen."""

    def test_a_number_changed_in_r18_fails(self):
        row = re.search(r"^\| clock uncertainty \|.*$", spec(), re.M).group()
        planted(self, lambda t: sdc_problems(t, Sdc.text), spec(), row, doubled(row, "ns"))

    def test_a_number_changed_in_r19_fails(self):
        name = yaml.safe_load(signoff())["corners"]["ss"]["name"]
        row = re.search(rf"^\| {name} \|.*$", spec(), re.M).group()
        planted(self, lambda t: signoff_problems(t, signoff()), spec(), row, doubled(row, "C"))


class Sdc(unittest.TestCase):
    text = (ROOT / "block" / "cmp4.sdc").read_text()

    def check(self, text):
        return sdc_problems(spec(), text)

    def test_sdc_matches_r18(self):
        self.assertEqual(self.check(self.text), [])

    def test_another_period_fails(self):
        planted(self, self.check, self.text, "-period 4.0", "-period 4.5")

    def test_another_uncertainty_fails(self):
        planted(self, self.check, self.text, "set_clock_uncertainty 0.10", "set_clock_uncertainty 0.05")

    def test_another_io_delay_or_edge_fails(self):
        planted(self, self.check, self.text, "set_output_delay 0.8", "set_output_delay 0.9")
        planted(self, self.check, self.text, "-clock clk -clock_fall [all_outputs]", "-clock clk [all_outputs]")

    def test_another_input_transition_fails(self):
        planted(self, self.check, self.text, "set_input_transition 0.10", "set_input_transition 0.20")

    def test_another_load_fails(self):
        planted(self, self.check, self.text, "set_load 0.005", "set_load 0.010")

    def test_another_derate_fails(self):
        planted(self, self.check, self.text, "-early -cell_delay 0.95", "-early -cell_delay 0.90")
        planted(self, self.check, self.text, "-late -net_delay 1.05", "-late -net_delay 1.10")
        planted(self, self.check, self.text, "set_timing_derate -late -cell_delay 1.05\n", "")

    def test_another_max_transition_fails(self):
        planted(self, self.check, self.text, "set_max_transition 1.5", "set_max_transition 2.0")


class Sta(unittest.TestCase):
    text = block.sta_script()

    def final_sdc(self):
        """The SDC the script reads (ORFS's 6_final.sdc: `make block` has run)."""
        return Path(next(a[0] for n, o, a in commands(self.text) if n == "read_sdc")).read_text()

    def check(self, text, final=None):
        return sta_problems(spec(), text, final or self.final_sdc())

    def test_sign_off_script_applies_r18(self):
        self.assertEqual(self.check(self.text), [])

    def test_derates_missing_or_changed_fail(self):
        no_derate = "\n".join(l for l in self.text.splitlines() if not l.startswith("set_timing_derate"))
        self.assertNotEqual(self.check(no_derate), [])
        planted(self, self.check, self.text, "-early -cell_delay 0.95", "-early -cell_delay 0.90")
        planted(self, self.check, self.text, "-late -net_delay 1.05", "-late -net_delay 1.10")

    def test_environment_before_read_sdc_fails(self):
        """R18's commands must follow the SDC the script reads, which would override them."""
        read = next(l for l in self.text.splitlines() if l.startswith("read_sdc"))
        planted(self, self.check, self.text, read + "\n", "")
        self.assertNotEqual(self.check(self.text.replace(read + "\n", "").replace("read_spef", read + "\nread_spef")), [])

    def test_another_period_or_edge_in_the_final_sdc_fails(self):
        check = lambda t: self.check(self.text, t)  # noqa: E731
        final = self.final_sdc()
        period = re.search(r"-period \S+", final).group()
        planted(self, check, final, period, "-period 4.5")
        planted(self, check, final, "-clock_fall -add_delay", "-add_delay")


class Liberty(unittest.TestCase):
    def check(self, key, old=None, new=None):
        name, text = liberty(key)
        if old is None:
            return liberty_problems(spec(), text, name)
        planted(self, lambda t: liberty_problems(spec(), t, name), text, old, new)

    def first_z(self, attr):
        return re.search(rf'pin \("Z"\) \{{[^}}]*?{attr} : [\d.]+;', liberty("tt")[1]).group()

    def test_tt_matches_r18_r19(self):
        self.assertEqual(self.check("tt"), [])

    def test_ss_matches_r18_r19(self):
        self.assertEqual(self.check("ss"), [])

    def test_another_default_max_transition_fails(self):
        self.check("tt", "default_max_transition : 1.500000", "default_max_transition : 1.600000")

    def test_another_pin_max_transition_fails(self):
        pin = self.first_z("max_transition")
        self.check("tt", pin, re.sub(r"max_transition : [\d.]+", "max_transition : 2.000000", pin))

    def test_max_capacitance_beyond_the_table_fails(self):
        """One step (1 fF) past the tables' largest load fails; at that load it passes."""
        pin = self.first_z("max_capacitance")
        name, text = liberty("tt")
        edge = float(re.search(r'index_2 \("([^"]+)"\)', text).group(1).split(",")[-1])
        at = lambda v: text.replace(pin, re.sub(r"max_capacitance : [\d.]+", f"max_capacitance : {v:.6f}", pin), 1)
        self.check("tt", pin, re.sub(r"max_capacitance : [\d.]+", f"max_capacitance : {edge + 0.001:.6f}", pin))
        self.assertEqual(liberty_problems(spec(), at(edge), name), [])

    def test_another_corner_header_fails(self):
        self.check("ss", "nom_temperature : 100.0", "nom_temperature : 125.0")
        self.check("ss", "nom_voltage : 1.60", "nom_voltage : 1.80")
        self.check("ss", 'library ("cavetta__ss_100C_1v60")', 'library ("cavetta__ss_125C_1v60")')


class Corners(unittest.TestCase):
    """data/signoff.yaml and the Magic style each extraction ran, against R19."""

    def test_signoff_yaml_matches_r19(self):
        self.assertEqual(signoff_problems(spec(), signoff()), [])

    def test_signoff_yaml_faults_fail(self):
        check = lambda t: signoff_problems(spec(), t)  # noqa: E731
        planted(self, check, signoff(), 'extract_style: "ngspice(hrhc)"', 'extract_style: "ngspice()"')
        planted(self, check, signoff(), "vdd: 1.60", "vdd: 1.80")
        planted(self, check, signoff(), "temp_c: 25.0", "temp_c: 27.0")
        planted(self, check, signoff(), "max_transition_ns: 1.5", "max_transition_ns: 2.0")

    def test_every_extraction_ran_its_corner_style(self):
        self.assertEqual(extraction_problems(spec(), signoff(), scripts()), [])

    def test_an_extraction_in_another_style_fails(self):
        s = scripts()
        key = next(k for k in sorted(s) if k[1] == "ss")
        self.assertEqual(extraction_problems(spec(), signoff(), {key: s[key]}), [])
        check = lambda t: extraction_problems(spec(), signoff(), {key: t})  # noqa: E731
        planted(self, check, s[key], "extract style ngspice(hrhc)", "extract style ngspice()")
        planted(self, check, s[key], "extract style ngspice(hrhc)\n", "")
        self.assertNotEqual(extraction_problems(spec(), signoff(), {key: None}), [])


class BlockParasitics(unittest.TestCase):
    """R19's block parasitics: the flow extracts the tt block with the platform's OpenRCX rules."""

    def check(self, platform=None, config=None, log=None):
        return parasitics_problems(spec(), platform or platform_config(), config or block.CONFIG.read_text(),
                                   log or report_log())

    def test_flow_uses_the_platform_rules(self):
        self.assertEqual(self.check(), [])
        rules = make_var(platform_config(), "RCX_RULES").replace("$(PLATFORM_DIR)", str(flow_home() / "platforms" / PLATFORM))
        self.assertTrue(Path(rules).is_file(), rules)

    def test_other_rules_or_corner_fail(self):
        planted(self, lambda t: self.check(platform=t), platform_config(), "rcx_patterns.rules", "rcx_other.rules")
        planted(self, lambda t: self.check(log=t), report_log(), "rcx_patterns.rules", "rcx_other.rules")
        planted(self, lambda t: self.check(config=t), block.CONFIG.read_text(),
                "cavetta__tt_025C_1v80.lib", "cavetta__ss_100C_1v60.lib")
        self.assertNotEqual(self.check(config=block.CONFIG.read_text() + "export RCX_RULES = x.rules\n"), [])
