#!/usr/bin/env python3
"""The replica's crossing after a gm code step, timed at delays from the step, against the settled crossing:
how long the logic must rest after loading a trial code (make tune-settle, outside CI)."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import spice, tune_cosim  # noqa: E402
from omera.workers import workers  # noqa: E402

# the largest steps that connect tail lines: segment 3 on (trial 2 going up), and segments 1 and 2 on together
# (a restart from a low code)
STEPS = "16:24 0:16"
DELAYS_NS = "300 400 512 600"
REST_NS = 512


def parsed(name, text, convert):
    try:
        values = [convert(item) for item in text.split()]
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a list of numbers") from None
    if not values:
        raise ValueError(f"{name} is empty")
    return values


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    steps = [tuple(int(code) for code in step.split(":"))
             for step in parsed("OMERA_STEPS", os.environ.get("OMERA_STEPS", STEPS), str)]
    if any(len(step) != 2 or not all(0 <= code < tune_cosim.GM_CODES for code in step) for step in steps):
        raise ValueError(f"steps {steps} are not pairs of gm codes")
    delays = [value * 1e-9 for value in parsed("OMERA_DELAYS_NS", os.environ.get("OMERA_DELAYS_NS", DELAYS_NS),
                                                float)]
    jobs = [(new, new, 0.0) for _, new in steps] + [(old, new, delay) for old, new in steps for delay in delays]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        timed = dict(zip(jobs, pool.map(lambda job: tune_cosim.timed_after_step(folder, vdd, *job), jobs)))

    print(f"replica after a gm code step at {corner['name']}; {spice.provenance()}")
    print("| step | tune after the step, ns | crossing, ns | against the settled crossing | na, mV |")
    print("| --- | --- | --- | --- | --- |")
    worst = 0.0
    for old, new in steps:
        settled, _ = timed[(new, new, 0.0)]
        if settled is None:
            raise spice.SimulationError(f"the replica does not cross at code {new}")
        for delay in delays:
            crossed, na = timed[(old, new, delay)]
            error = None if crossed is None else 100 * (crossed / settled - 1)
            shown = "none" if crossed is None else f"{crossed * 1e9:.2f}"
            against = "late beyond the run" if error is None else f"{error:+.2f} %"
            print(f"| {old} to {new} | {delay * 1e9:.0f} | {shown} | {against} | {na * 1e3:.1f} |")
            if abs(delay * 1e9 - REST_NS) < 0.5:
                worst = max(worst, float("inf") if error is None else abs(error))
        print(f"| {new} held | | {settled * 1e9:.2f} | | |")
    if any(abs(delay * 1e9 - REST_NS) < 0.5 for delay in delays):
        print(f"worst_at_rest_pct = {worst:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"tune settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
