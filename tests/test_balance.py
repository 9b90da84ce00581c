import numpy as np
import pytest

from linkmodel import balance, spectrum

UI = 500e-12
FREQUENCY = 10e6 * np.arange(1, 1001)


def ctle_family(count=32, pole=4e9):
    """A first-order shelf per code, its zero falling with the code as a switched capacitor moves it."""
    return [(1 + 1j * FREQUENCY / (pole / (1 + 0.6 * code))) / (1 + 1j * FREQUENCY / pole) for code in range(count)]


def test_flat_transfers_give_the_full_eye():
    heights = balance.eye_heights(FREQUENCY, [np.ones(FREQUENCY.size), np.full(FREQUENCY.size, 0.5)], UI)
    assert heights == pytest.approx([1.6, 0.8], rel=1e-2)


@pytest.mark.parametrize("heights, code", [([0.1, 0.3, 0.2], 1), ([0.2, 0.3, 0.1], 1), ([0.3, 0.2, 0.1], 0),
                                           ([0.1, 0.2, 0.3], 2), ([0.2, 0.2, 0.1], 0)])
def test_eye_optimal_code(heights, code):
    assert balance.eye_optimal_code(heights) == code


@pytest.mark.parametrize("heights, count", [([1, 2, 3, 2, 1], 0), ([1, 2, 1, 3, 2], 1), ([2, 3, 1, 2, 1], 1),
                                            ([5, 4, 3, 2, 1], 0), ([1, 3, 2, 3.5, 2, 2.5, 1], 2),
                                            ([1, 2.5, 2, 3.5, 2, 3, 1], 2)])
def test_wrong_way_steps(heights, count):
    assert balance.wrong_way_steps(heights) == count


@pytest.mark.parametrize("heights, size", [([1, 2, 4, 3, 2], 0.0), ([1, 2, 1.5, 4, 2], 0.125), ([2, 4, 1.5, 2, 1], 0.125),
                                           ([4, 3, 3.2, 1], 0.05)])
def test_wrong_way_size(heights, size):
    assert balance.wrong_way_size(heights) == pytest.approx(size)


@pytest.mark.parametrize("metric, code, rail", [([3, 2, 0.2, -1], 2, False), ([3, 2, 1, -0.5, -2], 3, False),
                                                ([-1, -2, -3], 0, False), ([3, 2, 1, 0.5], 3, True),
                                                ([0.5, 1, -1, 2, -2], 2, False)])
def test_balance_code(metric, code, rail):
    assert balance.balance_code(metric) == (code, rail)


def test_flat_channel_balances_where_the_weight_says():
    family = ctle_family()
    for target in (6, 20):
        c = spectrum.balancing_weight(FREQUENCY, family[target], 2e9, 50e6, 640e6)
        detector = spectrum.Detector(f1=50e6, f2=640e6, highpass=2.1e6, weight=c / 9, g1=3.0)
        code, rail = balance.balance_code(balance.balance_metric(FREQUENCY, family, UI, detector))
        assert (code, rail) == (target, False)


def test_lossy_channel_balances_higher():
    family = ctle_family()
    c = spectrum.balancing_weight(FREQUENCY, family[8], 2e9, 50e6, 640e6)
    detector = spectrum.Detector(f1=50e6, f2=640e6, highpass=2.1e6, weight=c / 9, g1=3.0)
    loss = 1 / (1 + 1j * FREQUENCY / 400e6)
    code, rail = balance.balance_code(balance.balance_metric(FREQUENCY, [loss * h for h in family], UI, detector))
    assert code > 10 and not rail
    much = loss / (1 + 1j * FREQUENCY / 100e6)
    assert balance.balance_code(balance.balance_metric(FREQUENCY, [much * h for h in family], UI, detector))[1]


def test_eye_optimum_follows_the_channel():
    family = ctle_family()
    loss = 1 / (1 + 1j * FREQUENCY / 800e6) ** 2
    heights = balance.eye_heights(FREQUENCY, [loss * h for h in family[::4]], UI)
    assert balance.wrong_way_steps(heights) == 0
    assert 0 < balance.eye_optimal_code(heights) < len(heights) - 1


def test_map_prints_a_row_per_case():
    family = ctle_family(8)
    lines = []
    detector = spectrum.designed(0)
    results = balance.balance_map({(0, "ch4db"): (FREQUENCY, family)}, {0: detector}, out=lines.append)
    assert len(lines) == 2 and "ch4db" in lines[1]
    assert set(results) == {(0, "ch4db")}


@pytest.mark.parametrize("transfers", [[np.ones(FREQUENCY.size - 1)], [np.where(FREQUENCY > 1e9, np.nan, 1)], []])
def test_garbled_transfers_fail(transfers):
    with pytest.raises(ValueError):
        balance.eye_heights(FREQUENCY, transfers, UI)
    with pytest.raises(ValueError):
        balance.balance_metric(FREQUENCY, transfers, UI, spectrum.designed(0))


@pytest.mark.parametrize("values", [[1.0], [[1, 2], [3, 4]], [1, np.nan, 2], "abc"])
def test_garbled_sequences_fail(values):
    for function in (balance.wrong_way_steps, balance.wrong_way_size, balance.eye_optimal_code, balance.balance_code):
        with pytest.raises(ValueError):
            function(values)
