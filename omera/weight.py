"""The balance detector's drawn weight against the unit counts it was designed with."""

import math

from linkmodel import spectrum
from omera import detector, spice
from omera.lanedeck import bits_of

# LPF1's one load array against LPF2's three
DESIGN_GAIN_RATIO = 3.0

# Difference forced between a copy gate and its partner, V. The 13 to 31 copy units then move
# avg_a - avg_b by a few tens of mV, well inside the load's linear range.
FORCE_STEP = 0.5e-3

GATES = ("gs1", "gr1", "gs2", "gr2")


def copy_deck(vdd, tune_code, rate_codes, step=FORCE_STEP):
    """Each rate's slopes of avg_a - avg_b against a difference forced between the copy gates.

    Every copy gate is held at gs1's own level at rest, so that the N and D units are alike in bias too
    and the squarers' own gains drop out. Stage 1 then moves gs1 and gr1 apart, which the N copies of each
    carry to avg_a and avg_b; stage 2 moves gs2 and gr2 apart, which the D copies carry the other way round.
    """
    deck = ["balance weight copy units", detector.common(vdd, tune_code),
            "Vin_p inp 0 dc 1.2", "Vin_n inn 0 dc 1.2", "Vclk clk 0 0",
            f"X1 {detector.BALANCE_PORTS} balance"]
    # the gates forced from the flattened node names, open until used
    deck += [f"Rforce_{gate} x1.{gate} force_{gate} 1e12\nVforce_{gate} force_{gate} 0 dc 0" for gate in GATES]
    deck += [".control"]
    for rate in rate_codes:
        deck += [f"alter vr{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(rate, 2))]
        deck += [f"alter rforce_{gate} = 1e12" for gate in GATES]
        # the level is kept as a variable, since each op starts a plot of its own
        deck += ["op", "let rest = v(x1.gs1)", "set rest = $&rest", f"echo \"gate_r{rate} = $rest\""]
        deck += [f"alter vforce_{gate} dc = $rest" for gate in GATES]
        deck += [f"alter rforce_{gate} = 1e-3" for gate in GATES]
        for stage, (first, second) in ((1, ("gs1", "gr1")), (2, ("gs2", "gr2"))):
            for name, up, down in (("plus", "+", "-"), ("minus", "-", "+")):
                deck += [f"let high = $rest {up} {step / 2:.6e}", f"let low = $rest {down} {step / 2:.6e}",
                         f"alter vforce_{first} dc = $&high", f"alter vforce_{second} dc = $&low", "op",
                         "let shift = v(x1.avg_a) - v(x1.avg_b)",
                         f"echo \"copy{stage}_r{rate}_{name} = $&shift\""]
            deck += [f"alter vforce_{first} dc = $rest", f"alter vforce_{second} dc = $rest"]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def copy_names(rate_codes):
    return [f"copy{stage}_r{rate}_{name}" for rate in rate_codes for stage in (1, 2) for name in ("plus", "minus")]


def copy_ratios(values, rate_codes, step=FORCE_STEP):
    """N / D per rate from the deck's printed shifts: minus the ratio of the two stages' slopes.

    Forcing gs1 up takes current from avg_a and gives it to avg_b, and forcing gs2 up does the reverse,
    so the slopes have opposite signs. A ratio that is not positive means a swapped or dead path.
    """
    ratios = {}
    for rate in rate_codes:
        slopes = []
        for stage in (1, 2):
            try:
                plus = float(values[f"copy{stage}_r{rate}_plus"])
                minus = float(values[f"copy{stage}_r{rate}_minus"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"no copy shifts of stage {stage} at rate code {rate}") from None
            if not (math.isfinite(plus) and math.isfinite(minus)):
                raise ValueError(f"copy shifts of stage {stage} at rate code {rate} are not finite")
            slopes.append((plus - minus) / (2 * step))
        if slopes[1] == 0:
            raise ValueError(f"the D copies move nothing at rate code {rate}")
        ratio = -slopes[0] / slopes[1]
        if not ratio > 0:
            raise ValueError(f"the copy slopes at rate code {rate} have the same sign ({slopes[0]:.4g} and "
                             f"{slopes[1]:.4g} V/V)")
        ratios[rate] = ratio
    if not ratios:
        raise ValueError("no rate codes to judge")
    return ratios


def copy_units(folder, vdd, tune_code, rate_codes=tuple(spectrum.UNITS)):
    """The copy units' N / D per rate, simulated on the detector cell."""
    values = spice.run(copy_deck(vdd, tune_code, rate_codes), folder, "copies", expect=copy_names(rate_codes))
    return copy_ratios(values, rate_codes)


def _figure(gains, key, index):
    try:
        value = float(gains[key][index])
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError(f"detector gains have no {key} for entry {index}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"detector gain {key}[{index}] = {value!r} is not a positive number")
    return value


def drawn(ratios, gains, rate_codes=tuple(spectrum.UNITS)):
    """Each rate's drawn weight beside its design, the unit counts with G1 = 3 G2.

    `ratios` are the copy units' N / D by rate code. `gains` come from characterise.detector_gains, whose lists
    follow `rate_codes`. Its k1 / k2 is N / D through the two squarers as well, and c multiplies that by the
    measured (g1 / g2)^2.
    """
    rows = {}
    for index, rate in enumerate(rate_codes):
        if rate not in spectrum.UNITS:
            raise ValueError(f"no unit counts for rate code {rate}")
        if rate not in ratios:
            raise ValueError(f"no copy ratio at rate code {rate}")
        count_n, count_d = spectrum.UNITS[rate]
        design = count_n / count_d
        squared = _figure(gains, "k1", index) / _figure(gains, "k2", index)
        gain_ratio = _figure(gains, "g1", index) / _figure(gains, "g2", index)
        rows[rate] = {"ratio": ratios[rate], "design_ratio": design, "error_pct": 100 * (ratios[rate] / design - 1),
                      "squared_ratio": squared, "c": gain_ratio ** 2 * squared,
                      "design_c": DESIGN_GAIN_RATIO ** 2 * design}
    if not rows:
        raise ValueError("no rate codes to judge")
    return rows


def worst(rows):
    """(rate code, error in per cent) of the copies' N / D furthest from its design, either sign."""
    if not rows:
        raise ValueError("no drawn weights to judge")
    rate = max(rows, key=lambda code: abs(rows[code]["error_pct"]))
    return rate, rows[rate]["error_pct"]
