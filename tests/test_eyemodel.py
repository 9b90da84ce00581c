import numpy as np
import pytest

from omera import eyemodel
from omera.prbs import prbs7

UI = 500e-12
EDGE = 40e-12
STEP = 5e-12
DF = 10e6
FREQUENCY = DF * np.arange(1, 10001)


def eye_of(transfer):
    time, pulse = eyemodel.pulse_response(FREQUENCY, transfer, UI, EDGE, 0.4, STEP)
    return eyemodel.pattern_eye(time, pulse, UI, prbs7(127))


def test_flat_channel_gives_full_eye_sampled_in_the_middle():
    instant, height, _, _ = eye_of(np.ones(FREQUENCY.size))
    assert height == pytest.approx(0.8, rel=1e-3)
    assert instant == pytest.approx(UI / 2, abs=STEP)


def test_echo_keeps_the_middle_of_the_open_window():
    # An echo of 0.3 a quarter UI late: the opening is 1.4 x 0.4 V over the first quarter of the UI and
    # 2.6 x 0.4 V over the rest, and shuts at the next bit. The instant stays mid-window, not on the plateau.
    transfer = 1 + 0.3 * np.exp(-2j * np.pi * FREQUENCY * UI / 4)
    instant, height, _, _ = eye_of(transfer)
    assert instant == pytest.approx(UI / 2, abs=2 * STEP)
    assert height == pytest.approx(2.6 * 0.4, rel=1e-2)


def test_half_gain_halves_the_eye():
    _, height, _, _ = eye_of(np.full(FREQUENCY.size, 0.5))
    assert height == pytest.approx(0.4, rel=1e-3)


def test_inverted_channel_closes_the_eye():
    _, height, _, _ = eye_of(-np.ones(FREQUENCY.size))
    assert height < 0


def test_one_tap_of_postcursor():
    transfer = 1 + 0.25 * np.exp(-2j * np.pi * FREQUENCY * UI)
    _, height, _, _ = eye_of(transfer)
    assert height == pytest.approx(0.8 * 0.75, rel=1e-3)


@pytest.mark.parametrize("delay", [120e-12, 380e-12, 7.13e-9])
def test_delay_moves_the_sampling_instant(delay):
    flat_instant, _, _, flat = eye_of(np.ones(FREQUENCY.size))
    instant, height, _, delayed = eye_of(np.exp(-2j * np.pi * FREQUENCY * delay))
    shift = int(round(delay / STEP)) % int(round(UI / STEP))
    assert height == pytest.approx(0.8, rel=1e-2)
    assert np.allclose(np.roll(flat, shift), delayed, atol=1e-2)
    assert instant == pytest.approx(delay + UI / 2, abs=STEP)


def test_pulse_peak_follows_the_symbol():
    time, pulse = eyemodel.pulse_response(FREQUENCY, np.ones(FREQUENCY.size), UI, EDGE, 0.4, STEP)
    assert pulse.max() == pytest.approx(0.4, rel=1e-3)
    high = time[pulse > 0.2]
    assert high.min() == pytest.approx(0, abs=STEP)
    assert high.max() == pytest.approx(UI, abs=STEP)


@pytest.mark.parametrize("frequency, transfer", [
    (FREQUENCY[:4], np.ones(4)),
    (FREQUENCY * np.linspace(1, 1.1, FREQUENCY.size), np.ones(FREQUENCY.size)),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
])
def test_bad_transfer_fails(frequency, transfer):
    with pytest.raises(ValueError):
        eyemodel.pulse_response(frequency, transfer, UI, EDGE, 0.4, STEP)


@pytest.mark.parametrize("pattern", [np.ones(127, dtype=int), np.array([0, 2, 1, 0]), np.array([])])
def test_bad_pattern_fails(pattern):
    time, pulse = eyemodel.pulse_response(FREQUENCY, np.ones(FREQUENCY.size), UI, EDGE, 0.4, STEP)
    with pytest.raises(ValueError):
        eyemodel.pattern_eye(time, pulse, UI, pattern)
