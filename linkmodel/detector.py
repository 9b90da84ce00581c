"""The balance detector in the time domain."""

import functools
from dataclasses import dataclass

import numpy as np

STATES = ("highpass", "lpf1", "lpf2", "average1", "average2")

# trim_det is {sign, coarse[5:0], fine[7:0]}
COARSE_BITS = 6
FINE_BITS = 8
TRIM_CODES = 1 << (1 + COARSE_BITS + FINE_BITS)


@dataclass(frozen=True)
class DetectorModel:
    highpass: float       # Hz
    f1: float
    f2: float
    g1: float             # from the input pins to each filter output, V/V
    g2: float
    levels: tuple         # filter output levels (V) of the squarer curves
    square1: tuple        # shift of avg_a - avg_b (V) at each level, LPF1's squarer
    square2: tuple        # the same for LPF2's squarer, counted positive
    averaging: float      # Hz, bandwidth of the averaging
    offset: float         # V at the comparator with no input and zero trim
    trim_coarse: float    # V of avg_a - avg_b a coarse unit, positive
    trim_fine: float      # V a fine unit, positive
    trim_share: float = 0.0   # the trim's relative change a V of LPF1's squarer output at the comparator

    def squarer(self, values, stage):
        """The squarer's output for filter outputs `values`, interpolated in v^2 and extended along the
        last segment beyond the highest level measured."""
        table = np.asarray(self.square1 if stage == 1 else self.square2)
        squares = np.asarray(self.levels) ** 2
        slope = (table[-1] - table[-2]) / (squares[-1] - squares[-2])
        squares = np.concatenate(([0.0], squares, [4 * squares[-1]]))
        table = np.concatenate(([0.0], table, [table[-1] + slope * 3 * squares[-2]]))
        return np.interp(np.asarray(values) ** 2, squares, table)

    def trim(self, trim_code, average1=0.0):
        """The comparator trim's contribution to D (V): sign 0 lowers D, so it lowers the ones.

        The DACs copy the squarers' pedestal, so the signal scales them a little: `average1` is LPF1's averaged
        squarer output (V, as `run` leaves it), and the result has its shape.
        """
        sign, coarse, fine = trim_fields(trim_code)
        shift = coarse * self.trim_coarse + fine * self.trim_fine
        shift = shift * (1 + self.trim_share * np.asarray(average1, dtype=float))
        shift = shift if sign else -shift
        return float(shift) if shift.ndim == 0 else shift

    def residual(self, trim_code):
        """D at zero input with the trim applied, V: what the calibration leaves at the comparator."""
        return self.offset + self.trim(trim_code)


def trim_fields(trim_code):
    """(sign, coarse, fine) of a 15-bit trim_det code."""
    code = int(trim_code)
    if code != trim_code or not 0 <= code < TRIM_CODES:
        raise ValueError(f"trim code {trim_code} is not a 15-bit code")
    fine = code & ((1 << FINE_BITS) - 1)
    coarse = (code >> FINE_BITS) & ((1 << COARSE_BITS) - 1)
    return code >> (COARSE_BITS + FINE_BITS), coarse, fine


def trim_code(sign, coarse, fine):
    """The 15-bit trim_det code of its three fields."""
    if sign not in (0, 1) or not 0 <= coarse < 1 << COARSE_BITS or not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"no trim code has sign {sign}, coarse {coarse} and fine {fine}")
    return sign << (COARSE_BITS + FINE_BITS) | coarse << FINE_BITS | fine


def from_params(params, rate_code, gm_code):
    """The detector at one rate setting with the transconductors at `gm_code`.

    Cutoffs scale with gm and the filters' gains with 1/gm (gm_in / gm_load), taking the gm ratio from the
    replica's crossing times, since the replica integrates on the same array (t = C / gm).
    """
    scale = params.gm_scale(gm_code)
    table = params.detector
    return DetectorModel(
        highpass=table["highpass_hz"], f1=table["f1"][rate_code] * scale, f2=table["f2"][rate_code] * scale,
        g1=table["g1"][rate_code] / scale, g2=table["g2"][rate_code] / scale,
        levels=tuple(table["square_levels"]), square1=tuple(table["square1"][rate_code]),
        square2=tuple(table["square2"][rate_code]), averaging=table["averaging_hz"][rate_code],
        offset=table["offset_v"][rate_code] + params.assumed["comparator_offset_v"],
        trim_coarse=table["trim_coarse_v"], trim_fine=table["trim_fine_v"],
        trim_share=table["trim_share"][rate_code])


def _lowpass(values, cutoff, step, last, spectra=None):
    """First-order low-pass y[n] = a y[n-1] + (1 - a) x[n], started from the previous output `last`.

    The recursion is done as a convolution with its decaying kernel, cut where it falls below 1e-12, so
    that numpy's FFT serves and the model needs no compiled filter. `spectra` is as in filtered.
    """
    values = np.asarray(values, dtype=float)
    kernel, decay = _lowpass_kernel(cutoff, step, values.size)
    output = filtered(values, kernel, spectra)[:values.size]
    return output + last * decay


@functools.lru_cache(maxsize=64)
def _lowpass_kernel(cutoff, step, size):
    """(Kernel, decay of the previous output) for `size` samples, the same for every block."""
    pole = np.exp(-2 * np.pi * cutoff * step)
    length = min(size, int(np.ceil(np.log(1e-12) / np.log(pole))) + 1)
    kernel = (1 - pole) * pole ** np.arange(length)
    decay = pole ** np.arange(1, size + 1)
    decay.flags.writeable = False
    return Kernel(kernel), decay


class Kernel:
    """A convolution kernel with its spectrum kept for each FFT length it meets."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)
        self.size = self.values.size
        self.spectra = {}

    def spectrum(self, points):
        if points not in self.spectra:
            self.spectra[points] = np.fft.rfft(self.values, points)
        return self.spectra[points]


def fft_points(size):
    return 1 << int(np.ceil(np.log2(size)))


def filtered(values, kernel, spectra=None):
    """Full linear convolution of `values` with a Kernel by FFT, as convolve gives it.

    `spectra` is a dict that keeps the spectra of `values` by FFT length, for filtering the same values again.
    """
    size = values.size + kernel.size - 1
    points = fft_points(size)
    if spectra is None:
        spectrum = np.fft.rfft(values, points)
    elif points in spectra:
        spectrum = spectra[points]
    else:
        spectrum = spectra[points] = np.fft.rfft(values, points)
    return np.fft.irfft(spectrum * kernel.spectrum(points), points)[:size]


def convolve(first, second):
    """Full linear convolution of two real sequences by FFT."""
    return filtered(first, Kernel(second))


def run(model, waveform, step, state, ends):
    """Filter `waveform` (V at the detector input, one sample every `step` s) from `state`.

    The comparator sees D = <s1(v1)> - <s2(v2)> + offset, with v1 and v2 the filter outputs, s1 and s2 the
    squarers' measured DC curves and < > the averaging; D > 0 asks for more boost. The trim and the
    comparator's noise are added by the caller.

    `ends` are the sample indices at which the comparator decides. Returns the level D (without trim or
    noise) at each of them and the filters' state after each of them, as a dict of arrays keyed by STATES.
    The state before the block is a dict of the five filters' last outputs.
    """
    slow, first, second = filter_outputs(model, waveform, step, state)
    average1 = _lowpass(model.squarer(first, 1), model.averaging, step, state["average1"])
    average2 = _lowpass(model.squarer(second, 2), model.averaging, step, state["average2"])
    level = average1[ends] - average2[ends] + model.offset
    after = {"highpass": slow[ends], "lpf1": first[ends], "lpf2": second[ends],
             "average1": average1[ends], "average2": average2[ends]}
    return level, after


def filter_outputs(model, waveform, step, state):
    """The input high-pass's low part and the two filters' outputs (V) for `waveform`, from `state`."""
    slow = _lowpass(waveform, model.highpass, step, state["highpass"])
    passed = waveform - slow
    spectra = {}
    first = model.g1 * _lowpass(passed, model.f1, step, state["lpf1"] / model.g1, spectra)
    second = model.g2 * _lowpass(passed, model.f2, step, state["lpf2"] / model.g2, spectra)
    return slow, first, second


def rest_state(level=0.0):
    """State of a detector that has seen a constant `level` for a long time."""
    return {"highpass": level, "lpf1": 0.0, "lpf2": 0.0, "average1": 0.0, "average2": 0.0}


def state_at(states, index):
    return {name: float(values[index]) for name, values in states.items()}
