"""The detector comparator's calibration at zero input, as the logic runs it, and what offset it leaves.

The search is offset_cal's: the sign from the decision at zero trim, then the magnitude bits from the MSB,
each kept while the decision stays on the side it had at zero. The comparator has no noise here, so one
decision a trial serves.
"""

import math

from linkmodel.spectrum import RATES
from omera import detector, spice
from omera.lanedeck import bits_of

CLK_DIV = {rate_code: bit_rate / 8 for rate_code, bit_rate in RATES.items()}
STEP = 100e-12
INJECT_RANGE = 4e-6
INJECT_STEPS = 16

# t4 = 0 lowers avg_a, which lowers the share of ones
ONES_SIGN = 0


def _decide(name, vdd, period):
    """Lines that run one clock period from the operating point and leave the decision in `name`."""
    return [f"tran {STEP:.3e} {1.5 * period:.4e}",
            f"meas tran level find v(out) at={1.4 * period:.4e}",
            f"let const.{name} = level gt {vdd / 2:.4f}",
            "let const.dv_now = v(x1.avg_a)[0] - v(x1.avg_b)[0]",
            "destroy all"]


def deck(vdd, tune_code, rate_codes=tuple(RATES)):
    """A deck that calibrates the comparator at each rate setting and finds its own trip point at the first.

    It prints for each rate r: raw_r (avg_a - avg_b at zero trim, V), left_r (the same after the search),
    trim_r (the 5-bit code) and fail_r (1 when the trim kept every bit, as the logic flags it). After the
    first rate's search it bisects a current pushed from avg_b into avg_a until the decision turns, and
    prints trip_low and trip_high, the avg_a - avg_b on either side of the turn.
    """
    lines = ["detector comparator calibration", detector.common(vdd, tune_code),
             "Vin_p inp 0 1.2", "Vin_n inn 0 1.2",
             "Iinject x1.avg_b x1.avg_a dc 0",
             "Vclk clk 0 pulse(0 1 1n 50p 50p 1n 2n)",
             f"X1 {detector.BALANCE_PORTS} balance", ".control", "setplot const",
             "let decision = 0", "let dv_now = 0", "let reference = 0", "let at_low = 0", "let at_high = 0"]
    first = rate_codes[0]
    for rate_code in rate_codes:
        period = 1 / CLK_DIV[rate_code]
        lines += [f"* rate {rate_code}",
                  f"alter @vclk[pulse] = [ 0 {vdd:.3f} {0.5 * period:.4e} 50p 50p {0.5 * period - 50e-12:.4e} "
                  f"{period:.4e} ]"]
        for index, bit in enumerate(bits_of(rate_code, 2)):
            lines.append(f"alter vr{index} dc = {vdd * bit:.3f}")
        lines += [f"alter vt{bit} dc = 0" for bit in range(5)]
        lines += _decide("decision", vdd, period)
        lines += [f"let raw_r{rate_code} = dv_now", "let reference = decision",
                  f"let sign_r{rate_code} = decision" if ONES_SIGN else f"let sign_r{rate_code} = 1 - decision",
                  f"if sign_r{rate_code} gt 0.5", f"  alter vt4 dc = {vdd:.3f}", "end",
                  f"let magnitude_r{rate_code} = 0"]
        for bit in (3, 2, 1, 0):
            lines.append(f"alter vt{bit} dc = {vdd:.3f}")
            lines += _decide("decision", vdd, period)
            lines += ["if decision eq reference",
                      f"  let magnitude_r{rate_code} = magnitude_r{rate_code} + {2 ** bit}",
                      "else", f"  alter vt{bit} dc = 0", "end"]
        lines += [f"let fail_r{rate_code} = (magnitude_r{rate_code} eq 15) and (decision eq reference)",
                  f"let trim_r{rate_code} = 16 * sign_r{rate_code} + magnitude_r{rate_code}"]
        lines += _decide("decision", vdd, period)
        lines += [f"let left_r{rate_code} = dv_now"]
        if rate_code == first:
            lines += [f"let low = {-INJECT_RANGE:.3e}", f"let high = {INJECT_RANGE:.3e}",
                      "let trip_low = 0", "let trip_high = 0",
                      "alter iinject dc = low"]
            lines += _decide("at_low", vdd, period)
            lines += ["let trip_low = dv_now", "alter iinject dc = high"]
            lines += _decide("at_high", vdd, period)
            lines += ["let trip_high = dv_now", "let turns = at_low ne at_high",
                      "let count = 0",
                      f"while (count lt {INJECT_STEPS}) and turns",
                      "  let middle = (low + high) / 2",
                      "  alter iinject dc = $&middle"]
            lines += ["  " + line for line in _decide("decision", vdd, period)]
            lines += ["  if decision eq at_low", "    let low = middle", "    let trip_low = dv_now",
                      "  else", "    let high = middle", "    let trip_high = dv_now", "  end",
                      "  let count = count + 1", "end", "alter iinject dc = 0"]
    names = []
    for rate_code in rate_codes:
        names += [f"raw_r{rate_code}", f"left_r{rate_code}", f"trim_r{rate_code}", f"fail_r{rate_code}"]
    names += ["turns", "trip_low", "trip_high"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def calibrate(folder, vdd, tune_code, rate_codes=tuple(RATES)):
    """Run the calibration deck and return {rate: dict(raw, left, trim, fail)} and the trip point (V)."""
    text, names = deck(vdd, tune_code, rate_codes)
    values = spice.run(text, folder, "comparator", expect=names)
    if values["turns"] < 0.5:
        raise spice.SimulationError(f"the decision did not turn over +-{INJECT_RANGE * 1e6:.0f} uA injected "
                                    "at the averaging nodes")
    trip = (values["trip_low"] + values["trip_high"]) / 2
    result = {rate_code: {"raw": values[f"raw_r{rate_code}"], "left": values[f"left_r{rate_code}"],
                          "trim": int(round(values[f"trim_r{rate_code}"])),
                          "fail": int(round(values[f"fail_r{rate_code}"]))} for rate_code in rate_codes}
    return result, trip


def residual_codes(residual_v, slopes_v):
    """A residual (V at the averaging nodes) in boost codes at each rate's least slope (V a code)."""
    result = {}
    for rate_code, residual in residual_v.items():
        slope = slopes_v.get(rate_code)
        if slope is None:
            raise ValueError(f"no slope for rate code {rate_code}")
        if not (math.isfinite(slope) and slope > 0):
            raise ValueError(f"rate code {rate_code}: the slope must be a positive number, not {slope!r}")
        if not math.isfinite(residual):
            raise ValueError(f"rate code {rate_code}: the residual is not a number")
        result[rate_code] = residual / slope
    return result
