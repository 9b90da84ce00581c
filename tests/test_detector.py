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
    times = {code: 100e-9 - 5e-9 * code for code in range(16)}
    times[8] = 63.5e-9
    monkeypatch.setattr(detector, "replica_time", fake_replica(times.get))
    assert detector.search("unused", 1.8)[0] == 8


def test_search_rails_at_the_top_code(monkeypatch):
    monkeypatch.setattr(detector, "replica_time", fake_replica(lambda code: 90e-9))
    assert detector.search("unused", 1.8) == (15, 90e-9)


def test_search_fails_when_the_replica_never_crosses(monkeypatch):
    monkeypatch.setattr(detector, "replica_time", fake_replica(lambda code: None))
    with pytest.raises(spice.SimulationError):
        detector.search("unused", 1.8)
