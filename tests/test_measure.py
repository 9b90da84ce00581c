from pathlib import Path

import numpy as np
import pytest

from omera import measure
from omera.measure import compare_bits, count_decisions, energy_per_bit, eye
from omera.prbs import prbs7
from omera.spice import read_wrdata

CASES = Path(__file__).parent / "cases"
UI = 500e-12
NS = 1e-9
MA = 1e-3


def nrz(levels, shifts, edge, extra=200, seed=1):
    """Piecewise-linear NRZ on an uneven grid, bit k on [k, k + 1) UI.

    Boundary k moves by shifts[k - 1] UI. An edge that changes sign passes 0 V exactly at its
    boundary, so the crossings are known by hand.
    """
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        previous, level = levels[k - 1], levels[k]
        if previous == level:
            continue
        boundary = (k + shifts[k - 1]) * UI
        points.append((boundary - edge / 2, previous))
        if (previous > 0) != (level > 0):
            points.append((boundary, 0.0))
        points.append((boundary + edge / 2, level))
    points.append((len(levels) * UI, levels[-1]))

    corner_time, corner_value = np.array(points).T
    rng = np.random.default_rng(seed)
    time = np.union1d(corner_time, rng.uniform(corner_time[0], corner_time[-1], extra))
    return time, np.interp(time, corner_time, corner_value)


def flipped(bits, positions):
    bits = bits.copy()
    bits[list(positions)] ^= 1
    return bits


# Bit comparison

@pytest.mark.parametrize("offset", [0, 17, 40])
@pytest.mark.parametrize("positions", [[], [0], [299], [0, 1], [5, 250], list(range(3, 300, 7))])
def test_injected_errors_are_counted_exactly(offset, positions):
    sent = prbs7(600)
    received = flipped(sent[offset:offset + 300], positions)
    assert compare_bits(received, sent, 40) == (len(positions), 300, offset)


@pytest.mark.parametrize("early, late, expected", [([10, 50, 100], [300], 132), ([60], [270, 310, 380], 5)])
def test_best_of_two_partial_matches_wins_in_either_order(early, late, expected):
    # PRBS7 repeats every 127 bits, so offsets 5 and 132 both line up with the received bits.
    sent = prbs7(4 * 127)
    received = sent[5:5 + 254].copy()
    sent = flipped(sent, early + late)
    assert compare_bits(received, sent, 200) == (1, 254, expected)


def test_tie_goes_to_earliest_offset():
    sent = prbs7(4 * 127)
    assert compare_bits(sent[5:5 + 254], sent, 200).offset == 5


def test_quarter_of_bits_wrong_is_the_limit():
    sent = prbs7(300)
    received = sent[7:7 + 256]
    assert compare_bits(flipped(received, range(0, 256, 4)), sent, 10) == (64, 256, 7)
    with pytest.raises(ValueError, match="no alignment"):
        compare_bits(flipped(received, list(range(0, 256, 4)) + [1]), sent, 10)


def test_inverted_stream_does_not_align():
    sent = prbs7(300)
    with pytest.raises(ValueError, match="no alignment"):
        compare_bits(1 - sent[3:259], sent, 10)


@pytest.mark.parametrize("received, sent, max_latency", [
    ([], prbs7(50), 0),
    (None, prbs7(50), 0),
    ([0, 1, 2, 1], prbs7(50), 0),
    ([0, 1, 0.5, 1], prbs7(50), 0),
    ([0, 1, np.nan, 1], prbs7(50), 0),
    ([[0, 1], [1, 0]], prbs7(50), 0),
    (["0", "1"], prbs7(50), 0),
    (prbs7(40), prbs7(49), 10),
    (prbs7(40), prbs7(50), -1),
    (prbs7(40), prbs7(50), 2.5),
    (prbs7(40), None, 0),
])
def test_bad_bit_streams_are_refused(received, sent, max_latency):
    with pytest.raises(ValueError):
        compare_bits(received, sent, max_latency)


# Eye

ISI_BITS = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0]
ISI_LEVELS = [0.4, 0.3, -0.4, -0.35, 0.4, -0.4, 0.4, 0.4, 0.4, -0.4, 0.4, -0.4]
ISI_SHIFTS = [0, 0.1, 0, 0, 0, -0.05, 0, 0, 0, 0, 0.03]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("phase", [0.3, 0.5, 0.75])
def test_eye_of_known_isi_and_edge_spread(reverse, phase):
    # Lowest one 0.3 V, highest zero -0.35 V, edges from -0.05 to +0.1 UI
    step = -1 if reverse else 1
    time, diff = nrz(ISI_LEVELS[::step], ISI_SHIFTS[::step], 0.2 * UI)
    height, width = eye(time, diff, UI, phase * UI, ISI_BITS[::step])
    assert height == pytest.approx(0.65, abs=1e-12)
    assert width == pytest.approx(0.85, abs=1e-9)


def test_eye_ignores_crossings_outside_the_analysed_bits():
    levels = [-0.4] + ISI_LEVELS + [0.4]
    shifts = [0.3] + ISI_SHIFTS + [-0.3]
    time, diff = nrz(levels, shifts, 0.2 * UI)
    height, width = eye(time, diff, UI, 1.5 * UI, ISI_BITS)
    assert height == pytest.approx(0.65, abs=1e-12)
    assert width == pytest.approx(0.85, abs=1e-9)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_offset_splits_rising_and_falling_crossings(offset):
    # 0.4 Vppd with 0.4 UI edges: 50 mV of offset moves rising and falling crossings 0.05 UI apart each way
    bits = prbs7(40)
    time, diff = nrz(0.4 * bits - 0.2, [0] * 39, 0.4 * UI)
    height, width = eye(time, diff + offset, UI, 0.5 * UI, bits)
    assert height == pytest.approx(0.4, abs=1e-12)
    assert width == pytest.approx(0.9, abs=1e-9)


def test_eye_interpolates_samples_on_an_edge():
    # 0.8 UI edges sampled 0.2 UI after the boundary read half the level after a transition
    bits = [0, 1, 1, 0, 0, 1, 0, 1, 0]
    levels = [0.3 if bit else -0.3 for bit in bits]
    time, diff = nrz(levels, [0] * 8, 0.8 * UI, extra=3)
    height, width = eye(time, diff, UI, 0.2 * UI, bits)
    assert height == pytest.approx(0.3, abs=1e-12)
    assert width == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("changes, expected_height", [({1: -0.1}, 0.25), ({1: -0.1, 3: 0.2}, -0.3)])
def test_closed_eye(changes, expected_height):
    levels = list(ISI_LEVELS)
    for index, level in changes.items():
        levels[index] = level
    time, diff = nrz(levels, ISI_SHIFTS, 0.2 * UI)
    height, width = eye(time, diff, UI, 0.5 * UI, ISI_BITS)
    assert height == pytest.approx(expected_height, abs=1e-12)
    assert width == 0.0


ISI_TIME, ISI_DIFF = nrz(ISI_LEVELS, ISI_SHIFTS, 0.2 * UI)


@pytest.mark.parametrize("change", [
    dict(time=None),
    dict(diff=[]),
    dict(diff=ISI_DIFF[:-1]),
    dict(diff=np.where(np.arange(ISI_DIFF.size) == 40, np.nan, ISI_DIFF)),
    dict(time=ISI_TIME[::-1]),
    dict(time=np.where(np.arange(ISI_TIME.size) == 40, ISI_TIME[39], ISI_TIME)),
    dict(ui=0.0),
    dict(ui="fast"),
    dict(first_sample=np.nan),
    dict(first_sample=-0.1 * UI),
    dict(bits=ISI_BITS + [1]),
    dict(bits=[1] * 12),
    dict(bits=[2] + ISI_BITS[1:]),
    dict(bits=[]),
])
def test_bad_eye_inputs_are_refused(change):
    good = dict(time=ISI_TIME, diff=ISI_DIFF, ui=UI, first_sample=0.5 * UI, bits=ISI_BITS)
    with pytest.raises(ValueError):
        eye(**{**good, **change})


# Energy per bit

def test_energy_of_a_constant_current():
    time = np.sort(np.random.default_rng(2).uniform(0, 10 * NS, 50))
    current = np.full(time.size, -2 * MA)
    assert energy_per_bit(time, current, 1.8, 1 * NS, 9 * NS, 2e9) == pytest.approx(1.8e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop, expected", [(1 * NS, 9 * NS, 3.6e-12), (3.5 * NS, 5.5 * NS, 2.7e-12)])
def test_energy_of_a_square_wave(start, stop, expected):
    # 1 mA on the first half of each 4 ns period and 3 mA on the second, with 100 ps edges
    corners = [(0.0, -1 * MA)]
    for half in range(1, 5):
        level = -3 * MA if half % 2 else -1 * MA
        corners += [(2 * half * NS - 50e-12, corners[-1][1]), (2 * half * NS + 50e-12, level)]
    corners.append((10 * NS, corners[-1][1]))
    corner_time, corner_current = np.array(corners).T
    time = np.union1d(corner_time, np.random.default_rng(3).uniform(0, 10 * NS, 40))
    current = np.interp(time, corner_time, corner_current)
    assert energy_per_bit(time, current, 1.8, start, stop, 1e9) == pytest.approx(expected, rel=1e-9)


def test_energy_interpolates_the_window_ends():
    # A current ramp of 1 mA/ns averages 4.6 mA over 1.3 to 7.9 ns
    time = np.arange(11) * NS
    current = -time / NS * MA
    assert energy_per_bit(time, current, 1.8, 1.3 * NS, 7.9 * NS, 2e9) == pytest.approx(4.14e-12, rel=1e-9)


def test_energy_from_a_wrdata_file():
    time, (current,) = read_wrdata(CASES / "supply_current.txt", 1)
    assert energy_per_bit(time, current, 1.8, 0.5 * NS, 4.5 * NS, 2e9) == pytest.approx(1.8e-12, rel=1e-9)


def test_absorbed_power_is_refused():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(time, np.full(11, 2 * MA), 1.8, 1 * NS, 9 * NS, 2e9)


@pytest.mark.parametrize("change", [
    dict(start=-1 * NS), dict(stop=11 * NS), dict(start=5 * NS, stop=5 * NS), dict(start=6 * NS, stop=4 * NS),
    dict(supply_current=None), dict(supply_current=[]), dict(supply_current=np.full(10, -MA)),
    dict(supply_current=[-MA] * 5 + [np.nan] + [-MA] * 5), dict(supply_current=["-1m"] * 11),
    dict(time=np.linspace(10 * NS, 0, 11)), dict(vdd=0.0), dict(vdd=-1.8), dict(bit_rate=0.0),
    dict(start=np.inf),
])
def test_bad_energy_inputs_are_refused(change):
    good = dict(time=np.linspace(0, 10 * NS, 11), supply_current=np.full(11, -MA), vdd=1.8,
                start=1 * NS, stop=9 * NS, bit_rate=2e9)
    with pytest.raises(ValueError):
        energy_per_bit(**{**good, **change})


# Comparator decisions

PERIOD = 4 * NS


def comparator(levels):
    """Output that settles to levels[k] 0.2 ns after edge k and holds it until after edge k + 1."""
    corners = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        settle = k * PERIOD + 0.2 * NS
        corners += [(settle - 25e-12, corners[-1][1]), (settle + 25e-12, level)]
    corners.append(((len(levels) + 1) * PERIOD, corners[-1][1]))
    time, out = np.array(corners).T
    return time, out, PERIOD * np.arange(1, len(levels) + 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_decisions_are_read_before_the_edge(reverse):
    # The first and last decisions differ, so reading after the edge would count 8 or 6 ones
    decisions = [0, 1, 1, 0, 1, 1, 1, 0, 1, 1]
    decisions = decisions[::-1] if reverse else decisions
    time, out, edges = comparator([1.8 * decision for decision in decisions])
    assert count_decisions(time, out, edges, 1.8) == (7, 3)


def test_decisions_at_a_given_lead():
    # Output only valid in the last 0.3 ns before each edge, at mid-rail elsewhere
    decisions = [1, 0, 0, 1, 0]
    corners = [(0.0, 0.9)]
    for k, decision in enumerate(decisions, start=1):
        edge = k * PERIOD
        corners += [(edge - 0.35 * NS, 0.9), (edge - 0.3 * NS, 1.8 * decision),
                    (edge, 1.8 * decision), (edge + 0.05 * NS, 0.9)]
    time, out = np.array(corners).T
    edges = PERIOD * np.arange(1, 6)
    assert count_decisions(time, out, edges, 1.8, lead=0.1 * NS) == (2, 3)
    with pytest.raises(ValueError, match="undecided"):
        count_decisions(time, out, edges, 1.8)


@pytest.mark.parametrize("fraction, expected", [(0.15, (2, 2)), (0.85, (3, 1)), (0.25, None), (0.5, None),
                                                (0.75, None)])
def test_levels_between_the_rails(fraction, expected):
    vdd = 1.71
    time, out, edges = comparator([vdd, vdd, fraction * vdd, 0.0])
    if expected is None:
        with pytest.raises(ValueError, match="undecided"):
            count_decisions(time, out, edges, vdd)
    else:
        assert count_decisions(time, out, edges, vdd) == expected


@pytest.mark.parametrize("change", [
    dict(edges=[]), dict(edges=None), dict(edges=[4 * NS, np.nan]), dict(edges=[8 * NS, 4 * NS]),
    dict(edges=[4 * NS, 4 * NS]), dict(edges=[0.2 * NS]), dict(edges=[30 * NS]), dict(lead=0.0),
    dict(lead=-0.5 * NS), dict(vdd=0.0), dict(out=[1.8] * 3), dict(out=None),
])
def test_bad_decision_inputs_are_refused(change):
    time, out, edges = comparator([1.8, 0.0, 1.8])
    good = dict(time=time, out=out, edges=edges, vdd=1.8)
    with pytest.raises(ValueError):
        count_decisions(**{**good, **change})


# ---- crossings, capture windows and word order ----

def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(time, values, 0.5), [0.25, 1.75, 2.25, 3.75])
    assert np.allclose(measure.crossings(time, values, 0.5, rising=True), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, values, 0.5, rising=False), [1.75, 3.75])
    assert np.allclose(measure.crossings(time, values, 1.5, rising=True), [0.75, 2.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([1.0, 0.0, 2.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_window_margins_pick_the_least_in_either_order(reverse):
    edges = [10.0, 20.0, 30.0]
    transitions = [7.0, 14.0, 26.0]
    if reverse:
        edges, transitions = edges[::-1], transitions[::-1]
    setup, hold = measure.window_margins(edges, transitions)
    assert setup == pytest.approx(3.0)
    assert hold == pytest.approx(4.0)


def test_window_margins_need_both_sides():
    with pytest.raises(ValueError):
        measure.window_margins([10.0], [12.0])
    with pytest.raises(ValueError):
        measure.window_margins([], [12.0])


def test_interleave_puts_the_even_bit_first():
    stream = measure.interleave([[1, 0, 0, 0], [1, 1, 0, 1]], [[0, 1, 1, 0], [0, 0, 1, 1]])
    assert list(stream) == [1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1]
    with pytest.raises(ValueError):
        measure.interleave([[1, 0]], [[1, 0, 1, 0]])
    with pytest.raises(ValueError):
        measure.interleave([[1, 2]], [[1, 0]])


def test_word_order_errors():
    sent = prbs7(80)
    assert measure.word_order_errors(sent[4:36], sent) == 0

    swapped = sent[4:36].copy()
    swapped[[6, 7]] = swapped[[7, 6]]
    expected = int(swapped[6] != swapped[7]) * 2
    assert measure.word_order_errors(swapped, sent) == expected

    # an odd offset is a word-order fault, never searched away
    assert measure.word_order_errors(sent[5:37], sent) > 4
    with pytest.raises(ValueError):
        measure.word_order_errors(sent, sent[:10])
