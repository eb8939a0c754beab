"""Running external tools: environment checks, clear errors, atomic outputs."""
import os
import shutil
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CAVETTA_BUILD", ROOT / "build"))
REQUIRED_TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "setarch")
SYSTEM_PATH = ("/usr/local/bin", "/usr/bin", "/bin")


class CavettaError(RuntimeError):
    """An error that names the cell, the stage and the tool."""

    def __init__(self, cell, stage, tool, message):
        self.cell, self.stage, self.tool, self.message = cell, stage, tool, message
        super().__init__(f"[{cell}] {stage} ({tool}): {message}")

    def __reduce__(self):   # picklable, so that it crosses a process pool intact
        return CavettaError, (self.cell, self.stage, self.tool, self.message)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise CavettaError("-", "setup", "env", "PDK_ROOT is not set or has no sky130A")
    return Path(root) / "sky130A"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "platforms", "sky130hs").is_dir():
        raise CavettaError("-", "setup", "env", "FLOW_HOME is not set or has no platforms/sky130hs")
    return Path(home)


def require_tool(tool, cell="-", stage="setup"):
    if shutil.which(tool) is None:
        raise CavettaError(cell, stage, tool, f"'{tool}' not found on PATH")


def tool_env(home, extra=None):
    """The environment every tool runs in, fixed by value and never copied from the caller
    (R22): PATH holds the folders of the project's tools and the system's, HOME is the run
    folder (so no user's dotfiles are read), the kit and flow roots, C locale, UTC, one
    thread. `extra` adds variables of the project's own (CAVETTA_BUILD)."""
    tools = [str(Path(w).parent) for t in REQUIRED_TOOLS if (w := shutil.which(t))]
    env = {"PATH": ":".join(dict.fromkeys([*tools, *SYSTEM_PATH])), "HOME": str(home),
           "LC_ALL": "C", "LANG": "C", "TZ": "UTC", "OMP_NUM_THREADS": "1", "PYTHONHASHSEED": "0",
           "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "PDK": "sky130A",
           "FLOW_HOME": os.environ.get("FLOW_HOME", "")}
    return env | (extra or {})


def run(cmd, cell, stage, tool, cwd, env_extra=None, check=True):
    """Run a tool in the folder `cwd` (also its HOME) with `tool_env`; no limit by seconds
    (R22): the decks and flows carry their own counts. On failure raise CavettaError with
    the first lines of the tool's own message."""
    require_tool(tool, cell, stage)
    require_tool(cmd[0], cell, stage)
    Path(cwd).mkdir(parents=True, exist_ok=True)
    if tool == "ngspice":   # one thread per session (default 2): parallelism is make -j's
        Path(cwd, ".spiceinit").write_text("set num_threads=1\n")
    # the tool as the caller's PATH finds it, by its full path: tool_env's PATH orders folders
    proc = subprocess.run([shutil.which(cmd[0]), *cmd[1:]], cwd=cwd, capture_output=True, text=True,
                          env=tool_env(cwd, env_extra))
    if check and proc.returncode != 0:
        raise CavettaError(cell, stage, tool,
                           f"exit {proc.returncode}: " + first_lines(proc.stderr or proc.stdout))
    return proc


def first_lines(text, n=6):
    lines = [l for l in text.strip().splitlines() if l.strip()]
    return " | ".join(lines[:n]) if lines else "(no output)"


@contextmanager
def atomic_path(path):
    """Yield a temporary path beside `path`; rename it over `path` only on success."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".", suffix=path.suffix)
    os.close(fd)
    try:
        yield Path(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def write_atomic(path, text):
    with atomic_path(path) as tmp:
        Path(tmp).write_text(text)


def progress(cell, stage, t0):
    print(f"[{time.time() - t0:7.1f}s] {cell:<16} {stage}", file=sys.stderr, flush=True)


def check_root(cell, gds):
    """Where checks of `gds` write: build/ for the cell's own GDS, else beside that GDS,
    so that checking a damaged copy never replaces the cell's good outputs."""
    own = (BUILD / "gds" / f"{cell}.gds").resolve()
    return BUILD if Path(gds).resolve() == own else Path(gds).resolve().parent / "checks"
