"""Each cell's layout held to a recorded digest (tests/cases/layout_digests.json): the
sha256 of its GDS beside the sha256 of the schematic it was drawn from (its CDL: devices,
nets, W, L and fingers). A change to the layout code that changes a cell's GDS while its
schematic is the same is caught; a changed schematic asks for the record to be rewritten
(`python -m cavetta layout-digests`) in the same change."""
import hashlib
import json
from pathlib import Path

from ..tools import BUILD, ROOT, write_atomic
from ..topology import build, cdl

RECORD = ROOT / "tests" / "cases" / "layout_digests.json"


def sha(data):
    return hashlib.sha256(data).hexdigest()


def digests(names, gds_folder=None):
    """{cell: {"schematic": sha256 of its CDL, "gds": sha256 of its GDS in `gds_folder`}}."""
    folder = Path(gds_folder or BUILD / "gds")
    return {n: {"schematic": sha(cdl(build(n)).encode()), "gds": sha((folder / f"{n}.gds").read_bytes())}
            for n in names}


def recorded(path=RECORD):
    return json.loads(Path(path).read_text())["cells"]


def differences(record, today):
    """What differs between the recorded digests and today's, one line per cell: a cell
    missing on either side, a schematic changed since the record, a GDS changed under the
    same schematic."""
    out = [f"{n}: not in the record" for n in today if n not in record]
    out += [f"{n}: recorded, not built" for n in record if n not in today]
    for n in (n for n in today if n in record):
        if today[n]["schematic"] != record[n]["schematic"]:
            out.append(f"{n}: its schematic changed since the record: rewrite it (python -m cavetta layout-digests)")
        elif today[n]["gds"] != record[n]["gds"]:
            out.append(f"{n}: GDS {today[n]['gds'][:12]} differs from the recorded {record[n]['gds'][:12]} "
                       "under the same schematic")
    return out


def write(names, path=RECORD):
    text = json.dumps({"about": __doc__.split("\n\n")[0].replace("\n", " "), "cells": digests(names)},
                      indent=1, sort_keys=True)
    write_atomic(Path(path), text + "\n")
