"""Bad input gets one clear error and loses nothing (level: command line): each case exits
non-zero with a message naming the cell, stage and tool, and leaves the cell's outputs
and the committed views as they were. The commands run on a build folder in this process's
run folder holding a copy of the library's outputs of the cell (`OUTPUTS`), so that the
library's build is only read."""
import hashlib
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cavetta import topology
from cavetta.tools import BUILD, ROOT, CavettaError
from tests import damage

CELL = "dmn_nand2_kj"
VIEWS = [ROOT / "lib" / "cavetta__tt_025C_1v80.lib", ROOT / "lib" / "cavetta.lef"]
OUTPUTS = [f"char/{CELL}.json", f"results/{CELL}.json", f"gds/{CELL}.gds", f"cdl/{CELL}.cdl", f"ext/{CELL}/*.spice"]


def build():
    """The build folder the commands run on: the library's outputs of CELL, copied once."""
    folder = damage.scratch("build")
    for pattern in OUTPUTS:
        for src in sorted(BUILD.glob(pattern)):
            dst = folder / src.relative_to(BUILD)
            if not dst.is_file():
                dst.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(src, dst)
    return folder


def kept():
    """The committed views and the cell's outputs in `build()` (one of each kind at least)."""
    outputs = [p for pattern in OUTPUTS for p in sorted(build().glob(pattern))]
    if len(outputs) < len(OUTPUTS):
        raise AssertionError(f"the library's outputs of {CELL} are incomplete: {[str(p) for p in outputs]}")
    return VIEWS + outputs


def digest():
    return {str(p): hashlib.sha256(p.read_bytes()).hexdigest() for p in kept()}


def fake_tool(folder, name, script):
    path = Path(folder) / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


class CommandErrors(unittest.TestCase):
    def cavetta(self, args, env_change=None, drop=()):
        env = os.environ | {"CAVETTA_BUILD": str(build())}
        env = {k: v for k, v in env.items() if k not in drop} | (env_change or {})
        before = digest()
        p = subprocess.run([sys.executable, "-m", "cavetta", *args], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        self.assertEqual(digest(), before, f"outputs changed by {args}")
        self.assertEqual(p.returncode, 2, p.stdout[-500:] + p.stderr[-500:])
        self.assertEqual(len([l for l in p.stderr.splitlines() if l.startswith("error:")]), 1, p.stderr)
        return p.stderr

    def test_unknown_cell(self):
        self.assertIn("[dmn_nand9_kj] topology (cavetta): unknown cell", self.cavetta(["cell", "--cell", "dmn_nand9_kj"]))

    def test_knob_outside_range(self):
        err = self.cavetta(["cell", "--cell", CELL, "--knobs", '{"s": 1.5}'],
                           {"CAVETTA_BUILD": tempfile.mkdtemp()})
        self.assertIn(f"[{CELL}] sizing (cavetta): knob s=1.5 outside [0, 1]", err)

    def test_width_below_minimum_names_the_rule(self):
        err = self.cavetta(["cell", "--cell", CELL, "--knobs", '{"w_eval": 0.3}'],
                           {"CAVETTA_BUILD": tempfile.mkdtemp()})
        self.assertIn("w_eval=0.3 um below the 0.42 um minimum (difftap.2", err)

    def test_foot_below_minimum_names_the_rule(self):
        err = self.cavetta(["cell", "--cell", CELL, "--knobs", '{"w_foot": 0.415}'],
                           {"CAVETTA_BUILD": tempfile.mkdtemp()})
        self.assertIn("w_foot=0.415 um below the 0.42 um minimum (difftap.2", err)

    def test_sized_variant_needs_its_own_build_folder(self):
        err = self.cavetta(["cell", "--cell", CELL, "--knobs", '{"w_eval": 1.6}'], drop=("CAVETTA_BUILD",))
        self.assertIn(f"[{CELL}] cell (cavetta): other knobs than the library's need their own folder", err)

    def test_missing_tool(self):
        with tempfile.TemporaryDirectory() as d:
            err = self.cavetta(["drc", "--cell", CELL], {"PATH": d})
        self.assertIn(f"[{CELL}] drc (magic): 'magic' not found on PATH", err)

    def test_missing_pdk_root(self):
        self.assertIn("PDK_ROOT is not set", self.cavetta(["char", "--cell", CELL], drop=("PDK_ROOT",)))

    def test_crashing_tool(self):
        with tempfile.TemporaryDirectory() as d:
            fake_tool(d, "ngspice", "echo 'Segmentation fault' >&2; kill -SEGV $$")
            err = self.cavetta(["char", "--cell", CELL], {"PATH": f"{d}:{os.environ['PATH']}"})
        self.assertIn(f"[{CELL}] characterise (ngspice)", err)
        self.assertIn("Segmentation fault", err)

    def test_simulation_that_does_not_converge(self):
        with tempfile.TemporaryDirectory() as d:
            fake_tool(d, "ngspice", "echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09'; "
                                    "echo 'tran simulation(s) aborted'; exit 1")
            err = self.cavetta(["sim", "--cell", CELL], {"PATH": f"{d}:{os.environ['PATH']}"})
        self.assertIn(f"[{CELL}] sim (ngspice)", err)
        self.assertIn("at its count limit (itl1=100 itl2=50 itl4=10)", err)   # R22: the count it hit
        self.assertIn("Timestep too small", err)

    def test_error_crosses_a_process_pool(self):
        with ProcessPoolExecutor(1) as pool:
            with self.assertRaisesRegex(CavettaError, r"^\[dmn_nand9_kj\] topology \(cavetta\): unknown cell"):
                pool.submit(topology.build, "dmn_nand9_kj").result()


if __name__ == "__main__":
    unittest.main()
