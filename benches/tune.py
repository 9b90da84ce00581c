#!/usr/bin/env python3
"""The detector's gm tuning as the logic runs it: tune.sv's search on the cell in one transient at the fastest
and slowest clk_div, the cell clocked on clk_div and tune and tune_out carrying the routed logic's delays at
the corner (omera.logic_delays), then the filters at the codes it ends on. The search at the fastest clk_div
runs again with those delays shorter and longer by SPREAD, and the rows take the worst of every search."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel.spectrum import F1, F2  # noqa: E402
from omera import detector, spice, tune_cosim  # noqa: E402

# 2.0 and 0.625 Gb/s: the rest is the most and the fewest clk_div periods there
RATE_CODES = (0, 3)
# The delay table's Liberty corner is the kit's nearest to ours: at ss_hot it lies 0.11 V lower and 25 C
# cooler, which leaves its delay some 15 % long by the kit's own spacing of supplies (42 % from 1.60 to 1.40 V
# at 100 C). Its wire loads are estimates and its paths carry no on-chip variation, so the search at 2 Gb/s is
# also run with the logic's delays this much shorter and longer: tune_out's delay adds to the race, and tune's
# must still reach the cell before its next clk_div edge.
SPREAD = 0.2


def rate_codes():
    text = os.environ.get("OMERA_TUNE_RATES", "").strip()
    if not text:
        return RATE_CODES
    codes = tuple(int(code) for code in text.split())
    if not codes or any(code not in range(4) for code in codes):
        raise ValueError(f"OMERA_TUNE_RATES={text!r} names no rate codes 0 to 3")
    return codes


def errors(measured):
    """f1's error and f2's worst error over the four rate settings, in %."""
    f1 = [measured[rate]["f1"] for rate in range(4)]
    if max(f1) - min(f1) > 1e-3 * F1:
        raise spice.SimulationError("LPF1 moves with the rate setting")
    return 100 * abs(f1[0] / F1 - 1), max(100 * abs(measured[rate]["f2"] / F2[rate] - 1) for rate in range(4))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    print(f"gm search at {corner['name']} from the operating point at code {tune_cosim.RESET_CODE}; "
          f"{spice.provenance()}")

    out_delay, in_delay, library = tune_cosim.corner_delays()
    print(f"logic delays from {library}: out {out_delay * 1e9:.3f} ns, in {in_delay * 1e9:.3f} ns")
    print(f"logic_out_ns = {out_delay * 1e9:.3f}")
    print(f"logic_in_ns = {in_delay * 1e9:.3f}")
    runs = [(f"rate code {rate_code}", rate_code, 1.0, None) for rate_code in rate_codes()]
    if 0 in rate_codes():
        runs += [(f"rate code 0, logic delays x{scale:.1f}", 0, scale, f"search_r0_x{scale:.1f}")
                 for scale in (1 - SPREAD, 1 + SPREAD)]

    results, filters = {}, {}
    for label, rate_code, scale, name in runs:
        result = tune_cosim.search(folder, vdd, rate_code, (scale * out_delay, scale * in_delay), name)
        results[label] = result
        print(f"{label}:")
        print("| trial | code | tune rises, ns | after the pins changed, ns | replica crossing, ns | na, mV |")
        print("| --- | --- | --- | --- | --- | --- |")
        for index, (rise, code, crossed, na, rest) in enumerate(result["trials"]):
            shown = "none while tune is high" if crossed is None else f"{crossed * 1e9:.1f}"
            held = "held from the start" if rest is None else f"{rest * 1e9:.1f}"
            print(f"| {index + 1} | {code} | {rise * 1e9:.1f} | {held} | {shown} | {na * 1e3:.1f} |")
        reversals = result["reversals"]
        if reversals:
            print(f"{len(reversals)} time reversal(s) of the co-simulation, the longest "
                  f"{max(later - earlier for later, earlier in reversals) * 1e12:.0f} ps, with no edge of tune_out "
                  "inside")
        code = result["code"]
        if code not in filters:
            filters[code] = detector.filters(folder / f"filters_g{code}", vdd, code)
        f1_error, f2_error = errors(filters[code])
        print(f"the search ended on code {code} with fail {result['fail']}, {result['time'] * 1e6:.3f} us after "
              f"enable against the sequencer's {result['stop'] * 1e6:.2f} us; f1 {f1_error:.2f} % and f2 "
              f"{f2_error:.2f} % off")
        if scale == 1.0:
            print(f"g_code_r{rate_code} = {code}")
            print(f"tune_us_r{rate_code} = {result['time'] * 1e6:.3f}")
            print(f"f1_err_r{rate_code}_pct = {f1_error:.2f}")
            print(f"f2_err_r{rate_code}_pct = {f2_error:.2f}")
        else:
            tag = "short" if scale < 1 else "long"
            print(f"g_code_r0_{tag} = {code}")
            print(f"f1_err_r0_{tag}_pct = {f1_error:.2f}")
            print(f"f2_err_r0_{tag}_pct = {f2_error:.2f}")

    worst = {label: errors(filters[result["code"]]) for label, result in results.items()}
    first = results[runs[0][0]]["code"]
    for code, values in filters.items():
        print(f"code {code}: f1 {values[0]['f1'] / 1e6:.2f} MHz, f2 "
              + ", ".join(f"{values[rate]['f2'] / 1e6:.1f}" for rate in range(4)) + " MHz")
    print(f"g_code = {first}")
    print(f"g_margin = {min(detector.margin(result['code']) for result in results.values())}")
    print(f"tune_fail = {max(result['fail'] for result in results.values())}")
    print(f"timeout_margin_us = {min((result['stop'] - result['time']) * 1e6 for result in results.values()):.3f}")
    print(f"f1_err_pct = {max(value[0] for value in worst.values()):.2f}")
    print(f"f2_err_pct = {max(value[1] for value in worst.values()):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
