import json
import math
from pathlib import Path

import pytest

from linkmodel import spectrum
from omera import detector

CASES = Path(__file__).parent / "cases"


def designed_filters(**changes):
    measured = {}
    for rate in spectrum.RATES:
        values = dict(f1=spectrum.F1, f2=spectrum.F2[rate], g1=spectrum.GAINS[0], g2=spectrum.GAINS[1],
                      highpass=spectrum.HIGHPASS)
        for key, factor in changes.items():
            values[key] *= factor
        measured[rate] = values
    return measured


def test_designed_filters_have_no_residual():
    for error in detector.residual(designed_filters()).values():
        assert error["steps"] == pytest.approx(0, abs=1e-9)
        assert error["trim"] == pytest.approx(0, abs=1e-9)


def test_gain_ratio_scales_the_weight_by_its_square():
    # g1 up by k multiplies c P1 by k^2, so the metric m moves by (k^2 - 1)(m + 1)
    factor = 1.02
    errors = detector.residual(designed_filters(g1=factor))
    for rate, bit_rate in spectrum.RATES.items():
        target = spectrum.target_response(detector.RESIDUAL_GRID, bit_rate, *spectrum.TARGET[rate])
        start = spectrum.metric(detector.RESIDUAL_GRID, target, bit_rate, spectrum.designed(rate))
        expected = (factor ** 2 - 1) * (start + 1) / spectrum.SLOPE[rate]
        assert errors[rate]["steps"] == pytest.approx(expected, rel=1e-6)
        assert errors[rate]["steps"] > 0
        assert errors[rate]["trim"] == pytest.approx(0, abs=1e-9)


def test_gain_and_cutoff_parts_each_take_their_own_error():
    gain = detector.residual(designed_filters(g1=1.02))
    cutoff = detector.residual(designed_filters(f2=0.98))
    for rate in spectrum.RATES:
        assert gain[rate]["gain"] == pytest.approx(gain[rate]["steps"], rel=1e-9)
        assert gain[rate]["cutoff"] == pytest.approx(0, abs=1e-9)
        assert cutoff[rate]["cutoff"] == pytest.approx(cutoff[rate]["steps"], rel=1e-9)
        assert cutoff[rate]["gain"] == pytest.approx(0, abs=1e-9)
        assert gain[rate]["gain"] > 0 and cutoff[rate]["cutoff"] > 0


def test_common_scale_is_all_trim():
    errors = detector.residual(designed_filters(f1=1.04, f2=1.04))
    for error in errors.values():
        assert error["steps"] > 0
        assert error["trim"] == pytest.approx(error["steps"], rel=1e-9)
    # a 4 % scale costs about 0.21 steps at 2 Gb/s and 0.36 at 0.625 Gb/s
    assert errors[0]["steps"] == pytest.approx(0.21, abs=0.02)
    assert errors[3]["steps"] == pytest.approx(0.36, abs=0.03)


def test_a_slow_lpf2_alone_is_the_filters_part():
    errors = detector.residual(designed_filters(f2=0.98))
    for error in errors.values():
        assert error["trim"] == pytest.approx(0, abs=1e-9)
        assert error["steps"] > 0


def test_sample_case():
    # filters of one mismatch sample at tt, trim code 7; the error grows as the bit rate falls
    case = json.loads((CASES / "detector_residual_sample.json").read_text())
    measured = {int(rate): values for rate, values in case["measured"].items()}
    errors = detector.residual(measured)
    for rate, expected in case["steps"].items():
        assert errors[int(rate)]["steps"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("steps, expected", [({0: 0.2, 1: -0.5, 2: 0.4, 3: 0.1}, (1, -0.5)),
                                             ({0: -0.1, 1: 0.3, 2: -0.2, 3: 0.6}, (3, 0.6)),
                                             ({0: 0.6, 1: 0.3, 2: -0.2, 3: -0.1}, (0, 0.6))])
def test_worst_takes_the_largest_magnitude(steps, expected):
    assert detector.worst(steps) == expected


def test_worst_needs_values():
    with pytest.raises(ValueError, match="no per-rate errors"):
        detector.worst({})


def test_missing_rate_fails():
    measured = designed_filters()
    del measured[2]
    with pytest.raises(ValueError, match="rate code 2"):
        detector.residual(measured)


def test_missing_value_fails():
    measured = designed_filters()
    del measured[1]["g2"]
    with pytest.raises(ValueError, match="no g2"):
        detector.residual(measured)


@pytest.mark.parametrize("value", [math.nan, -50e6, "50e6", None])
def test_garbled_value_fails(value):
    measured = designed_filters()
    measured[3]["f1"] = value
    with pytest.raises(ValueError, match="f1 must be a positive number"):
        detector.residual(measured)


def test_high_pass_is_taken_as_measured():
    errors = detector.residual(designed_filters(highpass=0.63))
    for error in errors.values():
        assert error["steps"] == pytest.approx(0, abs=1e-9)
