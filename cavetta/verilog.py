"""Verilog behavioural model of a footed domino cell, and its check against ngspice."""
import re

from . import sim, topology
from .tools import BUILD, write_atomic, run

POWER = ["VPWR", "VGND", "VPB", "VNB"]


def expression(tree):
    if isinstance(tree, str):
        return tree
    op = " & " if tree[0] == "s" else " | "
    return "(" + op.join(expression(t) for t in tree[1]) + ")"


def model(cell):
    """Module <cell>: Z = 0 while CLK is 0; while CLK is 1, Z rises once f is 1 and holds (R7)."""
    sig = cell.inputs + ["CLK", "Z"]
    decl = "\n".join(f"    input  {p};" for p in cell.inputs + ["CLK"])
    pdecl = "\n".join(f"    input  {p};" for p in POWER)
    return f"""`timescale 1ns / 1ps
`celldefine
module {cell.name} (
    {", ".join(sig)}
`ifdef USE_POWER_PINS
    , {", ".join(POWER)}
`endif
);
{decl}
    output Z;
`ifdef USE_POWER_PINS
{pdecl}
`endif
    reg Z;
    wire f = {expression(cell.network)};  // Z while CLK is 1 (network of {cell.function})
    initial Z = 1'b0;
    // non-blocking: a flop clocked on the same edge samples Z before it changes, and of the
    // updates in one time step the last, made from the settled CLK and f, is the one Z takes
    always @(*)
        if (!CLK) Z <= 1'b0;         // precharge
        else if (f) Z <= 1'b1;       // evaluate, monotonic: holds 1 until CLK falls
        else Z <= Z;                 // undoes a 1 made from an f not yet settled
endmodule
`endcelldefine
"""


def testbench(cell, vecs):
    """Same sequence as the ngspice bench; prints 'P k z' / 'E k z' at each phase end."""
    ns = sim.PERIOD * 1e9
    q, e = ns / 4, ns / 2 - sim.SAMPLE * 1e9
    regs = ", ".join(cell.inputs + ["CLK"])
    body = []
    for k, v in enumerate(vecs):
        sets = " ".join(f"{p} = {v[p]};" for p in cell.inputs)
        body += [f"        #{q:g} {sets}", f"        #{e - q:g} $display(\"P {k} %b\", Z);",
                 f"        #{ns / 2 - e:g} CLK = 1;", f"        #{e:g} $display(\"E {k} %b\", Z);",
                 f"        #{ns / 2 - e:g} CLK = 0;"]
    conn = ", ".join(f".{p}({p})" for p in cell.inputs + ["CLK", "Z"])
    return f"""`timescale 1ns / 1ps
module tb;
    reg {regs};
    wire Z;
    {cell.name} dut ({conn});
    initial begin
        CLK = 0;
{chr(10).join(body)}
        $finish;
    end
endmodule
"""


def check(cell_name, spice_results, model_text=None):
    """Simulate the model with the ngspice vectors; compare Z at every phase end."""
    cell = topology.build(cell_name)
    vecs = [r["inputs"] for r in spice_results["vectors"]]
    wd = BUILD / "sim" / cell_name / "verilog"
    src = f"{cell_name}{'_given' if model_text else ''}.v"  # a given model never replaces the generated one
    write_atomic(wd / src, model_text or model(cell))
    write_atomic(wd / "tb.v", testbench(cell, vecs))
    run(["iverilog", "-o", "tb.vvp", "tb.v", src], cell_name, "sim", "iverilog", cwd=wd)
    out = run(["vvp", "-n", "tb.vvp"], cell_name, "sim", "iverilog", cwd=wd).stdout
    got = {(p, int(k)): z for p, k, z in re.findall(r"^([PE]) (\d+) (\S+)$", out, re.M)}
    for r in spice_results["vectors"]:
        k = r["index"]
        for phase, key in (("P", "pre"), ("E", "eval")):
            want = str(r[key])
            if got.get((phase, k)) != want:
                name = "precharge" if phase == "P" else "evaluate"
                return False, (f"vector {k} {r['inputs']} end of {name}: Verilog Z="
                               f"{got.get((phase, k))}, ngspice Z={want}")
    return True, f"{len(vecs)} vectors agree at every precharge and evaluate end"

