import pytest

from linkmodel import adaptation
from linkmodel.adaptation import figures, railed, settle_time


def test_settle_is_the_last_entry_within_one_step():
    trace = [(0.0, 16), (12.0, 8), (14.0, 12), (20.0, 10), (30.0, 11), (40.0, 9), (55.0, 10)]
    assert settle_time(trace, 10) == 20.0
    assert settle_time(trace, 11) == 55.0


def test_a_code_that_starts_and_stays_near_has_settled_at_zero():
    assert settle_time([(0.0, 16), (40.0, 17)], 16) == 0.0


def test_a_code_that_ends_away_never_settles():
    assert settle_time([(0.0, 16), (20.0, 12), (50.0, 14)], 12) is None


def test_garbled_traces_fail():
    with pytest.raises(ValueError):
        settle_time([], 10)
    with pytest.raises(ValueError):
        settle_time([(5.0, 10), (1.0, 11)], 10)


def run(rate_code, channel, optimal, trace, boost=None, flags=0):
    return {"rate_code": rate_code, "channel": channel, "optimal": optimal,
            "result": {"boost_trace": trace, "boost": trace[-1][1] if boost is None else boost, "flags": flags}}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_run_in_either_order(order):
    runs = [run(0, "ch14db", 20, [(0.0, 16), (30.0, 20)]),
            run(0, "ch14db", 20, [(0.0, 16), (70.0, 21)]),
            run(1, "ch9db", 12, [(0.0, 16), (20.0, 12)]),
            run(0, "ch24db", 31, [(0.0, 16), (50.0, 31)], flags=1 << 4)][::order]
    assert figures(runs, 100.0, 110.0, "ch24db") == {"settle_us": 70.0, "cases_settled": 2, "rail_flagged": 1}


def test_a_case_that_misses_in_one_seed_is_not_settled():
    runs = [run(0, "ch4db", 5, [(0.0, 16), (30.0, 5)]), run(0, "ch4db", 5, [(0.0, 16), (30.0, 9)]),
            run(0, "ch24db", 31, [(0.0, 16), (50.0, 31)], flags=1 << 4)]
    assert figures(runs, 100.0, 110.0, "ch24db") == {"settle_us": 110.0, "cases_settled": 0, "rail_flagged": 1}


def test_late_settling_counts_against_the_limit():
    runs = [run(2, "ch4db", 5, [(0.0, 16), (105.0, 5)])]
    assert figures(runs, 100.0, 110.0, "ch24db")["cases_settled"] == 0


def test_rail_needs_the_top_code_and_the_flag_in_every_run():
    assert railed({"boost": 31, "flags": 0x10})
    assert not railed({"boost": 31, "flags": 0x00})
    assert not railed({"boost": 30, "flags": 0x10})
    runs = [run(0, "ch14db", 20, [(0.0, 20)]), run(0, "ch24db", 31, [(0.0, 31)], flags=0x10),
            run(3, "ch24db", 31, [(0.0, 31)], flags=0x00)]
    assert figures(runs, 100.0, 110.0, "ch24db")["rail_flagged"] == 0


def test_no_settling_runs_fails():
    with pytest.raises(ValueError):
        figures([run(0, "ch24db", 31, [(0.0, 31)], flags=0x10)], 100.0, 110.0, "ch24db")


def test_eye_share_against_the_best_code():
    heights = [0.2, 0.5, 0.4, 0.1]
    assert adaptation.eye_share(heights, 1) == pytest.approx(1.0)
    assert adaptation.eye_share(heights, 2) == pytest.approx(0.8)
    assert adaptation.eye_share(heights, 3) == pytest.approx(0.2)
    assert adaptation.eye_share(heights[::-1], 0) == pytest.approx(0.2)


@pytest.mark.parametrize("heights, code", [([0.2, 0.5], 2), ([0.2, 0.5], -1), ([0.3], 0), ([0.2, float("nan")], 0),
                                           ([0.0, -0.1], 0)])
def test_eye_share_refuses_bad_input(heights, code):
    with pytest.raises(ValueError):
        adaptation.eye_share(heights, code)


@pytest.mark.parametrize("boost, flags, near", [
    (13, 0, True), (15, 0, True), (12, 0, False), (16, 0, False),
    (14, adaptation.CAL_FAIL_DETECTOR, False), (14, 1 << 1, False), (14, adaptation.RAIL_FLAG, False),
    (14, 1 << 9, True),
])
def test_an_offset_case_is_near_within_one_code_of_the_run_without_it(boost, flags, near):
    # the offset-free run trained 14; the eye optimum plays no part
    assert adaptation.near_reference({"boost": boost, "flags": flags}, 14) is near
