"""Liberty files from build/char/<cell>.json (NLDM 7x7; units and thresholds as the hs
Liberty). Values are rounded to fixed digits so that a rebuild is byte-identical."""
from .. import sim, topology
from ..verilog import expression

LIB_NAMES = {k: f"cavetta__{c['name']}" for k, c in sim.SIGNOFF["corners"].items()}   # R19's corners
PROCESS = 1.0            # nom_process: one process point per corner library
MAX_TRANSITION_NS = sim.SIGNOFF["library"]["max_transition_ns"]   # R18: default and every pin


def num(v):
    return f"{v:.6f}"


def values(rows):
    return "values(" + ", \\\n".join('"' + ", ".join(num(v) for v in row) + '"' for row in rows) + ");"


def table(kind, template, rows, indent, index2=True):
    pad = " " * indent
    body = values(rows if index2 else [rows])
    return [f"{pad}{kind}(\"{template}\") {{"] + [pad + "  " + l for l in body.splitlines()] + [f"{pad}}}"]


def header(corner, slews, loads):
    _, temp, vdd = sim.CORNERS[corner]
    idx1 = ", ".join(num(v) for v in slews)
    idx2 = ", ".join(num(v) for v in loads)
    return f"""library ("{LIB_NAMES[corner]}") {{
  comment : "Cavetta footed domino cells, characterised by ngspice on Magic RC extraction";
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1.0, "pf");
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : {PROCESS:.1f};
  nom_temperature : {temp:.1f};
  nom_voltage : {vdd:.2f};
  default_max_transition : {num(MAX_TRANSITION_NS)};
  operating_conditions ("{corner}") {{
    process : {PROCESS:.1f};
    temperature : {temp:.1f};
    voltage : {vdd:.2f};
  }}
  default_operating_conditions : "{corner}";
  voltage_map ("VPWR", {vdd:.2f});
  voltage_map ("VPB", {vdd:.2f});
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  lu_table_template ("cavetta_7x7") {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
  power_lut_template ("cavetta_power_7x7") {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
  power_lut_template ("cavetta_power_7") {{
    variable_1 : input_transition_time;
    index_1 ("{idx1}");
  }}
"""


def cell_group(name, d):
    cell = topology.build(name)
    out = [f"  cell (\"{name}\") {{", f"    area : {d['area_um2']:.4f};",
           f"    cell_leakage_power : {num(d['leakage_nw'])};"]
    for pg, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        out += [f"    pg_pin (\"{pg}\") {{", f"      pg_type : {kind};", f"      voltage_name : \"{pg}\";", "    }"]
    each_pin = [f"      max_transition : {num(MAX_TRANSITION_NS)};",   # R18, and the pin's supplies
                '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    out += ["    pin (\"CLK\") {", "      direction : input;", "      clock : true;",
            f"      capacitance : {num(d['clk_cap_pf'])};"] + each_pin
    out += ["      internal_power () {"]
    out += table("rise_power", "cavetta_power_7", d["clk_quiet_rise_pj"], 8, index2=False)
    out += table("fall_power", "cavetta_power_7", d["clk_quiet_fall_pj"], 8, index2=False)
    out += ["      }", "    }"]
    for p in cell.inputs:
        v = d["inputs"][p]
        out += [f"    pin (\"{p}\") {{", "      direction : input;",
                f"      capacitance : {num(v['cap_pf'])};"] + each_pin
        for ttype, ckind in (("setup_rising", (("rise_constraint", "setup_rise"), ("fall_constraint", "setup_fall"))),
                             ("hold_falling", (("rise_constraint", "hold_rise"),))):
            out += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {ttype};"]
            for group, key in ckind:
                out += [f"        {group}(\"scalar\") {{", f"          values(\"{num(v[key])}\");", "        }"]
            out += ["      }"]
        out.append("    }")
    out += ["    pin (\"Z\") {", "      direction : output;",
            f"      function : \"(CLK & {expression(cell.network)})\";",
            f"      max_capacitance : {num(d['max_capacitance_pf'])};"] + each_pin
    # Z launched by CLK as by a register's clock: evaluate on the rising edge, precharge on
    # the falling one. Edge arcs end the clock network at CLK, so that a timer and CTS see
    # Z as data, not as a clock to buffer (a combinational CLK->Z arc makes it a clock).
    for ttype, kinds in (("rising_edge", (("cell_rise", "clk_rise_ns"), ("rise_transition", "clk_rise_tr_ns"))),
                         ("falling_edge", (("cell_fall", "clk_fall_ns"), ("fall_transition", "clk_fall_tr_ns")))):
        out += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {ttype};"]
        for kind, key in kinds:
            out += table(kind, "cavetta_7x7", d[key], 8)
        out.append("      }")
    for p in cell.inputs:
        v = d["inputs"][p]
        out += ["      timing () {", f"        related_pin : \"{p}\";", "        timing_sense : positive_unate;",
                "        timing_type : combinational;"]
        out += table("cell_rise", "cavetta_7x7", v["delay_ns"], 8)
        out += table("rise_transition", "cavetta_7x7", v["tr_ns"], 8)
        out.append("      }")
    out += ["      internal_power () {", '        related_pin : "CLK";']
    out += table("rise_power", "cavetta_power_7x7", d["z_rise_energy_pj"], 8)
    out += table("fall_power", "cavetta_power_7x7", d["z_fall_energy_pj"], 8)
    out += ["      }", "    }", "  }"]
    return "\n".join(out) + "\n"


def library(corner, chars):
    """chars: {cell: {corner: data}} in library order."""
    first = next(iter(chars.values()))[corner]
    return header(corner, first["slews_ns"], first["loads_pf"]) + "".join(
        cell_group(name, c[corner]) for name, c in chars.items()) + "}\n"


RESIM_TOLERANCE = 0.10


def read_clk_arc(text, cell_name):
    """CLK pin capacitance, the template indices and CLK->Z cell_rise of one cell."""
    import re
    body = text[text.index(f'cell ("{cell_name}")'):]
    body = body[:body.index('\n  cell (') if '\n  cell (' in body else len(body)]
    cap = float(re.search(r'pin \("CLK"\) \{.*?capacitance : ([-\d.eE+]+);', body, re.S).group(1))
    idx = [[float(v) for v in re.search(rf'{k} \("([^"]+)"\)', text).group(1).split(",")] for k in ("index_1", "index_2")]
    arc = re.search(r'related_pin : "CLK";\s*timing_type : rising_edge;.*?cell_rise\("cavetta_7x7"\) \{\s*values\((.*?)\);',
                    body, re.S).group(1)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', arc)]
    return cap, idx[0], idx[1], rows


def interpolate(x, y, xs, ys, rows):
    import numpy as np
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def check_arc(lib_text, cell_name, corner, netlist, tag="resim"):
    """Re-simulate CLK->Z rise between table indices 3 and 4 (slew and load) and the CLK
    pin capacitance; returns problems (entries more than 10 % off)."""
    from ..characterise import resimulate
    cap, xs, ys, rows = read_clk_arc(lib_text, cell_name)
    k = len(xs) // 2
    slew = round((xs[k - 1] * xs[k]) ** 0.5, 5)
    load = round((ys[k - 1] * ys[k]) ** 0.5, 5)
    want = interpolate(slew, load, xs, ys, rows)
    got, got_cap = resimulate(cell_name, netlist, corner, slew, load, tag)
    problems = []
    for what, table_v, sim_v in (("CLK->Z rise", want, got), ("CLK capacitance", cap, got_cap)):
        if abs(table_v - sim_v) > RESIM_TOLERANCE * abs(sim_v):
            problems.append(f"{cell_name} {corner} {what}: Liberty {table_v:.5f}, re-simulated {sim_v:.5f}")
    return problems
