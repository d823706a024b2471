"""Batch ngspice runs: one thread, a run folder of their own, a fixed seed, and step limits by count."""

import re
import subprocess
from pathlib import Path

from . import tech

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set rndseed={seed}
set skywaterpdk
option noinit
"""

# Newton iteration limits for the operating point and for each transient step. The seed goes in the deck
# as well, because ngspice 45 does not repeat trrandom draws with rndseed from .spiceinit alone.
OPTIONS = ".option itl1=500 itl2=200 itl4=50 seed={seed}\n"


class SimulationError(RuntimeError):
    pass


def header(corner="tt", models=None):
    """The model include for one of the kit's process corners."""
    models = models or tech.model_library()
    return f".lib {models} {corner}\n"


def run(deck, folder, seed=1, name="run"):
    """Run one deck in folder (created if missing). Returns the log text; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(seed=int(seed)))
    deck_path = folder / f"{name}.sp"
    text = deck if deck.rstrip().lower().endswith(".end") else deck.rstrip() + "\n.end\n"
    lines = text.split("\n", 1)
    deck_path.write_text(lines[0] + "\n" + OPTIONS.format(seed=int(seed)) + lines[1])
    log_path = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for line in log.splitlines():
        if re.match(r"\s*(Error|error:|.*singular matrix|.*Timestep too small)", line):
            raise SimulationError(f"ngspice on {deck_path}: {line.strip()}")
    return log


def values(log):
    """Every 'name = number' line of a log, as floats; the last one wins."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            raise SimulationError(f"the log prints {name} = {number}, which is not a number") from None
    return found
