#!/usr/bin/env python3
"""The detector comparator's calibration at the logic's own timing over a sweep of injected offsets (R20)."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import clocked_cal, spice, tune_cosim  # noqa: E402

# rate code, step and a finer step about zero, in mV, over +-SPAN_MV about the nominal circuit's own zero;
# the finer step covers the band where a kick that follows ts can turn the sign trial
SWEEP = "3:0.25:0.0625:0.25,0:0.5:0.5:0"
SPAN_MV = 2.0
RAMP_MV = 3.0
RAMP_LEG = 1.0e-6
RAMP_SETTLE = 0.3e-6
WORKERS = 3


def offsets(step, fine, fine_span, span=SPAN_MV):
    """Offsets in mV at `step` over +-span and at `fine` over +-fine_span, each once, in order."""
    if not (step > 0 and fine > 0 and fine_span >= 0 and span > 0):
        raise ValueError(f"a sweep of steps {step} and {fine} mV over {span} and {fine_span} mV")
    values = {round(index * step, 6) for index in range(-round(span / step), round(span / step) + 1)}
    values |= {round(index * fine, 6) for index in range(-round(fine_span / fine), round(fine_span / fine) + 1)}
    return sorted(values)


def sweep_points(chosen_rates=None):
    """(rate code, offset in mV) for every point, at `chosen_rates` alone where given. OMERA_SWEEP and
    OMERA_OFFSETS_MV narrow it for trials, and OMERA_HELD_ONLY=1 keeps the rates' clocked trips at zero trim
    alone."""
    points = []
    for part in os.environ.get("OMERA_SWEEP", SWEEP).split(","):
        rate, step, fine, fine_span = part.split(":")
        rate = int(rate)
        if rate not in clocked_cal.RATES:
            raise ValueError(f"no rate code {rate}")
        if chosen_rates and rate not in chosen_rates:
            continue
        chosen = offsets(float(step), float(fine), float(fine_span))
        if os.environ.get("OMERA_OFFSETS_MV"):
            chosen = [float(value) for value in os.environ["OMERA_OFFSETS_MV"].split()]
        points += [(rate, offset) for offset in chosen]
    if not points:
        raise ValueError(f"no sweep at rate codes {chosen_rates}")
    return points


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    slopes = clocked_cal.least_slopes()
    points = sweep_points({int(rate) for rate in sys.argv[1:]})
    rates = sorted({rate for rate, _ in points})
    workers = int(os.environ.get("OMERA_WORKERS", WORKERS))
    held_only = os.environ.get("OMERA_HELD_ONLY") == "1"

    tune_code = tune_cosim.search(folder / "tune", vdd)["code"]
    zeros, levels = clocked_cal.balanced(folder / "balance", vdd, tune_code, rates)
    libraries = clocked_cal.find_libraries()
    vvp = clocked_cal.compile_rtl(folder / "rtl")
    print(f"sign trial at {corner['name']}: gm code {tune_code}, {spice.provenance()}; offsets over "
          f"+-{SPAN_MV} mV about the injection that zeroes avg_a - avg_b at zero trim; residuals against the "
          f"clocked trip, in codes at the least slopes of {clocked_cal.SLOPES.name}")
    for rate in rates:
        current, gain = zeros[rate]
        print(f"rate {rate}: avg_a - avg_b {levels[rate] * 1e3:+.3f} mV at zero trim, zeroed by {current * 1e9:+.3f} "
              f"nA, {gain * 1e-6:.4f} mV/nA there")

    def zero(rate):
        return zeros[rate][0]

    def gain(rate):
        return zeros[rate][1]

    def ramp(rate, start=None):
        span = RAMP_MV * 1e-3 / gain(rate)
        if start is None:
            return clocked_cal.search_ramp(rate, span, RAMP_LEG, RAMP_SETTLE)
        return clocked_cal.Ramp(start, RAMP_SETTLE, span, RAMP_LEG)

    # the clocked trip at zero trim for either sign, which a kick that follows ts pulls apart
    def held(job):
        rate, sign = job
        trim = sign << 14
        current = clocked_cal.run_held(folder / f"held_r{rate}_s{sign}", vdd, tune_code, rate, trim, zero(rate),
                                       ramp(rate, 0.5e-6))
        return current * gain(rate)

    def search(job):
        rate, offset = job
        base = zero(rate) + offset * 1e-3 / gain(rate)
        name = f"search_r{rate}_{offset:+.3f}mV".replace(".", "p")
        result = clocked_cal.run_search(folder / name, vdd, tune_code, rate, base, ramp(rate), vvp, libraries)
        current = result["trip_current"]
        result["residual"] = None if current is None else -current * gain(rate)
        return result

    jobs = [(rate, sign) for rate in rates for sign in (0, 1)]
    if held_only:
        points = []
    # a failed run stops the sweep at once rather than after every queued run
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            trips = dict(zip(jobs, pool.map(held, jobs)))
            results = dict(zip(points, pool.map(search, points)))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    for rate in rates:
        plus, minus = trips[(rate, 0)], trips[(rate, 1)]
        print(f"rate {rate}: clocked trip at zero trim {plus * 1e3:+.3f} mV with ts = 0 and {minus * 1e3:+.3f} mV "
              f"with ts = 1, {(plus - minus) / 2 * 1e3:.3f} mV of kick that follows ts")
        print(f"kick_r{rate}_mv = {(plus - minus) / 2 * 1e3:.3f}")
        print(f"trip_r{rate}_ts0_mv = {plus * 1e3:.3f}")
        print(f"trip_r{rate}_ts1_mv = {minus * 1e3:.3f}")

    if held_only:
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
        return

    beyond = f"beyond +-{RAMP_MV:.0f}"
    print("| rate | injected, mV | code ts:tc:tf | fail | residual, mV | residual, codes |")
    print("| --- | --- | --- | --- | --- | --- |")
    for (rate, offset), result in results.items():
        residual = result["residual"]
        if residual is None:
            left = codes = beyond
        else:
            left, codes = f"{residual * 1e3:+.3f}", f"{residual / slopes[rate]:+.2f}"
        print(f"| {rate} | {offset:+.4g} | {result['sign']}:{result['coarse']}:{result['fine']} | {result['fail']} | "
              f"{left} | {codes} |")

    summary = clocked_cal.summarise(results, slopes)
    for rate, entry in summary.items():
        print(f"points_r{rate} = {entry['points']}")
        print(f"flagged_r{rate} = {entry['flagged']}")
        print(f"unflagged_misses_r{rate} = {entry['misses']}")
        print(f"worst_codes_r{rate} = {entry['worst']:.3f}")
    print(f"unflagged_misses = {sum(entry['misses'] for entry in summary.values())}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"sign trial failed: {error}", file=sys.stderr)
        sys.exit(1)
