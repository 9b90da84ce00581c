import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import detector_offset  # noqa: E402
import detector_slopes  # noqa: E402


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


def test_the_bench_reads_each_rate_slope(tmp_path):
    path = tmp_path / "slopes.json"
    path.write_text(json.dumps({"least_slope_v": {"0": 0.0023, "3": 0.0011}}))
    assert detector_offset.least_slopes(path) == {0: 0.0023, 3: 0.0011}


@pytest.mark.parametrize("text", ["", "{}", '{"least_slope_v": {"0": "steep"}}'])
def test_the_bench_refuses_a_missing_or_garbled_slope_file(tmp_path, text):
    path = tmp_path / "slopes.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        detector_offset.least_slopes(path)
    with pytest.raises(ValueError):
        detector_offset.least_slopes(tmp_path / "absent.json")


def test_the_committed_slopes_cover_every_rate():
    slopes = detector_offset.least_slopes()
    assert sorted(slopes) == [0, 1, 2, 3]
    assert all(0.0002 < value < 0.02 for value in slopes.values())
