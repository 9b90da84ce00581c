import numpy as np
import pytest

from linkmodel import detector, link, params, slicer
from omera.prbs import prbs7

UI = 500e-12


def synthetic(**assumed):
    """A parameter set with a flat CTLE, a 100 ohm input and a detector of round figures."""
    frequency = np.logspace(6, 10.3, 60)
    figures = dict(params.ASSUMED, slicer_noise_v=0.0, jitter_s=0.0, comparator_noise_v=0.0)
    figures.update(assumed)
    return params.Params(
        generated_by="tests/test_link.py", corner="tt", vdd=1.8, temp=27.0, ctle_frequency=frequency,
        ctle={rate: np.ones((32, frequency.size), dtype=complex) for rate in params.RATE_CODES},
        input_impedance=np.full(frequency.size, 100.0 + 0j),
        ctle_noise_rms={rate: {0: 0.0, 31: 0.0} for rate in params.RATE_CODES},
        ctle_offset={rate: {0: 0.0, 31: 0.0} for rate in params.RATE_CODES},
        replica_times=[100e-9 - 3e-9 * code for code in range(32)], tune_code=12,
        detector={"f1": [50e6] * 4, "f2": [640e6, 480e6, 320e6, 200e6], "g1": [0.6] * 4, "g2": [0.2] * 4,
                  "k1": [20.0] * 4, "k2": [25.0] * 4, "square_levels": [0.1, 0.2],
                  "square1": [[0.2, 0.8]] * 4, "square2": [[0.25, 1.0]] * 4,
                  "averaging_hz": [500e3] * 4, "offset_v": [0.0] * 4, "highpass_hz": 2e6,
                  "trim_coarse_v": 0.032, "trim_fine_v": 0.00025, "trim_share": [-0.1, -0.2, -0.3, -0.4]},
        slicer_thresholds={15: -0.057, 0: 0.003, 31: 0.063}, assumed=figures)


def smooth(frequency):
    """A Gaussian roll-off at 5 GHz: it settles well inside a UI and leaves no ringing from the grid's end."""
    return np.exp(-(frequency / 5e9) ** 2)


def flat(gain):
    frequency = params.pad_grid()
    return frequency, [gain * smooth(frequency)] * 32


def run_periods(model, count, code=0, cal=False, gm_code=12):
    return np.array([model.period(index, code, cal, gm_code)[0] for index in range(count)])


def test_flat_channel_gives_the_transmitter_swing():
    # 1.6 Vppd open circuit into a matched load: +-0.4 V at every sample
    bits = prbs7(8 * 40)
    model = link.Link(synthetic(), 0, "ch14db", bits, seed=1, instant=UI / 2, transfers=flat(0.5))
    samples = run_periods(model, 40).ravel()
    assert np.allclose(samples, 0.8 * bits - 0.4, atol=2e-3)


def test_an_echo_gives_the_hand_computed_eye():
    # 0.4 V main cursor and a 0.1 V echo one UI later: ones sit at 0.5 or 0.3 V, the inner eye is 0.6 V
    frequency = params.pad_grid()
    transfer = 0.5 * (1 + 0.25 * np.exp(-2j * np.pi * frequency * UI)) * smooth(frequency)
    bits = prbs7(8 * 40)
    model = link.Link(synthetic(), 0, "ch14db", bits, seed=1, instant=UI / 2, transfers=(frequency, [transfer] * 32))
    samples = run_periods(model, 40).ravel()
    expected = 0.4 * (2.0 * bits - 1) + 0.1 * (2.0 * np.concatenate(([0.5], bits[:-1])) - 1)
    assert np.allclose(samples, expected, atol=3e-3)
    ones, zeros = samples[1:][bits[1:] == 1], samples[1:][bits[1:] == 0]
    assert ones.min() - zeros.max() == pytest.approx(0.6, abs=5e-3)


def test_a_new_code_takes_effect_at_the_period_it_is_seen():
    frequency = params.pad_grid()
    transfers = [(0.5 if code == 0 else 0.25) * smooth(frequency) for code in range(32)]
    bits = prbs7(8 * 20)
    model = link.Link(synthetic(), 0, "ch14db", bits, seed=1, instant=UI / 2, transfers=(frequency, transfers))
    first = [model.period(index, 0, False, 9)[0] for index in range(5)]
    second = [model.period(index, 7, False, 9)[0] for index in range(5, 10)]
    assert np.allclose(np.abs(first), 0.4, atol=2e-3)
    assert np.allclose(np.abs(second), 0.2, atol=2e-3)


def test_cal_mode_gives_the_offset_and_noise_only():
    model = link.Link(synthetic(ctle_offset_v=0.01, slicer_noise_v=0.002), 0, "ch14db", prbs7(8 * 200), seed=4,
                      instant=UI / 2, transfers=flat(0.5))
    samples = run_periods(model, 200, cal=True).ravel()
    assert samples.mean() == pytest.approx(0.01, abs=3e-4)
    assert samples.std() == pytest.approx(0.002, rel=0.1)


def test_periods_must_come_in_order():
    model = link.Link(synthetic(), 0, "ch14db", prbs7(8 * 600), seed=1, instant=UI / 2, transfers=flat(0.5))
    model.period(0, 0, False, 9)
    with pytest.raises(ValueError):
        model.period(300, 0, False, 9)


def test_bits_must_be_binary():
    with pytest.raises(ValueError):
        link.Link(synthetic(), 0, "ch14db", np.full(64, 2), seed=1, instant=UI / 2, transfers=flat(0.5))


# ---- slicers ----

def test_trim_sets_the_known_threshold():
    table = synthetic()
    # bit 4 set raises the threshold: 3 mV offset, 4 mV a code from the +-15 points
    assert table.slicer_threshold(0) == pytest.approx(0.003)
    assert table.slicer_threshold(16 + 5) == pytest.approx(0.003 + 5 * 0.004)
    assert table.slicer_threshold(5) == pytest.approx(0.003 - 5 * 0.004)
    assert slicer.threshold(0.003, 0.004, 16 + 5) == pytest.approx(0.023)
    with pytest.raises(ValueError):
        table.slicer_threshold(32)


def test_decisions_against_the_threshold():
    samples = np.array([0.024, 0.022, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    # even threshold 23 mV: bit 0 (0.024) is a one; odd threshold 21 mV: bit 1 (0.022) is a one
    assert slicer.decide(samples, 0.023, 0.021) == (1, 1)
    assert slicer.decide(samples, 0.025, 0.023) == (0, 0)


@pytest.mark.parametrize("position, expected", [(0, (1, 0)), (1, (0, 1)), (2, (2, 0)), (5, (0, 4)), (7, (0, 8))])
def test_bit_order_in_the_groups(position, expected):
    samples = np.full(8, -1.0)
    samples[position] = 1.0
    assert slicer.decide(samples, 0.0, 0.0) == expected
    bits = [0] * 8
    bits[position] = 1
    assert slicer.line_bits(*expected) == bits


def test_a_period_needs_eight_samples():
    with pytest.raises(ValueError):
        slicer.decide(np.zeros(7), 0.0, 0.0)


def test_periods_decided_together_as_one_at_a_time():
    samples = np.random.default_rng(3).normal(0.0, 0.02, (50, 8))
    even, odd = slicer.decide_periods(samples, 0.004, -0.006)
    assert list(zip(even, odd)) == [slicer.decide(row, 0.004, -0.006) for row in samples]
    with pytest.raises(ValueError):
        slicer.decide_periods(np.zeros((3, 7)), 0.0, 0.0)


# ---- detector ----

def model(**changes):
    values = dict(highpass=2e6, f1=50e6, f2=640e6, g1=0.6, g2=0.2, levels=(0.1, 0.2), square1=(0.2, 0.8),
                  square2=(0.25, 1.0), averaging=500e3, offset=0.0, trim_coarse=0.032, trim_fine=0.00025)
    values.update(changes)
    return detector.DetectorModel(**values)


def settle(chain, frequency, amplitude, step=25e-12, duration=6e-6):
    time = np.arange(int(duration / step)) * step
    wave = amplitude * np.sin(2 * np.pi * frequency * time)
    ends = np.array([time.size - 1])
    level, _ = detector.run(chain, wave, step, detector.rest_state(), ends)
    return level[0]


def powers(frequency, amplitude, chain):
    highpass = (frequency / chain.highpass) ** 2 / (1 + (frequency / chain.highpass) ** 2)
    lpf1 = 1 / (1 + (frequency / chain.f1) ** 2)
    lpf2 = 1 / (1 + (frequency / chain.f2) ** 2)
    mean = amplitude ** 2 / 2 * highpass
    return chain.g1 ** 2 * lpf1 * mean, chain.g2 ** 2 * lpf2 * mean


@pytest.mark.parametrize("frequency", [20e6, 300e6])
def test_detector_powers_of_a_sine(frequency):
    # below 0.1 V both squarers are 20 and 25 V/V^2, so D = 20 <v1^2> - 25 <v2^2>
    chain = model()
    p1, p2 = powers(frequency, 0.1, chain)
    assert settle(chain, frequency, 0.1) == pytest.approx(20 * p1 - 25 * p2, rel=0.02)


def test_low_tone_asks_for_more_and_high_tone_for_less():
    # LPF1 has three times LPF2's gain, so a tone that both pass weighs 20 x 9 against 25
    chain = model()
    assert settle(chain, 20e6, 0.1) > 0
    assert settle(chain, 600e6, 0.3) < 0


def test_detector_trim_shift_by_sign_coarse_and_fine():
    # 32 mV a coarse unit and 0.25 mV a fine one, and sign 0 lowers D
    chain = model()
    assert chain.trim(0) == 0.0
    assert chain.trim(detector.trim_code(1, 1, 0)) == pytest.approx(0.032)
    assert chain.trim(detector.trim_code(0, 1, 0)) == pytest.approx(-0.032)
    assert chain.trim(detector.trim_code(1, 0, 1)) == pytest.approx(0.00025)
    assert chain.trim(detector.trim_code(0, 0, 1)) == pytest.approx(-0.00025)

    # sign in bit 14, coarse in bits 13:8, fine in bits 7:0
    assert chain.trim(0b1_000101_00000011) == pytest.approx(5 * 0.032 + 3 * 0.00025)
    assert chain.trim(0b0_000011_00000101) == pytest.approx(-(3 * 0.032 + 5 * 0.00025))
    assert chain.trim(0b0_111111_11111111) == pytest.approx(-(63 * 0.032 + 255 * 0.00025))
    assert detector.trim_fields(0b1_000101_00000011) == (1, 5, 3)


def test_the_trim_shrinks_with_lpf1s_squarer_output():
    # 2 % a V of LPF1's squarer: at 50 mV the 3.2 mV trim loses 1 %, either sign, and a trace keeps its shape
    chain = model(trim_share=-0.2)
    code = detector.trim_code(1, 12, 100)
    assert chain.trim(code) == pytest.approx(12 * 0.032 + 100 * 0.00025)
    assert chain.trim(code, 0.05) == pytest.approx((12 * 0.032 + 100 * 0.00025) * 0.99)
    assert chain.trim(detector.trim_code(0, 12, 100), 0.05) == pytest.approx(-(12 * 0.032 + 100 * 0.00025) * 0.99)
    trace = chain.trim(code, np.array([0.0, 0.05, 0.1]))
    assert trace == pytest.approx((12 * 0.032 + 100 * 0.00025) * np.array([1.0, 0.99, 0.98]))
    assert isinstance(chain.trim(code, 0.05), float)


def test_the_model_takes_each_rate_trim_share_from_its_parameters():
    table = synthetic()
    assert detector.from_params(table, 0, table.tune_code).trim_share == -0.1
    assert detector.from_params(table, 3, table.tune_code).trim_share == -0.4


def test_detector_offset_and_its_residual():
    chain = model(offset=0.1)
    assert settle(chain, 20e6, 0.0) == pytest.approx(0.1)
    assert chain.residual(detector.trim_code(0, 3, 16)) == pytest.approx(0.1 - 0.096 - 0.004)
    assert chain.residual(detector.trim_code(1, 3, 16)) == pytest.approx(0.2)


@pytest.mark.parametrize("code", [-1, 1 << 15, 2.5])
def test_a_trim_code_outside_fifteen_bits_fails(code):
    with pytest.raises(ValueError, match="15-bit"):
        model().trim(code)


@pytest.mark.parametrize("fields", [(2, 0, 0), (0, 64, 0), (1, 0, 256), (0, -1, 3)])
def test_trim_fields_outside_their_widths_fail(fields):
    with pytest.raises(ValueError):
        detector.trim_code(*fields)


def test_squarer_follows_its_curve_in_v_squared():
    chain = model()
    assert chain.squarer(np.array([0.05]), 1)[0] == pytest.approx(0.2 / 4)
    assert chain.squarer(np.array([-0.2]), 2)[0] == pytest.approx(1.0)
    # beyond the last level along the last segment: 0.8 + (0.09 - 0.04) * 0.6 / 0.03
    assert chain.squarer(np.array([0.3]), 1)[0] == pytest.approx(1.8)


def test_detector_scales_with_the_gm_code():
    table = synthetic()
    base = detector.from_params(table, 0, 12)
    faster = detector.from_params(table, 0, 17)      # crossing 49 ns against 64 ns
    assert faster.f1 == pytest.approx(base.f1 * 64 / 49)
    assert faster.g1 == pytest.approx(base.g1 * 49 / 64)


def test_a_kept_kernel_spectrum_filters_exactly_as_a_fresh_one():
    values = np.random.default_rng(5).standard_normal(3000)
    kernel = detector.Kernel(np.exp(-np.arange(400) / 50.0))
    first = detector.filtered(values, kernel)
    assert np.array_equal(detector.filtered(values, kernel), first)
    assert np.array_equal(detector.convolve(values, kernel.values), first)
    assert np.allclose(first, np.convolve(values, kernel.values))
    assert list(kernel.spectra) == [4096]
