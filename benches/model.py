#!/usr/bin/env python3
"""Model bench: the blocks characterised at this corner, then the control logic trained on the link model."""

import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import adaptation, balance, ber, closedloop, detector, params, spectrum  # noqa: E402
from linkmodel.link import eye_centre, response  # noqa: E402
from omera import comparator, spice  # noqa: E402
from omera.prbs import prbs7  # noqa: E402
from omera.workers import workers  # noqa: E402

CHANNELS = ("ch4db", "ch9db", "ch14db")
RAIL_CHANNEL = "ch24db"
# PRBS31 start states: the all-ones state a transmitter leaves reset in, and two others
SEEDS = ((1 << 31) - 1, 0x2545F491, 0x5D0C3A17)
RUN_US = 110.0
LIMIT_US = 100.0

# Raw offsets of the detector at zero input, the largest of each sign at 2 Gb/s over the detector offset
# bench's ten mismatch samples at tt (runs K). The logic's calibration trims them out before the loop adapts.
COMPARATOR_OFFSETS_V = (0.8387, -0.8054)
OFFSET_CASES = ((0, "ch14db"), (3, "ch14db"))


def detector_for_map(table, rate_code):
    """The measured detector in the balance map's terms: the squarers' small-signal gains, offset left to
    the calibration."""
    figures = table.detector
    return spectrum.Detector(f1=figures["f1"][rate_code], f2=figures["f2"][rate_code],
                             highpass=figures["highpass_hz"], weight=1.0, g1=figures["g1"][rate_code],
                             g2=figures["g2"][rate_code], k1=figures["k1"][rate_code], k2=figures["k2"][rate_code])


def shown_trim(code):
    """A detector trim as sign:coarse:fine."""
    return ":".join(str(field) for field in detector.trim_fields(code))


def main():
    start_cpu = spice.cpu_seconds()
    start_wall = time.time()
    corner = spice.corner()
    folder = spice.workdir()
    print(f"model at {corner['name']}; {spice.provenance()}")

    # blocks at this corner
    table = params.from_blocks(folder / "blocks", corner)
    params.save(table, folder / "params.json")
    figures = table.detector
    print(f"characterisation: {spice.cpu_seconds() - start_cpu:.0f} s of CPU")
    print("replica crossing, ns, gm codes 0 to 31: " + " ".join(
        "-" if time is None else f"{time * 1e9:.1f}" for time in table.replica_times))
    print(f"detector at gm code {table.tune_code}: f1 {figures['f1'][0] / 1e6:.2f} MHz, f2 "
          + ", ".join(f"{value / 1e6:.1f}" for value in figures["f2"]) + " MHz, high-pass "
          f"{figures['highpass_hz'] / 1e6:.2f} MHz, g1 {figures['g1'][0]:.3f}, g2 {figures['g2'][0]:.3f}, "
          "k1 " + ", ".join(f"{value:.1f}" for value in figures["k1"]) + " V/V^2, k2 "
          + ", ".join(f"{value:.1f}" for value in figures["k2"]) + " V/V^2, averaging "
          f"{1e6 / (2 * math.pi * figures['averaging_hz'][0]):.3f} us, offset {figures['offset_v'][0] * 1e3:.3f} mV, "
          f"trim {figures['trim_coarse_v'] * 1e3:.2f} mV a coarse and {figures['trim_fine_v'] * 1e3:.3f} mV a "
          "fine unit")
    print("slicer threshold by trim code: " + ", ".join(
        f"{code}: {value * 1e3:.2f} mV" for code, value in sorted(table.slicer_thresholds.items())))
    for rate_code in params.RATE_CODES:
        print(f"CTLE at {params.BIT_RATES[rate_code] / 1e9:g} Gb/s: output noise " + ", ".join(
            f"code {code} {value * 1e3:.2f}" for code, value in sorted(table.ctle_noise_rms[rate_code].items()))
            + " mV rms; offset isolated " + ", ".join(
            f"code {code} {value * 1e3:.4f}" for code, value in sorted(table.ctle_offset[rate_code].items())) + " mV")
    print("assumed: " + ", ".join(f"{name} {value:g}" for name, value in table.assumed.items()))

    # noiseless sweep: eye-optimal codes and the balance map
    cases = {}
    for rate_code in params.RATE_CODES:
        for channel in CHANNELS + (RAIL_CHANNEL,):
            cases[(rate_code, channel)] = table.equalised(rate_code, channel)
    detectors = {rate_code: detector_for_map(table, rate_code) for rate_code in params.RATE_CODES}
    print("noiseless balance map: squarers at their small-signal gains (the closed loop uses their measured "
          "curves), PRBS7 inner eye")
    mapped = balance.balance_map(cases, detectors)
    wrong_way = max(mapped[(rate_code, "ch14db")]["wrong_way"] for rate_code in params.RATE_CODES)

    # closed-loop runs, every case from every seed
    build = closedloop.build(folder / "rtl")
    lengths = {channel: params.channel_length(channel) for channel in CHANNELS + (RAIL_CHANNEL,)}
    runs = []
    for (rate_code, channel), (frequency, transfers) in cases.items():
        ui = 1 / params.BIT_RATES[rate_code]
        optimal = mapped[(rate_code, channel)]["optimal"]
        instant, _ = eye_centre(frequency, transfers[optimal], ui, prbs7(127))
        for index, seed in enumerate(SEEDS):
            case = {"params": str(folder / "params.json"), "rate_code": rate_code, "channel": channel,
                    "prbs_seed": seed, "noise_seed": 100 + index, "instant": instant, "run_us": RUN_US,
                    "channel_lengths": lengths}
            runs.append((rate_code, channel, index, optimal, case))

    def one(item):
        rate_code, channel, index, optimal, case = item
        name = f"r{rate_code}_{channel}_s{index}"
        return item, closedloop.run_case(case, build, folder / "runs" / name)

    # the same logic with a comparator as the mismatch run found it
    offset_runs = []
    for offset in COMPARATOR_OFFSETS_V:
        path = folder / f"params_offset_{offset * 1e3:+.0f}mv.json"
        params.save(closedloop.adjusted(table, assumed={"comparator_offset_v": offset}), path)
        for rate_code, channel in OFFSET_CASES:
            item = next(item for item in runs if item[:3] == (rate_code, channel, 0))
            offset_runs.append((offset, item[3], dict(item[4], params=str(path)), rate_code, channel))

    def with_offset(entry):
        offset, optimal, case, rate_code, channel = entry
        name = f"offset_{offset * 1e3:+.0f}mv_r{rate_code}_{channel}"
        return entry, closedloop.run_case(case, build, folder / "runs" / name)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        results = list(pool.map(one, runs))
        offset_results = list(pool.map(with_offset, offset_runs))

    print("rate_gbps channel seed optimal trained share_pct settle_us flags gm trims state locked trace")
    trained = None
    shares = []
    for (rate_code, channel, index, optimal, case), result in results:
        settle = adaptation.settle_time(result["boost_trace"], optimal)
        trace = " ".join(f"{when:.1f}:{code}" for when, code in result["boost_trace"])
        shown = "never" if settle is None else f"{settle:.2f}"
        share = adaptation.eye_share(mapped[(rate_code, channel)]["heights"], result["boost"])
        if channel != RAIL_CHANNEL:
            shares.append(share)
        print(f"{params.BIT_RATES[rate_code] / 1e9:9.3f} {channel:>7} {index:4d} {optimal:7d} {result['boost']:7d} "
              f"{100 * share:9.1f} {shown:>9} {result['flags']:#06x} {result['gm_trim']:2d} "
              f"{result['trim_even']}/{result['trim_odd']}/{shown_trim(result['trim_det'])} {result['state']} "
              f"{result['locked']} {trace}")
        if rate_code == 0 and channel == "ch14db" and index == 0:
            trained = result
    # The residual is D at zero input with the trim found, offset and trim as the model applies them.
    slopes_file = comparator.slopes_path(corner["name"])
    slopes = comparator.least_slopes(slopes_file)
    print(f"with the comparator's offset (least slopes from {slopes_file.name}): offset_mv "
          "rate_gbps channel trim_det residual_mv residual_codes trained without optimal share_pct flags state")
    offset_shares = []
    offset_near = 0
    offset_as_without = 0
    for (offset, optimal, case, rate_code, channel), result in offset_results:
        reference = next(found for item, found in results if item[:3] == (rate_code, channel, 0))["boost"]
        share = adaptation.eye_share(mapped[(rate_code, channel)]["heights"], result["boost"])
        offset_shares.append(share)
        offset_near += abs(result["boost"] - optimal) <= 1
        offset_as_without += adaptation.near_reference(result, reference)
        offset_model = detector.from_params(closedloop.adjusted(table, assumed={"comparator_offset_v": offset}),
                                            rate_code, table.tune_code)
        residual = offset_model.residual(result["trim_det"])
        print(f"{offset * 1e3:+9.1f} {params.BIT_RATES[rate_code] / 1e9:9.3f} {channel:>7} "
              f"{shown_trim(result['trim_det']):>9} {residual * 1e3:+11.3f} {residual / slopes[rate_code]:+14.2f} "
              f"{result['boost']:7d} {reference:7d} {optimal:7d} {100 * share:9.1f} {result['flags']:#06x} "
              f"{result['state']:5d}")
    rows = adaptation.figures([{"rate_code": item[0], "channel": item[1], "optimal": item[3], "result": result}
                               for item, result in results], LIMIT_US, RUN_US, RAIL_CHANNEL)

    # error rate at 2 Gb/s over 14 dB at the trained codes
    frequency, transfers = cases[(0, "ch14db")]
    ui = 1 / params.BIT_RATES[0]
    code = trained["boost"]
    instant, height = eye_centre(frequency, transfers[code], ui, prbs7(127))
    shape = response(frequency, transfers[code], ui, instant)
    main_cursor = -shape.first
    noise = table.noise_rms(0, code)
    jitter = table.assumed["jitter_s"]
    rates = [ber.log10_error_rate(shape.cursors, main_cursor, noise, table.slicer_threshold(trim), jitter,
                                  shape.slopes) for trim in (trained["trim_even"], trained["trim_odd"])]
    error_rate = max(rates) + math.log10(1 + 10 ** (min(rates) - max(rates))) - math.log10(2)
    print(f"error rate at code {code}: PRBS7 eye {height * 1e3:.1f} mV, noise {noise * 1e3:.2f} mV rms "
          f"(CTLE and slicer), jitter {jitter * 1e12:.1f} ps rms, thresholds "
          f"{table.slicer_threshold(trained['trim_even']) * 1e3:.2f} / "
          f"{table.slicer_threshold(trained['trim_odd']) * 1e3:.2f} mV")

    cpu = spice.cpu_seconds() - start_cpu
    summary = {"corner": corner["name"], "runs": [[item[:4], result] for item, result in results]}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"{len(runs)} closed-loop runs of {RUN_US:.0f} us, {cpu:.0f} s of CPU, {time.time() - start_wall:.0f} s wall")

    print(f"settle_us = {rows['settle_us']:.2f}")
    print(f"cases_settled = {rows['cases_settled']}")
    print(f"trained_share_min_pct = {100 * min(shares):.1f}")
    print(f"rail_flagged = {rows['rail_flagged']}")
    print(f"ber_log10 = {error_rate:.2f}")
    print(f"wrong_way_steps = {wrong_way}")
    print(f"offset_cases_near = {offset_near}")
    print(f"offset_cases_as_without = {offset_as_without}")
    print(f"offset_share_min_pct = {100 * min(offset_shares):.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, params.ParameterError, closedloop.LoopError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
