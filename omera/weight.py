"""The balance detector's drawn weight against the unit counts it was designed with."""

import math

from linkmodel import spectrum

# LPF1's one load array against LPF2's three
DESIGN_GAIN_RATIO = 3.0


def _figure(gains, key, index):
    try:
        value = float(gains[key][index])
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError(f"detector gains have no {key} for entry {index}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"detector gain {key}[{index}] = {value!r} is not a positive number")
    return value


def drawn(gains, rate_codes=tuple(spectrum.UNITS)):
    """Each rate's drawn weight from characterise.detector_gains, whose lists follow `rate_codes`.

    The ratio N / D is k1 / k2, the two squarers' small-signal gains at avg_a - avg_b, since identical quads
    feed N copy units for LPF1 and D for LPF2. c multiplies it by the measured (g1 / g2)^2. Both are set
    beside their design, the unit counts with G1 = 3 G2.
    """
    rows = {}
    for index, rate in enumerate(rate_codes):
        if rate not in spectrum.UNITS:
            raise ValueError(f"no unit counts for rate code {rate}")
        count_n, count_d = spectrum.UNITS[rate]
        ratio = _figure(gains, "k1", index) / _figure(gains, "k2", index)
        gain_ratio = _figure(gains, "g1", index) / _figure(gains, "g2", index)
        design = count_n / count_d
        rows[rate] = {"ratio": ratio, "design_ratio": design, "error_pct": 100 * (ratio / design - 1),
                      "c": gain_ratio ** 2 * ratio, "design_c": DESIGN_GAIN_RATIO ** 2 * design}
    if not rows:
        raise ValueError("no rate codes to judge")
    return rows


def worst(rows):
    """(rate code, error in per cent) of the drawn ratio furthest from its design, either sign."""
    if not rows:
        raise ValueError("no drawn weights to judge")
    rate = max(rows, key=lambda code: abs(rows[code]["error_pct"]))
    return rate, rows[rate]["error_pct"]
