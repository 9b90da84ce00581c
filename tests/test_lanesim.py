import numpy as np
import pytest

from omera import lanesim, measure
from omera.lanedeck import LANE_PORTS, ROOT, static_pins
from omera.lanesim import EyeParts, SegmentResult
from omera.prbs import prbs7
from omera.tx import nrz_points

UI = 500e-12
VDD = 1.8


def flipped(bits, positions):
    bits = bits.copy()
    bits[list(positions)] ^= 1
    return bits


def triangle_nrz(bits, first, shift=0.0, amplitude=0.2):
    """Straight lines between bit centres (first + k UI), so 0 V crossings sit midway plus `shift` UI."""
    levels = amplitude * (2.0 * np.asarray(bits) - 1.0)
    centres = first + UI * np.arange(levels.size)
    time = np.sort(np.concatenate([centres, centres[:-1] + UI * (0.5 + shift)]))
    values = np.interp(time, centres, levels)
    crossing = centres[:-1] + UI * (0.5 + shift)
    changes = levels[:-1] != levels[1:]
    values[np.isin(time, crossing[changes])] = 0.0
    keep = np.isin(time, centres) | np.isin(time, crossing[changes])
    return time[keep], values[keep]


# Plan

def test_plan_follows_the_stream_across_segments():
    segments = lanesim.plan(4, 100, 64)
    stream = prbs7(600)
    assert [segment.first for segment in segments] == [0, 64, 128, 192]
    for segment in segments:
        assert segment.sent.size == 100
        assert np.array_equal(segment.sent, stream[segment.first:segment.first + 100])


def test_one_segment_is_the_plain_run():
    (segment,) = lanesim.plan(1, 323, 64)
    assert np.array_equal(segment.sent, prbs7(323))


@pytest.mark.parametrize("args", [(0, 100, 64), (4, 0, 64), (4, 100, -1), (4, 100.5, 64), ("4", 100, 64)])
def test_plan_refuses_a_bad_size(args):
    with pytest.raises(ValueError, match="positive integer"):
        lanesim.plan(*args)


# Idle start

def test_idle_start_holds_zero_until_the_first_edge():
    points = nrz_points(np.array([1, 1, 0]), UI, 40e-12, delay=1e-9)
    expected = [(0.0, 0.0), (0.98e-9, 0.0), (1.02e-9, 1.0), (1.98e-9, 1.0), (2.02e-9, -1.0), (2.5e-9, -1.0)]
    assert np.array(lanesim.idle_start(points, 1e-9, 40e-12)) == pytest.approx(np.array(expected), abs=1e-15)


def test_idle_start_holds_the_given_level():
    points = nrz_points(np.array([0, 1]), UI, 40e-12, delay=1e-9)
    start = lanesim.idle_start(points, 1e-9, 40e-12, level=0.25)[:3]
    assert np.array(start) == pytest.approx(np.array([(0.0, 0.25), (0.98e-9, 0.25), (1.02e-9, -1.0)]), abs=1e-15)


def test_prbs7_mean_symbol():
    assert lanesim.mean_symbol() == pytest.approx(1 / 127)


def test_idle_start_needs_room_for_the_edge():
    points = nrz_points(np.array([0, 1]), UI, 40e-12)
    with pytest.raises(ValueError, match="no room"):
        lanesim.idle_start(points, 10e-12, 40e-12)


# Reading words

def demux_outputs(bits, edges, time, glitch=None):
    """Eight outputs that change 1 ns after each edge to the next word of `bits`."""
    words = bits.reshape(-1, 8)
    outputs = np.zeros((8, time.size))
    for index, edge in enumerate(edges):
        outputs[:, time >= edge - 3e-9] = VDD * words[index][:, None]
    if glitch:
        outputs[glitch[0], np.argmin(np.abs(time - edges[glitch[1]]))] = 0.5 * VDD
    return outputs


def test_words_are_read_at_the_rising_edges_after_the_start():
    time = np.linspace(0, 40e-9, 8001)
    clock = VDD * (np.mod(time, 4e-9) < 2e-9)
    edges = np.arange(4e-9, 40e-9, 4e-9)
    bits = prbs7(8 * edges.size)
    received, read_at = lanesim.read_words(time, clock, demux_outputs(bits, edges, time), VDD, 10e-9, 5)
    assert np.allclose(read_at, edges[2:7], atol=6e-12)
    assert np.array_equal(received, bits[16:56])


def test_a_garbled_output_fails():
    time = np.linspace(0, 40e-9, 8001)
    clock = VDD * (np.mod(time, 4e-9) < 2e-9)
    edges = np.arange(4e-9, 40e-9, 4e-9)
    outputs = demux_outputs(prbs7(8 * edges.size), edges, time, glitch=(3, 4))
    with pytest.raises(ValueError, match="undecided output reading"):
        lanesim.read_words(time, clock, outputs, VDD, 10e-9, 5)


def test_too_few_edges_fail():
    time = np.linspace(0, 40e-9, 8001)
    clock = VDD * (np.mod(time, 4e-9) < 2e-9)
    outputs = np.zeros((8, time.size))
    with pytest.raises(ValueError, match="only 7 clock edges"):
        lanesim.read_words(time, clock, outputs, VDD, 10e-9, 8)


# Comparison over segments

@pytest.mark.parametrize("latency", [0, 23, 41, 60])
@pytest.mark.parametrize("errors", [[], [[0]], [[], [], [], [63]], [[5, 6], [], [0, 63], [31]],
                                    [[], [10], [], []]])
def test_injected_errors_are_counted_exactly_across_segments(latency, errors):
    segments = lanesim.plan(4, 130, 64)
    results = []
    for segment, positions in zip(segments, errors + [[]] * (4 - len(errors))):
        received = flipped(segment.sent[latency:latency + 64], positions)
        results.append(lanesim.compare(segment, received))
    assert [result.first for result in results] == [latency + 64 * k for k in range(4)]
    total = sum(len(positions) for positions in errors)
    assert lanesim.combine(segments, results) == (total, 256, 256)


def test_combine_counts_each_stream_position_once():
    segments = lanesim.plan(2, 130, 32)
    results = [lanesim.compare(segment, segment.sent[10:74]) for segment in segments]
    assert lanesim.combine(segments, results) == (0, 96, 128)


@pytest.mark.parametrize("kept", [[0, 1, 3], [1, 2, 3], []])
def test_a_missing_segment_fails(kept):
    segments = lanesim.plan(4, 130, 64)
    results = [SegmentResult(index, 0, 64, 64 * index) for index in kept]
    with pytest.raises(ValueError, match="missing"):
        lanesim.combine(segments, results)


def test_a_repeated_segment_fails():
    segments = lanesim.plan(2, 130, 64)
    results = [SegmentResult(0, 0, 64, 0), SegmentResult(0, 0, 64, 0)]
    with pytest.raises(ValueError, match="segments"):
        lanesim.combine(segments, results)


def test_too_few_bits_sent_fail():
    (segment,) = lanesim.plan(1, 50, 64)
    with pytest.raises(ValueError, match="only 50 sent"):
        lanesim.compare(segment, segment.sent[:40].tolist() + [0] * 24)


def test_garbled_bits_fail():
    (segment,) = lanesim.plan(1, 130, 64)
    with pytest.raises(ValueError, match="no alignment"):
        lanesim.compare(segment, 1 - segment.sent[5:69])


# Eye over segments

def test_one_segment_eye_matches_measure():
    bits = prbs7(80)
    time, diff = triangle_nrz(bits, 1e-9, shift=0.1)
    parts = lanesim.eye_parts(time, diff, UI, 1e-9, bits)
    assert parts == pytest.approx(EyeParts(0.2, -0.2, 0.6, 0.6))
    assert lanesim.combined_eye([parts]) == pytest.approx(measure.eye(time, diff, UI, 1e-9, bits))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_the_worst_of_each_side_is_taken_over_segments(order):
    # segment A has the lowest one, segment B the highest zero; neither alone shows the combined eye
    parts = [EyeParts(0.10, -0.20, 0.40, 0.55), EyeParts(0.30, -0.05, 0.45, 0.70)]
    eye = lanesim.combined_eye([parts[index] for index in order])
    assert eye.height == pytest.approx(0.15)
    assert eye.width == pytest.approx(0.70)


def test_segments_with_shifted_crossings_narrow_the_eye():
    bits = prbs7(80)
    early = lanesim.eye_parts(*triangle_nrz(bits, 1e-9, shift=-0.1), UI, 1e-9, bits)
    late = lanesim.eye_parts(*triangle_nrz(bits, 1e-9, shift=0.15), UI, 1e-9, bits)
    assert lanesim.combined_eye([early]).width == pytest.approx(1.0)
    assert lanesim.combined_eye([late, early]) == pytest.approx((0.4, 0.75))


def test_a_sample_on_the_wrong_side_shuts_the_eye():
    parts = [EyeParts(0.10, -0.20, 0.40, 0.55), EyeParts(0.30, 0.02, 0.45, 0.70)]
    assert lanesim.combined_eye(parts) == pytest.approx((0.08, 0.0))


def test_no_segment_eye_fails():
    with pytest.raises(ValueError, match="no segment eye"):
        lanesim.combined_eye([])


def test_a_flat_waveform_fails():
    bits = prbs7(80)
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(ValueError):
        lanesim.eye_parts(time, np.full(time.size, 0.1), UI, 1e-9, bits)


def test_a_garbled_waveform_fails():
    bits = prbs7(80)
    time, diff = triangle_nrz(bits, 1e-9)
    diff[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lanesim.eye_parts(time, diff, UI, 1e-9, bits)


# Energy over segments

def test_energy_is_weighted_by_window_length():
    assert lanesim.combined_energy([4e-12, 10e-12], [30e-9, 10e-9]) == pytest.approx(5.5e-12)


@pytest.mark.parametrize("energies, durations", [([], []), ([1e-12], [1e-9, 2e-9]), ([1e-12], [0.0]),
                                                 ([np.nan], [1e-9])])
def test_bad_energies_fail(energies, durations):
    with pytest.raises(ValueError):
        lanesim.combined_energy(energies, durations)


# Breakpoint-free sources

def test_clock_points_follow_the_bench_pulse():
    points = lanesim.clock_points(1e9, 0.3e-9, 2.5e-9)
    assert np.array(points[:9]) == pytest.approx(np.array([
        (0.0, 0.0), (0.3e-9, 0.0), (0.34e-9, 1.0), (0.8e-9, 1.0), (0.84e-9, 0.0),
        (1.3e-9, 0.0), (1.34e-9, 1.0), (1.8e-9, 1.0), (1.84e-9, 0.0)]), abs=1e-15)
    assert points[-1][0] > 3.5e-9
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_clock_points_without_delay_start_rising():
    points = lanesim.clock_points(1e9, 0.0, 1e-9)
    assert points[:2] == [(0.0, 0.0), (40e-12, 1.0)]


@pytest.mark.parametrize("args", [(1e9, 0.1e-9, 1e-9, 600e-12), (1e9, -1e-9, 1e-9), (1e9, 0.1e-9, 0.0)])
def test_clock_points_refuse_bad_timing(args):
    with pytest.raises(ValueError):
        lanesim.clock_points(*args)


def test_behavioural_pwl_scales_and_holds_the_last_value():
    text = lanesim.behavioural_pwl([(0.0, 0.0), (1e-9, 1.0), (2e-9, -1.0)], 1.2, 0.4)
    assert text.startswith("pwl(time, ") and text.endswith(")")
    numbers = [float(value) for value in text[len("pwl(time, "):-1].split(",")]
    assert numbers == pytest.approx([0.0, 1.2, 1e-9, 1.6, 2e-9, 0.8, 1.002e-6, 0.8], abs=1e-12)


def test_behavioural_pwl_refuses_unordered_corners():
    with pytest.raises(ValueError, match="increase strictly"):
        lanesim.behavioural_pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, -1.0)], 1.2, 0.4)


# Settling

def test_settling_finds_a_decaying_tail():
    bits = prbs7(300)
    first = 1e-9
    centres = first + UI * np.arange(bits.size)
    tail = 0.05 * np.exp(-np.arange(bits.size) / 8.0)
    wave = 0.2 * (2.0 * bits - 1.0) + tail
    deviation = lanesim.settling(centres, wave, first, UI)
    assert deviation.size == bits.size - 127
    assert deviation[0] == pytest.approx(0.05 * (1 - np.exp(-127 / 8.0)), rel=1e-6)
    # 0.05 exp(-k / 8) < 3 mV from k = 8 ln(50 / 3) = 22.5
    assert lanesim.settled_after(deviation, 3e-3) == 23
    assert lanesim.settled_after(deviation, 0.1) == 0


def test_settled_after_reports_an_unsettled_end():
    assert lanesim.settled_after([5e-3, 1e-3, 4e-3], 3e-3) is None
    assert lanesim.settled_after([1e-3, 5e-3, 1e-3], 3e-3) == 2


@pytest.mark.parametrize("time, wave", [(np.arange(10) * UI, np.zeros(9)), (np.arange(100) * UI, np.zeros(100))])
def test_settling_refuses_garbled_or_short_waves(time, wave):
    with pytest.raises(ValueError):
        lanesim.settling(time, wave, 0.0, UI)


def test_settled_after_refuses_nothing():
    with pytest.raises(ValueError):
        lanesim.settled_after([], 1e-3)


def test_the_lane_ports_match_the_lane_subcircuit():
    text = (ROOT / "spice" / "rx_lane.spice").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt rx_lane "))
    assert len(header.split()[2:]) == len(LANE_PORTS.split())
    assert "td_s tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdf7" in header


def test_static_pins_drive_the_detector_trim_as_trim_det():
    lines = static_pins(1.8, 0, 0, 15, trims={"td": (1 << 14) | (33 << 8) | 2}).splitlines()
    high = {line.split()[1] for line in lines if line.endswith(" 1.800")}
    assert {"td_s", "tdc0", "tdc5", "tdf1"} <= high
    assert not {"tdc1", "tdf0", "tdf7"} & high
    with pytest.raises(ValueError):
        static_pins(1.8, 0, 0, 15, trims={"td": 1 << 15})
