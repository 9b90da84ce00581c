import numpy as np
import pytest

from omera import channel, characterise, spice

FREQUENCY = 10e6 * np.arange(1, 1001)


def test_matched_pads_give_half_the_stripline_s21():
    line = channel.Stripline()
    length = channel.length_for_loss(line, 14.15)
    transfer = characterise.pads_transfer(line, length, FREQUENCY, np.full(FREQUENCY.size, 100.0), pad=0)
    assert np.allclose(transfer, channel.s21(line, length, FREQUENCY) / 2, rtol=1e-9)
    assert abs(transfer[99]) == pytest.approx(10 ** (-14.15 / 20) / 2, rel=1e-3)


def test_no_line_leaves_the_source_and_its_pad():
    # 50 ohm source, 200 fF pad, 50 ohm leg: 1 / (2 + j w 200f 50), 0.477 at 10 GHz
    line = channel.Stripline()
    transfer = characterise.pads_transfer(line, 1e-9, FREQUENCY, np.full(FREQUENCY.size, 100.0))
    assert abs(transfer[0]) == pytest.approx(0.5, rel=1e-3)
    assert abs(transfer[-1]) == pytest.approx(1 / abs(2 + 2j * np.pi * 1e10 * 200e-15 * 50), rel=1e-3)


def test_a_heavier_load_lowers_the_pads():
    # 50 ohm legs against 25 ohm legs behind the 50 ohm source: 1/2 against 1/3
    line = channel.Stripline()
    light = characterise.pads_transfer(line, 1e-9, FREQUENCY, np.full(FREQUENCY.size, 100.0))
    heavy = characterise.pads_transfer(line, 1e-9, FREQUENCY, np.full(FREQUENCY.size, 50.0))
    assert abs(heavy[0]) == pytest.approx(abs(light[0]) * 2 / 3, rel=1e-3)


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def fake_run(values):
    def run(deck, folder, name, expect=()):
        missing = [key for key in expect if key not in values]
        if missing:
            raise spice.SimulationError(f"no value printed for {', '.join(missing)}")
        return values
    return run


def detector_values(zero=1e-4):
    levels = characterise.SQUARER_LEVELS
    values = {"trim_coarse_plus": zero + 0.066, "trim_coarse_minus": zero - 0.070,
              "trim_fine_plus": zero + 0.051, "trim_fine_minus": zero - 0.0561}
    for rate in range(4):
        values.update({f"hp_r{rate}": 2e6, f"pass_r{rate}": 0.56, f"low1_r{rate}": 1.0, f"low2_r{rate}": 0.33,
                       f"f1_r{rate}": 50e6, f"f2_r{rate}": 640e6 / (rate + 1), f"zero_r{rate}": zero,
                       f"avg1_r{rate}": 4.8e5, f"avg2_r{rate}": 5.0e5})
        for number, level in enumerate(levels):
            values[f"shift1_r{rate}_{number}"] = zero + 20 * level ** 2
            values[f"shift2_r{rate}_{number}"] = zero - 25 * level ** 2
        # two coarse units read 68 mV either way at zero input and lose (rate + 1) 0.5 % under the signal
        under = 0.068 * (1 - 0.005 * (rate + 1))
        values.update({f"trim_zero_r{rate}_plus": zero + 0.067, f"trim_zero_r{rate}_minus": zero - 0.069,
                       f"trim_signal_r{rate}_plus": 0.0003 + under, f"trim_signal_r{rate}_minus": 0.0003 - under,
                       f"balanced_r{rate}": 0.0003})
    return values


def test_detector_gains_from_the_printed_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(detector_values()))
    gains = characterise.detector_gains(tmp_path, 1.8, 6)
    assert gains["k1"] == pytest.approx([20.0] * 4)
    assert gains["k2"] == pytest.approx([25.0] * 4)
    assert gains["g1"] == pytest.approx([0.56] * 4)
    assert gains["g2"] == pytest.approx([0.56 * 0.33] * 4)
    assert gains["f2"][3] == pytest.approx(160e6)
    assert gains["averaging_hz"][0] == pytest.approx(4.9e5)
    assert gains["offset_v"] == pytest.approx([1e-4] * 4)
    assert gains["square2"][1][-1] == pytest.approx(25 * 0.3 ** 2)
    assert gains["trim_coarse_v"] == pytest.approx(0.034)
    assert gains["trim_fine_v"] == pytest.approx(0.00021)
    assert "trim_step_v" not in gains and "trim_plus_v" not in gains


def test_detector_gains_take_the_trim_share_per_rate(monkeypatch, tmp_path):
    # 0.5 % at rate 0 and 2 % at rate 3 against LPF1's squarer at 40 mV, 20 x 0.04^2 = 32 mV
    monkeypatch.setattr(spice, "run", fake_run(detector_values()))
    gains = characterise.detector_gains(tmp_path, 1.8, 6)
    assert gains["trim_share"] == pytest.approx([-0.005 * (rate + 1) / 0.032 for rate in range(4)])


def test_the_trim_share_is_the_relative_change_over_the_squarer():
    assert characterise.trim_share((0.07, -0.05), (0.0588, -0.0588), 0.05) == pytest.approx(-0.02 / 0.05)
    assert characterise.trim_share((0.06, -0.06), (0.0618, -0.0618), 0.05) == pytest.approx(0.6)


@pytest.mark.parametrize("zero, signal, squarer", [((0.06,), (0.06, -0.06), 0.05),
                                                   ((0.06, float("nan")), (0.06, -0.06), 0.05),
                                                   ((0.06, -0.06), (0.06, -0.06), 0.0),
                                                   ((0.06, -0.06), (0.06, -0.06), float("nan")),
                                                   ((-0.06, 0.06), (0.06, -0.06), 0.05)])
def test_a_trim_share_from_garbled_readings_fails(zero, signal, squarer):
    with pytest.raises(ValueError):
        characterise.trim_share(zero, signal, squarer)


def test_detector_gains_fail_on_a_missing_trim_reading_under_signal(monkeypatch, tmp_path):
    values = detector_values()
    del values["trim_signal_r2_minus"]
    monkeypatch.setattr(spice, "run", fake_run(values))
    with pytest.raises(spice.SimulationError, match="trim_signal_r2_minus"):
        characterise.detector_gains(tmp_path, 1.8, 6)


def test_detector_gains_print_the_trim_asymmetry(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", fake_run(detector_values()))
    characterise.detector_gains(tmp_path, 1.8, 6)
    printed = capsys.readouterr().out
    assert "coarse: 33.0000 mV a unit with ts = 1, 35.0000 mV with ts = 0, asymmetry -5.88 %" in printed
    assert "fine: 0.2000 mV a unit with ts = 1, 0.2200 mV with ts = 0, asymmetry -9.52 %" in printed


def test_detector_gains_fail_on_a_missing_trim_figure(monkeypatch, tmp_path):
    values = detector_values()
    del values["trim_fine_minus"]
    monkeypatch.setattr(spice, "run", fake_run(values))
    with pytest.raises(spice.SimulationError, match="trim_fine_minus"):
        characterise.detector_gains(tmp_path, 1.8, 6)


def test_detector_gains_fail_on_a_missing_figure(monkeypatch, tmp_path):
    values = detector_values()
    del values["f1_r2"]
    monkeypatch.setattr(spice, "run", fake_run(values))
    with pytest.raises(spice.SimulationError, match="f1_r2"):
        characterise.detector_gains(tmp_path, 1.8, 6)


def test_slicer_thresholds_by_code(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run({"threshold_15": -0.06, "threshold_0": 0.001, "threshold_31": 0.058}))
    assert characterise.slicer_thresholds(tmp_path, 1.8) == {15: -0.06, 0: 0.001, 31: 0.058}


def replica_run(crossings, early=()):
    """A fake replica deck: tune_out rises at each code's crossing after the clk edge that takes tune (11 ns),
    or never."""
    def run(deck, folder, name, expect=()):
        time = np.arange(0, 110e-9, 0.5e-9)
        for code, crossing in crossings.items():
            wave = np.zeros(time.size)
            if crossing is not None:
                wave[time > 11e-9 + 20e-12 + crossing] = 1.8
            if code in early:
                wave[:5] = 1.8
            np.savetxt(folder / f"tune{code}.txt", np.column_stack([time, wave]))
        return {}
    return run


def test_replica_times_per_code(monkeypatch, tmp_path):
    crossings = {0: 90e-9, 1: 64e-9, 2: None}
    monkeypatch.setattr(spice, "run", replica_run(crossings))
    times = characterise.replica_times(tmp_path, 1.8, codes=[0, 1, 2])
    assert times[0] == pytest.approx(90e-9, abs=0.6e-9)
    assert times[1] == pytest.approx(64e-9, abs=0.6e-9)
    assert times[2] is None


def test_replica_high_before_tune_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", replica_run({0: 64e-9}, early=(0,)))
    with pytest.raises(spice.SimulationError, match="before tune"):
        characterise.replica_times(tmp_path, 1.8, codes=[0])


def sweep_run(decks, values):
    """A fake CTLE sweep: the operating point, a flat transfer of 2 for every wrdata, and the given figures."""
    def run(deck, folder, name, expect=()):
        decks[name] = deck
        folder.mkdir(parents=True, exist_ok=True)
        if name == "ctle_op":
            (folder / "ctle_op.ic").write_text(".ic v(sp) = 1.2\n")
            return {}
        frequency = np.logspace(6, 10, 9)
        for line in deck.splitlines():
            if line.startswith("wrdata "):
                np.savetxt(folder / line.split()[1], np.column_stack([frequency, np.full(9, 2.0),
                                                                      frequency, np.zeros(9)]))
        missing = [key for key in expect if key not in values]
        if missing:
            raise spice.SimulationError(f"no value printed for {', '.join(missing)}")
        return values
    return run


def test_ctle_sweep_solves_ac_on_klu_and_noise_on_sparse(monkeypatch, tmp_path):
    decks = {}
    values = {"noise_r1_0": 1e-3, "noise_r1_3": 2e-3, "offset_r1_3": 1e-4}
    monkeypatch.setattr(spice, "run", sweep_run(decks, values))
    result = characterise.ctle_sweep(tmp_path, 1.8, rate_codes=(1,), codes=range(4), noise_codes=(0, 3),
                                     offset_codes=(3,))
    assert ".option klu" in decks["ctle_sweep"] and "noise " not in decks["ctle_sweep"]
    assert ".option klu" not in decks["ctle_noise"] and decks["ctle_noise"].count("noise v(sp, sn)") == 2
    assert len(result["ctle"][1]) == 4 and np.allclose(result["ctle"][1][2], 2.0)
    assert result["noise_rms"] == {1: {0: 1e-3, 3: 2e-3}} and result["offset"] == {1: {3: 1e-4}}


def test_ctle_sweep_without_noise_runs_no_noise_deck(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(spice, "run", sweep_run(decks, {}))
    characterise.ctle_sweep(tmp_path, 1.8, rate_codes=(0,), codes=(0, 31), noise_codes=(), offset_codes=())
    assert sorted(decks) == ["ctle_op", "ctle_sweep"]


def test_ctle_sweep_fails_on_a_missing_noise_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", sweep_run({}, {"noise_r0_0": 1e-3}))
    with pytest.raises(spice.SimulationError, match="noise_r0_31"):
        characterise.ctle_sweep(tmp_path, 1.8, rate_codes=(0,), codes=(0, 31), noise_codes=(0, 31),
                                offset_codes=())
