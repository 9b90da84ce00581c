#!/usr/bin/env python3
"""Balance map at one corner: eye-optimal code beside the detector's balance code, per rate and channel."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import balance, spectrum  # noqa: E402
from linkmodel.params import pad_grid  # noqa: E402
from omera import channel, characterise, detector, spice, tune_cosim  # noqa: E402

CHANNELS = ("ch4db", "ch9db", "ch14db", "ch24db")
DESIGN_CHANNEL = "ch14db"
RAIL_CHANNEL = "ch24db"


def measured_detectors(folder, vdd):
    """Detectors with the tuned cutoffs and filter gains of this corner and the drawn weights."""
    tune_code = tune_cosim.search(folder / "tune", vdd)["code"]
    print(f"detector trim code {tune_code} from the logic's own search")
    measured = detector.filters(folder / "filters", vdd, tune_code)
    detectors = {}
    for rate_code, values in measured.items():
        detectors[rate_code] = spectrum.designed(rate_code, **values)
        print(f"rate {rate_code}: f1 {values['f1'] / 1e6:.2f} MHz, f2 {values['f2'] / 1e6:.1f} MHz, "
              f"g1 {values['g1']:.3f}, g2 {values['g2']:.3f}, high-pass {values['highpass'] / 1e6:.2f} MHz, "
              f"c {detectors[rate_code].c:.3f}")
    return tune_code, detectors


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    print(f"balance map at {corner['name']}")
    tune_code, detectors = measured_detectors(folder, vdd)

    # the CTLE alone with its real loads, and the channel into its input impedance
    sweep = characterise.ctle_sweep(folder / "ctle", vdd, tune_code=tune_code, noise_codes=(), offset_codes=())
    frequency = pad_grid()
    impedance = characterise.on_grid(frequency, sweep["frequency"], sweep["input_impedance"])
    line = channel.Stripline()
    pads = {name: characterise.pads_transfer(line, channel.length_for_loss(line, channel.CHANNELS[name]), frequency,
                                             impedance) for name in CHANNELS}
    cases = {}
    for rate_code in spectrum.RATES:
        ctle = [characterise.on_grid(frequency, sweep["frequency"], gain) for gain in sweep["ctle"][rate_code]]
        for name in CHANNELS:
            cases[(rate_code, name)] = (frequency, [pads[name] * gain for gain in ctle])
    np.savez(folder / "map_data.npz", frequency=frequency, log_frequency=sweep["frequency"],
             **{f"ctle_r{rate}": np.array(sweep["ctle"][rate]) for rate in spectrum.RATES},
             **{f"pads_{name}": pads[name] for name in CHANNELS})

    results = balance.balance_map(cases, detectors)

    # figures
    regular = [key for key in results if key[1] != RAIL_CHANNEL]
    misses = sum(abs(results[key]["balance"] - results[key]["optimal"]) > 1 or results[key]["rail"]
                 for key in regular)
    worst = max(abs(results[key]["balance"] - results[key]["optimal"]) for key in regular)
    design = [results[(rate_code, DESIGN_CHANNEL)] for rate_code in spectrum.RATES]
    railed = [results[(rate_code, RAIL_CHANNEL)]["rail"] for rate_code in spectrum.RATES]
    print(f"map_misses = {misses}")
    print(f"map_worst_codes = {worst}")
    print(f"wrong_way_14db = {max(case['wrong_way'] for case in design)}")
    print(f"wrong_way_all = {max(results[key]['wrong_way'] for key in regular)}")
    print(f"wrong_way_14db_pct = {100 * max(case['wrong_way_size'] for case in design):.3f}")
    print(f"optimal_14db_max = {max(case['optimal'] for case in design)}")
    print(f"rail_14db = {sum(case['rail'] for case in design)}")
    print(f"rail_24db = {sum(railed)}")
    print(f"slope_min = {min(results[key]['slope'] for key in regular):.4f}")
    longest = 0.0
    for rate_code, case in zip(spectrum.RATES, design):
        slope = case["slope"]
        took = spectrum.search_time(spectrum.RATES[rate_code], detectors[rate_code].f1, slope) if slope > 0 else math.inf
        longest = max(longest, took)
        print(f"slope_14db_r{rate_code} = {slope:.4f}")
        print(f"search_14db_r{rate_code}_us = {took * 1e6:.1f}")
    print(f"search_fits = {int(longest <= spectrum.SEARCH_BUDGET)}")
    print(f"map_eye_loss_pct = {max(results[key]['loss_pct'] for key in regular):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"balance map failed: {error}", file=sys.stderr)
        sys.exit(1)
