"""Codes for the transistor lane: the control logic trained on the link model, and the model's own eye."""

import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from linkmodel import balance, closedloop, params as parameters
from linkmodel.detector import convolve
from linkmodel.link import FINE_PER_UI, eye_centre, symbol_response
from omera import measure
from omera.lanedeck import RATE_CODE
from omera.prbs import prbs7

# adaptation may take 96 us from 12 us after reset, and re-calibration follows before run
TRAIN_US = 120.0
SEEDS = {0: (1 << 31) - 1}


@dataclass(frozen=True)
class Codes:
    """What the logic found on the model, and where the lane's bench clock must sample.

    `instant` is the eye centre of bit 0 in s after the transmitter's source starts it (latency included);
    `clock_phase` is the 50 % point of the ck0 bench source within its period that puts the slicer's
    sampling instant there, the clock path and the slicer's own delay taken out (DR7).
    """

    boost: int
    trim_even: int
    trim_odd: int
    trim_det: int
    gm_code: int
    rate_code: int
    instant: float
    clock_phase: float
    height: float
    flags: int
    locked: bool


def prbs_seed(seed):
    """The PRBS31 start state of a run: seed 0 is the all-ones state a transmitter leaves reset in."""
    return SEEDS.get(seed, 1 + (seed * 0x9E3779B1) % ((1 << 31) - 1))


def _table(params, folder):
    """(Params, parameter file) from a Params or a parameter file; a Params is saved into `folder`."""
    if isinstance(params, parameters.Params):
        path = folder / "params.json"
        parameters.save(params, path)
        return params, path
    return parameters.load(params), Path(params)


def run(params, rate, channel, seed, folder=None, run_us=TRAIN_US, hold_us=None, trace_flags=False):
    """Run the logic from reset on the model (PRBS31 from `seed`); returns (Params, eye-optimal code, result).

    `params` is a Params or a parameter file; `rate` in Gb/s. With `hold_us` the run ends that long after
    the lane reaches run, `run_us` staying the longest run. The result is closedloop's, with the boost,
    state and (with `trace_flags`) flag traces.
    """
    if rate not in RATE_CODE:
        raise ValueError(f"no rate {rate} Gb/s")
    rate_code = RATE_CODE[rate]
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="omera_train_"))
    folder.mkdir(parents=True, exist_ok=True)
    table, path = _table(params, folder)

    frequency, transfers = table.equalised(rate_code, channel)
    ui = 1 / parameters.BIT_RATES[rate_code]
    optimal = balance.eye_optimal_code(balance.eye_heights(frequency, transfers, ui))
    start, _ = eye_centre(frequency, transfers[optimal], ui, prbs7(127))

    build = closedloop.build(folder / "rtl")
    case = {"params": str(path), "rate_code": rate_code, "channel": channel, "prbs_seed": prbs_seed(seed),
            "noise_seed": 100 + seed, "instant": start, "run_us": run_us, "trace_flags": trace_flags}
    if hold_us is not None:
        case.update(until_state=closedloop.RUN_STATE, hold_us=hold_us)
    return table, optimal, closedloop.run_case(case, build, folder / "run")


def train(params, rate, channel, seed, folder=None, run_us=TRAIN_US):
    """Run the logic from reset on the model (PRBS31 from `seed`) and return the trained Codes.

    `params` is a Params or a parameter file; `rate` in Gb/s. The clock phase needs the parameter set's
    clock path and sampling delays.
    """
    table = params if isinstance(params, parameters.Params) else parameters.load(params)
    if table.clock_path_delay is None or table.sampling_delay is None:
        raise parameters.ParameterError("the parameter set holds no clock path or sampling delay")
    table, _, result = run(params, rate, channel, seed, folder, run_us)
    if result["state"] != closedloop.RUN_STATE:
        raise closedloop.LoopError(f"the logic ended in state {result['state']}, not in run")

    rate_code = RATE_CODE[rate]
    frequency, transfers = table.equalised(rate_code, channel)
    ui = 1 / parameters.BIT_RATES[rate_code]
    code = result["boost"]
    instant, height = eye_centre(frequency, transfers[code], ui, prbs7(127))
    period = 2 * ui
    phase = (instant - table.clock_path_delay - table.sampling_delay) % period
    return Codes(boost=code, trim_even=result["trim_even"], trim_odd=result["trim_odd"],
                 trim_det=result["trim_det"], gm_code=result["gm_trim"], rate_code=rate_code, instant=instant,
                 clock_phase=phase, height=height, flags=result["flags"], locked=bool(result["locked"]))


def model_waveform(params, bits, code, rate=2.0, channel="ch14db", idle=0.0):
    """The model's slicer-input waveform for `bits` sent from t = 0: (time, volts), ui / FINE_PER_UI apart.

    Before t = 0 the transmitter has held `idle` (in symbols, +1 for a one) for as long as the response
    lasts. The default is its common mode, as in Link; the lane bench idles at its pattern's mean instead.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty 1-D sequence of 0 and 1")
    if not -1.0 <= idle <= 1.0:
        raise ValueError(f"an idle level of {idle} symbols is outside -1 to 1")
    rate_code = RATE_CODE[rate]
    frequency, transfers = params.equalised(rate_code, channel)
    ui = 1 / parameters.BIT_RATES[rate_code]
    step = ui / FINE_PER_UI
    pulse, lead = symbol_response(frequency, transfers[code], ui, step)
    held = int(np.ceil(pulse.size / FINE_PER_UI))
    symbols = np.concatenate((np.full(held, float(idle)), 2.0 * bits - 1.0))
    impulses = np.zeros(symbols.size * FINE_PER_UI)
    impulses[::FINE_PER_UI] = symbols
    start = held * FINE_PER_UI + lead
    wave = convolve(impulses, pulse)[start:start + bits.size * FINE_PER_UI]
    return np.arange(bits.size * FINE_PER_UI) * step, wave


def model_eye(params, bits, code, phase, rate=2.0, channel="ch14db", start=0, stop=None, idle=0.0):
    """The model's inner eye (height in V, width in UI) on the lane's own bits at its boost code.

    Bit k of `bits` (sent from t = 0) is sampled at `phase` + k ui; the eye is read over bits start .. stop - 1
    with the lane bench's own measurement (omera.measure.eye). `idle` is as in model_waveform.
    """
    bits = np.asarray(bits)
    stop = bits.size if stop is None else stop
    ui = 1 / parameters.BIT_RATES[RATE_CODE[rate]]
    time, wave = model_waveform(params, bits, code, rate, channel, idle)
    first = phase + start * ui
    if first + (stop - start - 1) * ui > time[-1]:
        raise ValueError("the eye window runs past the bits sent")
    height, width = measure.eye(time, wave, ui, first, bits[start:stop])
    return height, width
