#!/usr/bin/env python3
"""Least slope of the detector's level a boost code at its noiseless balance, per rate, from model parameters,
with the rms levels that LPF1 and LPF2 carry at that balance.

Writes the JSON that benches/detector.py reads to put the comparator's errors in boost codes and to size its
balance-level signal.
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


def rms_at(share, low_rms, high_rms):
    """The rms levels `share` of the way from one code to the next (0 to 1), linear in power."""
    low_rms, high_rms = np.asarray(low_rms, dtype=float), np.asarray(high_rms, dtype=float)
    if low_rms.shape != high_rms.shape or not (np.all(np.isfinite(low_rms)) and np.all(np.isfinite(high_rms))):
        raise ValueError("the rms levels must be finite and of one shape at both codes")
    if not 0 <= share <= 1:
        raise ValueError(f"the balance lies {share} of the way between the codes, outside 0 to 1")
    return np.sqrt((1 - share) * low_rms ** 2 + share * high_rms ** 2)


def run_bits(rate_code):
    period = 8 / params.BIT_RATES[rate_code]
    periods = int(round(RUN_US * 1e-6 / period))
    return prbs31(periods * 8, seed=SEED), int(round(SETTLE_US * 1e-6 / period))


def case_slope(table, rate_code, channel):
    """Balance code and slope (V a code) of one case, from the closed loop's own noiseless detector."""
    bits, settle = run_bits(rate_code)
    codes = list(range(params.CODES))
    instant = 0.5 / params.BIT_RATES[rate_code]
    first, second = adaptation.detector_levels(table, rate_code, channel, bits, instant, table.tune_code, settle,
                                               codes)
    return balance_slope(np.median(first - second, axis=1))


def case_rms(table, rate_code, channel, turn):
    """(LPF1, LPF2) rms levels (V) of one case at its balance code."""
    bits, settle = run_bits(rate_code)
    low = min(int(np.floor(turn)), params.CODES - 2)
    instant = 0.5 / params.BIT_RATES[rate_code]
    low_rms, high_rms = adaptation.filter_rms(table, rate_code, channel, bits, instant, table.tune_code, settle,
                                              [low, low + 1])
    return rms_at(turn - low, low_rms, high_rms)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("out", type=Path)
    options = parser.parse_args()
    table = params.load(options.params)

    result = {"generator": f"scripts/detector_slopes.py {options.params} {options.out}",
              "params": str(options.params), "params_generated_by": table.generated_by, "corner": table.corner,
              "least_slope_v": {}, "balance_rms_v": {}, "cases": {}}
    for rate_code in params.RATE_CODES:
        found = []
        for channel in CHANNELS:
            turn, slope = case_slope(table, rate_code, channel)
            result["cases"][f"r{rate_code}_{channel}"] = {"balance_code": round(turn, 2), "slope_v": slope}
            print(f"rate {rate_code} {channel}: balance at code {turn:.2f}, {slope * 1e3:.3f} mV a code")
            found.append((slope, channel, turn))
        slope, channel, turn = min(found)
        lpf1, lpf2 = case_rms(table, rate_code, channel, turn)
        result["least_slope_v"][str(rate_code)] = slope
        result["balance_rms_v"][str(rate_code)] = {"case": channel, "balance_code": round(turn, 2),
                                                   "lpf1": float(lpf1), "lpf2": float(lpf2)}
        print(f"rate {rate_code}: least slope over {channel}, {lpf1 * 1e3:.2f} and {lpf2 * 1e3:.2f} mV rms across "
              "LPF1 and LPF2 at its balance")
    options.out.write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
