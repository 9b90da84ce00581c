#!/usr/bin/env python3
"""The detector comparator's offset after its calibration, for one mismatch sample, in mV and boost codes."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import comparator, detector, spice  # noqa: E402

SLOPES = ROOT / "tests" / "cases" / "detector_slopes_tt.json"


def least_slopes(path=SLOPES):
    """Least slope a code (V) per rate code from the file that scripts/detector_slopes.py writes."""
    try:
        table = json.loads(Path(path).read_text())["least_slope_v"]
        return {int(rate): float(slope) for rate, slope in table.items()}
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise ValueError(f"no least slopes in {path}: {error}") from error


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    slopes = least_slopes()

    tune_code, crossed = detector.search(folder / "tune", vdd)
    result, steps = comparator.calibrate(folder / "comparator", vdd, tune_code)
    left = {rate: values["left"] - values["trip"] for rate, values in result.items()}
    codes = comparator.residual_codes(left, slopes)
    print(f"comparator at {corner['name']}: gm code {tune_code}, LSB steps {steps['coarse'] * 1e3:.2f} mV coarse "
          f"and {steps['fine'] * 1e3:.4f} mV fine at avg_a - avg_b; least slopes from {SLOPES.name} "
          "(typical parameters)")
    for rate, values in result.items():
        print(f"rate {rate}: offset at zero trim {values['raw'] * 1e3:+.2f} mV, trip point "
              f"{values['trip'] * 1e3:+.3f} mV, sign {values['sign']}, coarse {values['coarse']}, fine "
              f"{values['fine']}, fail {values['fail']}, left {left[rate] * 1e3:+.3f} mV, "
              f"{codes[rate]:+.2f} codes at {slopes[rate] * 1e3:.3f} mV a code")

    for rate, values in result.items():
        print(f"raw_r{rate}_mv = {values['raw'] * 1e3:.3f}")
        print(f"coarse_r{rate} = {values['coarse']}")
        print(f"fine_r{rate} = {values['fine']}")
        print(f"trip_r{rate}_mv = {values['trip'] * 1e3:.3f}")
        print(f"residual_r{rate}_mv = {left[rate] * 1e3:.3f}")
        print(f"residual_r{rate}_codes = {abs(codes[rate]):.3f}")
    print(f"step_coarse_mv = {steps['coarse'] * 1e3:.3f}")
    print(f"step_fine_mv = {steps['fine'] * 1e3:.4f}")
    print(f"cal_fail = {max(values['fail'] for values in result.values())}")
    rate, worst = detector.worst(codes)
    print(f"worst at rate code {rate}: {worst:+.3f} codes")
    print(f"residual_codes = {abs(worst):.3f}")
    print(f"residual_mv = {max(abs(value) for value in left.values()) * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"detector offset failed: {error}", file=sys.stderr)
        sys.exit(1)
