import os

import pytest

from linkmodel import params
from omera.workers import main, plan, workers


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


@pytest.mark.parametrize("cores, expected", [(1, (1, 1)), (2, (2, 1)), (3, (3, 1)), (4, (4, 1)), (6, (4, 1)),
                                             (8, (4, 2)), (16, (4, 4))])
def test_plan_stays_within_the_cores(cores, expected):
    jobs, count = plan(cores)
    assert (jobs, count) == expected
    assert jobs * count <= cores


@pytest.mark.parametrize("cores", [0, -2, 2.5, "8", True, None])
def test_plan_needs_a_number_of_cores(cores):
    with pytest.raises(ValueError):
        plan(cores)


def test_command_prints_jobs_and_workers(capsys):
    assert main(["workers", "8"]) == 0
    assert capsys.readouterr().out == "4 2\n"
    for argv in (["workers", "eight"], ["workers"], ["workers", "0"]):
        assert main(argv) == 2
        printed = capsys.readouterr()
        assert printed.out == "" and "omera.workers:" in printed.err
