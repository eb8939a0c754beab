"""Reproducible views (R22): one cell's Magic extraction, run from two build folders of
different path length by callers with different HOMEs, gives the same bytes.
(dmn_nor3_kj: one of its RC capacitances once came out 0.52975f or 0.52974f depending on
the caller's HOME.)"""
import difflib
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from cavetta import sim
from cavetta.tools import BUILD, ROOT, flow_home, pdk_root
from cavetta.verify import extract

CELL = "dmn_nor3_kj"


def extract_in(build, home):
    """`python -m cavetta extract` of the library's GDS of CELL copied into `build`, with
    HOME set to `home`; returns {file name: bytes} of the extraction."""
    (build / "gds").mkdir(parents=True)
    (build / "cdl").mkdir()
    shutil.copy(BUILD / "gds" / f"{CELL}.gds", build / "gds")
    shutil.copy(BUILD / "cdl" / f"{CELL}.cdl", build / "cdl")
    env = {"PATH": os.environ["PATH"], "HOME": str(home),
           "CAVETTA_BUILD": str(build),
           "PDK_ROOT": str(pdk_root().parent), "FLOW_HOME": str(flow_home())}
    p = subprocess.run([sys.executable, "-m", "cavetta", "extract", "--cell", CELL], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    if p.returncode:
        raise AssertionError(p.stderr)
    return {f.name: f.read_bytes() for f in sorted((build / "ext" / CELL).glob("*.spice"))}


def differences(a, b):
    """Lines that differ between two extractions ({name: bytes}), as a unified diff."""
    out = []
    for name in sorted(set(a) | set(b)):
        x, y = (d.get(name, b"").decode().splitlines() for d in (a, b))
        out += difflib.unified_diff(x, y, f"a/{name}", f"b/{name}", n=0, lineterm="")
    return out


class Extraction(unittest.TestCase):
    def test_same_bytes_for_two_homes_and_folders(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            short, long = d / "h", d.joinpath(*["a-much-longer-home-folder-name"] * 4)
            short.mkdir()
            long.mkdir(parents=True)     # (Magic given HOME as is: its last digits differ)
            one = extract_in(d / "b", short)
            two = extract_in(d / "another" / "build-folder-of-a-longer-path", long)
        self.assertEqual(sorted(one), [f"{CELL}.spice", *(f"{CELL}_rc_{c}.spice" for c in sorted(sim.CORNERS))])
        self.assertEqual(differences(one, two), [])
        library = {f.name: f.read_bytes() for f in sorted((BUILD / "ext" / CELL).glob("*.spice"))}
        self.assertEqual(differences(one, library), [])

    def test_a_last_digit_is_caught(self):
        """The comparison sees one capacitance changed in its last digit."""
        rc = extract.rc_path(CELL, "tt").read_bytes()
        cap = next(l for l in rc.decode().splitlines() if l.startswith("C") and l.endswith("f"))
        value = cap.split()[-1]
        bumped = value[:-2] + str((int(value[-2]) + 1) % 10) + "f"
        bad = rc.replace(cap.encode(), (cap[:-len(value)] + bumped).encode(), 1)
        diff = differences({"rc": rc}, {"rc": bad})
        self.assertEqual([l[0] for l in diff if l[:1] in "+-" and l[:3] not in ("+++", "---")], ["-", "+"])


if __name__ == "__main__":
    unittest.main()
