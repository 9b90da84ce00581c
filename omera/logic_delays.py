"""The routed logic's delays on the gm search's path, at each corner of the kit's sky130_fd_sc_hd Liberty.

The cell takes tune on the clk_div edge after the one that raised it and starts its replica there, and the
race ends at the first edge at which the synchroniser takes tune_out high. Beside the replica's crossing the
race therefore counts in, from tune_out at the cell to the first flop with its setup, less that flop's clock
latency; out, from clk_div at the logic's port to tune at the cell, must end before the cell's next edge.
flow/tune_path_delays.tcl reads both from a flow run's final database and parasitics in OpenROAD; TABLE holds
them for every Liberty file (scripts/logic_delays.py writes it), and lookup picks a corner's.
"""

import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "tune_path_delays.tcl"
RESULTS = Path("results") / "sky130hd" / "omera_ctrl" / "base"
TABLE = ROOT / "omera" / "logic_delays.json"
LIBRARY = re.compile(r"^sky130_fd_sc_hd__(tt|ss|ff)_(n?\d+)C_(\d)v(\d\d)\.lib$")
REPORT = re.compile(r"^== (out|in)\n(.*?)(?=^== |\Z)", re.MULTILINE | re.DOTALL)
START = re.compile(r"^Startpoint: (\S+)", re.MULTILINE)
END = re.compile(r"^Endpoint: (\S+)", re.MULTILINE)
# each report gives its times twice, the second arrival with its sign turned for the slack's sum
ARRIVAL = re.compile(r"^\s+(\d+\.\d+)\s+data arrival time$", re.MULTILINE)
REQUIRED = re.compile(r"^\s+(\d+\.\d+)\s+data required time$", re.MULTILINE)
PERIOD = 4.0
# About 20 fF for each wire between the logic and the balance cell, whose length no floorplan fixes yet; tune
# also drives the cell's flop (a NAND input and a pass switch's diffusion, about 4 fF).
WIRE_LOAD_PF = 0.020
TUNE_LOAD_PF = 0.024
TIMEOUT_S = 300


def libraries(pdk_root):
    """{name: (process, temperature in C, supply in V, path)} of the kit's plain (non-CCS) Liberty files."""
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    found = {}
    for path in sorted(folder.glob("*.lib")):
        match = LIBRARY.match(path.name)
        if match:
            process, temp, volts, hundredths = match.groups()
            found[path.stem.split("__")[1]] = (process, int(temp.replace("n", "-")),
                                               int(volts) + int(hundredths) / 100, path)
    if not found:
        raise RuntimeError(f"no sky130_fd_sc_hd Liberty files in {folder}")
    return found


def one(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise RuntimeError(f"the {what} lacks a figure: {text.strip()[-400:]}")
    if len(set(found)) != 1:
        raise RuntimeError(f"the {what} repeats a figure: {found}")
    return found[0]


def read(text):
    """(out_ns, in_ns, out_start, in_end) from the script's two path reports: out is tune's arrival at its
    port, in is tune_out's arrival at the first flop less that flop's required time beyond one period. A
    missing report or figure, or one given twice, raises RuntimeError."""
    reports = REPORT.findall(text)
    if sorted(name for name, _ in reports) != ["in", "out"]:
        raise RuntimeError(f"the delay report lacks a path: {text.strip()[-400:]}")
    out, into = dict(reports)["out"], dict(reports)["in"]
    out_ns = float(one(ARRIVAL, out, "out path"))
    in_ns = float(one(ARRIVAL, into, "in path")) - (float(one(REQUIRED, into, "in path")) - PERIOD)
    return out_ns, in_ns, one(START, out, "out path"), one(END, into, "in path")


def measure(work, path):
    results = Path(work) / RESULTS
    env = dict(os.environ, OMERA_LIBERTY=str(path), OMERA_ODB=str(results / "6_final.odb"),
               OMERA_SPEF=str(results / "6_final.spef"), OMERA_TUNE_LOAD_PF=str(TUNE_LOAD_PF),
               OMERA_WIRE_LOAD_PF=str(WIRE_LOAD_PF),
               OMERA_CLK_PERIOD_NS=str(PERIOD))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    if run.returncode != 0:
        raise RuntimeError(f"openroad failed on {path.name}: {run.stdout.strip()[-400:]}")
    return read(run.stdout)


def table(work, pdk_root=None):
    """{library: {process, temp, vdd, out_ns, in_ns}} of a flow run in `work` (its WORK_HOME), and the two
    registers that the paths run through, as (out_start, in_end). Registers that differ between libraries,
    or a missing database, raise RuntimeError."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (Path(work) / RESULTS / name).is_file():
            raise RuntimeError(f"no {name} under {Path(work) / RESULTS}")
    found, ends = {}, set()
    for name, (process, temp, vdd, path) in libraries(pdk_root or os.environ["PDK_ROOT"]).items():
        out_ns, in_ns, start, end = measure(work, path)
        ends.add((start, end))
        found[name] = {"process": process, "temp": temp, "vdd": vdd, "out_ns": round(out_ns, 4),
                       "in_ns": round(in_ns, 4)}
    if len(ends) != 1:
        raise RuntimeError(f"the corners time different registers: {sorted(ends)}")
    return found, ends.pop()


def drift(measured, text):
    """The largest difference in ns between `measured` (table's first part) and the table in `text`, over
    both figures of every library; a library on one side only, or an unreadable table, raises ValueError."""
    try:
        committed = json.loads(text)["libraries"]
        if set(committed) != set(measured):
            raise ValueError(f"the libraries differ: {sorted(set(committed) ^ set(measured))}")
        return max(abs(float(committed[name][key]) - float(measured[name][key]))
                   for name in measured for key in ("out_ns", "in_ns"))
    except (KeyError, TypeError, AttributeError, json.JSONDecodeError) as error:
        raise ValueError(f"the logic's delay table is unreadable: {error!r}") from error


def lookup(process, temp, vdd, text=None):
    """(out, in, library): the delays in seconds from the Liberty corner of the same process nearest in
    temperature and then in supply, the lower supply on a tie.

    in is negative where the first flop's clock latency exceeds its input path and setup. `text` is the
    table's JSON (TABLE's unless given); a process it lacks, an entry without its figures, or an out, or out
    + in, that is not positive raises ValueError.
    """
    text = TABLE.read_text() if text is None else text
    try:
        entries = [(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), float(entry["out_ns"]),
                    float(entry["in_ns"])) for name, entry in json.loads(text)["libraries"].items()]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"the logic's delay table is unreadable: {error!r}") from error
    same = [entry for entry in entries if entry[1] == process]
    if not same:
        raise ValueError(f"the logic's delay table has no {process!r} library")
    name, _, _, _, out_ns, in_ns = min(same, key=lambda entry: (abs(entry[2] - temp), abs(entry[3] - vdd),
                                                                entry[3]))
    if out_ns <= 0 or out_ns + in_ns <= 0:
        raise ValueError(f"{name}: the logic's delays {out_ns} and {in_ns} ns are not a path's (out and out + in "
                         "must be positive)")
    return out_ns * 1e-9, in_ns * 1e-9, name
