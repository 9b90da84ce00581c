#!/usr/bin/env python3
"""Flow bench: the control logic through the ORFS flow on sky130hd, and the figures of its final reports."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import logic_delays, spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
REPORTS = Path("reports") / "sky130hd" / "omera_ctrl" / "base"
LOGS = Path("logs") / "sky130hd" / "omera_ctrl" / "base"
TIMEOUT_S = 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^Corner: (\S+)\nCheck: (\S+)\n(.*?)(?=^Corner: |^Design:|\Z)", re.MULTILINE | re.DOTALL)
GROUP_SLACK = re.compile(rf"^(\S.*?)\s+({NUMBER})$", re.MULTILINE)
TOTAL_POWER = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%$", re.MULTILINE)
DESIGN_AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.$", re.MULTILINE)
CELL_ROW = re.compile(rf"^  (\S.*?)\s+(\d+)\s+{NUMBER}$", re.MULTILINE)
ROUTE_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)

# cells without logic, left out of the count
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Endcap cell", "Antenna cell", "Tie cell")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and of every process it has waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def sections(text):
    """{(corner, check): body} of flow/final_report.tcl's report."""
    found = {}
    for corner, check, body in SECTION.findall(text):
        if (corner, check) in found:
            raise BenchError(f"the corner report has {check} at {corner} twice")
        found[corner, check] = body
    return found


def group_slack(body, what):
    """Worst slack over the path groups of one report_checks -format slack_only table."""
    lines = body.strip().splitlines()
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise BenchError(f"{what}: no slack table")
    slacks = []
    for line in lines[2:]:
        found = GROUP_SLACK.fullmatch(line)
        if not found:
            raise BenchError(f"{what}: unread line {line!r}")
        slacks.append(float(found.group(2)))
    return min(slacks)


def worst_slacks(text):
    """(setup, hold) worst slack in ns over every corner."""
    found = sections(text)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            if (corner, check) not in found:
                raise BenchError(f"the corner report has no {check} at {corner}")
            values.append(group_slack(found[corner, check], f"{check} at {corner}"))
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def power_mw(text):
    """Total power at the corner that draws the most, mW."""
    found = sections(text)
    values = []
    for corner in CORNERS:
        if (corner, "power") not in found:
            raise BenchError(f"the corner report has no power at {corner}")
        totals = TOTAL_POWER.findall(found[corner, "power"])
        if len(totals) != 1:
            raise BenchError(f"power at {corner}: no single Total row")
        values.append(float(totals[0]) * 1e3)
    return max(values)


def design(text):
    """(area in um^2, count of cells with logic) from the report's design part."""
    if text.count("\nDesign:\n") != 1:
        raise BenchError("the corner report has no design part")
    part = text.split("\nDesign:\n", 1)[1]
    areas = DESIGN_AREA.findall(part)
    if len(areas) != 1:
        raise BenchError("no single design area")
    rows = dict((name, int(count)) for name, count in CELL_ROW.findall(part))
    if "Total" not in rows:
        raise BenchError("no total in the cell usage")
    cells = rows.pop("Total")
    if sum(rows.values()) != cells:
        raise BenchError(f"the cell usage rows add up to {sum(rows.values())}, not to their total {cells}")
    return float(areas[0]), cells - sum(count for name, count in rows.items() if name in PHYSICAL_ONLY)


def route_violations(log, report):
    """The detailed router's last count in the route log, which its marker report must repeat."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise BenchError("the route log has no count of violations")
    markers = len(ROUTE_MARKER.findall(report))
    if markers != int(counts[-1]):
        raise BenchError(f"the route report has {markers} markers against the log's {counts[-1]}")
    return markers


def antenna_violations(log):
    """Nets that break the antenna rule at the route log's last check_antennas, which follows every repair."""
    found = ANTENNA_NETS.findall(log)
    if not found:
        raise BenchError("the route log has no antenna count")
    return int(found[-1])


def read(path):
    if not path.is_file():
        raise BenchError(f"no {path}")
    return path.read_text()


def figures(work):
    """Every figure of a finished flow in work (its WORK_HOME)."""
    corners = read(work / REPORTS / "6_corners.rpt")
    route = read(work / LOGS / "5_2_route.log")
    setup, hold = worst_slacks(corners)
    area, cells = design(corners)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(route, read(work / REPORTS / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(route),
        "cell_count": cells,
        "area_um2": area,
        "power_mw": power_mw(corners),
    }


def main():
    start_cpu, start_wall = cpu_seconds(), time.time()
    folder = spice.workdir()
    work = folder / "orfs"
    log = folder / "flow.log"
    print(f"ORFS flow on sky130hd at the {' and '.join(CORNERS)} corners, work folder {work}")

    with open(log, "w") as output:
        run = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                             timeout=TIMEOUT_S, env=dict(os.environ))
    cpu, wall = cpu_seconds() - start_cpu, time.time() - start_wall
    print(f"flow: {cpu:.0f} s of CPU, {wall:.0f} s wall, log {log}")
    if run.returncode != 0:
        print(log.read_text()[-3000:], file=sys.stderr)
        raise BenchError(f"the flow stopped with exit code {run.returncode}")

    values = figures(work)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"antenna_violations = {values['antenna_violations']}")
    print(f"cell_count = {values['cell_count']}")
    print(f"area_um2 = {values['area_um2']:.0f}")
    print(f"power_mw = {values['power_mw']:.3f}")

    # the gm search's path delays that the benches' co-simulation takes from the committed table
    measured, (start, end) = logic_delays.table(work)
    drift = logic_delays.drift(measured, logic_delays.TABLE.read_text())
    print(f"gm search's path delays through {start} and {end} at {len(measured)} Liberty corners, largest "
          f"difference from {logic_delays.TABLE.relative_to(ROOT)} {drift:.4f} ns")
    print(f"logic_delay_drift_ns = {drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, subprocess.TimeoutExpired, OSError, RuntimeError,
            ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
