"""The detector comparator's calibration at zero input, as the logic runs it, and what offset it leaves.

The search is detector_cal's: the sign from the decision at zero trim, then the coarse bits from the MSB and
the fine bits after them, each kept while the decision stays on the side it had at zero. The comparator has
no noise here, so one decision a trial serves. A trial starts from the operating point at its code, so the
trim has settled, and it runs one short clock pulse whatever the rate, because a single evaluation from a
settled state does not depend on the clock period. The comparator's trip point is then found at the code
the search left, and the residual is the distance to it.
"""

import json
import math
from pathlib import Path

from linkmodel.spectrum import RATES
from omera import detector, spice
from omera.lanedeck import ROOT, bits_of

# At 100 ps the trip point moved 0.6 mV with the step and 0.2 mV with the clock timing; at 20 ps it
# held with both, so every trial runs at 20 ps.
STEP = 20e-12
TRIAL_CLOCK = (0.2e-9, 1.2e-9, 4e-9)
TRIAL_READ = 1.3e-9
LOAD_GUESS = 3e5
NEAR_WINDOW = 2e-9
NEAR_STEPS = 6
TRIP_WINDOW = 0.16e-6
TRIP_STEPS = 12
COARSE_BITS = 6
FINE_BITS = 8

# ts = 0 lowers avg_a, which lowers the share of ones
ONES_SIGN = 0

CASES = ROOT / "tests" / "cases"
# First guesses of each filter's differential output resistance; the secant steps find the real one
LOAD_GUESS_OHM = (11.6e3, 3.9e3)
SIZING_TOLERANCE = 2e-5
SIZING_STEPS = 8
# The ideal trim that stands in for the DACs matches avg_a - avg_b at zero input to this, V. With the DACs
# off the nodes carry the raw offset's current, and an operating point there settled no closer than 3 uV
# at ff_cold; 10 uV moves the load's operating point by nothing that matters.
IDEAL_TOLERANCE = 1e-5


def trim_code(sign, coarse, fine):
    """The 15-bit trim_det code {ts, tc5..tc0, tf7..tf0}."""
    return (sign << (COARSE_BITS + FINE_BITS)) | (coarse << FINE_BITS) | fine


def _settled(name):
    """Lines that leave avg_a - avg_b at the operating point in `name`."""
    return ["op", "let probe = v(x1.avg_a) - v(x1.avg_b)", "set probe_text = \"$&probe\"", "destroy all",
            f"let {name} = $probe_text"]


def _decide(name, vdd):
    """Lines that run one comparator decision from the operating point and leave it in `name`."""
    return [f"tran {STEP:.3e} {TRIAL_READ + 0.1e-9:.4e}",
            f"meas tran level find v(out) at={TRIAL_READ:.4e}",
            f"let const.{name} = level gt {vdd / 2:.4f}",
            "let const.dv_now = v(x1.avg_a)[0] - v(x1.avg_b)[0]",
            "destroy all"]


def _trip(rate_code, vdd):
    """Lines that find the comparator's trip point at the found code into trip_r<rate>, as avg_a - avg_b.

    A current pushed from avg_b into avg_a moves avg_a - avg_b without moving the common mode. The search
    leaves avg_a - avg_b within a fine step or so of the trip point, so decisions bisect the current over
    NEAR_WINDOW about zero first. Where they do not turn there, as after a failed search, two operating
    points put the current where avg_a - avg_b is near zero and the bisection runs over TRIP_WINDOW about
    it. The bracket's width goes into bracket_r<rate>.
    """
    turns = f"turns_r{rate_code}"
    ends = [f"alter iinject dc = $&low"] + _decide("at_low", vdd) + ["let trip_low = dv_now",
            "alter iinject dc = $&high"] + _decide("at_high", vdd) + ["let trip_high = dv_now",
            f"let {turns} = at_low ne at_high"]
    lines = [f"let low = {-NEAR_WINDOW:.3e}", f"let high = {NEAR_WINDOW:.3e}"] + ends
    lines += [f"let steps = {NEAR_STEPS}", f"if {turns} eq 0", "  alter iinject dc = 0"]
    wide = _settled("dv_zero")
    wide += [f"let guess = {1 / LOAD_GUESS:.4e} * (0 - dv_zero)", "alter iinject dc = $&guess"]
    wide += _settled("dv_guess")
    wide += ["let centre = guess", "let load = (dv_guess - dv_zero) / guess",
             "if load gt 0", "  let centre = guess - dv_guess / load", "end",
             f"let low = centre - {TRIP_WINDOW:.3e}", f"let high = centre + {TRIP_WINDOW:.3e}"]
    wide += ends + [f"let steps = {TRIP_STEPS}"]
    lines += ["  " + line for line in wide] + ["end"]
    lines += ["let count = 0", f"while (count lt steps) and {turns}",
              "  let middle = (low + high) / 2",
              "  alter iinject dc = $&middle"]
    lines += ["  " + line for line in _decide("decision", vdd)]
    lines += ["  if decision eq at_low", "    let low = middle", "    let trip_low = dv_now",
              "  else", "    let high = middle", "    let trip_high = dv_now", "  end",
              "  let count = count + 1", "end", "alter iinject dc = 0",
              f"let trip_r{rate_code} = (trip_low + trip_high) / 2",
              f"let bracket_r{rate_code} = abs(trip_high - trip_low)"]
    return lines


def _approximate(prefix, bits, rate_code, vdd):
    """Lines of one successive approximation over the pins prefix0..prefix<bits-1>, from the MSB."""
    code = f"{prefix}_r{rate_code}"
    lines = [f"let {code} = 0"]
    for bit in reversed(range(bits)):
        lines.append(f"alter v{prefix}{bit} dc = {vdd:.3f}")
        lines += _decide("decision", vdd)
        lines += ["if decision eq reference", f"  let {code} = {code} + {2 ** bit}",
                  "else", f"  alter v{prefix}{bit} dc = 0", "end"]
    lines.append(f"let full_{code} = ({code} eq {2 ** bits - 1}) and (decision eq reference)")
    return lines


def _lsb_steps(rate_code, vdd):
    """Lines that leave step_coarse and step_fine, the avg_a - avg_b moved by each LSB about the found code."""
    lines = []
    for name, pin in (("step_coarse", "tc0"), ("step_fine", "tf0")):
        lines += [f"let flipped = {vdd:.3f} - @v{pin}[dc]", f"let restored = {vdd:.3f} - flipped",
                  f"alter v{pin} dc = $&flipped"]
        lines += _settled("dv_flipped")
        lines += [f"let {name} = abs(dv_flipped - left_r{rate_code})", f"alter v{pin} dc = $&restored"]
    return lines


def deck(vdd, tune_code, rate_codes=tuple(RATES)):
    """A deck that calibrates the comparator at each rate setting.

    For each rate r it prints raw_r (avg_a - avg_b at zero trim, V), sign_r, coarse_r and fine_r (the codes
    found), fail_r (1 when the coarse or the fine search kept every bit and the side still held, as the
    logic flags it), left_r (avg_a - avg_b at the found code), trip_r and bracket_r (the comparator's trip
    point there and the width of its bracket) and agree_r (1 when the decision at the found code lies on
    the side of the trip point that left_r does, or left_r lies within the bracket). It also prints
    step_coarse and step_fine, each LSB's step about the first rate's code.
    """
    delay, width, period = TRIAL_CLOCK
    lines = ["detector comparator calibration", detector.common(vdd, tune_code),
             "Vin_p inp 0 1.2", "Vin_n inn 0 1.2",
             "Iinject x1.avg_b x1.avg_a dc 0",
             f"Vclk clk 0 pulse(0 {vdd:.3f} {delay:.4e} 50p 50p {width:.4e} {period:.4e})",
             f"X1 {detector.BALANCE_PORTS} balance", ".control", "setplot const",
             "let decision = 0", "let dv_now = 0", "let reference = 0", "let at_low = 0", "let at_high = 0"]
    first = rate_codes[0]
    for rate_code in rate_codes:
        lines.append(f"* rate {rate_code}")
        for index, bit in enumerate(bits_of(rate_code, 2)):
            lines.append(f"alter vr{index} dc = {vdd * bit:.3f}")
        lines += [f"alter v{pin} dc = 0" for pin in detector.TRIM_PINS]
        lines += _decide("decision", vdd)
        lines += [f"let raw_r{rate_code} = dv_now", "let reference = decision",
                  f"let sign_r{rate_code} = decision" if ONES_SIGN else f"let sign_r{rate_code} = 1 - decision",
                  f"if sign_r{rate_code} gt 0.5", f"  alter vts dc = {vdd:.3f}", "end"]
        lines += _approximate("tc", COARSE_BITS, rate_code, vdd)
        lines += _approximate("tf", FINE_BITS, rate_code, vdd)
        lines += [f"let coarse_r{rate_code} = tc_r{rate_code}", f"let fine_r{rate_code} = tf_r{rate_code}",
                  f"let fail_r{rate_code} = full_tc_r{rate_code} or full_tf_r{rate_code}"]
        lines += _decide("decision", vdd)
        lines += [f"let left_r{rate_code} = dv_now", "let final = decision"]
        lines += _trip(rate_code, vdd)
        lines += [f"let agree_r{rate_code} = (final eq (left_r{rate_code} gt trip_r{rate_code})) or "
                  f"(abs(left_r{rate_code} - trip_r{rate_code}) lt bracket_r{rate_code})"]
        if rate_code == first:
            lines += _lsb_steps(rate_code, vdd)
    names = []
    for rate_code in rate_codes:
        names += [f"{kind}_r{rate_code}" for kind in ("raw", "left", "trip", "bracket", "turns", "agree", "sign",
                                                      "coarse", "fine", "fail")]
    names += ["step_coarse", "step_fine"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def calibrate(folder, vdd, tune_code, rate_codes=tuple(RATES)):
    """Run the calibration deck.

    Returns {rate: dict(raw, left, trip, sign, coarse, fine, fail)} and the LSB steps about the first rate's
    code, {"coarse": V, "fine": V}. The residual of a rate is its left minus its trip.
    """
    text, names = deck(vdd, tune_code, rate_codes)
    values = spice.run(text, folder, "comparator", expect=names)
    result = {}
    for rate_code in rate_codes:
        if values[f"turns_r{rate_code}"] < 0.5:
            raise spice.SimulationError(f"rate code {rate_code}: the decision did not turn over "
                                        f"+-{TRIP_WINDOW * 1e6:.2f} uA about the balanced averaging nodes")
        if values[f"agree_r{rate_code}"] < 0.5:
            raise spice.SimulationError(f"rate code {rate_code}: the comparator's decision at the found code "
                                        "disagrees with its trip point")
        codes = {kind: int(round(values[f"{kind}_r{rate_code}"])) for kind in ("sign", "coarse", "fine", "fail")}
        if not (0 <= codes["sign"] <= 1 and 0 <= codes["coarse"] < 1 << COARSE_BITS
                and 0 <= codes["fine"] < 1 << FINE_BITS and 0 <= codes["fail"] <= 1):
            raise spice.SimulationError(f"rate code {rate_code}: the search returned codes out of range {codes}")
        result[rate_code] = {"raw": values[f"raw_r{rate_code}"], "left": values[f"left_r{rate_code}"],
                             "trip": values[f"trip_r{rate_code}"], **codes}
    return result, {"coarse": values["step_coarse"], "fine": values["step_fine"]}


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


# ---- the calibrated comparator under signal ----

def slopes_path(corner):
    return CASES / f"detector_slopes_{corner}.json"


def reference_path(corner):
    return CASES / f"detector_reference_{corner}.json"


def _table(path, key):
    try:
        return json.loads(Path(path).read_text())[key]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise ValueError(f"no {key} in {path}: {error}") from error


def _positive(value, what):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return value


def least_slopes(path):
    """Least slope a code (V) per rate code from the file that scripts/detector_slopes.py writes."""
    table = _table(path, "least_slope_v")
    try:
        return {int(rate): _positive(slope, f"{path}: the slope of rate {rate}") for rate, slope in table.items()}
    except (AttributeError, ValueError, TypeError) as error:
        raise ValueError(f"no least slopes in {path}: {error}") from error


def balance_levels(path):
    """The rms levels (V) across LPF1 and LPF2 at each rate's noiseless balance, from the same file; every
    rate must have them."""
    table = _table(path, "balance_rms_v")
    try:
        levels = {int(rate): (_positive(entry["lpf1"], f"{path}: LPF1's level at rate {rate}"),
                              _positive(entry["lpf2"], f"{path}: LPF2's level at rate {rate}"))
                  for rate, entry in table.items()}
    except (AttributeError, KeyError, ValueError, TypeError) as error:
        raise ValueError(f"no balance levels in {path}: {error}") from error
    if sorted(levels) != sorted(RATES):
        raise ValueError(f"{path}: balance levels at rate codes {sorted(levels)}, not {sorted(RATES)}")
    return levels


def load_reference(path, levels):
    """The nominal circuit's response to the balance-level signal (V) per rate, from a file that
    scripts/detector_reference.py wrote at the same levels."""
    table = _table(path, "response_v")
    written = _table(path, "levels_v")
    try:
        response = {int(rate): float(value) for rate, value in table.items()}
        written = {int(rate): tuple(float(level) for level in pair) for rate, pair in written.items()}
    except (AttributeError, ValueError, TypeError) as error:
        raise ValueError(f"{path}: garbled reference ({error})") from error
    for rate, pair in levels.items():
        if rate not in response or not math.isfinite(response[rate]):
            raise ValueError(f"{path}: no reference response at rate code {rate}")
        if rate not in written or any(abs(one - two) > 1e-9 for one, two in zip(written[rate], pair)):
            raise ValueError(f"{path}: made at other levels than the slopes file's at rate code {rate}; "
                             "generate it again")
    return response


def _read(names, less=None):
    """Lines that solve the operating point and keep each (name, expression) in the const plot, less the const
    vector `less[name]` where given. The values cross plots as text, since an op plot's vectors cannot be
    assigned to const."""
    lines = ["op"]
    for name, expression in names:
        lines += [f"let probe = {expression}", f"set text_{name} = \"$&probe\""]
    lines.append("destroy all")
    for name, _ in names:
        lines.append(f"let {name} = ($text_{name})" + (f" - {less[name]}" if less and name in less else ""))
    return lines


def _trim_pins(vdd, trim):
    return [f"alter v{pin} dc = {vdd * level:.3f}" for pin, level in detector.trim_levels(trim).items()]


def _sized(polarity, rate_code, targets, vdd, trim):
    """Lines that size the currents into both filter outputs by secant steps until their differential
    voltage has moved by `polarity` times the targets, and leave avg_a - avg_b in <polarity>_r<rate>, and
    in bare_<polarity>_r<rate> with the ideal trim in the DACs' place and the same currents."""
    label = "plus" if polarity > 0 else "minus"
    lines = []
    for stage, (target, load) in enumerate(zip(targets, LOAD_GUESS_OHM), start=1):
        lines += [f"let want{stage} = {polarity * target:.6e}", f"let now{stage} = want{stage} / {load:.4e}",
                  f"let before{stage} = 0", f"let moved_before{stage} = 0"]
    lines += ["let count = 0", "let error = 1", f"while (count lt {SIZING_STEPS}) and (error gt {SIZING_TOLERANCE})"]
    body = [f"alter iload{stage} dc = $&now{stage}" for stage in (1, 2)]
    body += _read([("moved1", "v(x1.o1p) - v(x1.o1n)"), ("moved2", "v(x1.o2p) - v(x1.o2n)"),
                   ("level", "v(x1.avg_a) - v(x1.avg_b)")], less={"moved1": "rest1", "moved2": "rest2"})
    # Each filter takes its own secant step only while it is off its level, because a converged one reads
    # the same voltage twice and its step would divide by zero.
    for stage in (1, 2):
        body += [f"let error{stage} = abs(moved{stage} / want{stage} - 1)",
                 f"if error{stage} gt {SIZING_TOLERANCE}",
                 f"  let next{stage} = now{stage} + (want{stage} - moved{stage}) * (now{stage} - before{stage}) "
                 f"/ (moved{stage} - moved_before{stage})",
                 f"  let before{stage} = now{stage}", f"  let moved_before{stage} = moved{stage}",
                 f"  let now{stage} = next{stage}", "end"]
    body += ["let error = error1", "if error2 gt error", "  let error = error2", "end", "let count = count + 1"]
    lines += ["  " + line for line in body] + ["end"]
    lines += [f"let {label}_r{rate_code} = level", f"let error_{label}_r{rate_code} = error"]
    lines += _trim_pins(vdd, 0) + ["alter iideal dc = $&ideal"]
    lines += _read([(f"bare_{label}_r{rate_code}", "v(x1.avg_a) - v(x1.avg_b)")])
    return lines + ["alter iideal dc = 0"] + _trim_pins(vdd, trim) + ["alter iload1 dc = 0", "alter iload2 dc = 0"]


def _ideal(rate_code):
    """Lines that size a current between the averaging nodes, with the DACs at zero, until avg_a - avg_b is
    zero_r<rate> again, and leave it in `ideal` and the level in bare_zero_r<rate>."""
    body = ["alter iideal dc = $&ideal"]
    body += _read([("level", "v(x1.avg_a) - v(x1.avg_b)")], less={"level": f"zero_r{rate_code}"})
    body += [f"if (abs(level) gt {IDEAL_TOLERANCE}) and (level ne level_before)",
             "  let next = ideal - level * (ideal - ideal_before) / (level - level_before)",
             "  let ideal_before = ideal", "  let level_before = level", "  let ideal = next", "end",
             "let count = count + 1"]
    lines = ["alter iideal dc = 0"]
    lines += _read([("level_before", "v(x1.avg_a) - v(x1.avg_b)")], less={"level_before": f"zero_r{rate_code}"})
    lines += ["let ideal_before = 0", f"let ideal = 0 - level_before / {LOAD_GUESS:.4e}", "let count = 0",
              "let level = 1", f"while (count lt {SIZING_STEPS}) and (abs(level) gt {IDEAL_TOLERANCE})"]
    lines += ["  " + line for line in body] + ["end"]
    return lines + [f"let bare_zero_r{rate_code} = zero_r{rate_code} + level", "alter iideal dc = 0"]


def signal_deck(vdd, tune_code, trims, levels):
    """A deck that holds each rate's trim code and reads avg_a - avg_b at zero input and with a differential
    DC of either sign across both filters' outputs at that rate's levels.

    A DC of V across a squarer gives the mean of a signal of V rms. Currents pushed into the outputs leave the
    filters' own offsets in place, as a signal would, and the mean of the two signs takes out their cross term
    with the offset. For each rate r it prints zero_r, plus_r and minus_r (V), the same as bare_zero_r,
    bare_plus_r and bare_minus_r with the DACs at zero and an ideal current between the averaging nodes that
    holds avg_a - avg_b at zero input where the trim had it, and error_plus_r and error_minus_r, the relative
    error of the voltage reached. The ideal trim keeps the load at the same operating point, so the
    difference of the two responses is the DACs' own change under the signal.
    """
    rate_codes = list(levels)
    lines = ["detector comparator under signal", detector.common(vdd, tune_code),
             "Vin_p inp 0 1.2", "Vin_n inn 0 1.2", "Vclk clk 0 0",
             "Iload1 x1.o1n x1.o1p dc 0", "Iload2 x1.o2n x1.o2p dc 0", "Iideal x1.avg_b x1.avg_a dc 0",
             f"X1 {detector.BALANCE_PORTS} balance", ".control", "setplot const"]
    for rate_code in rate_codes:
        lines.append(f"* rate {rate_code}")
        lines += [f"alter vr{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(rate_code, 2))]
        lines += _trim_pins(vdd, trims[rate_code])
        lines += _read([("rest1", "v(x1.o1p) - v(x1.o1n)"), ("rest2", "v(x1.o2p) - v(x1.o2n)"),
                        (f"zero_r{rate_code}", "v(x1.avg_a) - v(x1.avg_b)")])
        lines += _trim_pins(vdd, 0) + _ideal(rate_code) + _trim_pins(vdd, trims[rate_code])
        for polarity in (1, -1):
            lines += _sized(polarity, rate_code, levels[rate_code], vdd, trims[rate_code])
    names = [f"{kind}_r{rate}" for rate in rate_codes
             for kind in ("zero", "plus", "minus", "bare_zero", "bare_plus", "bare_minus", "error_plus",
                          "error_minus")]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def under_signal(folder, vdd, tune_code, trims, levels):
    """Run the signal deck. `trims` are the trim_det codes per rate and `levels` the (LPF1, LPF2) rms levels.

    Returns {rate: dict(zero, plus, minus, response, bare_response)}: avg_a - avg_b at zero input and under
    either sign, the mean of the two signs less zero, and the same with the ideal trim. The difference of
    the two responses is the trim's own change under the signal.
    """
    text, names = signal_deck(vdd, tune_code, trims, levels)
    values = spice.run(text, folder, "signal", expect=names)
    result = {}
    for rate_code in levels:
        if abs(values[f"bare_zero_r{rate_code}"] - values[f"zero_r{rate_code}"]) > IDEAL_TOLERANCE:
            raise spice.SimulationError(f"rate code {rate_code}: the ideal trim did not bring avg_a - avg_b back to "
                                        f"its level at zero input within {SIZING_STEPS} steps")
        errors = [values[f"error_{side}_r{rate_code}"] for side in ("plus", "minus")]
        if not all(math.isfinite(error) and error <= SIZING_TOLERANCE for error in errors):
            raise spice.SimulationError(f"rate code {rate_code}: the filter outputs reached their levels only "
                                        f"within {max(errors):.2e} after {SIZING_STEPS} steps")
        zero, plus, minus, bare_zero, bare_plus, bare_minus = (
            values[f"{kind}_r{rate_code}"] for kind in ("zero", "plus", "minus", "bare_zero", "bare_plus",
                                                        "bare_minus"))
        result[rate_code] = {"zero": zero, "plus": plus, "minus": minus, "response": (plus + minus) / 2 - zero,
                             "bare_response": (bare_plus + bare_minus) / 2 - bare_zero}
    return result


def signal_shift(calibrated, measured, reference, slopes):
    """The comparator's input at the balance-level signal against the offset-free run, per rate.

    `calibrated` is what `calibrate` returns per rate (trip), `measured` what `under_signal` returns, and
    `reference` the nominal circuit's response. `whole` is avg_a - avg_b under the signal less the trip point
    less the reference, so it holds the residual at zero input; `own` is the signal's own part, the response
    less the reference; `trim` is the trim's change under the signal, the response less that with the trim
    at zero. Each comes in V and in codes at the rate's least slope.
    """
    result = {}
    for rate_code, values in measured.items():
        for name, table in (("calibration", calibrated), ("reference", reference), ("slopes", slopes)):
            if rate_code not in table:
                raise ValueError(f"no {name} value at rate code {rate_code}")
        slope = _positive(slopes[rate_code], f"the slope of rate code {rate_code}")
        numbers = [values["zero"], values["plus"], values["minus"], values["bare_response"],
                   calibrated[rate_code]["trip"], reference[rate_code]]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise ValueError(f"rate code {rate_code}: a level under signal is not a number")
        mean = (values["plus"] + values["minus"]) / 2
        parts = {"whole": mean - calibrated[rate_code]["trip"] - reference[rate_code],
                 "own": mean - values["zero"] - reference[rate_code],
                 "trim": mean - values["zero"] - values["bare_response"]}
        result[rate_code] = {f"{name}_{unit}": value / scale for name, value in parts.items()
                             for unit, scale in (("v", 1.0), ("codes", slope))}
    if not result:
        raise ValueError("no rate measured under signal")
    return result


def code_shift(shift_codes, filter_steps):
    """The balance code's shift per rate: the comparator's shift under signal (codes, residual included)
    plus the filters' error (steps)."""
    missing = sorted(set(shift_codes) ^ set(filter_steps))
    if missing:
        raise ValueError(f"the shift and the filters' error do not cover the same rates ({missing})")
    for rate_code in shift_codes:
        if not (math.isfinite(shift_codes[rate_code]) and math.isfinite(filter_steps[rate_code])):
            raise ValueError(f"rate code {rate_code}: a part of the code shift is not a number")
    return {rate_code: shift_codes[rate_code] + filter_steps[rate_code] for rate_code in shift_codes}
