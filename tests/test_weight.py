import pytest

from linkmodel import spectrum
from omera import weight

STEP = weight.FORCE_STEP


def shifts(ratios=None, per_unit=1.4e-3, offset=-3e-5):
    """The copy deck's printed shifts for copy units whose N / D are the unit counts times `ratios`."""
    ratios = ratios or {}
    values = {}
    for rate, (count_n, count_d) in spectrum.UNITS.items():
        slopes = {1: -count_n * ratios.get(rate, 1.0) * per_unit / STEP, 2: count_d * per_unit / STEP}
        for stage, slope in slopes.items():
            values[f"copy{stage}_r{rate}_plus"] = offset + slope * STEP
            values[f"copy{stage}_r{rate}_minus"] = offset - slope * STEP
    return values


def gains(gain_ratio=3.0, squarer=1.0):
    result = {key: [] for key in ("k1", "k2", "g1", "g2")}
    for count_n, count_d in spectrum.UNITS.values():
        result["k1"].append(2.0 * count_n * squarer)
        result["k2"].append(2.0 * count_d)
        result["g1"].append(0.8 * gain_ratio)
        result["g2"].append(0.8)
    return result


def test_copy_ratios_read_the_unit_counts():
    ratios = weight.copy_ratios(shifts(), spectrum.UNITS)
    assert [round(ratios[rate], 6) for rate in range(4)] == [0.8125, 0.583333, 0.4375, 0.291667]


def test_planted_unit_count_is_caught():
    # 23 units in place of 13 at 2 Gb/s, as the weight fault plants them
    rows = weight.drawn(weight.copy_ratios(shifts({0: 23 / 13}), spectrum.UNITS), gains())
    assert weight.worst(rows) == (0, pytest.approx(76.92, abs=0.01))


def test_a_dead_or_swapped_path_fails():
    values = shifts()
    values["copy2_r1_plus"], values["copy2_r1_minus"] = values["copy2_r1_minus"], values["copy2_r1_plus"]
    with pytest.raises(ValueError, match="same sign"):
        weight.copy_ratios(values, spectrum.UNITS)
    values = shifts()
    values["copy2_r2_plus"] = values["copy2_r2_minus"]
    with pytest.raises(ValueError, match="move nothing"):
        weight.copy_ratios(values, spectrum.UNITS)


def test_a_doubled_step_halves_the_slopes_alike():
    values = shifts({3: 1.1})
    ratios = weight.copy_ratios(values, spectrum.UNITS, step=2 * STEP)
    assert ratios[3] == pytest.approx(1.1 * 7 / 24)


@pytest.mark.parametrize("name", ["copy1_r0_plus", "copy2_r3_minus"])
def test_missing_or_garbled_shift_fails(name):
    values = shifts()
    del values[name]
    with pytest.raises(ValueError, match="no copy shifts"):
        weight.copy_ratios(values, spectrum.UNITS)
    values = shifts()
    values[name] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        weight.copy_ratios(values, spectrum.UNITS)
    with pytest.raises(ValueError):
        weight.copy_ratios(dict(shifts(), **{name: "lots"}), spectrum.UNITS)


def test_deck_prints_every_name_it_is_read_by(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = weight.copy_deck(1.8, 16, (0, 3))
    for name in weight.copy_names((0, 3)):
        assert f'echo "{name} = $&shift"' in deck
    assert "copy1_r1_plus" not in deck
    assert deck.count("alter rforce_gs1 = 1e-3") == 2
    assert "let high = $rest + 2.500000e-04" in deck and "let low = $rest + 2.500000e-04" in deck


def test_copies_and_squarers_are_set_apart():
    ratios = weight.copy_ratios(shifts(), spectrum.UNITS)
    rows = weight.drawn(ratios, gains(gain_ratio=3.03, squarer=1.04))
    assert rows[1]["error_pct"] == pytest.approx(0, abs=1e-9)
    assert rows[1]["squared_ratio"] / rows[1]["design_ratio"] == pytest.approx(1.04)
    assert rows[1]["c"] / rows[1]["design_c"] == pytest.approx(1.04 * 1.0201)
    assert rows[0]["design_c"] == pytest.approx(7.3125)


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_worst_of_either_sign(first, second):
    ratios = weight.copy_ratios(shifts({1: first, 2: second}), spectrum.UNITS)
    rate, error = weight.worst(weight.drawn(ratios, gains()))
    expected = 1 if abs(first - 1) > abs(second - 1) else 2
    assert rate == expected and error == pytest.approx(100 * ({1: first, 2: second}[expected] - 1))


def test_subset_of_rates_follows_its_order():
    full = gains()
    part = {key: [values[2]] for key, values in full.items()}
    rows = weight.drawn({2: 1.1 * 7 / 16}, part, rate_codes=(2,))
    assert list(rows) == [2] and rows[2]["error_pct"] == pytest.approx(10)


@pytest.mark.parametrize("change", [
    lambda table: table.pop("k2"),
    lambda table: table["k1"].pop(),
    lambda table: table["g2"].__setitem__(1, 0.0),
    lambda table: table["k1"].__setitem__(0, float("nan")),
    lambda table: table["g1"].__setitem__(2, "lots"),
    lambda table: table["k2"].__setitem__(3, -1.0),
])
def test_missing_or_garbled_gains_fail(change):
    table = gains()
    change(table)
    with pytest.raises(ValueError):
        weight.drawn(weight.copy_ratios(shifts(), spectrum.UNITS), table)


def test_unknown_rate_missing_ratio_and_empty_fail():
    ratios = weight.copy_ratios(shifts(), spectrum.UNITS)
    with pytest.raises(ValueError, match="rate code 7"):
        weight.drawn(ratios, gains(), rate_codes=(7,))
    with pytest.raises(ValueError, match="no copy ratio"):
        weight.drawn({0: 0.8125}, gains())
    with pytest.raises(ValueError):
        weight.drawn(ratios, gains(), rate_codes=())
    with pytest.raises(ValueError):
        weight.copy_ratios(shifts(), ())
    with pytest.raises(ValueError):
        weight.worst({})
