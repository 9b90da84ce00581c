"""Figures that the lane bench takes from its bit streams and waveforms."""

import math
import operator
from typing import NamedTuple

import numpy as np

MAX_ERROR_FRACTION = 0.25
DECISION_LEAD = 0.5e-9
UNDECIDED_LOW = 0.2
UNDECIDED_HIGH = 0.8


class BitComparison(NamedTuple):
    errors: int
    bits: int
    offset: int


class Eye(NamedTuple):
    height: float
    width: float


class Decisions(NamedTuple):
    ones: int
    zeros: int


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _vector(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers ({error})") from None
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} is not an array of numbers (dtype {array.dtype})")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} needed")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _bits(values, name):
    array = _vector(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _waveform(time, values, name):
    time = _vector(time, "time", minimum=2)
    values = _vector(values, name, minimum=2)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points but {name} has {values.size}")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must increase strictly")
    return time, values


def _inside(instants, time, what):
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"{what} from {instants.min():.6g} s to {instants.max():.6g} s fall outside "
                         f"the waveform ({time[0]:.6g} s to {time[-1]:.6g} s)")


def compare_bits(received, sent, max_latency):
    """Align `received` on `sent` within `max_latency` bits and count the errors over every received bit.

    Returns (errors, bits, offset), where received[i] is compared with sent[i + offset]. The earliest
    offset wins a tie, which happens once max_latency reaches the pattern's period (127 bits for PRBS7).
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    try:
        max_latency = operator.index(max_latency)
    except TypeError:
        raise ValueError(f"max_latency must be an integer, not {max_latency!r}") from None
    if max_latency < 0:
        raise ValueError(f"max_latency must not be negative, not {max_latency}")
    count = received.size
    if sent.size < count + max_latency:
        raise ValueError(f"sent has {sent.size} bits, but {count} received bits at a latency of up to "
                         f"{max_latency} need {count + max_latency}")

    windows = np.lib.stride_tricks.sliding_window_view(sent, count)[:max_latency + 1]
    errors = np.count_nonzero(windows != received, axis=1)
    offset = int(np.argmin(errors))
    fewest = int(errors[offset])
    if fewest > MAX_ERROR_FRACTION * count:
        raise ValueError(f"no alignment found: {fewest} of {count} bits wrong at the best offset {offset}")
    return BitComparison(fewest, count, offset)


def eye(time, diff, ui, first_sample, bits):
    """Inner eye height (V) and width (UI) of `diff`, sampled at first_sample + k * ui for bits[k].

    The height is the lowest one less the highest zero at the sampling instants. The width is the
    span around the sampling instant, folded modulo one UI, that no 0 V crossing between the first
    and last sampling instants enters. It is zero when a sample lies on the wrong side of 0 V, since
    the eye is then shut at the threshold even if the height is positive.
    """
    time, diff = _waveform(time, diff, "diff")
    ui = _scalar(ui, "ui", positive=True)
    first_sample = _scalar(first_sample, "first_sample")
    bits = _bits(bits, "bits")
    if bits.min() == bits.max():
        raise ValueError("bits must contain both ones and zeros")

    # Height at the sampling instants
    instants = first_sample + ui * np.arange(bits.size)
    _inside(instants, time, "sampling instants")
    levels = np.interp(instants, time, diff)
    lowest_one = levels[bits == 1].min()
    highest_zero = levels[bits == 0].max()
    height = float(lowest_one - highest_zero)
    if lowest_one <= 0 or highest_zero >= 0:
        return Eye(height, 0.0)

    # Crossings of 0 V
    above = diff > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = diff[index], diff[index + 1]
    crossings = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    crossings = crossings[(crossings >= instants[0]) & (crossings <= instants[-1])]

    # Opening around the sampling phase
    phase = np.mod((crossings - first_sample) / ui, 1.0)
    phase[phase >= 1.0] = 0.0
    width = 1.0 + phase.min() - phase.max()
    return Eye(height, float(width))


def energy_per_bit(time, supply_current, vdd, start, stop, bit_rate):
    """Energy per bit (J) from the current through the supply source over [start, stop].

    ngspice gives the current through a voltage source as negative while the source delivers power.
    """
    time, current = _waveform(time, supply_current, "supply_current")
    vdd = _scalar(vdd, "vdd", positive=True)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    bit_rate = _scalar(bit_rate, "bit_rate", positive=True)
    if stop <= start:
        raise ValueError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    _inside(np.array([start, stop]), time, "the window ends")

    inner = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(window, time, current)
    charge = -np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(window))
    power = vdd * charge / (stop - start)
    if power < 0:
        raise ValueError(f"the supply absorbs {-power:.6g} W on average; check the current's sign")
    return float(power / bit_rate)


def count_decisions(time, out, edges, vdd, lead=DECISION_LEAD):
    """Count the ones and zeros of `out` read `lead` seconds before each clock edge, at vdd / 2.

    A reading between 20 % and 80 % of vdd is an undecided comparator and raises ValueError.
    """
    time, out = _waveform(time, out, "out")
    edges = _vector(edges, "edges")
    vdd = _scalar(vdd, "vdd", positive=True)
    lead = _scalar(lead, "lead", positive=True)
    if edges.size > 1 and not np.all(np.diff(edges) > 0):
        raise ValueError("edges must increase strictly")

    instants = edges - lead
    _inside(instants, time, "reading instants")
    levels = np.interp(instants, time, out)
    undecided = np.flatnonzero((levels > UNDECIDED_LOW * vdd) & (levels < UNDECIDED_HIGH * vdd))
    if undecided.size:
        first = undecided[0]
        raise ValueError(f"{undecided.size} undecided reading(s), the first {levels[first]:.4g} V "
                         f"at {instants[first]:.6g} s")
    ones = int(np.count_nonzero(levels > 0.5 * vdd))
    return Decisions(ones, int(levels.size - ones))


def crossings(time, values, level, rising=None):
    """Instants where `values` crosses `level`, interpolated; rising=True or False keeps one direction."""
    time, values = _waveform(time, values, "values")
    level = _scalar(level, "level")
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if rising is not None:
        index = index[above[index + 1] == bool(rising)]
    before, after = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)


def window_margins(edges, transitions):
    """Least time from a transition to the next edge (setup), and from an edge to the next transition (hold).

    Edges with no transition on one side give nothing on that side.
    """
    edges = np.sort(_vector(edges, "edges"))
    transitions = np.sort(_vector(transitions, "transitions"))
    position = np.searchsorted(transitions, edges)
    before = edges[position > 0] - transitions[position[position > 0] - 1]
    after = transitions[position[position < transitions.size]] - edges[position < transitions.size]
    if before.size == 0 or after.size == 0:
        raise ValueError("no transition on one side of the edges")
    return float(before.min()), float(after.min())


def interleave(words_even, words_odd):
    """One stream from the even and odd registers of each read, even bit first."""
    words_even = np.asarray(words_even)
    words_odd = np.asarray(words_odd)
    if words_even.shape != words_odd.shape or words_even.ndim != 2 or words_even.size == 0:
        raise ValueError("even and odd reads must be non-empty arrays of the same shape (reads, bits)")
    _bits(words_even.ravel(), "even reads")
    _bits(words_odd.ravel(), "odd reads")
    stream = np.empty((words_even.shape[0], 2 * words_even.shape[1]), dtype=np.int8)
    stream[:, 0::2] = words_even
    stream[:, 1::2] = words_odd
    return stream.ravel()


def word_order_errors(received, sent):
    """Errors of `received` against `sent` at the best even offset.

    The even slicer samples the even bits sent, so an odd offset is itself a word-order fault and is not
    searched.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if sent.size < received.size:
        raise ValueError("fewer bits sent than received")
    return min(int(np.count_nonzero(sent[offset:offset + received.size] != received))
               for offset in range(0, sent.size - received.size + 1, 2))
