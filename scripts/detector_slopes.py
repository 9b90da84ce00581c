#!/usr/bin/env python3
"""Least slope of the detector's level a boost code at its noiseless balance, per rate, from model parameters.

Writes the JSON that benches/detector_offset.py reads to put a comparator residual in boost codes.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import adaptation, balance, params  # noqa: E402
from omera.prbs import prbs31  # noqa: E402

CHANNELS = ("ch4db", "ch9db", "ch14db")
RUN_US = 12.0
SETTLE_US = 2.0
SEED = 0x1F2E3D4C


def balance_slope(levels):
    """(balance code, slope in V a code) of median levels D against consecutive codes, D falling with code.

    The balance is where the median crosses zero; the slope is taken over the two codes that straddle it.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("the levels must be two or more finite values, one a code")
    turn = balance.crossing(levels)
    if turn is None:
        raise ValueError("the level does not cross zero over the codes given")
    low = min(int(np.floor(turn)), levels.size - 2)
    return turn, abs(levels[low] - levels[low + 1])


def case_slope(table, rate_code, channel):
    """Balance code and slope (V a code) of one case, from the closed loop's own noiseless detector."""
    period = 8 / params.BIT_RATES[rate_code]
    periods = int(round(RUN_US * 1e-6 / period))
    bits = prbs31(periods * 8, seed=SEED)
    codes = list(range(params.CODES))
    instant = 0.5 / params.BIT_RATES[rate_code]
    first, second = adaptation.detector_levels(table, rate_code, channel, bits, instant, table.tune_code,
                                               int(round(SETTLE_US * 1e-6 / period)), codes)
    return balance_slope(np.median(first - second, axis=1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("out", type=Path)
    options = parser.parse_args()
    table = params.load(options.params)

    result = {"generator": "scripts/detector_slopes.py", "params": options.params.name,
              "least_slope_v": {}, "cases": {}}
    for rate_code in params.RATE_CODES:
        slopes = []
        for channel in CHANNELS:
            turn, slope = case_slope(table, rate_code, channel)
            result["cases"][f"r{rate_code}_{channel}"] = {"balance_code": round(turn, 2), "slope_v": slope}
            print(f"rate {rate_code} {channel}: balance at code {turn:.2f}, {slope * 1e3:.3f} mV a code")
            slopes.append(slope)
        result["least_slope_v"][str(rate_code)] = min(slopes)
    options.out.write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
