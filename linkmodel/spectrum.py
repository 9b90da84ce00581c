"""Spectrum balance on random NRZ: the detector's two powers, its weight c and its decision windows."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# rate code: bit rate, LPF2 cutoff
RATES = {0: 2.0e9, 1: 1.5e9, 2: 1.0e9, 3: 0.625e9}
F1 = 50e6
F2 = {0: 640e6, 1: 480e6, 2: 320e6, 3: 200e6}
HIGHPASS = 1.0e6

# DC gains of LPF1 and LPF2 as built (3 by design; the filters' own conductances add 1 %)
GAINS = (3.02, 1.0)

# unit counts (N, D) of the weight c = (N / D) (g1 / g2)^2, as drawn in the balance cell
UNITS = {0: (13, 16), 1: (7, 12), 2: (7, 16), 3: (7, 24)}

# relative change of (c P1 - P2) / P2 per boost step at the balance code, the least of the 12 cases (4, 9 and
# 14 dB) at tt, ss_hot and ff_cold, from the noiseless map of scripts/weights.py on the extracted CTLE with
# the drawn weights
SLOPE = {0: 0.0475, 1: 0.0403, 2: 0.0360, 3: 0.0254}

# Adaptation starts 16.4 us after reset at 2 Gb/s (the 2 us settle, 3.1 us of tuning with its 512 ns rests and
# 11.3 us of calibration), so the search and its checks get 82.5 us of the 100 us row. At f1 = 50 MHz no
# rate's three-sigma windows fit that (123 to 416 us), so every rate's windows are the longest that fit,
# built for WINDOW_SLOPE a step, and carry 2.4, 2.1, 1.8 and 1.3 sigma at the slopes above (DR2).
WINDOW_SLOPE = 0.059
SEARCH_BUDGET = 82.5e-6
SETTLE = 0.51e-6

# target equalised response per rate code (shelf_db, shelf_corner, peak_db, rolloff), fitted by fit_target
# to the eye-optimal transfers of the 14 dB channel at tt, ss_hot and ff_cold (schematic AC runs)
TARGET = {0: (2.753, 29.6e6, 6.254, 0.432), 1: (1.953, 21.5e6, 6.729, 0.604), 2: (1.545, 19.8e6, 7.566, 0.897),
          3: (4.387, 28.7e6, 8.455, 1.562)}

WORDS_PER_BIT = 1 / 16
SIGMAS = 3
STEPS = (16, 8, 4, 2, 1)

# overlapping successive approximation of the code, then the +-1 check (two LSB decisions)
SEARCH = (8, 4, 4, 2, 2, 1, 1, 1, 1)

# The published design: E. Guerrero et al., "Multi-rate continuous-time adaptive equaliser for high-speed
# serial communications" (title translated from Spanish), Table 1 and the filter gains beside it.
PUBLISHED_RATES = (1.25e9, 0.97e9, 0.68e9, 0.4e9)
PUBLISHED_F2 = (400e6, 309e6, 212e6, 128e6)
PUBLISHED_F1 = 30e6
PUBLISHED_GAINS_DB = (6.0, 3.5)

GRID_POINTS = 6000

SVH = Path(__file__).resolve().parent.parent / "rtl" / "loop_windows.svh"


@dataclass(frozen=True)
class Detector:
    """The balance detector after tuning: cutoffs in Hz, gains as plain ratios.

    `weight` is the comparator's unit-count ratio N / D. It multiplies the LPF1 squarer's output, so the
    detector balances where the unit-gain powers satisfy P2 / P1 = c, with c given by `c`.
    `offset` is the comparator's offset as a fraction of P2, positive when it asks for more boost.
    """

    f1: float
    f2: float
    highpass: float
    weight: float
    g1: float = GAINS[0]
    g2: float = GAINS[1]
    k1: float = 1.0
    k2: float = 1.0
    offset: float = 0.0

    def __post_init__(self):
        for name in ("f1", "f2", "highpass", "weight", "g1", "g2", "k1", "k2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"detector {name} must be a positive number, not {value!r}")
        if not math.isfinite(self.offset):
            raise ValueError("detector offset must be finite")
        if not self.highpass < self.f1 < self.f2:
            raise ValueError("the detector needs highpass < f1 < f2")

    @property
    def c(self):
        """The unit-gain power ratio P2 / P1 at which the comparator turns."""
        return self.weight * (self.g1 / self.g2) ** 2 * self.k1 / self.k2

    def weight_for(self, c):
        """Unit-count ratio N / D that makes this detector balance at `c`."""
        return c * (self.g2 / self.g1) ** 2 * self.k2 / self.k1


def designed(rate_code, **changes):
    """The detector as designed at one rate setting, with its drawn weight."""
    count_n, count_d = UNITS[rate_code]
    values = dict(f1=F1, f2=F2[rate_code], highpass=HIGHPASS, weight=count_n / count_d)
    values.update(changes)
    return Detector(**values)


def psd(frequency, bit_rate):
    """Two-sided power spectral density of random +-1 NRZ at `bit_rate` (V^2/Hz)."""
    if not bit_rate > 0:
        raise ValueError("the bit rate must be positive")
    return np.sinc(np.asarray(frequency, dtype=float) / bit_rate) ** 2 / bit_rate


def lowpass(frequency, cutoff):
    """Power transfer of a first-order low-pass filter."""
    return 1.0 / (1.0 + (np.asarray(frequency, dtype=float) / cutoff) ** 2)


def highpass(frequency, corner):
    """Power transfer of a first-order high-pass filter."""
    ratio = (np.asarray(frequency, dtype=float) / corner) ** 2
    return ratio / (1.0 + ratio)


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 4 or response.shape != frequency.shape:
        raise ValueError("frequency and response must be equal 1-D arrays of 4 points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("frequency or response holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(response == 0):
        raise ValueError("the response is zero at some frequency")
    return frequency, response


def power_gain(grid, frequency=None, response=None):
    """|H|^2 on `grid`, interpolated in log-log from a measured response.

    Below the lowest measured point the response is held (the lane is DC-coupled); above the highest it is
    taken as zero. With no response the gain is 1 (the ideal sinc^2 spectrum).
    """
    if response is None:
        return np.ones_like(grid)
    frequency, response = _checked(frequency, response)
    gain = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(np.abs(response))))
    gain[grid > frequency[-1]] = 0.0
    return gain


def _grid(bit_rate, corner, top=None):
    top = 50 * bit_rate if top is None else top
    return np.logspace(np.log10(corner / 30), np.log10(top), GRID_POINTS)


def unit_powers(frequency, response, bit_rate, f1, f2, corner):
    """P1 and P2 of the NRZ spectrum shaped by `response` through unit-gain filters at f1 and f2.

    `corner` is the input high-pass. A response of None stands for the ideal sinc^2 spectrum.
    """
    top = None if response is None else float(np.max(frequency))
    grid = _grid(bit_rate, corner, top)
    shaped = psd(grid, bit_rate) * power_gain(grid, frequency, response) * highpass(grid, corner)
    return (np.trapezoid(shaped * lowpass(grid, f1), grid),
            np.trapezoid(shaped * lowpass(grid, f2), grid))


def powers(frequency, response, bit_rate, detector):
    """The two squarer outputs, P1 and P2, with the detector's filter and squarer gains."""
    p1, p2 = unit_powers(frequency, response, bit_rate, detector.f1, detector.f2, detector.highpass)
    return detector.k1 * detector.g1 ** 2 * p1, detector.k2 * detector.g2 ** 2 * p2


def metric(frequency, response, bit_rate, detector):
    """(c P1 - P2) / P2 as the comparator sees it: positive asks for more boost."""
    p1, p2 = powers(frequency, response, bit_rate, detector)
    return (detector.weight * p1 - p2) / p2 + detector.offset


def balancing_weight(frequency, target, bit_rate, f1, f2, corner=HIGHPASS):
    """The c = P2 / P1 that balances random NRZ shaped by `target` (None: the ideal sinc^2 spectrum)."""
    p1, p2 = unit_powers(frequency, target, bit_rate, f1, f2, corner)
    return p2 / p1


def target_response(frequency, bit_rate, shelf_db, shelf_corner, peak_db, rolloff):
    """The lane's target equalised response, normalised to DC.

    The eye-optimal codes leave the channel's skin-loss shelf (a dip of `shelf_db` above `shelf_corner`)
    and make it up with a peak of `peak_db` near a third of the bit rate, then roll off with a second-order
    low-pass at `rolloff` times the bit rate. The parameters are fitted to the balance map.
    """
    frequency = np.asarray(frequency, dtype=float)
    depth = 10 ** (-shelf_db / 20)
    shelf = (1 + 1j * frequency / (shelf_corner / depth)) / (1 + 1j * frequency / shelf_corner)
    rise = 10 ** ((peak_db + shelf_db) / 20)
    zero = bit_rate / 3 / rise
    boost = (1 + 1j * frequency / zero) / (1 + 1j * frequency / (bit_rate / 3))
    corner = rolloff * bit_rate
    band = 1 / (1 + 1j * math.sqrt(2) * frequency / corner - (frequency / corner) ** 2)
    return shelf * boost * band


def fit_target(frequency, transfers, bit_rate):
    """Target parameters (shelf_db, shelf_corner, peak_db, rolloff) fitted to equalised transfers.

    The fit is in log magnitude, each transfer normalised to its lowest point, from there up to the bit rate.
    """
    # Imported here because scipy.optimize takes over half a second to load, and every closed-loop case
    # imports this module through the characterisation without fitting anything.
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= bit_rate
    if np.count_nonzero(band) < 8:
        raise ValueError("fewer than 8 points below the bit rate")
    wanted = []
    for transfer in transfers:
        _, transfer = _checked(frequency, transfer)
        wanted.append(np.log(np.abs(transfer[band]) / np.abs(transfer[0])))
    wanted = np.array(wanted)

    def error(values):
        shelf_db, log_corner, peak_db, rolloff = values
        shape = np.log(np.abs(target_response(frequency[band], bit_rate, shelf_db, np.exp(log_corner), peak_db,
                                              rolloff)))
        return (wanted - shape[None, :]).ravel()

    start = np.array([2.0, np.log(20e6), 3.0, 0.75])
    fitted = least_squares(error, start, bounds=([0, np.log(1e6), -6, 0.2], [12, np.log(bit_rate / 4), 12, 3])).x
    return float(fitted[0]), float(np.exp(fitted[1])), float(fitted[2]), float(fitted[3])


def noise(f1, window):
    """Relative fluctuation of the LPF1 power averaged over `window` seconds."""
    return 1 / math.sqrt(math.pi * f1 * window)


def decision_window(f1, slope, sigmas=SIGMAS):
    """Shortest averaging time whose noise leaves `sigmas` of margin on a change of `slope`."""
    if not slope > 0:
        raise ValueError("the slope per step must be positive")
    return sigmas ** 2 / (math.pi * f1 * slope ** 2)


def window_cycles(bit_rate, f1, slope, step):
    """Decision window, in word clocks, for a trial `step` codes away from balance."""
    return math.ceil(decision_window(f1, step * slope) * bit_rate * WORDS_PER_BIT)


def search_time(bit_rate, f1, slope, settle=SETTLE):
    """The boost search's windows with checks and their settles at one rate (s)."""
    word = 1 / (bit_rate * WORDS_PER_BIT)
    return sum(window_cycles(bit_rate, f1, slope, step) * word + settle for step in SEARCH)


def window_slopes():
    """The slope per rate that the loop's windows are built for: the measured one where its three-sigma search
    fits the budget, WINDOW_SLOPE where it does not."""
    return {rate_code: max(SLOPE[rate_code], WINDOW_SLOPE) for rate_code in RATES}


def loop_windows_svh(slopes, settle=SETTLE):
    """rtl/loop_windows.svh text: clk_word cycles per rate code and search step index.

    Step indices 0 to 6 are the search steps of SEARCH (8, 4, 4, 2, 2, 1, 1 codes) and index 7 each check
    window, as the boost loop counts them.
    """
    lines = ["// Generated by python -m linkmodel.spectrum --svh; regenerate it rather than edit it.",
             f"// T = 9/(pi f1 (k s)^2) for a step of k codes, f1 = {F1 / 1e6:g} MHz, s per rate "
             + ", ".join(f"{slopes[rate_code] * 100:.1f} %" for rate_code in sorted(slopes))
             + " (rate codes 0 to 3).",
             "// clk_word cycles for search steps 0 to 6 and for each check window (step 7)",
             "function automatic logic [15:0] loop_window(input logic [1:0] rate_code, input logic [2:0] step_index);",
             "    case (rate_code)"]
    for rate_code in sorted(slopes):
        bit_rate = RATES[rate_code]
        cycles = {step: window_cycles(bit_rate, F1, slopes[rate_code], step) for step in (8, 4, 2, 1)}
        for value in cycles.values():
            if value >= 1 << 16:
                raise ValueError(f"a window of {value} clk_word cycles does not fit in 16 bits")
        total = search_time(bit_rate, F1, slopes[rate_code], settle)
        label = f"2'd{rate_code}:" if rate_code < max(slopes) else "default:"
        lines += [f"        {label:<6}  // {total * 1e6:.1f} us with settles",
                  "            case (step_index)",
                  f"                3'd0:         loop_window = 16'd{cycles[8]};",
                  f"                3'd1, 3'd2:   loop_window = 16'd{cycles[4]};",
                  f"                3'd3, 3'd4:   loop_window = 16'd{cycles[2]};",
                  f"                default:      loop_window = 16'd{cycles[1]};",
                  "            endcase"]
    lines += ["    endcase", "endfunction", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="f1, f2, c and the decision windows per rate")
    parser.add_argument("--svh", nargs="?", const=str(SVH), metavar="PATH",
                        help=f"write the loop windows (default {SVH.relative_to(SVH.parents[1])})")
    options = parser.parse_args(argv)

    built = window_slopes()
    print("rate_gbps f1_mhz f2_mhz c_sinc2 c_drawn drawn_over_sinc2 slope window_slope noise window_us "
          "window_words search_us margin_sigma")
    for rate_code, bit_rate in RATES.items():
        ideal = balancing_weight(None, None, bit_rate, F1, F2[rate_code])
        drawn = designed(rate_code).c
        cycles = {step: window_cycles(bit_rate, F1, built[rate_code], step) for step in STEPS}
        word = 1 / (bit_rate * WORDS_PER_BIT)
        window = cycles[1] * word
        spread = noise(F1, window)
        print(f"{bit_rate / 1e9:9.3f} {F1 / 1e6:6.1f} {F2[rate_code] / 1e6:6.0f} {ideal:7.3f} {drawn:7.3f} "
              f"{drawn / ideal:16.3f} {SLOPE[rate_code]:5.3f} {built[rate_code]:12.3f} {spread:5.3f} "
              f"{window * 1e6:9.2f} {cycles[1]:12d} {search_time(bit_rate, F1, built[rate_code]) * 1e6:9.1f} "
              f"{SLOPE[rate_code] / spread:12.2f}")

    print()
    print("published design, Table 1: f1 30 MHz, LPF gains 6 and 3.5 dB")
    print("rate_gbps f2_mhz f2_ui c_sinc2 n_over_d noise_0.2us")
    gain_ratio = 10 ** ((PUBLISHED_GAINS_DB[0] - PUBLISHED_GAINS_DB[1]) / 20)
    for bit_rate, f2 in zip(PUBLISHED_RATES, PUBLISHED_F2):
        ideal = balancing_weight(None, None, bit_rate, PUBLISHED_F1, f2, corner=PUBLISHED_F1 / 1000)
        print(f"{bit_rate / 1e9:9.3f} {f2 / 1e6:6.0f} {f2 / bit_rate:5.3f} {ideal:7.3f} "
              f"{ideal / gain_ratio ** 2:8.3f} {noise(PUBLISHED_F1, 0.2e-6):11.3f}")

    if options.svh:
        Path(options.svh).write_text(loop_windows_svh(window_slopes()))
        print(f"\nwrote {options.svh}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
