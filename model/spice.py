"""Decks of the command benches, which simulate the blocks through signoff's header and netlist."""

import os
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The kit's models need HSPICE compatibility, and every run keeps to one thread.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\n"


class SimulationError(Exception):
    pass


class Corner:
    """The corner that signoff sets for a command bench, read from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment.get("SIGNOFF_CORNER", "")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def deck(title, corner, body):
    """A deck with the corner's models, the listed cells, and the bench fixture with the channel's top level."""
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        body.strip(),
        ".end",
        "",
    ])


def cpu_seconds():
    """Processor time of this process and of every simulation it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(name, text, folder):
    """Run one deck in batch mode in the folder, and fail on any error that ngspice reports."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{name}.sp failed in {folder}: {first}")
    return log
