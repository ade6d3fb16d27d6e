"""ngspice runs for benches and the model."""

import os
import pathlib
import re
import resource
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Lines that mean ngspice did not simulate what the deck asked for
FAILURE_PATTERNS = [
    r"^\s*error",
    r"\berror:",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"no such vector",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"unable to find definition",
    r"singular matrix",
    r"^\s*warning: source stepping failed",
    r"transient op failed",
    r"measure .* failed",
    r"fatal",
]

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
"""


class SimulationError(RuntimeError):
    """ngspice failed, or printed something that voids its result."""


class Corner:
    """The corner and files that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("missing " + ", ".join(missing) + " (run the bench through signoff)")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED") or None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    @property
    def window(self):
        """Control window of this corner: 0.4 V to vdd - 0.4 V."""
        return 0.4, self.vdd - 0.4


def set_params(text, **values):
    """Replace the values of named .param entries in a deck."""
    for name, value in values.items():
        pattern = re.compile(r"(^\.param\b[^\n]*?\b" + re.escape(name) + r"\s*=\s*)([^\s]+)",
                             re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + _format(value), text)
        if count != 1:
            raise SimulationError(f".param {name} found {count} times in the deck")
    return text


def _format(value):
    if isinstance(value, str):
        return value
    return f"{value:.9g}"


def render(bench, corner, params=None, includes=()):
    """Bench deck with the corner's models, the cells and any upper levels."""
    path = ROOT / "benches" / f"{bench}.sp" if not str(bench).endswith(".sp") else pathlib.Path(bench)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path} has no title line")
    head = [lines[0],
            f".include {corner.header}",
            f".include {corner.netlist}"]
    head += [f".include {ROOT / include}" for include in includes]
    text = "\n".join(head + lines[1:]) + "\n"
    text = text.replace("$ROOT", str(ROOT))
    if params:
        text = set_params(text, **params)
    return text


def child_cpu():
    """User and system CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, name, folder):
    """Run one deck in batch mode, print the CPU time that ngspice took, and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"ngspice {deck}", flush=True)
    before = child_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"{name}: {child_cpu() - before:.1f} CPU s", flush=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {name}.log")
    check_log(log, deck)
    return log


def check_log(log, label):
    """Raise on the first line of an ngspice log that voids its result."""
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, log, re.IGNORECASE | re.MULTILINE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1: log.find("\n", match.end())]
            raise SimulationError(f"{label}: {line.strip()}")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), -1) if rows else np.empty((0, 0))
    except ValueError:
        raise SimulationError(f"{path} is garbled") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} is empty or garbled")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")

    # Drop repeated time points, which ngspice writes at some breakpoints
    if names[0] == "time":
        keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
        data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log):
    """Values of .meas and print lines of the form 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.()#\[\]@]*)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def emit(name, value):
    """Print one figure in the form that signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
