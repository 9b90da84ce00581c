"""Figures of the adaptation runs: settle time, cases settled and the rail flag; the logic bench's checks."""

from dataclasses import dataclass

import numpy as np

RAIL_FLAG = 1 << 4
TOP_CODE = 31


def settle_time(trace, optimal):
    """Time from which the boost code stays within one step of `optimal` to the end of the run.

    `trace` is [(time, code), ...] in time order, one entry at each change and the first at the start.
    Returns None when the last code is more than one step away.
    """
    if not trace:
        raise ValueError("the boost trace is empty")
    times = [when for when, _ in trace]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the boost trace is not in time order")
    settled = None
    for when, code in trace:
        if abs(code - optimal) <= 1:
            settled = when if settled is None else settled
        else:
            settled = None
    return settled


def railed(result):
    """The loop sat at the top code and raised its rail flag."""
    return result["boost"] == TOP_CODE and bool(result["flags"] & RAIL_FLAG)


def figures(runs, limit, run_length, rail_channel):
    """The locked rows' figures from the runs.

    `runs` are dicts with rate_code, channel, optimal and the closed-loop result. A run that never settles
    counts as `run_length`. The rail channel's runs give only rail_flagged.
    """
    worst = 0.0
    within = {}
    rails = []
    for run in runs:
        result = run["result"]
        if run["channel"] == rail_channel:
            rails.append(railed(result))
            continue
        settle = settle_time(result["boost_trace"], run["optimal"])
        worst = max(worst, run_length if settle is None else settle)
        within.setdefault((run["rate_code"], run["channel"]), []).append(settle is not None and settle <= limit)
    if not within:
        raise ValueError("no run of the settling cases")
    return {"settle_us": worst, "cases_settled": sum(all(values) for values in within.values()),
            "rail_flagged": int(bool(rails) and all(rails))}


def eye_share(heights, code):
    """The eye at `code` as a share of the best eye over the codes."""
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 1 or heights.size < 2 or not np.all(np.isfinite(heights)):
        raise ValueError("eye heights must be a finite 1-D sequence of two codes or more")
    if not 0 <= int(code) < heights.size:
        raise ValueError(f"code {code} is outside the {heights.size} codes")
    best = heights.max()
    if not best > 0:
        raise ValueError("no code opens the eye")
    return float(heights[int(code)] / best)


# ---- the logic bench's checks ----

FLAG_NAMES = ("tune_fail", "cal_fail_even", "cal_fail_odd", "cal_fail_detector", "rail", "tune_timeout",
              "cal_timeout", "adapt_timeout", "recal_timeout", "lock_timeout")
CAL_FAIL_SLICERS = (1 << 1) | (1 << 2)
CAL_FAIL_DETECTOR = 1 << 3
RECAL_STATE = 5
RUN_STATE = 6
PARK_STATE = 7


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str


def flag_names(flags):
    if not 0 <= flags < 1 << len(FLAG_NAMES):
        raise ValueError(f"flags {flags:#x} hold a bit the register map does not define")
    return "+".join(name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1) or "none"


def bring_up_checks(result, optimal, expected_flags=0):
    """A lane brought up to run: the state, the flags against those expected, the PRBS checker's lock and
    error count, and the boost code within one step of the eye-optimal code."""
    boost = result["boost"]
    return [
        Check("run", result["state"] == RUN_STATE, f"state {result['state']}"),
        Check("flags", result["flags"] == expected_flags,
              f"{flag_names(result['flags'])} (expected {flag_names(expected_flags)})"),
        Check("locked", bool(result["locked"]), f"locked {result['locked']}"),
        Check("errors", result["errors"] == 0, f"{result['errors']} errors"),
        Check("code", abs(boost - optimal) <= 1, f"code {boost}, eye-optimal {optimal}"),
    ]


def parked(result):
    """(parked, frozen): between the rate write and the restart the sequencer stayed in park, and the boost
    code did not move. Both are False when the case never got as far as its restart."""
    events = result["events"]
    if "rate_write" not in events or "restart" not in events:
        return False, False
    write, restart = events["rate_write"], events["restart"]

    # The write is taken a clk_word before the host notes its time, so the trace may show park just before it.
    states = [(when, state) for when, state in result["state_trace"] if when <= restart]
    entered = [when for when, state in states if state == PARK_STATE and when >= write - 0.1]
    if not entered:
        return False, False
    stayed = all(state == PARK_STATE for when, state in states if when >= entered[0])
    frozen = not any(entered[0] <= when <= restart for when, _ in result["boost_trace"])
    return stayed, frozen


def rate_change_checks(result, optimal, rate_code):
    """DR6: the lane parked and frozen through the clock change, no flag raised between the reads before the
    rate write and before the restart, and from the restart a bring-up at the new rate as bring_up_checks
    judges it."""
    events = result["events"]
    stayed, frozen = parked(result)
    sequence = bool(result["host_done"]) and "switch" in events
    before, after = events.get("flags_running"), events.get("flags_parked")
    raised = None if before is None or after is None else after & ~before
    checks = [
        Check("sequence", sequence, "write, switch and restart done" if sequence else "the host never restarted"),
        Check("parked", stayed, "park from the rate write to the restart"),
        Check("frozen", frozen, "boost code held while parked"),
        Check("parked_flags", raised == 0, "never read" if raised is None else f"raised while parked: "
              f"{flag_names(raised)}"),
        Check("rate", result["rate_code"] == rate_code, f"rate code {result['rate_code']}"),
    ]
    return checks + bring_up_checks(result, optimal)


def cal_fail_flagged(result):
    """1 when both slicers' calibration fail flags are up at the end of the case."""
    return int(result["flags"] & CAL_FAIL_SLICERS == CAL_FAIL_SLICERS)


def near_reference(result, reference):
    """A case trained within one code of `reference` (the same case's code without the offset) with no
    calibration fail and no rail flag."""
    raised = result["flags"] & (CAL_FAIL_SLICERS | CAL_FAIL_DETECTOR | RAIL_FLAG)
    return abs(result["boost"] - reference) <= 1 and not raised


def cal_fail_checks(result):
    """The case where calibration can't succeed still goes on to run and raises no other flag."""
    others = result["flags"] & ~CAL_FAIL_SLICERS
    return [Check("run", result["state"] == RUN_STATE, f"state {result['state']}"),
            Check("other_flags", others == 0, flag_names(others))]


# ---- balance code of the closed loop without noise (DR8) ----

def detector_levels(params, rate_code, channel, bits, instant, gm_code, settle_periods, codes=None):
    """The two averaged squarer outputs at the end of every clk_div period after `settle_periods`, per code.

    This is the closed loop's own detector (linkmodel.link and linkmodel.detector) with no noise. Its
    comparator asks for more boost when weight * first > second, once the calibration has taken out its
    offset. Returns two arrays of shape (codes, periods).
    """
    from linkmodel import detector as detector_model
    from linkmodel.link import Link
    from linkmodel.slicer import BITS_PER_PERIOD

    line = Link(params, rate_code, channel, bits, seed=0, instant=instant)
    codes = range(len(line.transfers)) if codes is None else codes
    if not 0 <= settle_periods < line.periods - 1:
        raise ValueError(f"settling for {settle_periods} periods leaves nothing of a run of {line.periods}")
    model = detector_model.from_params(params, rate_code, gm_code)
    ends = np.arange(1, line.periods + 1) * BITS_PER_PERIOD * round(line.ui / line.step) - 1
    first, second = [], []
    for code in codes:
        wave = line._waveform(line.code_response(code), 0, line.periods * BITS_PER_PERIOD)
        _, after = detector_model.run(model, wave, line.step, detector_model.rest_state(wave[0]), ends)
        first.append(after["average1"][settle_periods:])
        second.append(after["average2"][settle_periods:])
    return np.array(first), np.array(second)


def filter_rms(params, rate_code, channel, bits, instant, gm_code, settle_periods, codes):
    """The rms of LPF1's and LPF2's differential outputs (V) after `settle_periods`, per code, as an array of
    shape (codes, 2), on the same noiseless detector as detector_levels."""
    from linkmodel import detector as detector_model
    from linkmodel.link import Link
    from linkmodel.slicer import BITS_PER_PERIOD

    line = Link(params, rate_code, channel, bits, seed=0, instant=instant)
    if not 0 <= settle_periods < line.periods - 1:
        raise ValueError(f"settling for {settle_periods} periods leaves nothing of a run of {line.periods}")
    model = detector_model.from_params(params, rate_code, gm_code)
    start = settle_periods * BITS_PER_PERIOD * round(line.ui / line.step)
    result = []
    for code in codes:
        wave = line._waveform(line.code_response(code), 0, line.periods * BITS_PER_PERIOD)
        _, first, second = detector_model.filter_outputs(model, wave, line.step, detector_model.rest_state(wave[0]))
        result.append([np.sqrt(np.mean(first[start:] ** 2)), np.sqrt(np.mean(second[start:] ** 2))])
    return np.array(result)


def _levels(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 2 or first.shape != second.shape or first.shape[0] < 2 or first.shape[1] < 1:
        raise ValueError("the squarer levels must be two equal arrays of codes by periods, two codes or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a squarer level is not finite")
    if np.any(first <= 0) or np.any(second <= 0):
        raise ValueError("a squarer level is not positive")
    return first, second


def weight_for(first, second, code):
    """The detector weight at which half the decisions at `code` ask for more boost.

    The loop counts the comparator's signs, so it turns where the median of weight * first - second crosses
    zero, not its mean: the LPF1 power fluctuates with a long upper tail and the two differ by codes.
    """
    first, second = _levels(first, second)
    if not 0 <= code < first.shape[0]:
        raise ValueError(f"no code {code}")
    return float(np.median(second[code] / first[code]))


def asks_more(first, second, weight):
    """Share of decisions asking for more boost at each code."""
    first, second = _levels(first, second)
    return np.mean(weight * first > second, axis=1)


def noiseless_turn(first, second, weight):
    """Where half the decisions turn from more to less, as a fractional code (None: never)."""
    from linkmodel import balance
    return balance.crossing(asks_more(first, second, weight) - 0.5)


def settled_fraction(results, target):
    """Share of runs whose boost code ends, and stays to the end, within one code of `target`, and the runs
    that do not (as indices)."""
    if not results:
        raise ValueError("no runs")
    misses = [number for number, result in enumerate(results)
              if settle_time(result["boost_trace"], target) is None]
    return 1 - len(misses) / len(results), misses
