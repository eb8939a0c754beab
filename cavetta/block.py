"""The cmp4 block: OpenROAD-flow-scripts on sky130hs with our views, then sign-off of the
routed GDS (Magic and KLayout DRC), OpenSTA with parasitics, and reports/block.md.
Runs under build/orfs; nothing of it is committed."""
import json
import re
import shutil
import time

from .tools import BUILD, ROOT, CavettaError, flow_home, progress, run, write_atomic
from .verify import drc

DESIGN = "cmp4"
CONFIG = ROOT / "block" / "config.mk"
SDC = ROOT / "block" / "cmp4.sdc"
WORK = BUILD / "orfs"
RESULTS = WORK / "results" / "sky130hs" / DESIGN / "base"
LOGS = WORK / "logs" / "sky130hs" / DESIGN / "base"
HS_LIB = "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"


def orfs(target):
    """ORFS in its own make, serial (its steps parallelise inside openroad), in the fixed
    tool environment (none of our make's job flags reach it)."""
    run(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", target],
        DESIGN, f"openroad-flow-scripts {target}", "make", cwd=WORK)


def route_limit():
    """The detailed router's iteration count (DETAILED_ROUTE_END_ITERATION of block/config.mk)."""
    m = re.search(r"^export DETAILED_ROUTE_END_ITERATION\s*\??=\s*(\d+)", CONFIG.read_text(), re.M)
    if not m:
        raise CavettaError(DESIGN, "detailed route", "make", f"{CONFIG.name} sets no DETAILED_ROUTE_END_ITERATION")
    return int(m.group(1))


def route_iterations(log):
    """Iterations of the longest detailed-route pass in a log (ORFS may route a second time,
    each pass counting from its 0th); raises when the router stopped at its iteration count
    with violations left (R22: limits by count)."""
    text = log.read_text() if log.is_file() else ""
    starts = re.findall(r"DRT-0195\] Start (\d+)\w* [\w ]*iteration", text)     # 0th, 1st, ...
    iterations = max((int(n) + 1 for n in starts), default=0)
    violations = re.findall(r"Number of violations = (\d+)", text)
    if not iterations or not violations:
        raise CavettaError(DESIGN, "detailed route", "openroad", f"no iteration count in {log}")
    left = int(violations[-1])
    if left:
        raise CavettaError(DESIGN, "detailed route", "openroad",
                           f"stopped after {iterations} iterations (limit {route_limit()}) with {left} violations")
    return iterations


def step_times():
    """Wall time of every ORFS step, from its log ('Elapsed time: m:ss.ss')."""
    out = {}
    for log in sorted(LOGS.glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", log.read_text())
        if m:
            h, mi, s = m[-1]
            out[log.stem] = round(int(h or 0) * 3600 + int(mi) * 60 + float(s), 1)
    return out


# R18's environment (clock uncertainty, input transition, output load, derates, max_transition):
# the sign-off STA applies these commands of block/cmp4.sdc again after ORFS's final SDC, so
# that they hold whatever OpenSTA's write_sdc keeps of them (it writes the derates merged, one
# line per early/late; the clock, its propagation and the IO delays come from the final SDC).
ENVIRONMENT = ("set_clock_uncertainty", "set_input_transition", "set_load", "set_timing_derate", "set_max_transition")

STA = """read_liberty {hs}
read_liberty {ours}
read_verilog {v}
link_design {d}
read_sdc {sdc}
# R18's environment, from {block_sdc}
{environment}
read_spef {spef}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "PERIOD [get_property [get_clocks clk] period]"
report_checks -path_delay max -through [get_cells -filter "ref_name =~ dmn_*" *] -format full_clock_expanded -digits 3
report_checks -path_delay min -through [get_cells -filter "ref_name =~ dmn_*" *] -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
exit
"""


def environment(sdc_text):
    """The lines of an SDC that set R18's environment (ENVIRONMENT), in their order."""
    lines = [line.strip() for line in sdc_text.replace("\\\n", " ").splitlines()
             if line.split()[:1] and line.split()[0] in ENVIRONMENT]
    missing = [c for c in ENVIRONMENT if not any(line.split()[0] == c for line in lines)]
    if missing:
        raise CavettaError(DESIGN, "sta", "sdc", f"{SDC.name} has no {', '.join(missing)}")
    return lines


def sta_script():
    """The sign-off STA script as run: the routed netlist, ORFS's final SDC and R18's
    environment from block/cmp4.sdc, the SPEF of OpenRCX."""
    return STA.format(hs=flow_home() / HS_LIB, ours=ROOT / "lib" / "cavetta__tt_025C_1v80.lib",
                      v=RESULTS / "6_final.v", d=DESIGN, sdc=RESULTS / "6_final.sdc", block_sdc=SDC,
                      environment="\n".join(environment(SDC.read_text())), spef=RESULTS / "6_final.spef")


def timing():
    script = BUILD / "block" / "sta.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(sta_script())
    out = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], DESIGN, "sta", "sta", cwd=script.parent).stdout
    write_atomic(BUILD / "block" / "sta.rpt", out)
    vals = {{"max": "SETUP_WNS", "min": "HOLD_WNS"}.get(k, k): float(v)
            for k, v in re.findall(r"^(?:worst slack )?(max|min|PERIOD) ([-\d.eE+]+)", out, re.M)}
    if len(vals) != 3:
        raise CavettaError(DESIGN, "sta", "sta", "no slack in output: " + out[-300:])
    return vals, out


def cell_counts(netlist=RESULTS / "6_final.v"):
    v = netlist.read_text()
    counts = {}
    for ref in re.findall(r"^\s*(\w+)\s+\\?[\w\[\]\.$\\]+\s*\(", v, re.M):
        if ref not in ("module", "input", "output", "wire", "assign"):
            counts[ref] = counts.get(ref, 0) + 1
    return dict(sorted(counts.items()))


def area():
    rpt = json.loads((LOGS / "6_report.json").read_text()) if (LOGS / "6_report.json").is_file() else {}
    return {k: v for k, v in rpt.items() if re.search(r"(die|core)__area|utilization", k) and "finish" in k}


def fresh_orfs(target):
    """ORFS from an empty work folder up to `target`; returns the start time."""
    t0 = time.time()
    progress(DESIGN, f"openroad-flow-scripts {target}", t0)
    if WORK.exists():
        shutil.rmtree(WORK)
    orfs(target)
    return t0


def run_block():
    """The block's flow and sign-off; build/block/result.json holds its wall and CPU seconds
    (`cpu_s`: this process's and its children's, ORFS and the sign-off tools, over the run;
    the budget of R16/R20, `cavetta/budget.py`)."""
    from .flow import cpu_seconds
    c0 = cpu_seconds()
    t0 = fresh_orfs("finish")
    iterations = route_iterations(LOGS / "5_2_route.log")
    gds = BUILD / "block" / f"{DESIGN}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(RESULTS / "6_final.gds", gds)
    progress(DESIGN, "drc", t0)
    counts = {"magic": drc.magic_count(DESIGN, "block", gds, DESIGN),
              "klayout": drc.klayout_count(DESIGN, "block", gds, DESIGN)}
    progress(DESIGN, "sta", t0)
    slack, sta_out = timing()
    progress(DESIGN, "lvs", t0)
    lvs_ok, lvs_text = lvs()
    res = {"cells": cell_counts(), "steps_s": step_times(), "area": area(), "route_iterations": iterations,
           "lvs": {"ok": lvs_ok, "result": lvs_text},
           "drc": {k: v[0] for k, v in counts.items()}, "drc_text": {k: v[1][:600] for k, v in counts.items()},
           "timing": slack, "wall_s": round(time.time() - t0, 1), "cpu_s": round(cpu_seconds() - c0, 1)}
    write_atomic(BUILD / "block" / "result.json", json.dumps(res, indent=1, sort_keys=True) + "\n")
    report(res, sta_out)
    progress(DESIGN, "done", t0)
    return res


def report(res, sta_out):
    t = res["timing"]
    ours = {k: v for k, v in res["cells"].items() if k.startswith("dmn_")}
    kit = {k: v for k, v in res["cells"].items() if not k.startswith("dmn_")}
    out = ["# Block report: cmp4", "",
           "Generated by `make block`: OpenROAD-flow-scripts (sky130hs) with lib/ views, then sign-off.", "",
           "| figure | value |", "|---|---|",
           f"| clock period (ns) | {t['PERIOD']:.2f} |",
           f"| worst setup slack (ns) | {t['SETUP_WNS']:.3f} |",
           f"| worst hold slack (ns) | {t['HOLD_WNS']:.3f} |",
           f"| Magic DRC (full) errors | {res['drc']['magic']} |",
           f"| KLayout sky130A_mr.drc errors | {res['drc']['klayout']} |",
           f"| LVS (netgen, Magic extraction vs routed netlist) | {' '.join(res['lvs']['result'].split())} |"]
    out += [f"| detailed route iterations (limit {route_limit()}) | {res['route_iterations']} |"]
    out += [f"| {k} | {v} |" for k, v in res["area"].items()]
    out += ["", "Cavetta cells: " + ", ".join(f"{k} x{v}" for k, v in ours.items()), "",
            "Kit cells: " + ", ".join(f"{k} x{v}" for k, v in kit.items())]
    paths = re.findall(r"^Startpoint: .*?slack \((?:MET|VIOLATED)\)", sta_out, re.M | re.S)
    out += ["", "Worst paths through Cavetta cells (setup, then hold; OpenSTA with SPEF):", ""]
    for p in paths[:2]:
        out += ["```", p.strip(), "```", ""]
    write_atomic(ROOT / "reports" / "block.md", "\n".join(out) + "\n")


MAGIC_EXTRACT_KIT = r"""
if {[catch {
    gds read %(gds)s
    foreach c {%(cells)s} {
        load $c
        select top cell
        extract all
        ext2spice lvs
        ext2spice -o %(out)s/$c.spice
    }
} err]} { puts "CAVETTA_ERROR $err" }
quit -noprompt
"""

MAGIC_EXTRACT_BLOCK = r"""
if {[catch {
    gds read %(gds)s
    load %(top)s
    select top cell
    port makeall
    extract all
    ext2spice lvs
    ext2spice -o %(out)s
} err]} { puts "CAVETTA_ERROR $err" }
quit -noprompt
"""

NETGEN = """set l [readnet spice {layout}]
set s [readnet spice {kit}]
readnet spice {cdl} $s
readnet verilog {verilog} $s
lvs "$l {top}" "$s {top}" {setup} {report}
"""


def powered_verilog(path):
    """The routed netlist with power pins; well pins (VPB, VNB: tied by the taps) added."""
    script = path.with_suffix(".tcl")
    script.write_text(f"read_db {RESULTS / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {path}\nexit\n")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], DESIGN, "lvs", "openroad", cwd=path.parent)
    text = path.read_text()
    text = re.sub(r"\.VPWR\((\w+)\)\);", r".VPWR(\1), .VPB(\1));", text)
    text = re.sub(r"\.VGND\((\w+)\),", r".VGND(\1), .VNB(\1),", text)
    path.write_text(text)
    return sorted(set(re.findall(r"^\s*(sky130_fd_sc_hs__\w+)\s", text, re.M)))


def lvs():
    """Magic extraction of the routed GDS against the routed netlist (our CDL, kit cells
    extracted from the platform GDS); returns (ok, summary)."""
    from .verify.drc import run_magic
    d = BUILD / "block" / "lvs"
    shutil.rmtree(d, ignore_errors=True)
    (d / "kit").mkdir(parents=True)
    kit_cells = powered_verilog(d / "cmp4_pwr.v")
    run_magic(DESIGN, "lvs", MAGIC_EXTRACT_KIT % {"gds": flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds",
                                                  "cells": " ".join(kit_cells), "out": d / "kit"}, d / "kit" / "extract.tcl")
    (d / "kit.spice").write_text("".join((d / "kit" / f"{c}.spice").read_text() for c in kit_cells))
    (d / "layout").mkdir()
    run_magic(DESIGN, "lvs", MAGIC_EXTRACT_BLOCK % {"gds": BUILD / "block" / f"{DESIGN}.gds", "top": DESIGN,
                                                    "out": d / "cmp4.spice"}, d / "layout" / "extract.tcl")
    return compare(d / "cmp4_pwr.v", d / "cmp4.lvs.out")


def compare(verilog, report):
    """netgen: the extracted block (build/block/lvs) against `verilog`; returns (ok, summary)."""
    from .verify.lvs import FAILS, MATCH
    from .tools import pdk_root
    d = BUILD / "block" / "lvs"
    script = report.with_suffix(".tcl")
    script.write_text(NETGEN.format(layout=d / "cmp4.spice", kit=d / "kit.spice", cdl=ROOT / "lib" / "cavetta.cdl",
                                    verilog=verilog, top=DESIGN, report=report,
                                    setup=pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"))
    report.unlink(missing_ok=True)
    proc = run(["netgen", "-batch", "source", str(script)], DESIGN, "lvs", "netgen", cwd=report.parent)
    if not report.is_file():
        raise CavettaError(DESIGN, "lvs", "netgen", " | ".join(proc.stdout.strip().splitlines()[-4:]))
    text = report.read_text()
    final = text[text.rfind("Final result"):][:200] if "Final result" in text else "no final result"
    ok = bool(MATCH.search(text)) and not any(f in text for f in FAILS)
    return ok, final.strip()
