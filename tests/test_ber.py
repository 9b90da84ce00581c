import math

import numpy as np
import pytest

from linkmodel import ber


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_no_interference_gives_q_of_the_eye_over_the_noise():
    assert ber.error_rate([0.1], 0, 0.01) == pytest.approx(q(10.0), rel=1e-6)
    assert ber.error_rate([0.05], 0, 0.01) == pytest.approx(q(5.0), rel=1e-6)


def test_one_echo_averages_the_two_eyes():
    # main 100 mV, echo 30 mV: half the bits see 130 mV, half 70 mV
    expected = 0.5 * (q(13.0) + q(7.0))
    assert ber.error_rate([0.1, 0.03], 0, 0.01) == pytest.approx(expected, rel=1e-3)
    assert ber.error_rate([0.03, 0.1], 1, 0.01) == pytest.approx(expected, rel=1e-3)


def test_threshold_offset_splits_ones_and_zeros():
    # a 20 mV threshold leaves ones 80 mV and zeros 120 mV from it
    assert ber.error_rate([0.1], 0, 0.01, threshold=0.02) == pytest.approx(0.5 * (q(8.0) + q(12.0)), rel=1e-6)
    assert ber.error_rate([0.1], 0, 0.01, threshold=-0.02) == pytest.approx(0.5 * (q(8.0) + q(12.0)), rel=1e-6)


def test_jitter_adds_in_quadrature_through_the_slope():
    # slope 1 mV/ps and 10 ps rms jitter: 10 mV rms more on top of 10 mV of noise
    rate = ber.error_rate([0.1], 0, 0.01, jitter_rms=10e-12, slopes=[1e9])
    assert rate == pytest.approx(q(0.1 / math.hypot(0.01, 0.01)), rel=2e-2)


def test_isi_distribution_of_two_cursors():
    grid, probability = ber.isi_distribution([0.02, 0.01], bins=601)
    values = {round(value, 4): round(weight, 6) for value, weight in zip(grid, probability) if weight > 0}
    assert values == {-0.03: 0.25, -0.01: 0.25, 0.01: 0.25, 0.03: 0.25}


@pytest.mark.parametrize("arguments", [
    ([0.1], 1, 0.01), ([0.1], 0, 0.0), ([np.nan], 0, 0.01), ([[0.1]], 0, 0.01)])
def test_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        ber.error_rate(*arguments)


def test_jitter_without_slopes_fails():
    with pytest.raises(ValueError):
        ber.error_rate([0.1], 0, 0.01, jitter_rms=1e-12)


def test_rates_far_below_the_smallest_float():
    # Q(60) = 1.0e-784 (asymptotic form, exact to 0.03 %)
    expected = -60 ** 2 / 2 / math.log(10) - math.log10(60 * math.sqrt(2 * math.pi))
    assert ber.log10_error_rate([0.6], 0, 0.01) == pytest.approx(expected, abs=1e-3)
    assert ber.error_rate([0.6], 0, 0.01) == 0.0
