import dataclasses

import numpy as np
import pytest

from linkmodel import adaptation, closedloop, detector, params, train
from omera.prbs import prbs7
from test_link import UI, flat, smooth, synthetic


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    """The logic from reset to run at 0.625 Gb/s over 4 dB, on a flat CTLE with round block figures."""
    folder = tmp_path_factory.mktemp("train")
    table = dataclasses.replace(synthetic(), clock_path_delay=110e-12, sampling_delay=30e-12)
    return table, train.train(table, 0.625, "ch4db", seed=0, folder=folder, run_us=100.0), folder


def test_the_logic_reaches_run_and_locks_on_the_model(trained):
    _, codes, folder = trained
    # the checker locks only if the eight bits of each period reach it in line order
    assert codes.locked
    assert (folder / "run" / "result.json").is_file()


def test_a_detector_that_always_asks_for_more_rails_with_its_flag(trained):
    # The flat CTLE leaves the spectrum alone at every code, and LPF1's three times larger gain makes
    # c P1 > P2 at each of them, so the loop must end at 31 with the rail flag and no other.
    _, codes, _ = trained
    assert codes.boost == 31
    assert codes.flags == closedloop.RAIL_FLAG


def test_tuning_finds_the_replica_code_nearest_64_ns(trained):
    # the replica crosses at 100 - 3 g ns, so 64 ns at g = 12
    assert trained[1].gm_code == 12


def test_calibration_ends_within_a_step_of_the_slicer_offset(trained):
    table, codes, _ = trained
    for trim in (codes.trim_even, codes.trim_odd):
        assert abs(table.slicer_threshold(trim)) <= 0.004


def test_the_clock_phase_takes_out_the_clock_path_and_the_sampling_delay(trained):
    _, codes, _ = trained
    period = 2 * 1.6e-9
    assert codes.clock_phase == pytest.approx((codes.instant - 140e-12) % period)
    assert 0 <= codes.clock_phase < period


# offsets between codes, unequal in size, with the code that leaves less than a fine unit on the same side
# (32 mV a coarse and 0.25 mV a fine unit)
CALIBRATIONS = {0.4123: (0, 12, 113), -0.6171: (1, 19, 36)}


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    """The logic from reset into adapt at 2 Gb/s with each offset at the comparator and no comparator noise."""
    folder = tmp_path_factory.mktemp("calibrate")
    build = closedloop.build(folder / "rtl")
    results = {}
    for offset in CALIBRATIONS:
        path = folder / f"params_{offset:+.4f}.json"
        params.save(synthetic(comparator_offset_v=offset), path)
        case = {"params": str(path), "rate_code": 0, "channel": "ch4db", "prbs_seed": 1, "noise_seed": 100,
                "instant": UI / 2, "run_us": 40.0, "until_state": closedloop.ADAPT_STATE, "hold_us": 0.5}
        results[offset] = closedloop.run_case(case, build, folder / f"{offset:+.4f}")
    return results


@pytest.mark.parametrize("offset", CALIBRATIONS)
def test_the_detector_calibration_lands_within_a_fine_unit_of_the_offset(calibrated, offset):
    result = calibrated[offset]
    assert detector.trim_fields(result["trim_det"]) == CALIBRATIONS[offset]
    comparator = detector.from_params(synthetic(comparator_offset_v=offset), 0, 12)
    residual = comparator.residual(result["trim_det"])
    assert abs(residual) < 0.00025 and residual * offset >= 0
    assert not result["flags"] & adaptation.CAL_FAIL_DETECTOR


def test_training_needs_the_timing_figures(tmp_path):
    with pytest.raises(ValueError, match="clock path"):
        train.train(synthetic(), 2.0, "ch14db", seed=0, folder=tmp_path)


def test_model_eye_of_a_flat_channel():
    table = synthetic()
    table.equalised = lambda rate_code, channel: flat(0.5)
    bits = prbs7(300)
    height, width = train.model_eye(table, bits, 0, UI / 2, start=20, stop=280)
    assert height == pytest.approx(0.8, abs=5e-3)
    assert width == pytest.approx(1.0, abs=0.02)


def test_model_eye_needs_its_bits():
    table = synthetic()
    table.equalised = lambda rate_code, channel: flat(0.5)
    with pytest.raises(ValueError):
        train.model_eye(table, prbs7(100), 0, UI / 2, start=0, stop=120)


def test_a_missing_rtl_top_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(closedloop, "RTL", tmp_path)
    with pytest.raises(closedloop.LoopError, match="omera_ctrl"):
        closedloop.build(tmp_path / "build")


def test_the_model_waveform_is_the_sum_of_pulses():
    table = synthetic()
    table.equalised = lambda rate_code, channel: flat(0.5)
    time, wave = train.model_waveform(table, np.array([1, 0, 0, 1, 1]), 0)
    middle = np.searchsorted(time, (np.arange(5) + 0.5) * UI)
    assert np.allclose(wave[middle], [0.4, -0.4, -0.4, 0.4, 0.4], atol=3e-3)


def echo_table(delay_ui):
    """A 0.4 V main cursor and a 0.1 V echo `delay_ui` later, on the synthetic parameter set."""
    table = synthetic()
    frequency = params.pad_grid()
    transfer = 0.5 * (1 + 0.25 * np.exp(-2j * np.pi * frequency * delay_ui * UI)) * smooth(frequency)
    table.equalised = lambda rate_code, channel: (frequency, [transfer] * 32)
    return table


@pytest.mark.parametrize("idle", [0.0, 0.5, -1.0])
def test_the_model_waveform_starts_from_its_idle_level(idle):
    # the echo of the idle level lands on the first ten bits, the echo of the bits after that
    bits = prbs7(30)
    time, wave = train.model_waveform(echo_table(10), bits, 0, idle=idle)
    middle = np.searchsorted(time, (np.arange(30) + 0.5) * UI)
    symbols = 2.0 * bits - 1.0
    expected = 0.4 * symbols + 0.1 * np.concatenate((np.full(10, idle), symbols[:-10]))
    assert np.allclose(wave[middle], expected, atol=6e-3)


@pytest.mark.parametrize("idle", [1.5, -2.0, float("nan")])
def test_an_idle_level_outside_a_symbol_fails(idle):
    with pytest.raises(ValueError, match="idle"):
        train.model_waveform(echo_table(10), prbs7(30), 0, idle=idle)


@pytest.mark.parametrize("bits", [np.array([]), np.array([0, 1, 2, 1]), np.ones((4, 2))])
def test_the_model_waveform_needs_binary_bits(bits):
    with pytest.raises(ValueError, match="bits"):
        train.model_waveform(echo_table(10), bits, 0)
