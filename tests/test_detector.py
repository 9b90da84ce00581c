import pytest

from omera import detector, spice


def fake_replica(times):
    def replica_time(folder, vdd, code):
        return times(code)
    return replica_time


@pytest.mark.parametrize("slope, expected", [(5e-9, 7), (4e-9, 9)])
def test_search_takes_the_nearest_code(monkeypatch, slope, expected):
    # more trim, more gm, an earlier crossing
    monkeypatch.setattr(detector, "replica_time", fake_replica(lambda code: 100e-9 - slope * code))
    code, crossed = detector.search("unused", 1.8)
    assert code == expected
    assert crossed == pytest.approx(100e-9 - slope * expected)


def test_search_picks_the_next_code_up_when_nearer(monkeypatch):
    times = {code: 100e-9 - 5e-9 * code for code in range(detector.GM_CODES)}
    times[8] = 63.5e-9
    monkeypatch.setattr(detector, "replica_time", fake_replica(times.get))
    assert detector.search("unused", 1.8)[0] == 8


def test_search_rails_at_the_top_code(monkeypatch):
    monkeypatch.setattr(detector, "replica_time", fake_replica(lambda code: 90e-9))
    assert detector.search("unused", 1.8) == (detector.GM_CODES - 1, 90e-9)


def test_search_fails_when_the_replica_never_crosses(monkeypatch):
    monkeypatch.setattr(detector, "replica_time", fake_replica(lambda code: None))
    with pytest.raises(spice.SimulationError):
        detector.search("unused", 1.8)


def test_filters_maps_each_rate(monkeypatch):
    printed = {}
    for rate in range(4):
        printed.update({f"hp_r{rate}": 2e6, f"f1_r{rate}": 50e6, f"f2_r{rate}": 640e6 / (rate + 1),
                        f"g1_r{rate}": 1.0, f"g2_r{rate}": 0.33})

    def run(deck, folder, name, expect=()):
        assert set(expect) == set(printed)
        assert "alter vr1 dc = 1.800" in deck
        return printed

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code: "")
    measured = detector.filters("unused", 1.8, 6)
    assert measured[0] == {"f1": 50e6, "f2": 640e6, "g1": 1.0, "g2": 0.33, "highpass": 2e6}
    assert measured[3]["f2"] == pytest.approx(160e6)


def test_filters_fails_on_a_missing_cutoff(monkeypatch):
    def run(deck, folder, name, expect=()):
        raise spice.SimulationError("no value printed for f2_r3")

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code: "")
    with pytest.raises(spice.SimulationError):
        detector.filters("unused", 1.8, 6)
