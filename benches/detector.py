#!/usr/bin/env python3
"""The balance detector under mismatch, one sample: gm tuning, filters, comparator calibration, and the
calibrated comparator under each rate's balance-level signal."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel.spectrum import F1, F2  # noqa: E402
from omera import comparator, detector, spice, tune_cosim  # noqa: E402


def show(path):
    return path.relative_to(ROOT)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()
    slopes_file = comparator.slopes_path(corner["name"])
    reference_file = comparator.reference_path(corner["name"])
    slopes = comparator.least_slopes(slopes_file)
    levels = comparator.balance_levels(slopes_file)
    reference = comparator.load_reference(reference_file, levels)
    cpu = {}
    start = spice.cpu_seconds()

    # the logic's gm search and the filters (DR4)
    tuned = tune_cosim.search(folder / "tune", vdd)
    code, failed = tuned["code"], tuned["fail"]
    cpu["tuning"] = spice.cpu_seconds() - start
    measured = detector.filters(folder / "filters", vdd, code)
    cpu["filters"] = spice.cpu_seconds() - start - sum(cpu.values())
    errors = detector.residual(measured)
    trials = ", ".join(f"{trial} ({'late' if crossed is None else f'{crossed * 1e9:.1f} ns'})"
                       for _, trial, crossed, _, _ in tuned["trials"])
    print(f"detector at {corner['name']}: the logic's gm search tried {trials} against "
          f"{detector.TUNE_WINDOW * 1e9:.0f} ns and ended on code {code}")
    if tuned["reversals"]:
        print(f"the search's co-simulation reversed time {len(tuned['reversals'])} time(s), by at most "
              f"{max(later - earlier for later, earlier in tuned['reversals']) * 1e12:.0f} ps, with no edge of "
              "tune_out inside")
    for rate, values in measured.items():
        error = errors[rate]
        print(f"rate {rate}: f1 {values['f1'] / 1e6:.2f} MHz, f2 {values['f2'] / 1e6:.1f} MHz, "
              f"g1/g2 {values['g1'] / values['g2']:.3f}, {error['steps']:+.2f} steps "
              f"({error['trim']:+.2f} trim, {error['steps'] - error['trim']:+.2f} filters; {error['gain']:+.2f} from "
              f"the gains alone, {error['cutoff']:+.2f} from the cutoffs alone)")

    # comparator calibration at zero input (R11)
    calibrated, steps = comparator.calibrate(folder / "comparator", vdd, code)
    cpu["calibration"] = spice.cpu_seconds() - start - sum(cpu.values())
    left = {rate: values["left"] - values["trip"] for rate, values in calibrated.items()}
    codes = comparator.residual_codes(left, slopes)
    print(f"comparator: LSB steps {steps['coarse'] * 1e3:.2f} mV coarse and {steps['fine'] * 1e3:.4f} mV fine at "
          f"avg_a - avg_b; codes at the least slopes of {show(slopes_file)}")
    for rate, values in calibrated.items():
        print(f"rate {rate}: offset at zero trim {values['raw'] * 1e3:+.2f} mV, trip point "
              f"{values['trip'] * 1e3:+.3f} mV, sign {values['sign']}, coarse {values['coarse']}, fine "
              f"{values['fine']}, fail {values['fail']}, left {left[rate] * 1e3:+.3f} mV, "
              f"{codes[rate]:+.2f} codes at {slopes[rate] * 1e3:.3f} mV a code")

    # the calibrated comparator under signal (R17)
    trims = {rate: comparator.trim_code(values["sign"], values["coarse"], values["fine"])
             for rate, values in calibrated.items()}
    signal = comparator.under_signal(folder / "signal", vdd, code, trims, levels)
    cpu["signal"] = spice.cpu_seconds() - start - sum(cpu.values())
    shift = comparator.signal_shift(calibrated, signal, reference, slopes)
    print(f"under signal: a DC of each level across LPF1 and LPF2, both signs, against the nominal circuit's "
          f"response in {show(reference_file)}")
    for rate, values in signal.items():
        print(f"rate {rate}: {levels[rate][0] * 1e3:.1f} and {levels[rate][1] * 1e3:.1f} mV, avg_a - avg_b "
              f"{values['zero'] * 1e3:+.3f} mV at zero input, {values['plus'] * 1e3:+.3f} and "
              f"{values['minus'] * 1e3:+.3f} mV under signal, response {values['response'] * 1e3:+.3f} mV against "
              f"{reference[rate] * 1e3:+.3f} nominal; shift {shift[rate]['whole_v'] * 1e3:+.3f} mV "
              f"({shift[rate]['whole_codes']:+.3f} codes), the signal's own {shift[rate]['own_v'] * 1e3:+.3f} mV "
              f"({shift[rate]['own_codes']:+.3f} codes), of which the trim's {shift[rate]['trim_v'] * 1e3:+.4f} mV "
              f"({shift[rate]['trim_codes']:+.3f} codes)")

    # the balance code's shift against the mismatch-free run (DR5)
    whole = {rate: values["whole_codes"] for rate, values in shift.items()}
    moved = comparator.code_shift(whole, {rate: error["steps"] for rate, error in errors.items()})
    print("balance code shift, codes: " + ", ".join(
        f"rate {rate} {whole[rate]:+.3f} comparator and {errors[rate]['steps']:+.3f} filters, {moved[rate]:+.3f}"
        for rate in moved))
    print("the CTLE's own offset is left out: the detector's 1 MHz input high-pass keeps a DC offset from the "
          "squarers")

    print(f"g_code = {code}")
    print(f"g_margin = {detector.margin(code)}")
    print(f"tune_fail = {int(failed)}")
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
    rate, worst = detector.worst({rate: error["steps"] for rate, error in errors.items()})
    print(f"filters' worst at rate code {rate}: {worst:+.3f} steps")
    print(f"residual_steps = {abs(worst):.3f}")

    for rate, values in calibrated.items():
        print(f"raw_r{rate}_mv = {values['raw'] * 1e3:.3f}")
        print(f"coarse_r{rate} = {values['coarse']}")
        print(f"fine_r{rate} = {values['fine']}")
        print(f"trip_r{rate}_mv = {values['trip'] * 1e3:.3f}")
        print(f"residual_r{rate}_mv = {left[rate] * 1e3:.3f}")
        print(f"residual_r{rate}_codes = {abs(codes[rate]):.3f}")
    print(f"step_coarse_mv = {steps['coarse'] * 1e3:.3f}")
    print(f"step_fine_mv = {steps['fine'] * 1e3:.4f}")
    print(f"cal_fail = {max(values['fail'] for values in calibrated.values())}")
    rate, worst = detector.worst(codes)
    print(f"comparator's worst at rate code {rate}: {worst:+.3f} codes")
    print(f"residual_codes = {abs(worst):.3f}")
    print(f"residual_mv = {max(abs(value) for value in left.values()) * 1e3:.3f}")

    for rate, values in shift.items():
        print(f"signal_r{rate}_mv = {values['whole_v'] * 1e3:.4f}")
        print(f"signal_r{rate}_codes = {abs(values['whole_codes']):.3f}")
        print(f"signal_own_r{rate}_codes = {abs(values['own_codes']):.3f}")
        print(f"signal_trim_r{rate}_codes = {abs(values['trim_codes']):.3f}")
    rate, worst = detector.worst(whole)
    print(f"shift's worst at rate code {rate}: {worst:+.3f} codes")
    print(f"signal_shift_codes = {abs(worst):.3f}")
    rate, worst = detector.worst({rate: values["own_codes"] for rate, values in shift.items()})
    print(f"signal_own_codes = {abs(worst):.3f}")
    rate, worst = detector.worst({rate: values["trim_codes"] for rate, values in shift.items()})
    print(f"signal_trim_codes = {abs(worst):.3f}")
    rate, worst = detector.worst(moved)
    print(f"code shift's worst at rate code {rate}: {worst:+.3f} codes")
    print(f"code_shift = {abs(worst):.3f}")
    print("CPU s: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in cpu.items()))
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
