"""Verilog behavioural model of a footed domino cell, its check against ngspice, and a bench
that runs step tables on the models (R7)."""
import re

from . import sim, topology
from .tools import BUILD, CavettaError, write_atomic, run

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


def step_bench(runs):
    """The bench and its step files ({name: text}) for `runs` ([(cell, [(CLK, {input: value}),
    ...])]): each run drives its own instance from time 0 with the steps of its file, each
    step's values applied together and held 1 ns, then 'S <run> <step> <Z>' printed."""
    decls, blocks, files = [], [], {}
    for i, (name, steps) in enumerate(runs):
        pins = topology.build(name).inputs + ["CLK"]
        files[f"run{i}.mem"] = "".join("".join(str((v | {"CLK": clk})[p]) for p in pins) + "\n" for clk, v in steps)
        decls += [f"    reg {', '.join(f'r{i}_{p}' for p in pins)};", f"    wire z{i};",
                  f"    reg [{len(pins) - 1}:0] m{i} [0:{len(steps) - 1}];", f"    integer k{i};",
                  f"    {name} u{i} ({', '.join(f'.{p}(r{i}_{p})' for p in pins)}, .Z(z{i}));"]
        blocks.append(f"""    initial begin
        $readmemb("run{i}.mem", m{i});
        for (k{i} = 0; k{i} < {len(steps)}; k{i} = k{i} + 1) begin
            {{{', '.join(f'r{i}_{p}' for p in pins)}}} = m{i}[k{i}];
            #1 $display("S {i} %0d %b", k{i}, z{i});
        end
    end""")
    return "`timescale 1ns / 1ps\nmodule steps;\n" + "\n".join(decls + blocks) + "\nendmodule\n", files


def run_steps(model_text, runs, wd):
    """Z after every step of each run, all runs in one Icarus simulation of `model_text`:
    [[Z, ...] per run], each Z as printed ('0', '1', 'x', 'z'). A failed compile or run, a
    missing or repeated step or an unparsed line raises CavettaError."""
    write_atomic(wd / "models.v", model_text)
    bench, files = step_bench(runs)
    for name, text in files.items():
        write_atomic(wd / name, text)
    write_atomic(wd / "steps.v", bench)
    run(["iverilog", "-g2012", "-o", "steps.vvp", "steps.v", "models.v"], "-", "sim", "iverilog", cwd=wd)
    out = run(["vvp", "-n", "steps.vvp"], "-", "sim", "iverilog", cwd=wd).stdout
    got = {}
    for line in out.splitlines():
        m = re.fullmatch(r"S (\d+) (\d+) (\S+)", line)
        if not m or (int(m[1]), int(m[2])) in got:
            raise CavettaError("-", "sim", "iverilog", f"{'unparsed' if not m else 'repeated'} line {line!r}")
        got[int(m[1]), int(m[2])] = m[3]
    for i, (name, steps) in enumerate(runs):
        missing = [k for k in range(len(steps)) if (i, k) not in got]
        if missing:
            raise CavettaError(name, "sim", "iverilog", f"no Z printed for {len(missing)} of {len(steps)} "
                               f"steps, the first step {missing[0]}")
    if len(got) != sum(len(steps) for _, steps in runs):
        raise CavettaError("-", "sim", "iverilog", "Z printed for steps the runs do not have")
    return [[got[i, k] for k in range(len(steps))] for i, (_, steps) in enumerate(runs)]
