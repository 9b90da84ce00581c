"""The link model's parameters at one corner, as measured on the blocks, with load and save."""

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from omera import channel

RATE_CODES = (0, 1, 2, 3)
BIT_RATES = {0: 2.0e9, 1: 1.5e9, 2: 1.0e9, 3: 0.625e9}
CODES = 32
GM_CODES = 32
PAD_STEP = 10e6
PAD_POINTS = 1000

# Figures no block simulation gives here, used where printed
ASSUMED = {
    "slicer_noise_v": 1.0e-3,        # StrongARM input-referred noise, rms
    "comparator_noise_v": 1.0e-3,    # detector comparator, referred to avg_a - avg_b, rms
    "jitter_s": 2.0e-12,             # bench clock and clock path random jitter at the slicer, rms
    "ctle_offset_v": 0.0,            # extra CTLE output offset for robustness cases
    "slicer_offset_v": 0.0,          # extra slicer offset, both slicers
    "comparator_offset_v": 0.0,      # extra detector comparator offset
}


# the comparator trim's shift of avg_a - avg_b a coarse and a fine unit
DETECTOR_TRIMS = ("trim_coarse_v", "trim_fine_v")
# and its relative change a V of LPF1's squarer output, per rate
TRIM_SHARE = "trim_share"
FIVE_BIT_TRIMS = ("trim_step_v", "trim_plus_v", "trim_minus_v")


class ParameterError(ValueError):
    pass


def _complex_pack(values):
    values = np.asarray(values, dtype=complex)
    return {"re": _round(values.real), "im": _round(values.imag)}


def _round(values):
    return [float(f"{value:.7g}") for value in np.ravel(values)]


def _complex_unpack(data, name, shape):
    try:
        real = np.asarray(data["re"], dtype=float)
        imaginary = np.asarray(data["im"], dtype=float)
        values = (real + 1j * imaginary).reshape(shape)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a complex array of shape {shape} ({error})") from None
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name} holds a non-finite value")
    return values


@dataclass
class Params:
    """Block figures at one corner.

    The CTLE transfers are from the pad voltage to the slicer inputs, per rate setting and code, on the log
    grid `ctle_frequency`. The lane's differential input impedance at the pads is on the same grid; the
    channel into it is computed from the stripline definition. Detector figures are at `tune_code`, whose
    replica crossing is `replica_times[tune_code]`. Times in s, frequencies in Hz, voltages in V.
    """

    generated_by: str
    corner: str
    vdd: float
    temp: float
    ctle_frequency: np.ndarray
    ctle: dict                    # rate code -> (32, n) complex
    input_impedance: np.ndarray   # complex, ohm
    ctle_noise_rms: dict          # rate code -> {code: V rms at the slicer inputs}
    ctle_offset: dict             # rate code -> {code: V, CTLE isolated}
    replica_times: list           # 16 crossing times, None where tune_out stays low
    tune_code: int
    detector: dict                # per-rate lists f1 f2 g1 g2 k1 k2 averaging_hz offset_v trim_share;
                                  # highpass_hz, trims
    slicer_thresholds: dict       # 5-bit trim code -> V
    sampling_delay: float = None
    clock_path_delay: float = None
    assumed: dict = field(default_factory=lambda: dict(ASSUMED))

    def __post_init__(self):
        check(self)

    # ---- derived figures ----

    def pads(self, channel_name):
        """Pad voltage per volt of transmitter source through the named channel, on the uniform pad grid."""
        if channel_name not in channel.CHANNELS:
            raise ParameterError(f"no channel {channel_name!r}")
        from omera import characterise
        line, length = channel.Stripline(), channel_length(channel_name)
        frequency = pad_grid()
        impedance = characterise.on_grid(frequency, self.ctle_frequency, self.input_impedance)
        return frequency, characterise.pads_transfer(line, length, frequency, impedance)

    def rates(self):
        """The rate codes whose CTLE was characterised: every rate for the model, the lane's own for the lane."""
        return sorted(self.ctle)

    def equalised(self, rate_code, channel_name):
        """Transmitter source to slicer input per code, on the uniform pad grid."""
        from omera import characterise
        if rate_code not in self.ctle:
            raise ParameterError(f"the CTLE was not characterised at rate code {rate_code}")
        frequency, pads = self.pads(channel_name)
        return frequency, [pads * characterise.on_grid(frequency, self.ctle_frequency, gain)
                           for gain in self.ctle[rate_code]]

    def noise_rms(self, rate_code, code):
        """Noise at the slicer input: the CTLE's output noise at `code` (interpolated) and the slicer's own."""
        table = self.ctle_noise_rms[rate_code]
        codes = sorted(table)
        ctle_noise = np.interp(code, codes, [table[known] for known in codes])
        return math.hypot(ctle_noise, self.assumed["slicer_noise_v"])

    def ctle_offset_at(self, rate_code, code):
        table = self.ctle_offset[rate_code]
        codes = sorted(table)
        return float(np.interp(code, codes, [table[known] for known in codes])) + self.assumed["ctle_offset_v"]

    def slicer_threshold(self, trim_code):
        """Slicer input threshold for a 5-bit trim code (bit 4 set raises it), interpolated in the trim."""
        known = sorted(self.slicer_thresholds, key=signed_trim)
        return (float(np.interp(signed_trim(trim_code), [signed_trim(code) for code in known],
                                [self.slicer_thresholds[code] for code in known]))
                + self.assumed["slicer_offset_v"])

    def crossing(self, gm_code):
        return self.replica_times[gm_code]

    def gm_scale(self, gm_code):
        """Transconductance at `gm_code` over that at the characterised code: the replica time is C / gm."""
        here = self.replica_times[gm_code]
        if here is None:
            raise ParameterError(f"the replica never crosses at gm code {gm_code}, so its gm is unknown")
        return self.replica_times[self.tune_code] / here


# stripline length of each channel, m, kept because the bisection costs 0.15 s
CHANNEL_LENGTHS = {}


def channel_length(channel_name):
    if channel_name not in CHANNEL_LENGTHS:
        CHANNEL_LENGTHS[channel_name] = channel.length_for_loss(channel.Stripline(), channel.CHANNELS[channel_name])
    return CHANNEL_LENGTHS[channel_name]


def signed_trim(trim_code):
    """Sign-magnitude 5-bit trim as a signed integer: bit 4 set gives +magnitude (raises a slicer threshold)."""
    if not 0 <= int(trim_code) < 32:
        raise ParameterError(f"trim code {trim_code} is not a 5-bit code")
    magnitude = int(trim_code) & 15
    return magnitude if int(trim_code) & 16 else -magnitude


def pad_grid():
    return PAD_STEP * np.arange(1, PAD_POINTS + 1)


def check(params):
    """Raise ParameterError unless every figure is there with the right shape and a finite value."""
    points = np.asarray(params.ctle_frequency).size
    if points < 8 or np.any(np.diff(params.ctle_frequency) <= 0) or params.ctle_frequency[0] <= 0:
        raise ParameterError("ctle_frequency must be a positive increasing grid of 8 points or more")
    rates = sorted(params.ctle)
    if not rates or not set(rates) <= set(RATE_CODES):
        raise ParameterError(f"ctle must hold some of the rate codes {RATE_CODES}, not {rates}")
    for rate_code in rates:
        for name in ("ctle_noise_rms", "ctle_offset"):
            if rate_code not in getattr(params, name):
                raise ParameterError(f"{name} has no rate code {rate_code}")
        if np.shape(params.ctle[rate_code]) != (CODES, points):
            raise ParameterError(f"ctle at rate code {rate_code} is not {CODES} codes of {points} points")
        for name in ("ctle_noise_rms", "ctle_offset"):
            table = getattr(params, name)[rate_code]
            if not table or not all(0 <= code < CODES and math.isfinite(value) for code, value in table.items()):
                raise ParameterError(f"{name} at rate code {rate_code} is empty or garbled")
    if np.shape(params.input_impedance) != (points,):
        raise ParameterError("input_impedance does not match ctle_frequency")
    if len(params.replica_times) != GM_CODES:
        raise ParameterError(f"replica_times needs {GM_CODES} entries")
    if not 0 <= params.tune_code < GM_CODES or params.replica_times[params.tune_code] is None:
        raise ParameterError("tune_code must be a gm code whose replica crosses")
    for key in ("f1", "f2", "g1", "g2", "k1", "k2", "averaging_hz", "offset_v"):
        values = params.detector.get(key)
        if values is None or len(values) != len(RATE_CODES) or not all(math.isfinite(v) for v in values):
            raise ParameterError(f"detector {key} must hold one finite value per rate")
    value = params.detector.get("highpass_hz")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError("detector highpass_hz is missing or not a number")
    for key in DETECTOR_TRIMS:
        if key not in params.detector:
            old = [name for name in FIVE_BIT_TRIMS if name in params.detector]
            held = f" (found the five-bit trim's {', '.join(old)} instead)" if old else ""
            raise ParameterError(f"detector {key} is missing{held}")
        value = params.detector[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"detector {key} must be a positive number of V a unit, not {value!r}")
    if TRIM_SHARE not in params.detector:
        raise ParameterError(f"detector {TRIM_SHARE} is missing: the file predates the trim's dependence on the "
                             "signal, so generate it again (make params)")
    values = params.detector[TRIM_SHARE]
    if (not isinstance(values, list) or len(values) != len(RATE_CODES)
            or not all(isinstance(value, float) and math.isfinite(value) for value in values)):
        raise ParameterError(f"detector {TRIM_SHARE} must hold one finite value per rate, not {values!r}")
    levels = params.detector.get("square_levels")
    if not isinstance(levels, list) or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ParameterError("detector square_levels must be two increasing levels or more")
    for key in ("square1", "square2"):
        tables = params.detector.get(key)
        if (not isinstance(tables, list) or len(tables) != len(RATE_CODES)
                or any(np.shape(table) != (len(levels),) for table in tables)):
            raise ParameterError(f"detector {key} must hold one value per level at each rate")
    if 0 not in params.slicer_thresholds or len(params.slicer_thresholds) < 2:
        raise ParameterError("slicer_thresholds needs trim code 0 and at least one other code")
    for code in params.slicer_thresholds:
        signed_trim(code)
    missing = set(ASSUMED) - set(params.assumed)
    if missing:
        raise ParameterError(f"assumed figures missing: {', '.join(sorted(missing))}")


def to_json(params):
    data = {}
    for item in fields(params):
        value = getattr(params, item.name)
        if item.name == "ctle":
            value = {str(rate): _complex_pack(table) for rate, table in value.items()}
        elif item.name in ("input_impedance",):
            value = _complex_pack(value)
        elif item.name == "ctle_frequency":
            value = _round(value)
        elif item.name in ("ctle_noise_rms", "ctle_offset"):
            value = {str(rate): {str(code): float(level) for code, level in table.items()}
                     for rate, table in value.items()}
        elif item.name == "slicer_thresholds":
            value = {str(code): float(level) for code, level in value.items()}
        data[item.name] = value
    return json.dumps(data, indent=1)


def save(params, path):
    Path(path).write_text(to_json(params) + "\n")


def load(path):
    """Read a parameter file; a missing file or a missing or garbled figure raises ParameterError."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return from_dict(data, str(path))


def _numbers(value):
    """A number or a (nested) list of numbers as floats."""
    if isinstance(value, list):
        return [_numbers(item) for item in value]
    return float(value)


def from_dict(data, where="parameters"):
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: not a parameter set")
    names = [item.name for item in fields(Params)]
    required = [item.name for item in fields(Params) if item.name not in ("sampling_delay", "clock_path_delay",
                                                                          "assumed")]
    missing = [name for name in required if name not in data]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    unknown = [name for name in data if name not in names]
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")
    try:
        frequency = np.asarray(data["ctle_frequency"], dtype=float)
        points = frequency.size
        values = dict(data)
        values["ctle_frequency"] = frequency
        values["ctle"] = {int(rate): _complex_unpack(table, f"ctle[{rate}]", (CODES, points))
                          for rate, table in data["ctle"].items()}
        values["input_impedance"] = _complex_unpack(data["input_impedance"], "input_impedance", (points,))
        for name in ("ctle_noise_rms", "ctle_offset"):
            values[name] = {int(rate): {int(code): float(level) for code, level in table.items()}
                            for rate, table in data[name].items()}
        values["slicer_thresholds"] = {int(code): float(level) for code, level in data["slicer_thresholds"].items()}
        values["replica_times"] = [None if time is None else float(time) for time in data["replica_times"]]
        values["tune_code"] = int(data["tune_code"])
        values["detector"] = {key: _numbers(value) for key, value in data["detector"].items()}
        for name in ("vdd", "temp"):
            values[name] = float(data[name])
        for name in ("sampling_delay", "clock_path_delay"):
            if values.get(name) is not None:
                values[name] = float(values[name])
        if "assumed" in data:
            values["assumed"] = {key: float(value) for key, value in data["assumed"].items()}
    except (AttributeError, TypeError, ValueError, KeyError) as error:
        if isinstance(error, ParameterError):
            raise
        raise ParameterError(f"{where}: garbled figure ({error})") from None
    try:
        return Params(**values)
    except ParameterError as error:
        raise ParameterError(f"{where}: {error}") from None


def from_blocks(folder, corner, timing=False, workers=None, rate_codes=RATE_CODES):
    """Characterise the blocks at the corner that signoff gives (omera.spice.corner()) into a Params.

    With `timing` the clock path delay and the slicer's sampling delay are measured too (the lane needs
    them for its clock phase; the model's own figures do not). The CTLE is swept at `rate_codes` only, in
    two halves side by side where there are several. At most `workers` ngspice runs at a time, by default
    the bench's own (omera.workers).
    """
    from concurrent.futures import ThreadPoolExecutor

    from omera import characterise, tune_cosim
    from omera.workers import workers as bench_workers

    folder = Path(folder)
    workers = bench_workers() if workers is None else workers
    vdd = corner["vdd"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rate_codes = list(rate_codes)
        if not rate_codes or not set(rate_codes) <= set(RATE_CODES):
            raise ParameterError(f"no CTLE sweep at rate codes {rate_codes}")
        half = (len(rate_codes) + 1) // 2
        halves = [pool.submit(characterise.ctle_sweep, folder / name, vdd, rate_codes=part)
                  for name, part in (("ctle_low", rate_codes[:half]), ("ctle_high", rate_codes[half:])) if part]
        replica = pool.submit(characterise.replica_times, folder / "replica", vdd)
        slicer = pool.submit(characterise.slicer_thresholds, folder / "slicer", vdd)
        # the code that the logic's own search ends on, which counts whole clk_div periods
        search = pool.submit(tune_cosim.search, folder / "tune", vdd)
        times = replica.result()
        if all(time is None for time in times.values()):
            raise ParameterError("the detector's replica never crosses at any gm code")
        tune_code = search.result()["code"]
        gains = pool.submit(characterise.detector_gains, folder / "detector", vdd, tune_code)
        clock_path = pool.submit(characterise.clock_path_delay, folder / "clkpath") if timing else None
        sampling = (pool.submit(characterise.sampling_delay, folder / "aperture", vdd, BIT_RATES[0] / 2)
                    if timing else None)
        swept = [half.result() for half in halves]
        gains, thresholds = gains.result(), slicer.result()

    low = swept[0]
    sweep = {key: {rate: value for part in swept for rate, value in part[key].items()}
             for key in ("ctle", "noise_rms", "offset")}
    return Params(
        generated_by="linkmodel.params.from_blocks", corner=corner["name"], vdd=vdd, temp=corner["temp"],
        ctle_frequency=np.asarray(low["frequency"]),
        ctle={rate: np.asarray(transfers) for rate, transfers in sweep["ctle"].items()},
        input_impedance=np.asarray(low["input_impedance"]),
        ctle_noise_rms=sweep["noise_rms"], ctle_offset=sweep["offset"],
        replica_times=[times[code] for code in range(GM_CODES)], tune_code=tune_code,
        detector=gains, slicer_thresholds=thresholds,
        sampling_delay=sampling.result() if sampling else None,
        clock_path_delay=clock_path.result() if clock_path else None)
