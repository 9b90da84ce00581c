#!/usr/bin/env python3
"""Balance error of one detector sample after its trim search, in boost steps at each rate.

Run with mismatch samples: each sample is trimmed as the logic trims it, its filters are measured by AC, and
the shift of (c P1 - P2) / P2 on the target equalised response is divided by the map's slope per step.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import spectrum  # noqa: E402
from omera import detector, spice  # noqa: E402

FREQUENCY = np.logspace(5, 11, 3000)


def main():
    corner = spice.corner()
    folder = spice.workdir()
    tune_code, crossed = detector.search(folder / "tune", corner["vdd"])
    measured = detector.filters(folder / "filters", corner["vdd"], tune_code)
    print(f"detector at {corner['name']}, trim code {tune_code}, replica crossing {crossed * 1e9:.2f} ns")

    worst = 0.0
    for rate_code, bit_rate in spectrum.RATES.items():
        target = spectrum.target_response(FREQUENCY, bit_rate, *spectrum.TARGET[rate_code])
        design = spectrum.designed(rate_code)
        sample = spectrum.designed(rate_code, **measured[rate_code])
        shift = (spectrum.metric(FREQUENCY, target, bit_rate, sample)
                 - spectrum.metric(FREQUENCY, target, bit_rate, design))
        steps = shift / spectrum.SLOPE[rate_code]
        worst = max(worst, abs(steps))
        values = measured[rate_code]
        print(f"rate {rate_code}: f1 {values['f1'] / 1e6:.2f} MHz, f2 {values['f2'] / 1e6:.1f} MHz, "
              f"g1/g2 {values['g1'] / values['g2']:.3f}, metric shift {shift:+.4f}, {steps:+.2f} steps")
    print(f"g_code = {tune_code}")
    print(f"residual_steps = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"detector residual failed: {error}", file=sys.stderr)
        sys.exit(1)
