import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkmodel import adaptation, closedloop, spectrum
from omera.prbs import prbs31
from test_link import UI, flat, synthetic

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def result(**changes):
    values = {"state": 6, "flags": 0, "locked": 1, "errors": 0, "boost": 18, "rate_code": 0,
              "boost_trace": [[0.0, 16], [11.3, 24], [13.8, 16], [17.2, 18]], "state_trace": [[0.0, 0], [60.0, 6]],
              "events": {}, "host_done": True, "run_us": 80.0}
    values.update(changes)
    return values


def failed(checks):
    return [check.name for check in checks if not check.passed]


# ---- reset test figure ----

def test_the_reset_count_is_read_from_the_log():
    assert bench().unknown_outputs("VCD info\nunknown_outputs = 3\n$finish called\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_a_reset_log_without_one_count_fails(text):
    module = bench()
    with pytest.raises(module.BenchError, match="unknown_outputs"):
        module.unknown_outputs(text)


# ---- checks of one case ----

def test_flags_are_named_from_bit_0():
    assert adaptation.flag_names(0) == "none"
    assert adaptation.flag_names(0x012) == "cal_fail_even+rail"
    assert adaptation.flag_names(0x200) == "lock_timeout"
    with pytest.raises(ValueError):
        adaptation.flag_names(0x400)


def test_a_clean_bring_up_passes_every_check():
    assert failed(adaptation.bring_up_checks(result(), 18)) == []


@pytest.mark.parametrize("optimal, misses", [(17, []), (19, []), (16, ["code"]), (20, ["code"])])
def test_the_code_may_be_one_step_off_either_way(optimal, misses):
    assert failed(adaptation.bring_up_checks(result(), optimal)) == misses


def test_each_fault_of_a_bring_up_is_its_own_check():
    found = result(state=4, flags=0x10, locked=0, errors=3)
    assert failed(adaptation.bring_up_checks(found, 18)) == ["run", "flags", "locked", "errors"]
    assert failed(adaptation.bring_up_checks(result(flags=0x10), 18, expected_flags=0x10)) == []


def test_cal_fail_needs_both_slicer_flags():
    assert adaptation.cal_fail_flagged(result(flags=0x006)) == 1
    assert adaptation.cal_fail_flagged(result(flags=0x002)) == 0
    assert adaptation.cal_fail_flagged(result(flags=0x004)) == 0
    assert failed(adaptation.cal_fail_checks(result(flags=0x006))) == []
    assert failed(adaptation.cal_fail_checks(result(flags=0x046, state=5))) == ["run", "other_flags"]


def changed(**changes):
    """A rate change: written at 90 us, park seen at 90.02, restart at 112, run again at 190."""
    values = dict(state_trace=[[0.0, 0], [80.0, 6], [90.02, 7], [112.01, 2], [190.0, 6]],
                  boost_trace=[[0.0, 16], [40.0, 6], [120.0, 16], [150.0, 8]], boost=8, rate_code=0,
                  events={"flags_running": 0x10, "rate_write": 90.03, "switch": 110.0, "flags_parked": 0x10,
                          "restart": 112.0, "host_done": 112.1})
    values.update(changes)
    return result(**values)


def test_a_clean_rate_change_passes():
    assert adaptation.parked(changed()) == (True, True)
    assert failed(adaptation.rate_change_checks(changed(), 8, 0)) == []


def test_a_code_moved_while_parked_is_caught():
    moved = changed(boost_trace=[[0.0, 16], [40.0, 6], [100.0, 31], [120.0, 16], [150.0, 8]])
    assert adaptation.parked(moved) == (True, False)
    assert failed(adaptation.rate_change_checks(moved, 8, 0)) == ["frozen"]


def test_a_lane_that_leaves_park_before_the_restart_is_caught():
    left = changed(state_trace=[[0.0, 0], [80.0, 6], [90.02, 7], [95.0, 3], [112.01, 2], [190.0, 6]])
    assert adaptation.parked(left) == (False, True)


def test_a_flag_raised_while_parked_and_the_wrong_rate_fail():
    raised = changed(events={**changed()["events"], "flags_parked": 0x90})
    assert failed(adaptation.rate_change_checks(raised, 8, 0)) == ["parked_flags"]
    assert "adapt_timeout" in adaptation.rate_change_checks(raised, 8, 0)[3].detail
    assert failed(adaptation.rate_change_checks(changed(rate_code=3), 8, 0)) == ["rate"]


def test_a_rate_change_that_never_restarted_fails_its_checks():
    never = changed(events={"rate_write": 90.03}, host_done=False, state=7)
    assert failed(adaptation.rate_change_checks(never, 8, 0))[:4] == ["sequence", "parked", "frozen", "parked_flags"]


# ---- DR8 figures ----

def test_the_weight_puts_half_the_decisions_on_the_code():
    # second / first is 1 + x^3 + 0.1 k for x evenly over 0 to 1: its median at code 16 is 2.725, while its
    # mean (2.85) would put the turn more than a code higher
    spread = np.linspace(0.0, 1.0, 1001) ** 3
    second = 2.0 * (1.0 + spread + 0.1 * np.arange(32)[:, None])
    first = np.full(second.shape, 2.0)
    weight = adaptation.weight_for(first, second, 16)
    assert weight == pytest.approx(2.725)
    assert adaptation.noiseless_turn(first, second, weight) == pytest.approx(16.0, abs=0.01)
    assert adaptation.asks_more(first, second, weight)[15:18] == pytest.approx([0.608, 0.5, 0.292], abs=0.002)
    assert adaptation.noiseless_turn(first, second, 2.85) == pytest.approx(17.2, abs=0.1)
    assert adaptation.noiseless_turn(first, second, 0.5) == pytest.approx(0.0)
    assert adaptation.noiseless_turn(first, second, 100.0) is None


@pytest.mark.parametrize("first, second", [(np.ones((4, 3)), np.ones((5, 3))), (np.ones((4, 3)), -np.ones((4, 3))),
                                           (np.ones(4), np.ones(4)), (np.full((2, 2), np.nan), np.ones((2, 2)))])
def test_garbled_levels_fail(first, second):
    with pytest.raises(ValueError):
        adaptation.weight_for(first, second, 1)


def test_the_settled_fraction_lists_its_misses_in_either_order():
    near = {"boost_trace": [[0.0, 16], [30.0, 9]]}
    far = {"boost_trace": [[0.0, 16], [30.0, 5]]}
    late = {"boost_trace": [[0.0, 16], [30.0, 8], [60.0, 10]]}
    assert adaptation.settled_fraction([near, far, near, late], 8) == (0.5, [1, 3])
    assert adaptation.settled_fraction([late, near, far, near], 8) == (0.5, [0, 2])
    with pytest.raises(ValueError):
        adaptation.settled_fraction([], 8)


def test_detector_levels_of_random_nrz_match_its_spectrum():
    # The synthetic squarers are exactly 20 v^2 and 25 v^2, so each level's mean is the squarer's factor times
    # the gain squared times the power of 0.4 V random NRZ through the high-pass and that branch's low-pass.
    table = synthetic()
    table.equalised = lambda rate_code, channel: flat(0.5)
    bits = prbs31(8 * 4000, seed=0x2545F491)
    first, second = adaptation.detector_levels(table, 0, "ch14db", bits, UI / 2, table.tune_code, 500, codes=[0, 5])
    assert first.shape == second.shape == (2, 3500)
    scale = table.gm_scale(table.tune_code)
    frequency = np.linspace(1e5, 40e9, 400000)
    nrz = 2 * 0.16 * spectrum.psd(frequency, 2e9) * spectrum.highpass(frequency, 2e6)
    power1 = np.trapezoid(nrz * spectrum.lowpass(frequency, 50e6 * scale), frequency)
    power2 = np.trapezoid(nrz * spectrum.lowpass(frequency, 640e6 * scale), frequency)
    assert first.mean(axis=1) == pytest.approx([20 * (0.6 / scale) ** 2 * power1] * 2, rel=0.05)
    assert second.mean(axis=1) == pytest.approx([25 * (0.2 / scale) ** 2 * power2] * 2, rel=0.05)


def test_detector_levels_need_a_run_beyond_their_settling():
    table = synthetic()
    table.equalised = lambda rate_code, channel: flat(0.5)
    with pytest.raises(ValueError, match="settling"):
        adaptation.detector_levels(table, 0, "ch14db", prbs31(8 * 100), UI / 2, table.tune_code, 100, codes=[0])


# ---- the closed loop's case keys ----

def test_adjusted_scales_the_first_squarer_and_replaces_assumed_figures():
    table = synthetic()
    changed_table = closedloop.adjusted(table, {"slicer_offset_v": 0.09}, 2.0)
    assert changed_table.detector["square1"][3] == [0.4, 1.6]
    assert changed_table.detector["square2"] == table.detector["square2"]
    assert changed_table.assumed["slicer_offset_v"] == 0.09
    assert changed_table.slicer_threshold(0) == pytest.approx(table.slicer_threshold(0) + 0.09)
    assert closedloop.adjusted(table) is table


@pytest.mark.parametrize("assumed, weight", [({"slicer_ofset_v": 0.09}, 1.0), ({}, 0.0), ({}, float("nan"))])
def test_adjusted_refuses_garbled_changes(assumed, weight):
    with pytest.raises(closedloop.LoopError):
        closedloop.adjusted(synthetic(), assumed, weight)


@pytest.fixture(scope="module")
def rate_change(tmp_path_factory):
    """0.625 to 1.0 Gb/s over 4 dB on the flat synthetic CTLE, the line switched 20 us after the write."""
    folder = tmp_path_factory.mktemp("rate")
    table = dataclasses.replace(synthetic(), clock_path_delay=110e-12, sampling_delay=30e-12)
    from linkmodel import params
    params.save(table, folder / "params.json")
    build = closedloop.build(folder / "rtl")
    case = {"params": str(folder / "params.json"), "rate_code": 3, "channel": "ch4db", "prbs_seed": 12345,
            "noise_seed": 1, "instant": 0.8e-9, "run_us": 260.0, "until_state": 6, "hold_us": 3.0,
            "trace_flags": True, "rate_change": {"rate_code": 2, "switch_us": 20.0, "instant": 0.5e-9}}
    return closedloop.run_case(case, build, folder / "run"), build, folder


def test_a_rate_change_parks_switches_and_restarts(rate_change):
    found, _, _ = rate_change
    events = found["events"]
    assert events["rate_write"] < events["switch"] < events["restart"] < events["until"]
    assert events["switch"] == pytest.approx(events["rate_write"] + 20.0, abs=0.01)
    assert found["rate_code"] == 2 and found["state"] == 6
    assert adaptation.parked(found) == (True, True)
    # The flat CTLE always asks for more, so the loop rails at both rates. The restart clears the flag, and it
    # rises again only when the loop rails at the new rate.
    assert events["flags_running"] == events["flags_parked"] == closedloop.RAIL_FLAG
    assert found["flags"] == closedloop.RAIL_FLAG
    flags = [[when, value] for when, value in found["flags_trace"] if when > events["rate_write"]]
    assert [value for _, value in flags] == [0, closedloop.RAIL_FLAG]
    assert events["restart"] < flags[0][0] < flags[1][0] < events["until"]
    assert found["run_us"] == pytest.approx(events["until"] + 3.0, abs=0.1)


def test_a_lane_that_never_runs_leaves_the_host_unfinished(rate_change):
    _, build, folder = rate_change
    case = {"params": str(folder / "params.json"), "rate_code": 3, "channel": "ch4db", "prbs_seed": 12345,
            "noise_seed": 1, "instant": 0.8e-9, "run_us": 20.0,
            "rate_change": {"rate_code": 2, "switch_us": 20.0, "instant": 0.5e-9}}
    found = closedloop.run_case(case, build, folder / "short")
    assert not found["host_done"]
    assert failed(adaptation.rate_change_checks(found, 31, 2))[:2] == ["sequence", "parked"]


def test_the_training_trace_merges_its_changes_in_time_order():
    spec = importlib.util.spec_from_file_location("adapt_script", ROOT / "scripts" / "adapt.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = {"boost_trace": [[0.0, 16], [11.3, 24], [60.0, 31]], "state_trace": [[0.0, 0], [10.5, 4], [70.0, 5]],
             "flags_trace": [[-0.01, 0], [70.0, 16]]}
    assert module.events(found) == [(0.0, 16, 0, 0), (10.5, 16, 4, 0), (11.3, 24, 4, 0), (60.0, 31, 4, 0),
                                    (70.0, 31, 5, 16)]
