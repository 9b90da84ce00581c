import json

import numpy as np
import pytest

from linkmodel import detector, params
from test_link import synthetic

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_a_saved_set_loads_back_the_same(tmp_path):
    table = synthetic()
    params.save(table, tmp_path / "params.json")
    text = (tmp_path / "params.json").read_text()
    assert next(iter(json.loads(text))) == "generated_by"
    again = params.load(tmp_path / "params.json")
    assert np.allclose(again.ctle[2], table.ctle[2])
    assert again.replica_times == table.replica_times
    assert again.slicer_threshold(16 + 3) == pytest.approx(table.slicer_threshold(16 + 3))
    assert again.detector["square1"] == table.detector["square1"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="no parameter file"):
        params.load(tmp_path / "absent.json")


def test_a_truncated_file_fails():
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.load(CASES / "params_truncated.json")


@pytest.mark.parametrize("key", ["ctle", "replica_times", "detector", "slicer_thresholds"])
def test_a_missing_figure_is_named(tmp_path, key):
    data = json.loads(params.to_json(synthetic()))
    del data[key]
    with pytest.raises(params.ParameterError, match=key):
        params.from_dict(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["ctle"]["1"]["re"].pop(), "ctle"),
    (lambda data: data["detector"].pop("f2"), "f2"),
    (lambda data: data["detector"]["square2"][0].append(1.0), "square2"),
    (lambda data: data.update(tune_code=32), "tune_code"),
    (lambda data: data["slicer_thresholds"].pop("0"), "slicer_thresholds"),
    (lambda data: data["assumed"].pop("jitter_s"), "jitter_s"),
    (lambda data: data.update(vdd="high"), "garbled"),
])
def test_a_garbled_figure_fails(change, message):
    data = json.loads(params.to_json(synthetic()))
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.from_dict(data)


def test_noise_adds_the_slicer_to_the_ctle():
    table = synthetic(slicer_noise_v=0.001)
    table.ctle_noise_rms[0] = {0: 0.001, 31: 0.003}
    assert table.noise_rms(0, 0) == pytest.approx(2 ** 0.5 * 1e-3)
    assert table.noise_rms(0, 31) == pytest.approx(10 ** 0.5 * 1e-3)


def test_gm_scale_follows_the_replica_time():
    table = synthetic()
    assert table.gm_scale(12) == 1.0
    assert table.gm_scale(4) == pytest.approx(64 / 88)
    table.replica_times[0] = None
    with pytest.raises(params.ParameterError):
        table.gm_scale(0)


def test_one_rate_is_a_parameter_set_of_its_own():
    data = json.loads(params.to_json(synthetic()))
    for name in ("ctle", "ctle_noise_rms", "ctle_offset"):
        data[name] = {"3": data[name]["3"]}
    table = params.from_dict(data)
    assert table.rates() == [3]
    table.equalised(3, "ch14db")
    with pytest.raises(params.ParameterError, match="rate code 0"):
        table.equalised(0, "ch14db")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["ctle_noise_rms"].pop("2"), "ctle_noise_rms has no rate code 2"),
    (lambda data: data["ctle"].update({"4": data["ctle"]["0"]}), "rate codes"),
    (lambda data: data.update(ctle={}), "rate codes"),
])
def test_rates_must_agree_across_the_tables(change, message):
    data = json.loads(params.to_json(synthetic()))
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.from_dict(data)


def test_the_detector_trims_load_from_a_file():
    table = params.load(CASES / "params_coarse_fine.json")
    assert table.rates() == [3]
    assert table.detector["trim_coarse_v"] == pytest.approx(0.032)
    assert table.detector["trim_fine_v"] == pytest.approx(0.00025)

    # -12 mV at rate code 3, raised by 2 coarse and 3 fine units, which lose 0.6 % with 40 mV from LPF1's squarer
    comparator = detector.from_params(table, 3, table.tune_code)
    assert comparator.trim(detector.trim_code(1, 2, 3)) == pytest.approx(0.06475)
    assert comparator.trim(detector.trim_code(1, 2, 3), 0.04) == pytest.approx(0.06475 * 0.994)
    assert comparator.residual(detector.trim_code(1, 0, 48)) == pytest.approx(0.0, abs=1e-12)


def test_a_file_with_the_five_bit_trim_names_the_missing_key():
    with pytest.raises(params.ParameterError, match="params_five_bit_trim.json: detector trim_coarse_v is missing"):
        params.load(CASES / "params_five_bit_trim.json")


@pytest.mark.parametrize("key", params.DETECTOR_TRIMS)
@pytest.mark.parametrize("value, message", [(None, "{key} is missing"), (0.0, "{key} must be a positive"),
                                            (-0.032, "{key} must be a positive"), (float("nan"), "{key}"),
                                            ("32 mV", "garbled")])
def test_a_detector_trim_must_be_a_positive_number(key, value, message):
    data = json.loads(params.to_json(synthetic()))
    if value is None:
        del data["detector"][key]
    else:
        data["detector"][key] = value
    with pytest.raises(params.ParameterError, match=message.format(key=key)):
        params.from_dict(data)


def test_a_file_without_the_trim_share_says_how_to_make_it_again(tmp_path):
    data = json.loads(params.to_json(synthetic()))
    del data["detector"]["trim_share"]
    with pytest.raises(params.ParameterError, match="trim_share is missing.*make params"):
        params.from_dict(data)


@pytest.mark.parametrize("value, message", [(-0.1, "one finite value per rate"), ([-0.1] * 3, "one finite value"),
                                            ([-0.1, -0.1, float("nan"), -0.1], "one finite value"),
                                            ([-0.1, "steep", -0.1, -0.1], "garbled")])
def test_a_trim_share_must_be_a_finite_value_per_rate(value, message):
    data = json.loads(params.to_json(synthetic()))
    data["detector"]["trim_share"] = value
    with pytest.raises(params.ParameterError, match=message):
        params.from_dict(data)


def test_a_channel_length_is_found_once_and_can_be_given(monkeypatch):
    from omera import channel
    monkeypatch.setattr(params, "CHANNEL_LENGTHS", {})
    length = params.channel_length("ch14db")
    assert length == channel.length_for_loss(channel.Stripline(), channel.CHANNELS["ch14db"])
    assert params.CHANNEL_LENGTHS == {"ch14db": length}

    # a length given for a channel is the one its pads use
    table = synthetic()
    frequency, through = table.pads("ch14db")
    params.CHANNEL_LENGTHS["ch14db"] = 2 * length
    assert np.abs(table.pads("ch14db")[1][100]) < np.abs(through[100])
