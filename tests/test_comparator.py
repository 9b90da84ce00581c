import json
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


# ---- under signal ----

SIGNAL_STANDIN = Path(__file__).parent / "cases" / "detector_signal_standin.spice"
SIGNAL_PARAMETERS = ".param offset=0.010 coarse=0.004 fine=0.0002 off1=0.005 off2=-0.003 k1=20 k2=25 share=-0.2"


@pytest.fixture
def under_signal(monkeypatch, tmp_path):
    def run(levels, trims, replace=None):
        text = SIGNAL_STANDIN.read_text()
        for old, new in [replace] if isinstance(replace, tuple) else replace or []:
            assert old in text
            text = text.replace(old, new)
        cells = tmp_path / f"cells_{len(list(tmp_path.iterdir()))}.spice"
        cells.write_text(text)
        monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options:
                            f".include {cells}\nVdd vdd 0 {vdd}\nXbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n"
                            + detector.pins(vdd, tune_code, **options))
        return comparator.under_signal(tmp_path / f"run_{cells.stem}", 1.8, 6, trims, levels)

    return run


def test_the_signal_standin_holds_its_parameters():
    assert SIGNAL_PARAMETERS in SIGNAL_STANDIN.read_text()


def test_under_signal_reads_both_signs_at_the_levels_asked(under_signal):
    # Filter offsets of +4.975 and -2.995 mV behind the bending loads, 40 and 30 mV asked, 20 and 25 V/V^2, and
    # 8 mV of trim losing 0.2 a V of LPF1's squarer. The offsets' cross terms leave the mean of the two signs,
    # so the response is 32 - 22.5 - 0.0512 mV.
    result = under_signal({0: (0.04, 0.03), 3: (0.03, 0.04)}, {0: comparator.trim_code(1, 2, 0), 3: 0})
    assert result[0]["zero"] == pytest.approx(0.0182701, abs=1e-7)
    assert result[0]["plus"] == pytest.approx(0.0401587, abs=2e-6)
    assert result[0]["minus"] == pytest.approx(0.0152791, abs=2e-6)
    assert result[0]["response"] == pytest.approx(0.0094488, abs=2e-6)
    assert result[0]["response"] - result[0]["bare_response"] == pytest.approx(-0.0000512, abs=2e-7)
    # no trim at rate 3, and LPF2's level above LPF1's: 18 - 40 mV
    assert result[3]["response"] == pytest.approx(20 * 0.03 ** 2 - 25 * 0.04 ** 2, abs=2e-6)
    assert result[3]["bare_response"] == pytest.approx(result[3]["response"], abs=1e-9)


def test_the_trim_part_is_read_at_the_trimmed_operating_point(under_signal):
    # A 200 mV offset trimmed by 50 coarse units, which lose 0.2 a V of LPF1's 32 mV squarer output: +1.28 mV.
    # A load that bends by a quarter at 200 mV would read the trim at zero code far from that.
    bent = ("Rb src_b avg_b 100k", "Rb src_b avg_b 100k\nBbend avg_a avg_b i = 2.5e-5 * (v(avg_a) - v(avg_b)) ** 3")
    result = under_signal({0: (0.04, 0.03)}, {0: comparator.trim_code(0, 50, 0)},
                          replace=[bent, (".param offset=0.010", ".param offset=0.200")])
    assert abs(result[0]["zero"]) < 0.002
    assert result[0]["response"] - result[0]["bare_response"] == pytest.approx(0.00128, rel=0.02)


def test_a_filter_that_reaches_its_level_first_waits_for_the_other(under_signal):
    # LPF2's linear load lands in one secant step while LPF1's stiff one takes several
    result = under_signal({0: (0.04, 0.03)}, {0: 0}, replace=("i = 5e-2 * (v(o2p) - v(o2n)) ** 3\nBsquare1",
                                                              "i = 0\nBsquare1"))
    stiff = under_signal({0: (0.04, 0.03)}, {0: 0}, replace=("i = 2e-2 * (v(o1p) - v(o1n)) ** 3",
                                                             "i = 0.5 * (v(o1p) - v(o1n)) ** 3"))
    for values in (result[0], stiff[0]):
        assert values["response"] == pytest.approx(20 * 0.04 ** 2 - 25 * 0.03 ** 2, abs=2e-6)


def test_under_signal_fails_when_a_filter_output_cannot_reach_its_level(under_signal):
    # sources hold LPF1's outputs where they are
    with pytest.raises(spice.SimulationError):
        under_signal({0: (0.04, 0.03)}, {0: 0}, replace=("R1p o1p c1p {load1}\nR1n o1n c1n {load1}",
                                                         "V1p o1p c1p 0\nV1n o1n c1n 0"))


def test_the_signal_deck_sizes_both_filters_and_prints_every_rate(monkeypatch):
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: "")
    text, names = comparator.signal_deck(1.8, 6, {0: 0, 2: 0}, {0: (0.04, 0.03), 2: (0.05, 0.02)})
    assert "Iload1 x1.o1n x1.o1p dc 0" in text and "Iload2 x1.o2n x1.o2p dc 0" in text
    assert "let want1 = 4.000000e-02" in text and "let want1 = -5.000000e-02" in text
    assert sorted(names) == sorted(f"{kind}_r{rate}" for rate in (0, 2)
                                   for kind in ("zero", "plus", "minus", "bare_zero", "bare_plus", "bare_minus",
                                                "error_plus", "error_minus"))


CALIBRATED = {0: {"trip": 0.0005}, 3: {"trip": -0.0002}}
MEASURED = {0: {"zero": 0.0007, "plus": 0.0031, "minus": 0.0021, "response": 0.0019, "bare_response": 0.0021},
            3: {"zero": -0.0001, "plus": -0.0004, "minus": -0.0010, "response": -0.0006, "bare_response": -0.0006}}


def test_the_shift_holds_the_residual_and_the_signal_own_part():
    # rate 0: mean 2.6 mV, trip 0.5, reference 1.5 -> 0.6 mV whole, 2.6 - 0.7 - 1.5 = 0.4 mV own
    # rate 3: mean -0.7 mV, trip -0.2, reference -0.2 -> -0.3 mV whole, -0.7 + 0.1 + 0.2 = -0.4 mV own
    shift = comparator.signal_shift(CALIBRATED, MEASURED, {0: 0.0015, 3: -0.0002}, {0: 0.002, 3: 0.0005})
    assert shift[0]["whole_v"] == pytest.approx(0.0006)
    assert shift[0]["own_v"] == pytest.approx(0.0004)
    assert shift[0]["whole_codes"] == pytest.approx(0.3)
    assert shift[3]["whole_codes"] == pytest.approx(-0.6)
    assert shift[3]["own_codes"] == pytest.approx(-0.8)
    # the trim took 0.2 mV off the response at rate 0 and nothing at rate 3
    assert shift[0]["trim_codes"] == pytest.approx(-0.1)
    assert shift[3]["trim_v"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("change", [lambda: (CALIBRATED, MEASURED, {0: 0.0015}, {0: 0.002, 3: 0.0005}),
                                    lambda: ({0: CALIBRATED[0]}, MEASURED, {0: 0.0015, 3: 0.0}, {0: 0.002, 3: 0.0005}),
                                    lambda: (CALIBRATED, MEASURED, {0: 0.0015, 3: 0.0}, {0: 0.002, 3: 0.0}),
                                    lambda: (CALIBRATED, {0: dict(MEASURED[0], plus=float("nan"))}, {0: 0.0015},
                                             {0: 0.002}),
                                    lambda: (CALIBRATED, {}, {0: 0.0015}, {0: 0.002})])
def test_a_shift_from_missing_or_garbled_figures_fails(change):
    with pytest.raises(ValueError):
        comparator.signal_shift(*change())


def test_the_code_shift_adds_the_filters_steps_in_sign():
    moved = comparator.code_shift({0: 0.3, 3: -0.6}, {0: -0.5, 3: -0.2})
    assert moved == {0: pytest.approx(-0.2), 3: pytest.approx(-0.8)}
    # the worst in either order of the rates
    assert detector.worst(moved) == (3, pytest.approx(-0.8))
    assert detector.worst(comparator.code_shift({0: -0.6, 3: 0.3}, {0: -0.2, 3: -0.5})) == (0, pytest.approx(-0.8))


@pytest.mark.parametrize("shift, steps", [({0: 0.3}, {0: 0.1, 3: 0.2}), ({0: float("nan")}, {0: 0.1})])
def test_a_code_shift_with_a_missing_or_garbled_part_fails(shift, steps):
    with pytest.raises(ValueError):
        comparator.code_shift(shift, steps)


def reference_file(tmp_path, levels, response):
    path = tmp_path / "reference.json"
    path.write_text(json.dumps({"levels_v": levels, "response_v": response}))
    return path


def test_the_reference_loads_at_the_slopes_file_levels(tmp_path):
    path = reference_file(tmp_path, {"0": [0.04, 0.03], "3": [0.05, 0.02]}, {"0": 0.0004, "3": -0.0001})
    assert comparator.load_reference(path, {0: (0.04, 0.03), 3: (0.05, 0.02)}) == {0: 0.0004, 3: -0.0001}


@pytest.mark.parametrize("levels, response", [({"0": [0.04, 0.031]}, {"0": 0.0004}),
                                              ({"0": [0.04, 0.03]}, {"3": 0.0004}),
                                              ({"0": [0.04, 0.03]}, {"0": "low"})])
def test_a_stale_or_garbled_reference_fails(tmp_path, levels, response):
    with pytest.raises(ValueError):
        comparator.load_reference(reference_file(tmp_path, levels, response), {0: (0.04, 0.03)})
    with pytest.raises(ValueError):
        comparator.load_reference(tmp_path / "absent.json", {0: (0.04, 0.03)})
