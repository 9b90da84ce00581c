import json
import sys
from pathlib import Path

import pytest

from omera import comparator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import detector_slopes  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def test_the_slope_is_taken_over_the_two_codes_that_straddle_the_balance():
    turn, slope = detector_slopes.balance_slope([0.009, 0.004, -0.002, -0.010])
    assert turn == pytest.approx(1 + 0.004 / 0.006)
    assert slope == pytest.approx(0.006)


def test_a_level_already_below_zero_balances_at_code_zero():
    assert detector_slopes.balance_slope([-0.001, -0.003, -0.006]) == (0.0, pytest.approx(0.002))


@pytest.mark.parametrize("levels", [[0.003, 0.002, 0.001], [0.003], [0.002, float("nan"), -0.001]])
def test_levels_that_never_cross_or_are_garbled_fail(levels):
    with pytest.raises(ValueError):
        detector_slopes.balance_slope(levels)


def test_the_rms_between_two_codes_is_taken_in_power():
    # a quarter of the way from 30 to 40 mV: sqrt(0.75 x 900 + 0.25 x 1600) mV
    assert detector_slopes.rms_at(0.25, [0.03, 0.02], [0.04, 0.02]) == pytest.approx([0.0327872, 0.02], rel=1e-6)
    assert detector_slopes.rms_at(1.0, [0.03], [0.04]) == pytest.approx([0.04])


@pytest.mark.parametrize("share, low, high", [(1.5, [0.03], [0.04]), (0.5, [0.03], [0.04, 0.01]),
                                              (0.5, [float("nan")], [0.04])])
def test_rms_levels_out_of_range_or_garbled_fail(share, low, high):
    with pytest.raises(ValueError):
        detector_slopes.rms_at(share, low, high)


LEVELS = {"0": {"lpf1": 0.035, "lpf2": 0.031}, "1": {"lpf1": 0.036, "lpf2": 0.030},
          "2": {"lpf1": 0.040, "lpf2": 0.026}, "3": {"lpf1": 0.042, "lpf2": 0.023}}


def test_the_bench_reads_each_rate_slope_and_level(tmp_path):
    path = tmp_path / "slopes.json"
    path.write_text(json.dumps({"least_slope_v": {"0": 0.0023, "3": 0.0011}, "balance_rms_v": LEVELS}))
    assert comparator.least_slopes(path) == {0: 0.0023, 3: 0.0011}
    levels = comparator.balance_levels(path)
    assert levels[0] == (0.035, 0.031) and levels[3] == (0.042, 0.023) and sorted(levels) == [0, 1, 2, 3]


@pytest.mark.parametrize("text", ["", "{}", '{"least_slope_v": {"0": "steep"}}', '{"least_slope_v": {"0": -0.001}}',
                                  '{"least_slope_v": [0.001]}'])
def test_the_bench_refuses_a_missing_or_garbled_slope_file(tmp_path, text):
    path = tmp_path / "slopes.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        comparator.least_slopes(path)
    with pytest.raises(ValueError):
        comparator.least_slopes(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [lambda levels: levels.clear(), lambda levels: levels.pop("2"),
                                    lambda levels: levels["0"].pop("lpf2"), lambda levels: levels["0"].update(lpf2=0.0),
                                    lambda levels: levels["1"].update(lpf1="high")])
def test_the_bench_refuses_missing_or_garbled_levels(tmp_path, change):
    levels = json.loads(json.dumps(LEVELS))
    change(levels)
    path = tmp_path / "slopes.json"
    path.write_text(json.dumps({"least_slope_v": {"0": 0.002}, "balance_rms_v": levels}))
    with pytest.raises(ValueError):
        comparator.balance_levels(path)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_has_its_slopes_levels_and_reference(corner):
    path = comparator.slopes_path(corner)
    slopes = comparator.least_slopes(path)
    levels = comparator.balance_levels(path)
    assert sorted(slopes) == sorted(levels) == [0, 1, 2, 3]
    assert all(0.0002 < value < 0.02 for value in slopes.values())
    assert all(0.005 < level < 0.2 for pair in levels.values() for level in pair)
    assert json.loads(path.read_text())["corner"] == corner
    reference = comparator.load_reference(comparator.reference_path(corner), levels)
    assert all(abs(value) < 0.02 for value in reference.values())
