import pytest

from linkmodel import spectrum
from omera import weight


def gains(ratios=None, gain_ratio=3.0):
    """Detector gains whose k1 / k2 are the unit counts times `ratios` (1 where not given)."""
    ratios = ratios or {}
    result = {key: [] for key in ("k1", "k2", "g1", "g2")}
    for rate, (count_n, count_d) in spectrum.UNITS.items():
        result["k1"].append(2.0 * count_n * ratios.get(rate, 1.0))
        result["k2"].append(2.0 * count_d)
        result["g1"].append(0.8 * gain_ratio)
        result["g2"].append(0.8)
    return result


def test_design_reads_back():
    rows = weight.drawn(gains())
    assert [round(rows[rate]["ratio"], 6) for rate in range(4)] == [0.8125, 0.583333, 0.4375, 0.291667]
    assert rows[0]["c"] == pytest.approx(7.3125)
    assert rows[3]["design_c"] == pytest.approx(2.625)
    assert weight.worst(rows)[1] == pytest.approx(0, abs=1e-9)


def test_planted_unit_count_is_caught():
    # 23 units in place of 13 at 2 Gb/s, as the weight fault plants them
    rows = weight.drawn(gains({0: 23 / 13}))
    assert weight.worst(rows) == (0, pytest.approx(76.92, abs=0.01))


def test_swapped_squarers_read_low():
    inverted = gains()
    inverted["k1"], inverted["k2"] = inverted["k2"], inverted["k1"]
    rate, error = weight.worst(weight.drawn(inverted))
    assert rate == 3 and error == pytest.approx(100 * (24 / 7 / (7 / 24) - 1))


def test_filter_gains_move_c_and_not_the_ratio():
    rows = weight.drawn(gains(gain_ratio=3.03))
    assert rows[1]["c"] / rows[1]["design_c"] == pytest.approx(1.0201)
    assert rows[1]["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_worst_of_either_sign(first, second):
    rate, error = weight.worst(weight.drawn(gains({1: first, 2: second})))
    expected = 1 if abs(first - 1) > abs(second - 1) else 2
    assert rate == expected and error == pytest.approx(100 * ({1: first, 2: second}[expected] - 1))


def test_subset_of_rates_follows_its_order():
    full = gains({2: 1.1})
    part = {key: [values[2]] for key, values in full.items()}
    rows = weight.drawn(part, rate_codes=(2,))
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
        weight.drawn(table)


def test_unknown_rate_and_empty_fail():
    with pytest.raises(ValueError, match="rate code 7"):
        weight.drawn(gains(), rate_codes=(7,))
    with pytest.raises(ValueError):
        weight.drawn(gains(), rate_codes=())
    with pytest.raises(ValueError):
        weight.worst({})
