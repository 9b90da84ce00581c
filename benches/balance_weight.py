#!/usr/bin/env python3
"""Balance weight bench: each rate's drawn weight on the detector cell against its unit counts."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import characterise, spice, weight  # noqa: E402

# The copies' ratio does not depend on the filters' gm code, so the bench takes the middle code rather
# than running the tuning search. The gains g1 and g2 printed beside it are at that code.
TUNE_CODE = 16


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    ratios = weight.copy_units(folder / "copies", vdd, TUNE_CODE)
    gains = characterise.detector_gains(folder / "detector", vdd, TUNE_CODE)
    rows = weight.drawn(ratios, gains)

    print(f"balance weight at {corner['name']}, gm code {TUNE_CODE}: N / D of the copy units and through the "
          f"squarers (k1 / k2), c with the measured g1 / g2, against the unit counts with G1 = "
          f"{weight.DESIGN_GAIN_RATIO:g} G2")
    for rate, row in rows.items():
        print(f"rate {rate}: N / D {row['ratio']:.4f} against {row['design_ratio']:.4f} ({row['error_pct']:+.2f} %), "
              f"through the squarers {row['squared_ratio']:.4f}, c {row['c']:.3f} against {row['design_c']:.3f}")
    for rate, row in rows.items():
        print(f"weight_r{rate} = {row['ratio']:.4f}")
        print(f"squared_weight_r{rate} = {row['squared_ratio']:.4f}")
        print(f"c_r{rate} = {row['c']:.3f}")
    rate, error = weight.worst(rows)
    print(f"worst at rate code {rate}: {error:+.2f} %")
    print(f"weight_error_pct = {abs(error):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"balance weight bench failed: {error}", file=sys.stderr)
        sys.exit(1)
