from pathlib import Path

import pytest

from omera import comparator, detector, spice

STANDIN = Path(__file__).parent / "cases" / "comparator_standin.spice"
PARAMETERS = ".param offset=0.010 coarse=0.004 fine=0.0002 trip=0.0005"


@pytest.fixture
def standin(monkeypatch, tmp_path):
    def common(vdd, tune_code, **options):
        return f".include {STANDIN}\nVdd vdd 0 {vdd}\nXbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n" \
               + detector.pins(vdd, tune_code, **options)

    def calibrate(offset, coarse=0.004, fine=0.0002, trip=0.0005, out=None):
        name = f"{offset}_{coarse}_{fine}_{trip}_{out is not None}"
        text = STANDIN.read_text().replace(
            PARAMETERS, f".param offset={offset} coarse={coarse} fine={fine} trip={trip}")
        if out is not None:
            text = text.replace("Bout out vss v = v(avg_a) - v(avg_b) > trip ? v(vdd) : 0", out)
        cells = tmp_path / f"cells_{name}.spice"
        cells.write_text(text)
        monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: common(vdd, tune_code, **options)
                            .replace(str(STANDIN), str(cells)))
        return comparator.calibrate(tmp_path / f"run_{name}", 1.8, 6, rate_codes=(0, 3))

    return calibrate


def test_the_standin_holds_its_parameters():
    assert PARAMETERS in STANDIN.read_text()


def test_coarse_then_fine_keep_the_bits_that_stay_on_the_starting_side(standin):
    # 10 mV: coarse 2 leaves 2 mV, then fine 7 leaves 0.6 mV, the last above the 0.5 mV trip
    result, steps = standin(0.010)
    assert result[0] == {"raw": pytest.approx(0.010, abs=1e-6), "left": pytest.approx(0.0006, abs=1e-6),
                         "trip": pytest.approx(0.0005, abs=3e-5), "sign": 0, "coarse": 2, "fine": 7, "fail": 0}
    assert result[3] == result[0]
    assert steps["coarse"] == pytest.approx(0.004, rel=1e-3)
    assert steps["fine"] == pytest.approx(0.0002, rel=1e-3)


def test_a_negative_offset_takes_the_other_sign(standin):
    # -10 mV: coarse 2 leaves -2 mV, fine 12 leaves +0.4 mV, the last at or below the trip
    result, _ = standin(-0.010)
    assert result[3]["sign"] == 1
    assert (result[3]["coarse"], result[3]["fine"]) == (2, 12)
    assert result[3]["left"] == pytest.approx(0.0004, abs=1e-6)
    assert result[3]["fail"] == 0
    assert result[3]["trip"] == pytest.approx(0.0005, abs=3e-5)
    assert comparator.trim_code(1, 2, 12) == (1 << 14) + (2 << 8) + 12


def test_an_offset_beyond_the_coarse_range_raises_fail(standin):
    # 63 coarse units reach 252 mV, and the fine then stops at 237 with 0.6 mV left
    result, _ = standin(0.300)
    assert (result[0]["coarse"], result[0]["fine"], result[0]["fail"]) == (63, 237, 1)
    assert result[0]["left"] == pytest.approx(0.0006, abs=1e-6)


def test_a_gap_wider_than_the_fine_range_raises_fail(standin):
    # coarse 2 leaves 3.9 mV, which 255 fine steps of 0.01 mV cannot bring to the trip
    result, _ = standin(0.0119, fine=0.00001)
    assert (result[0]["coarse"], result[0]["fine"], result[0]["fail"]) == (2, 255, 1)
    assert result[0]["left"] == pytest.approx(0.0119 - 0.008 - 0.00255, abs=1e-6)


def test_a_comparator_that_never_turns_fails(standin):
    with pytest.raises(spice.SimulationError):
        standin(0.001, trip=1.0)


def test_an_output_stuck_high_fails(standin):
    with pytest.raises(spice.SimulationError):
        standin(0.010, out="Bout out vss v = v(vdd)")


@pytest.mark.parametrize("garbled", [{"coarse_r0": 64.0}, {"fine_r0": -1.0}, {"sign_r0": 2.0}, {"agree_r0": 0.0},
                                     {"turns_r0": 0.0}])
def test_codes_out_of_range_fail(monkeypatch, tmp_path, garbled):
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: "")
    _, names = comparator.deck(1.8, 6, rate_codes=(0,))
    values = {name: 0.0 for name in names}
    values.update(turns_r0=1.0, agree_r0=1.0)
    values.update(garbled)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: values)
    with pytest.raises(spice.SimulationError):
        comparator.calibrate(tmp_path, 1.8, 6, rate_codes=(0,))


def test_the_deck_searches_coarse_then_fine_from_the_msb(monkeypatch):
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: "")
    text, _ = comparator.deck(1.8, 6, rate_codes=(0,))
    order = [line.split()[1] for line in map(str.strip, text.splitlines())
             if line.startswith("alter vt") and line.endswith("dc = 1.800")]
    assert len(order) == 15
    assert order[:15] == ["vts", "vtc5", "vtc4", "vtc3", "vtc2", "vtc1", "vtc0",
                          "vtf7", "vtf6", "vtf5", "vtf4", "vtf3", "vtf2", "vtf1", "vtf0"]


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
