#!/usr/bin/env python3
"""The detector's trim search and its balance error in boost steps, for one mismatch sample."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel.spectrum import F1, F2  # noqa: E402
from omera import detector, spice  # noqa: E402


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()

    code, crossed, failed = detector.tuning(folder / "tune", vdd)
    measured = detector.filters(folder / "filters", vdd, code)
    errors = detector.residual(measured)
    print(f"detector at {corner['name']}: trim code {code}, replica crossing {crossed * 1e9:.2f} ns "
          f"against {detector.TUNE_WINDOW * 1e9:.0f} ns")

    # the filters' own part is what is left after a common scale of both cutoffs
    for rate, values in measured.items():
        error = errors[rate]
        print(f"rate {rate}: f1 {values['f1'] / 1e6:.2f} MHz, f2 {values['f2'] / 1e6:.1f} MHz, "
              f"g1/g2 {values['g1'] / values['g2']:.3f}, {error['steps']:+.2f} steps "
              f"({error['trim']:+.2f} trim, {error['steps'] - error['trim']:+.2f} filters; {error['gain']:+.2f} from "
              f"the gains alone, {error['cutoff']:+.2f} from the cutoffs alone)")

    print(f"g_code = {code}")
    print(f"g_margin = {detector.margin(code)}")
    print(f"tune_fail = {int(failed)}")
    print(f"crossing_ns = {crossed * 1e9:.2f}")
    print(f"f1_mhz = {measured[0]['f1'] / 1e6:.2f}")
    for rate, values in measured.items():
        print(f"f2_r{rate}_mhz = {values['f2'] / 1e6:.1f}")
    print(f"f1_err_pct = {100 * abs(measured[0]['f1'] / F1 - 1):.2f}")
    print(f"f2_err_pct = {max(100 * abs(values['f2'] / F2[rate] - 1) for rate, values in measured.items()):.2f}")
    for rate, error in errors.items():
        print(f"residual_r{rate}_steps = {abs(error['steps']):.3f}")
        print(f"trim_r{rate}_steps = {abs(error['trim']):.3f}")
        print(f"gain_r{rate}_steps = {abs(error['gain']):.3f}")
        print(f"cutoff_r{rate}_steps = {abs(error['cutoff']):.3f}")
    rate, steps = detector.worst({rate: error["steps"] for rate, error in errors.items()})
    print(f"worst at rate code {rate}: {steps:+.3f} steps")
    print(f"residual_steps = {abs(steps):.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"detector residual failed: {error}", file=sys.stderr)
        sys.exit(1)
