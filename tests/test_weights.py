import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import weights  # noqa: E402
from linkmodel import params  # noqa: E402

CASES = Path(__file__).parent / "cases"


def powers_for(ratios):
    """Unit powers whose P2 / P1 per code is given, P2 = 1."""
    return np.array([[1.0 / ratio, 1.0] for ratio in ratios])


def test_landing_takes_the_code_nearest_the_turn():
    heights = np.array([0.5, 0.8, 1.0, 0.9, 0.6])
    # P2 / P1 rises with the code; a detector balancing at c = 3.4 turns between codes 2 and 3
    powers = powers_for([2.0, 2.5, 3.0, 3.5, 4.0])
    code, rail, share, slope = weights.landing(heights, powers, 3.4)
    assert (code, rail) == (3, False)
    assert share == pytest.approx(0.9)
    assert slope == pytest.approx(3.4 / 3.5 - 3.4 / 4.0)
    code, rail, share, _ = weights.landing(heights, powers, 3.1)
    assert (code, rail, share) == (2, False, pytest.approx(1.0))


def test_landing_rails_when_every_code_asks_for_more():
    heights = np.array([0.5, 0.8, 1.0])
    code, rail, share, _ = weights.landing(heights, powers_for([2.0, 2.5, 3.0]), 9.0)
    assert (code, rail) == (2, True)


def test_drawn_weight_is_the_measured_gain_ratio():
    table = params.load(CASES / "model_params_tt.json")
    figures = table.detector
    for rate in range(4):
        expected = (figures["g1"][rate] / figures["g2"][rate]) ** 2 * figures["k1"][rate] / figures["k2"][rate]
        assert weights.drawn_weight(table, rate) == pytest.approx(expected)
    # the plain sinc^2 weight at 2 Gb/s through 50 and 640 MHz is about 7.8, at 0.625 Gb/s about 2.7
    assert weights.plain_weight(table, 0) == pytest.approx(7.77, abs=0.1)
    assert weights.plain_weight(table, 3) == pytest.approx(2.70, abs=0.1)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        weights.main([str(tmp_path / "absent.json")])
