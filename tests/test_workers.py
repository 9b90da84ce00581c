import os

import pytest

from linkmodel import params
from omera.workers import workers


def test_setting_read(monkeypatch):
    monkeypatch.setenv("OMERA_WORKERS", "3")
    assert workers() == 3
    monkeypatch.setenv("OMERA_WORKERS", " 1 ")
    assert workers() == 1


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_follows_the_cores_given(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("OMERA_WORKERS", raising=False)
    else:
        monkeypatch.setenv("OMERA_WORKERS", value)
    assert workers() == len(os.sched_getaffinity(0))


def test_unset_follows_a_narrowed_affinity(monkeypatch):
    monkeypatch.delenv("OMERA_WORKERS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert workers() == 2


@pytest.mark.parametrize("value", ["two", "0", "-1", "2.5"])
def test_garbled_setting_fails(monkeypatch, value):
    monkeypatch.setenv("OMERA_WORKERS", value)
    with pytest.raises(ValueError, match="OMERA_WORKERS"):
        workers()


def test_characterisation_stops_before_simulating(monkeypatch, tmp_path):
    monkeypatch.setenv("OMERA_WORKERS", "none")
    with pytest.raises(ValueError, match="OMERA_WORKERS"):
        params.from_blocks(tmp_path / "blocks", {"name": "tt", "vdd": 1.8, "temp": 27})
    assert not (tmp_path / "blocks").exists()
