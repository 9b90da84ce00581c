"""Running ngspice decks from the command benches and reading what they print."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|could not find|unknown subckt|no such|simulation\(s\) aborted|"
                   r"timestep too small|singular matrix", re.IGNORECASE)


# The start-up lines that signoff gives its own decks, so that a command bench simulates the same way
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def corner():
    """Corner name, process, supply and temperature that signoff gives the command."""
    return {
        "name": signoff_env("SIGNOFF_CORNER"),
        "process": signoff_env("SIGNOFF_PROCESS"),
        "vdd": float(signoff_env("SIGNOFF_VDD")),
        "temp": float(signoff_env("SIGNOFF_TEMP")),
    }


def header():
    """Lines that bring in the corner's models and the listed cells."""
    return (f".include {signoff_env('SIGNOFF_HEADER')}\n"
            f".include {signoff_env('SIGNOFF_NETLIST')}\n")


EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by Magic\s*$")


def extracted_cells(netlist=None):
    """Names of the cells that signoff's netlist gives as extracted from their layout, in its order."""
    path = Path(netlist or signoff_env("SIGNOFF_NETLIST"))
    if not path.is_file():
        raise SimulationError(f"no netlist at {path}")
    return [match.group(1) for line in path.read_text().splitlines() if (match := EXTRACTED.match(line))]


def provenance(netlist=None):
    """Which cells a run simulated as extracted, and that the rest are schematic, in words for its log."""
    cells = extracted_cells(netlist)
    return f"{', '.join(cells)} extracted by Magic, other cells schematic" if cells else "every cell schematic"


def cpu_seconds():
    """User and system time of this process and of every process it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def workdir(*parts):
    folder = Path(signoff_env("SIGNOFF_DIR")).joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name, expect=(), allow=None):
    """Run `deck` (text) in batch mode in `folder`; return the `name = value` lines it printed.

    Raises SimulationError when ngspice fails, reports an error, or leaves out a name in `expect`. Lines that
    match the regular expression `allow` are not taken as errors here, and the caller must judge them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)

    for line in result.stdout.splitlines():
        if FATAL.search(line) and "warning" not in line.lower() and not (allow and allow.search(line)):
            raise SimulationError(f"{deck_path}: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}")

    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{deck_path}: no value printed for {', '.join(missing)}")
    return values


def read_wrdata(path, count):
    """Read an ngspice `wrdata` file of `count` vectors: returns time and a (count, n) array."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: missing or empty waveform")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable waveform ({error})") from error
    if table.shape[1] != 2 * count:
        raise SimulationError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    return table[:, 0], table[:, 1::2].T
