import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from omera import clocked_cal, detector, spice

STANDIN = Path(__file__).parent / "cases" / "clocked_standin.spice"
PARAMETERS = ".param offset=0.010 coarse=0.004 fine=0.0002 trip=0 kick=0"
SLOPES = {0: 0.0022654, 3: 0.0011174}


def synthetic(ramp, trip, lag, period=10e-9):
    """Decisions every `period` of a comparator that turns at `trip` on a node `lag` behind the ramp."""
    edges = np.arange(ramp.start, ramp.end, period)
    seen = ramp.current(edges - lag)
    return edges, (seen > trip).astype(np.int8)


@pytest.mark.parametrize("first", [-1, 1])
@pytest.mark.parametrize("trip", [1.5e-9, -0.7e-9])
def test_the_two_turn_points_straddle_the_trip_by_the_lag(first, trip):
    # 4 nA a microsecond and 50 ns of lag put each turn 0.2 nA past the trip in its own direction
    ramp = clocked_cal.Ramp(1e-6, 0.5e-6, 4e-9, 2e-6, first)
    edges, bits = synthetic(ramp, trip, 50e-9)
    turns = clocked_cal.turn_points(edges, bits, ramp)
    down, up = turns if first == -1 else turns[::-1]
    assert down == pytest.approx(trip - 0.2e-9, abs=0.05e-9)
    assert up == pytest.approx(trip + 0.2e-9, abs=0.05e-9)
    assert clocked_cal.trip_current(edges, bits, ramp) == pytest.approx(trip, abs=0.03e-9)


def test_a_trip_beyond_the_ramp_is_not_a_turn():
    ramp = clocked_cal.Ramp(1e-6, 0.5e-6, 4e-9, 2e-6)
    for trip in (4.5e-9, -4.5e-9):
        edges, bits = synthetic(ramp, trip, 0.0)
        with pytest.raises(clocked_cal.BeyondRamp):
            clocked_cal.turn_points(edges, bits, ramp)


def test_a_record_that_misses_a_leg_or_is_garbled_fails():
    ramp = clocked_cal.Ramp(1e-6, 0.5e-6, 4e-9, 2e-6)
    edges, bits = synthetic(ramp, 0.0, 0.0)
    early = edges < ramp.start + ramp.settle + ramp.leg
    with pytest.raises(ValueError):
        clocked_cal.turn_points(edges[early], bits[early], ramp)
    with pytest.raises(ValueError):
        clocked_cal.turn_points(edges, np.where(bits == 1, 2, 0), ramp)
    with pytest.raises(ValueError):
        clocked_cal.turn_points(edges[::-1], bits, ramp)
    with pytest.raises(ValueError):
        clocked_cal.turn_points(edges, bits[1:], ramp)
    with pytest.raises(ValueError):
        clocked_cal.turn_points(edges, bits, ramp._replace(first=0))


def waveform(levels, period=10e-9, points=40, vdd=1.8):
    """A clock and an output that takes each level 3 ns after each rising edge."""
    time = np.arange(len(levels) * points) * period / points
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    out = np.zeros_like(time)
    for index, level in enumerate(levels):
        out[time >= index * period + 3e-9] = level
    return time + 1e-9, clock, out


def test_each_decision_is_read_just_before_the_next_edge():
    # the record opens with the clock high, so the first rising edge is the second period's, and the last
    # edge has no following one to read before
    time, clock, out = waveform([1.8, 0, 0, 1.8, 1.8, 0, 1.8])
    edges, bits = clocked_cal.decisions(time, clock, out, 1.8)
    assert list(bits) == [0, 0, 1, 1, 0]
    assert edges[0] == pytest.approx(11e-9, abs=0.3e-9)
    assert np.diff(edges) == pytest.approx(10e-9, abs=0.3e-9)


def test_an_undecided_output_fails():
    time, clock, out = waveform([1.8, 0, 0.9, 1.8])
    with pytest.raises(ValueError):
        clocked_cal.decisions(time, clock, out, 1.8)


def test_a_missing_or_garbled_record_fails(tmp_path):
    ramp = clocked_cal.Ramp(1e-6, 0.5e-6, 4e-9, 2e-6)
    with pytest.raises(spice.SimulationError):
        clocked_cal.read_record(tmp_path / "none.txt", 1.8, ramp)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0\n1e-9 0.9 nothing here\n")
    with pytest.raises(spice.SimulationError):
        clocked_cal.read_record(garbled, 1.8, ramp)
    short = tmp_path / "short.txt"
    short.write_text("0 0\n1e-9 1.8\n")
    with pytest.raises(spice.SimulationError):
        clocked_cal.read_record(short, 1.8, ramp)


def test_the_ramp_steps_holds_and_runs_both_legs():
    ramp = clocked_cal.Ramp(2e-6, 1e-6, 3e-9, 4e-6)
    assert ramp.end == pytest.approx(11e-6)
    assert ramp.current([1e-6, 2.5e-6, 3e-6, 5e-6, 7e-6, 9e-6, 11e-6]) == pytest.approx(
        [0, 3e-9, 3e-9, 0, -3e-9, 0, 3e-9], abs=1e-13)
    assert ramp._replace(first=1).current(7e-6) == pytest.approx(3e-9)
    assert ramp.pwl(1e-9).split()[:6] == ["0.000000e+00", "1.000000e-09", "2.000000e-06", "1.000000e-09",
                                          "2.010000e-06", "4.000000e-09"]


def test_the_search_deck_drives_the_pins_msb_first_on_clocks_in_phase(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    ramp = clocked_cal.search_ramp(3, 5e-9, 1e-6)
    text = clocked_cal.search_deck(1.8, 15, 3, 0.0, ramp, tmp_path / "path.vvp", tmp_path).replace(
        str(tmp_path), "RUN")
    pins = "d_ts d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0"
    assert f"[d_word d_rst d_start d_r1 d_r0 d_bal] [{pins} d_done d_fail] search" in text
    assert "Vclk clk 0 pulse(0 1.800 5.0000e-10 5.00e-11 5.00e-11 6.350000e-09 1.280000e-08)" in text
    assert "Vword word 0 pulse(0 1.800 5.0000e-10 5.00e-11 5.00e-11 1.275000e-08 2.560000e-08)" in text
    assert "Vts" not in text and "Vtf0" not in text
    # start spans exactly the eighth clk_word edge, and the ramp waits four cycles after the search's 453
    taken = clocked_cal.search_start(3)
    assert taken == pytest.approx(0.525e-9 + 8 * 25.6e-9)
    assert ramp.start == pytest.approx(taken + 457 * 25.6e-9)


def test_the_least_slopes_come_from_the_committed_tt_file(tmp_path):
    table = json.loads(clocked_cal.SLOPES.read_text())["least_slope_v"]
    slopes = clocked_cal.least_slopes()
    assert clocked_cal.SLOPES.name == "detector_slopes_tt.json"
    assert slopes == {int(rate): pytest.approx(float(value), rel=1e-12) for rate, value in table.items()}
    with pytest.raises(ValueError):
        clocked_cal.least_slopes(tmp_path / "none.json")
    negative = tmp_path / "negative.json"
    negative.write_text('{"least_slope_v": {"0": -0.002}}')
    with pytest.raises(ValueError):
        clocked_cal.least_slopes(negative)


def result(residual, fail=0):
    return {"residual": residual, "fail": fail}


def test_the_summary_counts_unflagged_searches_beyond_a_third_of_a_code():
    # 0.5 mV is 0.45 codes at 0.625 Gb/s and 0.22 at 2 Gb/s
    for order in (1, -1):
        values = [(-0.5e-3, 0), (0.2e-3, 0), (-5e-3, 1)][::order]
        results = {(3, index): result(*value) for index, value in enumerate(values)}
        results.update({(0, index): result(*value) for index, value in enumerate(values)})
        summary = clocked_cal.summarise(results, SLOPES)
        assert summary[3] == {"points": 3, "flagged": 1, "misses": 1, "worst": pytest.approx(0.5 / 1.1174, rel=1e-3)}
        assert summary[0] == {"points": 3, "flagged": 1, "misses": 0, "worst": pytest.approx(0.5 / 2.2654, rel=1e-3)}


def test_a_trip_beyond_the_ramp_counts_as_a_miss_unless_flagged():
    summary = clocked_cal.summarise({(3, 0.0): result(None), (3, 1.0): result(None, 1)}, SLOPES)
    assert summary[3]["misses"] == 1 and summary[3]["flagged"] == 1 and math.isinf(summary[3]["worst"])
    with pytest.raises(ValueError):
        clocked_cal.summarise({(2, 0.0): result(0.0)}, SLOPES)
    with pytest.raises(ValueError):
        clocked_cal.summarise({(3, 0.0): result(float("nan"))}, SLOPES)


needs_cosim = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                                 reason="the clocked search needs iverilog and ngspice")


@pytest.fixture
def standin(monkeypatch, tmp_path):
    vvp = clocked_cal.compile_rtl(tmp_path / "rtl")
    libraries = clocked_cal.find_libraries()
    monkeypatch.setattr(clocked_cal, "STEP", 0.5e-9)

    def search(offset, kick=0.0, span=4e-9, rtl=None):
        name = f"{offset}_{kick}"
        cells = tmp_path / f"cells_{name}.spice"
        cells.write_text(STANDIN.read_text().replace(PARAMETERS, PARAMETERS.replace("offset=0.010", f"offset={offset}")
                                                     .replace("kick=0", f"kick={kick}")))
        monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: f".include {cells}\n"
                            "Vdd vdd 0 1.8\nXbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n"
                            + detector.pins(vdd, tune_code, **options))
        ramp = clocked_cal.search_ramp(0, span, 0.5e-6, settle=0.3e-6)
        # upper case in the folder, which ngspice would lower-case in a path inside the deck
        found = clocked_cal.run_search(tmp_path / f"Run_{name}", 1.8, 6, 0, 0.0, ramp, rtl or vvp, libraries)
        # 200 kohm between the nodes' sources
        found["residual"] = None if found["trip_current"] is None else -found["trip_current"] * 2e5
        return found

    return search


@needs_cosim
def test_the_logic_finds_the_code_and_the_ramp_its_clocked_trip(standin):
    # +10.3 mV: coarse 2 leaves 2.3 mV, fine 11 leaves 0.1 mV on the ones' side
    found = standin(0.0103)
    assert (found["sign"], found["coarse"], found["fine"], found["fail"]) == (0, 2, 11, 0)
    assert found["residual"] == pytest.approx(0.1e-3, abs=0.03e-3)
    # -0.5 mV: sign 1 and fine 2 leave -0.1 mV
    found = standin(-0.0005)
    assert (found["sign"], found["coarse"], found["fine"], found["fail"]) == (1, 0, 2, 0)
    assert found["residual"] == pytest.approx(-0.1e-3, abs=0.03e-3)


@needs_cosim
def test_a_kick_that_follows_the_sign_leaves_the_search_at_one_zero_zero(standin):
    # -0.5 mV reads -1.5 mV at ts = 0 and +0.5 mV at ts = 1, so no bit is kept and nothing is flagged
    found = standin(-0.0005, kick=0.001)
    assert (found["sign"], found["coarse"], found["fine"], found["fail"]) == (1, 0, 0, 0)
    assert found["residual"] == pytest.approx(0.5e-3, abs=0.03e-3)


@needs_cosim
def test_a_trip_beyond_the_ramp_gives_no_residual(standin):
    found = standin(-0.0005, kick=0.001, span=1e-9)
    assert found["residual"] is None


def standin_cells(monkeypatch, tmp_path, offset):
    cells = tmp_path / f"cells_{offset}.spice"
    cells.write_text(STANDIN.read_text().replace(PARAMETERS, PARAMETERS.replace("offset=0.010", f"offset={offset}")))
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code, **options: f".include {cells}\n"
                        "Vdd vdd 0 1.8\nXbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n"
                        + detector.pins(vdd, tune_code, **options))


@needs_cosim
def test_the_injection_that_zeroes_the_nodes_is_found_by_operating_points(monkeypatch, tmp_path):
    # 200 kohm between the stand-in's sources: -3 mV needs +15 nA
    standin_cells(monkeypatch, tmp_path, -0.003)
    zeros, levels = clocked_cal.balanced(tmp_path / "balance", 1.8, 6, (0, 3))
    assert levels == {0: pytest.approx(-0.003, abs=1e-6), 3: pytest.approx(-0.003, abs=1e-6)}
    for current, slope in zeros.values():
        assert current == pytest.approx(15e-9, rel=1e-3)
        assert slope == pytest.approx(2e5, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        clocked_cal.balanced(tmp_path / "once", 1.8, 6, (0,), rounds=1)


@needs_cosim
def test_rtl_without_the_paths_ports_fails(standin, tmp_path):
    source = tmp_path / "empty.sv"
    source.write_text("module empty;\nendmodule\n")
    empty = tmp_path / "empty.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(empty), str(source)], check=True)
    with pytest.raises(spice.SimulationError):
        standin(0.0103, rtl=empty)


@pytest.mark.parametrize("message", ["detector_path.vvp: Unable to open input file.",
                                     "Instance: asearch   Message: Warning: mismatched XSPICE/co-simulator "
                                     "input counts: 6/0."])
def test_a_search_whose_logic_never_ran_fails(monkeypatch, tmp_path, message):
    # ngspice only warns when Icarus cannot load the design, and runs on with the pins at zero
    def run(deck, folder, name, expect=()):
        (Path(folder) / f"{name}.log").write_text(f"{message}\n")
        return {key: 0.0 for key in expect}

    monkeypatch.setattr(clocked_cal.spice, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    vvp = tmp_path / "path.vvp"
    vvp.write_text("")
    ramp = clocked_cal.search_ramp(0, 4e-9, 0.5e-6)
    with pytest.raises(spice.SimulationError, match="search.sp"):
        clocked_cal.run_search(tmp_path / "run", 1.8, 6, 0, 0.0, ramp, vvp, tmp_path)


def test_rtl_that_does_not_compile_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module detector_path (\n")
    monkeypatch.setattr(clocked_cal, "RTL_SOURCES", [broken])
    with pytest.raises(spice.SimulationError):
        clocked_cal.compile_rtl(tmp_path / "rtl")
