from pathlib import Path

import pytest

from omera import comparator, detector, spice

STANDIN = Path(__file__).parent / "cases" / "comparator_standin.spice"


@pytest.fixture
def standin(monkeypatch, tmp_path):
    def common(vdd, tune_code, **options):
        return f".include {STANDIN}\nVdd vdd 0 {vdd}\nXbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n" \
               + detector.pins(vdd, tune_code, **options)

    def calibrate(offset, trip=0.0005):
        text = STANDIN.read_text().replace("offset=0.010", f"offset={offset}").replace("trip=0.0005", f"trip={trip}")
        cells = tmp_path / f"cells_{offset}_{trip}.spice"
        cells.write_text(text)
        monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: common(vdd, tune_code, **options)
                            .replace(str(STANDIN), str(cells)))
        return comparator.calibrate(tmp_path / f"run_{offset}_{trip}", 1.8, 6, rate_codes=(0, 3))

    return calibrate


def test_calibration_keeps_the_bits_that_stay_on_the_starting_side(standin):
    # 10 mV at 1 mV a step: 8 kept, 4 and 2 dropped (2 - 2 = 0 is not above the 0.5 mV trip), 1 kept
    result, trip = standin(0.010)
    assert result[0] == {"raw": pytest.approx(0.010, abs=1e-6), "left": pytest.approx(0.001, abs=1e-6),
                         "trim": 9, "fail": 0}
    assert trip == pytest.approx(0.0005, abs=2e-4)


def test_a_negative_offset_takes_the_other_sign(standin):
    result, trip = standin(-0.010)
    assert result[3]["trim"] == 16 + 10
    assert result[3]["left"] == pytest.approx(0.0, abs=1e-6)
    assert trip == pytest.approx(0.0005, abs=2e-4)


def test_an_offset_beyond_the_trim_raises_fail(standin):
    result, _ = standin(0.040)
    assert result[0]["trim"] == 15 and result[0]["fail"] == 1
    assert result[0]["left"] == pytest.approx(0.025, abs=1e-6)


def test_a_comparator_that_never_turns_fails(standin):
    with pytest.raises(spice.SimulationError):
        standin(0.001, trip=1.0)


def test_residual_codes_divide_by_each_rate_slope():
    codes = comparator.residual_codes({0: 0.004, 3: -0.001}, {0: 0.002, 3: 0.0005})
    assert codes == {0: pytest.approx(2.0), 3: pytest.approx(-2.0)}


@pytest.mark.parametrize("slopes", [{0: 0.002}, {0: 0.002, 3: 0.0}, {0: 0.002, 3: float("nan")}])
def test_residual_codes_need_a_positive_slope_for_every_rate(slopes):
    with pytest.raises(ValueError):
        comparator.residual_codes({0: 0.004, 3: 0.001}, slopes)


def test_residual_codes_refuse_a_residual_that_is_not_a_number():
    with pytest.raises(ValueError):
        comparator.residual_codes({0: float("nan")}, {0: 0.002})
