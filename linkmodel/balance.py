"""Eye-optimal boost code against the code where the spectrum-balance detector turns.

The eye-optimal criterion is the PRBS7 inner eye height at the middle of its open window, as the lane's own
eye search takes it (omera.eyemodel): 800 mVppd from the transmitter's source with 40 ps edges, every
tap of the pulse response folded onto one pattern period.
"""

import numpy as np

from linkmodel import spectrum
from omera import eyemodel
from omera.prbs import prbs7

AMPLITUDE = 0.8
EDGE = 40e-12
STEPS_PER_UI = 512
PATTERN = prbs7(127)


def _transfers(frequency, transfers):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 8:
        raise ValueError("frequency must be a 1-D array of 8 points or more")
    transfers = [np.asarray(transfer, dtype=complex) for transfer in transfers]
    if not transfers:
        raise ValueError("no transfer functions given")
    for code, transfer in enumerate(transfers):
        if transfer.shape != frequency.shape:
            raise ValueError(f"the transfer of code {code} does not match the frequency grid")
        if not np.all(np.isfinite(transfer)):
            raise ValueError(f"the transfer of code {code} holds a non-finite value")
    return frequency, transfers


def eye_heights(frequency, transfers, ui):
    """Inner eye height (V) per code, on the uniform grid df, 2 df, ... of `frequency`."""
    frequency, transfers = _transfers(frequency, transfers)
    heights = []
    for transfer in transfers:
        time, pulse = eyemodel.pulse_response(frequency, transfer, ui, EDGE, AMPLITUDE, ui / STEPS_PER_UI)
        heights.append(eyemodel.pattern_eye(time, pulse, ui, PATTERN)[1])
    return np.array(heights)


def _sequence(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a 1-D sequence of two codes or more")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def eye_optimal_code(heights):
    """The code with the highest eye, the lowest such code on a tie."""
    return int(np.argmax(_sequence(heights, "heights")))


def wrong_way_steps(heights):
    """Steps that fall before the peak plus steps that rise after it; 0 for a single peak."""
    heights = _sequence(heights, "heights")
    peak = int(np.argmax(heights))
    steps = np.diff(heights)
    return int(np.sum(steps[:peak] < 0) + np.sum(steps[peak:] > 0))


def wrong_way_size(heights):
    """The largest wrong-way step as a fraction of the peak height; 0 for a single peak."""
    heights = _sequence(heights, "heights")
    peak = int(np.argmax(heights))
    steps = np.diff(heights)
    wrong = np.concatenate([-steps[:peak], steps[peak:]])
    return float(max(wrong.max(initial=0.0), 0.0) / abs(heights[peak])) if heights[peak] != 0 else 0.0


def balance_metric(frequency, transfers, ui, detector):
    """(c P1 - P2) / P2 per code for random NRZ at 1 / ui: positive asks for more boost."""
    frequency, transfers = _transfers(frequency, transfers)
    return np.array([spectrum.metric(frequency, transfer, 1 / ui, detector) for transfer in transfers])


def crossing(metric):
    """Where the detector's sign first turns from more to less, as a fractional code.

    Returns 0 when code 0 already asks for less and None when even the top code asks for more.
    """
    metric = _sequence(metric, "metric")
    if metric[0] <= 0:
        return 0.0
    for code in range(metric.size - 1):
        if metric[code] > 0 >= metric[code + 1]:
            return code + metric[code] / (metric[code] - metric[code + 1])
    return None


def balance_code(metric):
    """(code, rail): the code nearest the detector's turn, or the top code with the rail flag."""
    metric = _sequence(metric, "metric")
    turn = crossing(metric)
    if turn is None:
        return metric.size - 1, True
    return int(np.floor(turn + 0.5)), False


def slope_at(metric, code):
    """Fall of the metric over the step from `code` to the next one (the last step at the top)."""
    metric = _sequence(metric, "metric")
    code = min(max(int(code), 0), metric.size - 2)
    return float(metric[code] - metric[code + 1])


def map_case(frequency, transfers, ui, detector):
    """One case of the balance map as a dict."""
    heights = eye_heights(frequency, transfers, ui)
    metric = balance_metric(frequency, transfers, ui, detector)
    optimal = eye_optimal_code(heights)
    code, rail = balance_code(metric)
    turn = crossing(metric)
    return {"optimal": optimal, "balance": code, "rail": rail, "turn": turn,
            "loss_pct": float(100 * (1 - heights[code] / heights[optimal])) if heights[optimal] > 0 else 100.0,
            "height_optimal": float(heights[optimal]), "height_balance": float(heights[code]),
            "wrong_way": wrong_way_steps(heights), "wrong_way_size": wrong_way_size(heights),
            "slope": slope_at(metric, code),
            "c_at_optimal": _c_at(frequency, transfers[optimal], ui, detector),
            "heights": heights, "metric": metric}


def _c_at(frequency, transfer, ui, detector):
    """The c that would balance exactly at this transfer."""
    return float(spectrum.balancing_weight(frequency, transfer, 1 / ui, detector.f1, detector.f2,
                                           detector.highpass))


def balance_map(cases, detectors, out=print):
    """Run and print the map.

    `cases` maps (rate_code, channel) to (frequency, transfers); `detectors` maps rate_code to a Detector.
    Returns {(rate_code, channel): map_case(...)}.
    """
    results = {}
    out("rate_gbps channel optimal balance turn rail height_opt_mv height_bal_mv loss_pct wrong_way slope c_at_opt")
    for (rate_code, channel), (frequency, transfers) in sorted(cases.items()):
        ui = 1 / spectrum.RATES[rate_code]
        result = map_case(frequency, transfers, ui, detectors[rate_code])
        results[(rate_code, channel)] = result
        turn = "-" if result["turn"] is None else f"{result['turn']:.2f}"
        out(f"{spectrum.RATES[rate_code] / 1e9:9.3f} {channel:>7} {result['optimal']:7d} {result['balance']:7d} "
            f"{turn:>5} {int(result['rail']):4d} {result['height_optimal'] * 1e3:13.1f} "
            f"{result['height_balance'] * 1e3:13.1f} {result['loss_pct']:8.1f} {result['wrong_way']:9d} {result['slope']:5.3f} "
            f"{result['c_at_optimal']:8.2f}")
    return results
