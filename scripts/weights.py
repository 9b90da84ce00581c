#!/usr/bin/env python3
"""The balance weight per rate from the plain sinc^2 spectrum, where it lands on the noiseless map, and the
decision windows from the slopes at the balance codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import balance, params, spectrum  # noqa: E402

CHANNELS = ("ch4db", "ch9db", "ch14db")
RAIL_CHANNEL = "ch24db"
SCALES = tuple(round(0.86 + 0.02 * step, 2) for step in range(10))


def drawn_weight(table, rate_code):
    """c of the drawn cell at this corner: the measured squarer gains carry the unit counts."""
    figures = table.detector
    return (figures["g1"][rate_code] / figures["g2"][rate_code]) ** 2 * figures["k1"][rate_code] / figures["k2"][rate_code]


def plain_weight(table, rate_code):
    """c = P2 / P1 of random NRZ through this corner's measured filters."""
    figures = table.detector
    return spectrum.balancing_weight(None, None, spectrum.RATES[rate_code], figures["f1"][rate_code],
                                     figures["f2"][rate_code], figures["highpass_hz"])


def case_powers(frequency, transfers, bit_rate, figures, rate_code):
    """Unit-gain P1 and P2 per code through the measured filters."""
    return np.array([spectrum.unit_powers(frequency, transfer, bit_rate, figures["f1"][rate_code],
                                          figures["f2"][rate_code], figures["highpass_hz"])
                     for transfer in transfers])


def landing(heights, powers, c):
    """Balance code, rail, eye share and slope a code for a detector balancing at P2 / P1 = c."""
    metric = (c * powers[:, 0] - powers[:, 1]) / powers[:, 1]
    code, rail = balance.balance_code(metric)
    return code, rail, float(heights[code] / heights.max()), balance.slope_at(metric, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", type=Path, help="parameter files, one a corner, of the drawn cell")
    options = parser.parse_args(argv)
    tables = [params.load(path) for path in options.tables]

    # plain sinc^2 against the drawn weight
    print("rate_gbps corner f1_mhz f2_mhz c_plain n d c_drawn drawn_over_plain")
    for rate_code in spectrum.RATES:
        count_n, count_d = spectrum.UNITS[rate_code]
        for table in tables:
            figures = table.detector
            plain = plain_weight(table, rate_code)
            drawn = drawn_weight(table, rate_code)
            print(f"{spectrum.RATES[rate_code] / 1e9:9.3f} {table.corner:>7} {figures['f1'][rate_code] / 1e6:6.2f} "
                  f"{figures['f2'][rate_code] / 1e6:6.1f} {plain:7.3f} {count_n:2d} {count_d:2d} {drawn:7.3f} "
                  f"{drawn / plain:16.3f}")

    print()
    print("published design, Table 1 (f1 30 MHz, LPF gains 6 and 3.5 dB), recomputed")
    print("rate_gbps f2_mhz c_sinc2")
    for bit_rate, f2 in zip(spectrum.PUBLISHED_RATES, spectrum.PUBLISHED_F2):
        c = spectrum.balancing_weight(None, None, bit_rate, spectrum.PUBLISHED_F1, f2,
                                      corner=spectrum.PUBLISHED_F1 / 1000)
        print(f"{bit_rate / 1e9:9.3f} {f2 / 1e6:6.0f} {c:7.3f}")

    # eye heights and unit powers per case, computed once
    cases = {}
    for table in tables:
        for rate_code in spectrum.RATES:
            bit_rate = spectrum.RATES[rate_code]
            for channel in CHANNELS + (RAIL_CHANNEL,):
                frequency, transfers = table.equalised(rate_code, channel)
                heights = balance.eye_heights(frequency, transfers, 1 / bit_rate)
                powers = case_powers(frequency, transfers, bit_rate, table.detector, rate_code)
                cases[(table.corner, rate_code, channel)] = (heights, powers)

    # the noiseless map per rate at scales of the plain weight, each corner at its own filters
    print()
    print("rate_gbps scale landed_per_corner landed worst_share_pct")
    for rate_code in spectrum.RATES:
        for scale in SCALES:
            landed, worst = [], 1.0
            for table in tables:
                hits = 0
                for channel in CHANNELS:
                    heights, powers = cases[(table.corner, rate_code, channel)]
                    code, rail, share, _ = landing(heights, powers, scale * plain_weight(table, rate_code))
                    hits += abs(code - int(np.argmax(heights))) <= 1 and not rail
                    worst = min(worst, share)
                landed.append(hits)
            print(f"{spectrum.RATES[rate_code] / 1e9:9.3f} {scale:5.2f} {'/'.join(map(str, landed)):>17} "
                  f"{sum(landed):6d} {100 * worst:15.1f}")

    # each case at the drawn weight
    print()
    print("corner rate_gbps channel optimal balance rail share_pct slope")
    slopes = {rate_code: [] for rate_code in spectrum.RATES}
    landed = {table.corner: 0 for table in tables}
    for table in tables:
        for rate_code in spectrum.RATES:
            for channel in CHANNELS + (RAIL_CHANNEL,):
                heights, powers = cases[(table.corner, rate_code, channel)]
                optimal = int(np.argmax(heights))
                code, rail, share, slope = landing(heights, powers, drawn_weight(table, rate_code))
                if channel != RAIL_CHANNEL:
                    slopes[rate_code].append(slope)
                    landed[table.corner] += abs(code - optimal) <= 1 and not rail
                print(f"{table.corner:>7} {spectrum.RATES[rate_code] / 1e9:9.3f} {channel:>7} {optimal:7d} "
                      f"{code:7d} {int(rail):4d} {100 * share:9.1f} {slope:6.4f}")
    print("cases within one code of the eye optimum: " + ", ".join(f"{corner} {count} of 12"
                                                                   for corner, count in landed.items()))

    # windows from the least slope of the 12 cases at each rate
    print()
    print("rate_gbps slope_min window_1code_us search_us")
    for rate_code, values in slopes.items():
        slope = min(values)
        if not slope > 0:
            print(f"{spectrum.RATES[rate_code] / 1e9:9.3f} {slope:9.4f} - -")
            continue
        window = spectrum.decision_window(spectrum.F1, slope)
        took = spectrum.search_time(spectrum.RATES[rate_code], spectrum.F1, slope)
        print(f"{spectrum.RATES[rate_code] / 1e9:9.3f} {slope:9.4f} {window * 1e6:15.1f} {took * 1e6:9.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (params.ParameterError, ValueError) as error:
        print(f"weights failed: {error}", file=sys.stderr)
        sys.exit(1)
